/* apstep_lsup_2_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_fast_1p65V_3p6V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.65;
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
  voltage_map (VDD, 1.65);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p65V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.65;
  }
  default_operating_conditions : sg13g2_io_fast_1p65V_3p6V_m40C;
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
    cell_leakage_power : 279.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 104.3;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 15.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 430.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 8.2;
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
      capacitance : 0.01812;
      rise_capacitance : 0.01812;
      fall_capacitance : 0.01812;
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
          "0.3324, 0.3928, 0.4306, 0.4927, 0.5969, 0.7707, 1.0603", \
          "0.3602, 0.4207, 0.4585, 0.5205, 0.6247, 0.7988, 1.0882", \
          "0.3817, 0.4422, 0.4800, 0.5420, 0.6462, 0.8202, 1.1097", \
          "0.4179, 0.4784, 0.5161, 0.5783, 0.6825, 0.8564, 1.1461", \
          "0.4785, 0.5389, 0.5767, 0.6388, 0.7430, 0.9170, 1.2067", \
          "0.5780, 0.6385, 0.6763, 0.7384, 0.8426, 1.0163, 1.3054", \
          "0.7373, 0.7978, 0.8357, 0.8977, 1.0019, 1.1756, 1.4652");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0370, 0.1059, 0.1554, 0.2407, 0.3897, 0.6323, 1.0346", \
          "0.0371, 0.1057, 0.1557, 0.2414, 0.3855, 0.6327, 1.0331", \
          "0.0368, 0.1060, 0.1557, 0.2412, 0.3855, 0.6330, 1.0348", \
          "0.0370, 0.1056, 0.1553, 0.2412, 0.3858, 0.6335, 1.0350", \
          "0.0369, 0.1055, 0.1554, 0.2404, 0.3858, 0.6336, 1.0366", \
          "0.0369, 0.1059, 0.1554, 0.2411, 0.3851, 0.6315, 1.0379", \
          "0.0371, 0.1059, 0.1558, 0.2409, 0.3862, 0.6326, 1.0377");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2174, 0.2645, 0.2889, 0.3248, 0.3805, 0.4704, 0.6193", \
          "0.2448, 0.2918, 0.3163, 0.3521, 0.4078, 0.4977, 0.6467", \
          "0.2680, 0.3149, 0.3394, 0.3753, 0.4310, 0.5209, 0.6698", \
          "0.3030, 0.3499, 0.3744, 0.4103, 0.4659, 0.5559, 0.7049", \
          "0.3552, 0.4022, 0.4266, 0.4625, 0.5182, 0.6082, 0.7572", \
          "0.4340, 0.4810, 0.5055, 0.5413, 0.5970, 0.6870, 0.8360", \
          "0.5539, 0.6007, 0.6251, 0.6610, 0.7167, 0.8066, 0.9557");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0350, 0.0712, 0.0931, 0.1304, 0.1949, 0.3085, 0.5015", \
          "0.0349, 0.0710, 0.0931, 0.1305, 0.1954, 0.3085, 0.5024", \
          "0.0352, 0.0711, 0.0930, 0.1303, 0.1954, 0.3081, 0.5019", \
          "0.0348, 0.0710, 0.0930, 0.1302, 0.1954, 0.3087, 0.5009", \
          "0.0353, 0.0710, 0.0931, 0.1305, 0.1952, 0.3078, 0.5007", \
          "0.0352, 0.0711, 0.0933, 0.1307, 0.1950, 0.3084, 0.5003", \
          "0.0353, 0.0713, 0.0934, 0.1310, 0.1953, 0.3080, 0.5007");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00000, 0.00002, 0.00003, 0.00002, 0.00002, 0.00002, 0.00004", \
          "0.00037, 0.00037, 0.00042, 0.00038, 0.00037, 0.00038, 0.00041", \
          "0.00151, 0.00151, 0.00154, 0.00148, 0.00151, 0.00151, 0.00151", \
          "0.00465, 0.00464, 0.00467, 0.00466, 0.00466, 0.00466, 0.00466", \
          "0.01245, 0.01246, 0.01246, 0.01245, 0.01246, 0.01245, 0.01247", \
          "0.02996, 0.02997, 0.02997, 0.02996, 0.02996, 0.02997, 0.02996", \
          "0.06726, 0.06724, 0.06723, 0.06727, 0.06724, 0.06725, 0.06726");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04630, 0.04632, 0.04631, 0.04631, 0.04631, 0.04631, 0.04631", \
          "0.04716, 0.04716, 0.04715, 0.04716, 0.04716, 0.04716, 0.04716", \
          "0.04881, 0.04881, 0.04881, 0.04881, 0.04881, 0.04881, 0.04881", \
          "0.05267, 0.05267, 0.05267, 0.05267, 0.05267, 0.05267, 0.05266", \
          "0.06119, 0.06118, 0.06118, 0.06118, 0.06118, 0.06118, 0.06118", \
          "0.07926, 0.07926, 0.07925, 0.07926, 0.07925, 0.07925, 0.07926", \
          "0.11687, 0.11685, 0.11686, 0.11685, 0.11684, 0.11684, 0.11686");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.36685, 0.35391, 0.35202, 0.35113, 0.35153, 0.35265, 0.35352", \
          "0.37654, 0.36358, 0.36188, 0.36078, 0.36121, 0.36281, 0.36288", \
          "0.38760, 0.37467, 0.37296, 0.37144, 0.37225, 0.37380, 0.37379", \
          "0.40930, 0.39586, 0.39437, 0.39312, 0.39396, 0.39527, 0.39550", \
          "0.44892, 0.43593, 0.43406, 0.43314, 0.43354, 0.43476, 0.43524", \
          "0.51866, 0.50566, 0.50369, 0.50283, 0.50319, 0.50442, 0.50645", \
          "0.63928, 0.62621, 0.62428, 0.62335, 0.62366, 0.62489, 0.62633");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.38182, 0.36224, 0.35927, 0.35709, 0.35534, 0.35399, 0.35309", \
          "0.37951, 0.36002, 0.35695, 0.35475, 0.35304, 0.35169, 0.35089", \
          "0.37940, 0.36023, 0.35721, 0.35497, 0.35327, 0.35154, 0.35109", \
          "0.37812, 0.35882, 0.35581, 0.35350, 0.35177, 0.35045, 0.34971", \
          "0.38038, 0.36096, 0.35790, 0.35570, 0.35402, 0.35272, 0.35185", \
          "0.39263, 0.37297, 0.36984, 0.36757, 0.36593, 0.36463, 0.36369", \
          "0.43033, 0.41015, 0.40687, 0.40450, 0.40269, 0.40145, 0.40049");
        }
      }
    }
  }
}
