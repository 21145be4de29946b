/* apstep_lsup_2_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_slow_1p35V_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.35;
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
  voltage_map (VDD, 1.35);
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p35V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.35;
  }
  default_operating_conditions : sg13g2_io_slow_1p35V_3p0V_125C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsup_2) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 525.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 116.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 285.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 401.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 249.0;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
      pg_type : primary_power;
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
      capacitance : 0.01668;
      rise_capacitance : 0.01670;
      fall_capacitance : 0.01666;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.7487, 0.8896, 0.9765, 1.1181, 1.3542, 1.7472, 2.4009", \
          "0.7863, 0.9272, 1.0140, 1.1556, 1.3918, 1.7848, 2.4395", \
          "0.8251, 0.9660, 1.0528, 1.1944, 1.4306, 1.8236, 2.4770", \
          "0.9066, 1.0476, 1.1344, 1.2762, 1.5123, 1.9051, 2.5587", \
          "1.0649, 1.2058, 1.2927, 1.4345, 1.6705, 2.0630, 2.7177", \
          "1.3561, 1.4970, 1.5839, 1.7256, 1.9616, 2.3544, 3.0092", \
          "1.8857, 2.0265, 2.1132, 2.2551, 2.4916, 2.8836, 3.5394");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0811, 0.2437, 0.3602, 0.5579, 0.8977, 1.4623, 2.4064", \
          "0.0812, 0.2432, 0.3597, 0.5589, 0.8973, 1.4629, 2.4083", \
          "0.0810, 0.2429, 0.3601, 0.5590, 0.8973, 1.4635, 2.4072", \
          "0.0810, 0.2437, 0.3600, 0.5576, 0.8976, 1.4646, 2.4085", \
          "0.0812, 0.2428, 0.3593, 0.5574, 0.8971, 1.4722, 2.4092", \
          "0.0813, 0.2433, 0.3593, 0.5580, 0.8969, 1.4593, 2.4044", \
          "0.0810, 0.2429, 0.3605, 0.5591, 0.8997, 1.4734, 2.4132");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5545, 0.6511, 0.6996, 0.7697, 0.8760, 1.0438, 1.3177", \
          "0.5840, 0.6805, 0.7291, 0.7992, 0.9055, 1.0733, 1.3473", \
          "0.6146, 0.7112, 0.7598, 0.8299, 0.9362, 1.1038, 1.3779", \
          "0.6722, 0.7687, 0.8173, 0.8874, 0.9937, 1.1614, 1.4355", \
          "0.7649, 0.8614, 0.9100, 0.9801, 1.0863, 1.2541, 1.5282", \
          "0.8984, 0.9949, 1.0434, 1.1136, 1.2199, 1.3877, 1.6616", \
          "1.0937, 1.1902, 1.2389, 1.3090, 1.4153, 1.5832, 1.8572");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0733, 0.1468, 0.1913, 0.2624, 0.3855, 0.5985, 0.9619", \
          "0.0733, 0.1470, 0.1910, 0.2627, 0.3868, 0.5998, 0.9608", \
          "0.0734, 0.1470, 0.1910, 0.2630, 0.3861, 0.5996, 0.9666", \
          "0.0731, 0.1467, 0.1908, 0.2628, 0.3869, 0.5994, 0.9655", \
          "0.0728, 0.1468, 0.1909, 0.2623, 0.3855, 0.5996, 0.9653", \
          "0.0732, 0.1463, 0.1906, 0.2629, 0.3861, 0.5996, 0.9666", \
          "0.0732, 0.1468, 0.1910, 0.2634, 0.3869, 0.5993, 0.9614");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00034, 0.00035, 0.00034, 0.00036, 0.00039, 0.00034, 0.00027", \
          "0.00021, 0.00013, 0.00016, 0.00016, 0.00010, 0.00016, 0.00023", \
          "0.00020, 0.00020, 0.00017, 0.00017, 0.00017, 0.00017, 0.00015", \
          "0.00040, 0.00041, 0.00041, 0.00041, 0.00041, 0.00039, 0.00041", \
          "0.00125, 0.00125, 0.00124, 0.00125, 0.00125, 0.00123, 0.00125", \
          "0.00353, 0.00353, 0.00353, 0.00353, 0.00353, 0.00353, 0.00352", \
          "0.00900, 0.00900, 0.00900, 0.00900, 0.00900, 0.00901, 0.00900");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02880, 0.02880, 0.02881, 0.02882, 0.02881, 0.02880, 0.02880", \
          "0.02855, 0.02854, 0.02854, 0.02858, 0.02857, 0.02854, 0.02857", \
          "0.02864, 0.02864, 0.02864, 0.02864, 0.02862, 0.02865, 0.02862", \
          "0.02900, 0.02904, 0.02902, 0.02902, 0.02904, 0.02902, 0.02902", \
          "0.03008, 0.03007, 0.03006, 0.03007, 0.03007, 0.03007, 0.03007", \
          "0.03260, 0.03260, 0.03260, 0.03259, 0.03259, 0.03259, 0.03259", \
          "0.03826, 0.03826, 0.03826, 0.03826, 0.03826, 0.03826, 0.03826");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.24511, 0.24148, 0.24159, 0.24234, 0.24360, 0.24292, 0.24471", \
          "0.24488, 0.24135, 0.24135, 0.24214, 0.24341, 0.24264, 0.24440", \
          "0.24625, 0.24255, 0.24274, 0.24350, 0.24476, 0.24393, 0.24577", \
          "0.25267, 0.24901, 0.24913, 0.24990, 0.25114, 0.25028, 0.25193", \
          "0.26821, 0.26457, 0.26449, 0.26547, 0.26672, 0.26578, 0.26731", \
          "0.29752, 0.29397, 0.29401, 0.29478, 0.29599, 0.29732, 0.29669", \
          "0.34857, 0.34489, 0.34500, 0.34580, 0.34708, 0.34842, 0.34860");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.25799, 0.24974, 0.24870, 0.24815, 0.24779, 0.24749, 0.24726", \
          "0.25567, 0.24740, 0.24637, 0.24585, 0.24550, 0.24515, 0.24504", \
          "0.25422, 0.24594, 0.24496, 0.24438, 0.24401, 0.24374, 0.24349", \
          "0.25325, 0.24497, 0.24397, 0.24344, 0.24306, 0.24281, 0.24260", \
          "0.25345, 0.24510, 0.24418, 0.24365, 0.24331, 0.24304, 0.24284", \
          "0.25388, 0.24546, 0.24451, 0.24399, 0.24364, 0.24340, 0.24321", \
          "0.25866, 0.25010, 0.24916, 0.24862, 0.24829, 0.24807, 0.24789");
        }
      }
    }
  }
}
