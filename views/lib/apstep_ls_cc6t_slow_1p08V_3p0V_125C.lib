/* apstep_ls_cc6t_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_ls_cc6t at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_cc6t_slow_1p08V_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.08);
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_3p0V_125C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00632, 0.01002, 0.01615, 0.02641, 0.04351, 0.072");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00632, 0.01002, 0.01615, 0.02641, 0.04351, 0.072");
  }
  cell (apstep_ls_cc6t) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 705.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 187.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 832.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 187.8;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.02657;
      rise_capacitance : 0.02659;
      fall_capacitance : 0.02656;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.072;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.4895, 0.6147, 0.7001, 0.8391, 1.0675, 1.4469, 2.0895", \
          "0.5297, 0.6538, 0.7377, 0.8781, 1.1062, 1.4886, 2.1262", \
          "0.5719, 0.6948, 0.7798, 0.9184, 1.1506, 1.5341, 2.1735", \
          "0.6655, 0.7876, 0.8720, 1.0111, 1.2423, 1.6267, 2.2669", \
          "0.8672, 0.9875, 1.0710, 1.2079, 1.4388, 1.8260, 2.4667", \
          "1.2771, 1.3955, 1.4787, 1.6153, 1.8468, 2.2326, 2.8724", \
          "2.0691, 2.1893, 2.2727, 2.4108, 2.6428, 3.0285, 3.6683");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2900, 0.4545, 0.5702, 0.7606, 1.0793, 1.6102, 2.4993", \
          "0.2896, 0.4548, 0.5688, 0.7604, 1.0788, 1.6115, 2.5010", \
          "0.2897, 0.4550, 0.5697, 0.7602, 1.0810, 1.6149, 2.4995", \
          "0.2898, 0.4544, 0.5697, 0.7609, 1.0814, 1.6149, 2.5003", \
          "0.2901, 0.4546, 0.5695, 0.7597, 1.0782, 1.6147, 2.4995", \
          "0.2905, 0.4543, 0.5697, 0.7599, 1.0813, 1.6130, 2.4998", \
          "0.3012, 0.4581, 0.5707, 0.7614, 1.0791, 1.6117, 2.5016");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2922, 0.3749, 0.4317, 0.5252, 0.6800, 0.9333, 1.3433", \
          "0.3243, 0.4067, 0.4634, 0.5565, 0.7107, 0.9632, 1.3728", \
          "0.3573, 0.4394, 0.4960, 0.5888, 0.7425, 0.9940, 1.4024", \
          "0.4182, 0.4994, 0.5555, 0.6479, 0.8006, 1.0508, 1.4579", \
          "0.5141, 0.5935, 0.6481, 0.7387, 0.8896, 1.1378, 1.5419", \
          "0.6457, 0.7218, 0.7749, 0.8639, 1.0130, 1.2595, 1.6606", \
          "0.8244, 0.8964, 0.9475, 1.0321, 1.1756, 1.4153, 1.8114");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.3156, 0.4301, 0.5055, 0.6249, 0.8126, 1.1036, 1.5598", \
          "0.3097, 0.4236, 0.4990, 0.6181, 0.8050, 1.0959, 1.5525", \
          "0.3062, 0.4193, 0.4941, 0.6130, 0.7995, 1.0897, 1.5454", \
          "0.3037, 0.4151, 0.4892, 0.6073, 0.7926, 1.0822, 1.5369", \
          "0.3122, 0.4185, 0.4905, 0.6058, 0.7890, 1.0757, 1.5293", \
          "0.3304, 0.4300, 0.4994, 0.6113, 0.7912, 1.0757, 1.5258", \
          "0.3690, 0.4566, 0.5187, 0.6220, 0.7939, 1.0723, 1.5204");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00113, -0.00108, -0.00109, -0.00107, -0.00103, -0.00107, -0.00098", \
          "-0.00160, -0.00160, -0.00124, -0.00158, -0.00158, -0.00158, -0.00127", \
          "-0.00175, -0.00176, -0.00171, -0.00175, -0.00201, -0.00174, -0.00176", \
          "-0.00178, -0.00180, -0.00166, -0.00179, -0.00164, -0.00179, -0.00180", \
          "-0.00156, -0.00143, -0.00142, -0.00148, -0.00148, -0.00149, -0.00149", \
          "-0.00037, -0.00038, -0.00038, -0.00038, -0.00038, -0.00038, -0.00039", \
          "0.00243, 0.00242, 0.00243, 0.00242, 0.00242, 0.00243, 0.00241");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03009, 0.03015, 0.03018, 0.03023, 0.03030, 0.03031, 0.03037", \
          "0.02984, 0.02985, 0.02986, 0.02986, 0.02986, 0.02961, 0.03019", \
          "0.02975, 0.02976, 0.02976, 0.02976, 0.02976, 0.02971, 0.02974", \
          "0.02982, 0.02982, 0.02982, 0.02981, 0.02982, 0.02986, 0.03000", \
          "0.03022, 0.03022, 0.03015, 0.03022, 0.03012, 0.03025, 0.03022", \
          "0.03141, 0.03147, 0.03133, 0.03146, 0.03145, 0.03140, 0.03140", \
          "0.03430, 0.03431, 0.03431, 0.03431, 0.03429, 0.03431, 0.03431");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.16200, 0.18170, 0.19405, 0.21404, 0.24679, 0.30092, 0.39106", \
          "0.16064, 0.17982, 0.19207, 0.21215, 0.24525, 0.29969, 0.39041", \
          "0.16040, 0.17901, 0.19124, 0.21131, 0.24465, 0.29976, 0.39034", \
          "0.16385, 0.18183, 0.19408, 0.21438, 0.24785, 0.30301, 0.39409", \
          "0.17758, 0.19493, 0.20699, 0.22693, 0.26026, 0.31576, 0.40699", \
          "0.20982, 0.22679, 0.23853, 0.25830, 0.29176, 0.34675, 0.43841", \
          "0.27097, 0.28875, 0.30109, 0.32139, 0.35472, 0.41045, 0.50280");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.16902, 0.18414, 0.19368, 0.20823, 0.22984, 0.26089, 0.30512", \
          "0.16508, 0.18020, 0.18977, 0.20425, 0.22587, 0.25701, 0.30150", \
          "0.16231, 0.17732, 0.18683, 0.20121, 0.22267, 0.25359, 0.29778", \
          "0.15990, 0.17454, 0.18384, 0.19796, 0.21905, 0.24966, 0.29354", \
          "0.15951, 0.17336, 0.18224, 0.19591, 0.21672, 0.24670, 0.28975", \
          "0.15933, 0.17222, 0.18081, 0.19435, 0.21471, 0.24444, 0.28706", \
          "0.16293, 0.17330, 0.18054, 0.19213, 0.21059, 0.23894, 0.28146");
        }
      }
    }
  }
}
