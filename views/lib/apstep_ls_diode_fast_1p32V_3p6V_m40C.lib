/* apstep_ls_diode_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_ls_diode at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_ls_diode_fast_1p32V_3p6V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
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
  voltage_map (VDD, 1.32);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C;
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
  cell (apstep_ls_diode) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 190.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 11.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 226.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 5.8;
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
      capacitance : 0.02858;
      rise_capacitance : 0.02858;
      fall_capacitance : 0.02858;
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
          "0.1023, 0.2129, 0.2881, 0.4126, 0.6208, 0.9676, 1.5457", \
          "0.1391, 0.2490, 0.3241, 0.4487, 0.6569, 1.0036, 1.5816", \
          "0.1766, 0.2846, 0.3594, 0.4836, 0.6918, 1.0383, 1.6167", \
          "0.2426, 0.3490, 0.4228, 0.5461, 0.7536, 1.0996, 1.6777", \
          "0.3486, 0.4566, 0.5287, 0.6500, 0.8555, 1.2004, 1.7760", \
          "0.5232, 0.6378, 0.7075, 0.8255, 1.0274, 1.3682, 1.9409", \
          "0.8230, 0.9489, 1.0168, 1.1309, 1.3273, 1.6615, 2.2273");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0425, 0.1886, 0.2935, 0.4673, 0.7624, 1.2521, 2.0546", \
          "0.0424, 0.1886, 0.2935, 0.4683, 0.7595, 1.2502, 2.0567", \
          "0.0429, 0.1886, 0.2933, 0.4684, 0.7624, 1.2502, 2.0555", \
          "0.0491, 0.1889, 0.2933, 0.4684, 0.7624, 1.2481, 2.0566", \
          "0.0616, 0.1918, 0.2945, 0.4680, 0.7611, 1.2524, 2.0582", \
          "0.0802, 0.2014, 0.2984, 0.4683, 0.7627, 1.2467, 2.0546", \
          "0.1034, 0.2184, 0.3090, 0.4728, 0.7611, 1.2452, 2.0655");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4372, 0.5571, 0.6218, 0.7196, 0.8723, 1.1155, 1.5082", \
          "0.4558, 0.5754, 0.6400, 0.7378, 0.8904, 1.1335, 1.5261", \
          "0.4735, 0.5935, 0.6582, 0.7558, 0.9085, 1.1515, 1.5443", \
          "0.4951, 0.6153, 0.6800, 0.7777, 0.9304, 1.1735, 1.5664", \
          "0.5240, 0.6442, 0.7089, 0.8065, 0.9592, 1.2023, 1.5954", \
          "0.5577, 0.6787, 0.7438, 0.8420, 0.9959, 1.2404, 1.6344", \
          "0.6039, 0.7246, 0.7894, 0.8874, 1.0409, 1.2852, 1.6804");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0881, 0.1874, 0.2500, 0.3518, 0.5261, 0.8176, 1.2972", \
          "0.0881, 0.1876, 0.2496, 0.3533, 0.5256, 0.8174, 1.2980", \
          "0.0886, 0.1875, 0.2501, 0.3524, 0.5269, 0.8178, 1.2952", \
          "0.0886, 0.1875, 0.2496, 0.3532, 0.5258, 0.8146, 1.2967", \
          "0.0899, 0.1882, 0.2506, 0.3529, 0.5269, 0.8137, 1.2984", \
          "0.0900, 0.1895, 0.2516, 0.3545, 0.5279, 0.8205, 1.3036", \
          "0.0898, 0.1889, 0.2514, 0.3545, 0.5282, 0.8216, 1.3004");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00295, -0.00297, -0.00300, -0.00292, -0.00292, -0.00296, -0.00297", \
          "-0.00338, -0.00338, -0.00338, -0.00338, -0.00337, -0.00338, -0.00331", \
          "-0.00296, -0.00290, -0.00288, -0.00288, -0.00288, -0.00288, -0.00289", \
          "-0.00121, -0.00122, -0.00117, -0.00116, -0.00116, -0.00116, -0.00110", \
          "0.00340, 0.00339, 0.00340, 0.00339, 0.00337, 0.00339, 0.00339", \
          "0.01423, 0.01423, 0.01421, 0.01420, 0.01420, 0.01421, 0.01421", \
          "0.03802, 0.03803, 0.03799, 0.03798, 0.03796, 0.03797, 0.03798");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04334, 0.04335, 0.04335, 0.04334, 0.04333, 0.04335, 0.04337", \
          "0.04350, 0.04350, 0.04350, 0.04349, 0.04350, 0.04350, 0.04352", \
          "0.04443, 0.04441, 0.04441, 0.04441, 0.04441, 0.04442, 0.04443", \
          "0.04674, 0.04674, 0.04674, 0.04674, 0.04674, 0.04675, 0.04676", \
          "0.05211, 0.05211, 0.05207, 0.05208, 0.05211, 0.05211, 0.05213", \
          "0.06380, 0.06378, 0.06377, 0.06377, 0.06377, 0.06376, 0.06382", \
          "0.08832, 0.08834, 0.08832, 0.08834, 0.08835, 0.08832, 0.08832");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.25533, 0.25692, 0.25766, 0.25866, 0.25913, 0.25950, 0.25801", \
          "0.25799, 0.25877, 0.25949, 0.26029, 0.26092, 0.25899, 0.25988", \
          "0.26765, 0.26608, 0.26623, 0.26670, 0.26720, 0.26751, 0.26644", \
          "0.29267, 0.28655, 0.28512, 0.28437, 0.28391, 0.28372, 0.28174", \
          "0.33829, 0.32532, 0.32149, 0.31789, 0.31494, 0.31283, 0.30928", \
          "0.42125, 0.39950, 0.39207, 0.38391, 0.37572, 0.36841, 0.36090", \
          "0.57045, 0.53939, 0.52838, 0.51479, 0.49904, 0.48237, 0.46642");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.41926, 0.39567, 0.38894, 0.38187, 0.37480, 0.36788, 0.36197", \
          "0.40884, 0.38521, 0.37820, 0.37107, 0.36387, 0.35690, 0.35100", \
          "0.40708, 0.38340, 0.37639, 0.36919, 0.36187, 0.35502, 0.34888", \
          "0.40110, 0.37749, 0.37057, 0.36334, 0.35610, 0.34933, 0.34326", \
          "0.39657, 0.37227, 0.36505, 0.35761, 0.35021, 0.34329, 0.33716", \
          "0.39592, 0.37173, 0.36448, 0.35701, 0.34965, 0.34272, 0.33653", \
          "0.40295, 0.37877, 0.37153, 0.36409, 0.35681, 0.34995, 0.34374");
        }
      }
    }
  }
}
