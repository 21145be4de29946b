/* apstep_lswr_1_typ_1p2V_3p3V_25C_VDDL0p6V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V, VDDL 0.60 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_1_typ_1p2V_3p3V_25C_VDDL0p6V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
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
  voltage_map (VDD, 1.20);
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C_VDDL0p6V) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C_VDDL0p6V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01311, 0.02155, 0.0355, 0.05887, 0.0978, 0.1627");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01311, 0.02155, 0.0355, 0.05887, 0.0978, 0.1627");
  }
  cell (apstep_lswr_1) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 446.8;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 589.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 15.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 284.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 4.5;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.00705;
      rise_capacitance : 0.00710;
      fall_capacitance : 0.00701;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.1627;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2733, 0.4147, 0.5073, 0.6580, 0.9078, 1.3213, 2.0077", \
          "0.3146, 0.4559, 0.5486, 0.6993, 0.9491, 1.3626, 2.0493", \
          "0.3556, 0.4967, 0.5893, 0.7402, 0.9901, 1.4035, 2.0904", \
          "0.4383, 0.5789, 0.6716, 0.8225, 1.0726, 1.4863, 2.1732", \
          "0.6029, 0.7429, 0.8353, 0.9861, 1.2362, 1.6501, 2.3367", \
          "0.8857, 1.0392, 1.1313, 1.2813, 1.5309, 1.9445, 2.6313", \
          "1.2989, 1.5109, 1.6164, 1.7745, 2.0291, 2.4443, 3.1318");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1128, 0.2792, 0.4002, 0.6012, 0.9391, 1.5015, 2.4394", \
          "0.1129, 0.2793, 0.4002, 0.6016, 0.9389, 1.5013, 2.4389", \
          "0.1128, 0.2792, 0.4003, 0.6014, 0.9393, 1.5018, 2.4411", \
          "0.1130, 0.2792, 0.4003, 0.6013, 0.9389, 1.5014, 2.4403", \
          "0.1168, 0.2795, 0.4003, 0.6010, 0.9387, 1.5012, 2.4398", \
          "0.1607, 0.2964, 0.4078, 0.6033, 0.9388, 1.5012, 2.4392", \
          "0.2489, 0.3755, 0.4686, 0.6416, 0.9576, 1.5091, 2.4398");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.2199, 1.3219, 1.3746, 1.4542, 1.5830, 1.7966, 2.1525", \
          "1.2348, 1.3369, 1.3895, 1.4691, 1.5979, 1.8115, 2.1672", \
          "1.2655, 1.3674, 1.4200, 1.4998, 1.6287, 1.8420, 2.1978", \
          "1.3428, 1.4449, 1.4973, 1.5769, 1.7054, 1.9191, 2.2752", \
          "1.5146, 1.6167, 1.6689, 1.7489, 1.8775, 2.0914, 2.4468", \
          "1.8746, 1.9767, 2.0293, 2.1086, 2.2374, 2.4510, 2.8067", \
          "2.5921, 2.6944, 2.7468, 2.8265, 2.9549, 3.1688, 3.5242");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1117, 0.1849, 0.2372, 0.3305, 0.4971, 0.7864, 1.2752", \
          "0.1118, 0.1850, 0.2373, 0.3306, 0.4970, 0.7864, 1.2765", \
          "0.1119, 0.1849, 0.2372, 0.3307, 0.4972, 0.7862, 1.2763", \
          "0.1122, 0.1854, 0.2373, 0.3305, 0.4972, 0.7864, 1.2756", \
          "0.1121, 0.1853, 0.2372, 0.3309, 0.4972, 0.7864, 1.2768", \
          "0.1121, 0.1850, 0.2373, 0.3306, 0.4972, 0.7864, 1.2760", \
          "0.1125, 0.1854, 0.2375, 0.3309, 0.4972, 0.7865, 1.2752");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01554, 0.01673, 0.01742, 0.01849, 0.02024, 0.02311, 0.02787", \
          "0.01551, 0.01673, 0.01742, 0.01849, 0.02024, 0.02311, 0.02787", \
          "0.01553, 0.01671, 0.01738, 0.01845, 0.02022, 0.02310, 0.02786", \
          "0.01549, 0.01662, 0.01729, 0.01840, 0.02017, 0.02306, 0.02783", \
          "0.01544, 0.01652, 0.01719, 0.01829, 0.02007, 0.02298, 0.02778", \
          "0.01548, 0.01655, 0.01722, 0.01830, 0.02008, 0.02300, 0.02781", \
          "0.01578, 0.01683, 0.01750, 0.01858, 0.02036, 0.02327, 0.02809");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01587, 0.01710, 0.01772, 0.01863, 0.02003, 0.02238, 0.02633", \
          "0.01563, 0.01686, 0.01745, 0.01837, 0.01977, 0.02212, 0.02607", \
          "0.01552, 0.01675, 0.01735, 0.01821, 0.01965, 0.02199, 0.02595", \
          "0.01542, 0.01662, 0.01725, 0.01810, 0.01954, 0.02188, 0.02584", \
          "0.01535, 0.01656, 0.01716, 0.01802, 0.01946, 0.02180, 0.02576", \
          "0.01531, 0.01652, 0.01712, 0.01799, 0.01940, 0.02175, 0.02571", \
          "0.01529, 0.01650, 0.01709, 0.01797, 0.01938, 0.02173, 0.02568");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00014, -0.00026, -0.00003, -0.00014, -0.00014, -0.00014, -0.00014", \
          "-0.00018, -0.00017, -0.00014, -0.00015, -0.00016, -0.00015, -0.00015", \
          "-0.00017, -0.00017, -0.00017, -0.00016, -0.00017, -0.00017, -0.00017", \
          "-0.00019, -0.00019, -0.00019, -0.00019, -0.00019, -0.00019, -0.00019", \
          "-0.00021, -0.00021, -0.00021, -0.00021, -0.00021, -0.00021, -0.00021", \
          "-0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023", \
          "-0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00025");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00149, 0.00149, 0.00149, 0.00148, 0.00149, 0.00149, 0.00147", \
          "0.00144, 0.00144, 0.00141, 0.00147, 0.00144, 0.00144, 0.00141", \
          "0.00142, 0.00142, 0.00142, 0.00141, 0.00142, 0.00144, 0.00142", \
          "0.00140, 0.00139, 0.00139, 0.00139, 0.00140, 0.00140, 0.00140", \
          "0.00138, 0.00137, 0.00138, 0.00138, 0.00138, 0.00138, 0.00138", \
          "0.00136, 0.00136, 0.00136, 0.00136, 0.00136, 0.00136, 0.00136", \
          "0.00135, 0.00135, 0.00135, 0.00135, 0.00135, 0.00135, 0.00135");
        }
      }
    }
  }
}
