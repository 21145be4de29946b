/* apstep_lsup_2_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_fast_1p32V_3p6V_m40C) {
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
  cell (apstep_lsup_2) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 77.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 15.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 92.9;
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
      capacitance : 0.01829;
      rise_capacitance : 0.01830;
      fall_capacitance : 0.01829;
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
          "0.3511, 0.4115, 0.4493, 0.5114, 0.6155, 0.7891, 1.0793", \
          "0.3898, 0.4503, 0.4881, 0.5502, 0.6544, 0.8282, 1.1178", \
          "0.4292, 0.4896, 0.5274, 0.5895, 0.6937, 0.8675, 1.1572", \
          "0.5044, 0.5649, 0.6027, 0.6648, 0.7690, 0.9429, 1.2319", \
          "0.6432, 0.7037, 0.7414, 0.8036, 0.9077, 1.0817, 1.3717", \
          "0.8938, 0.9542, 0.9921, 1.0541, 1.1583, 1.3323, 1.6229", \
          "1.3421, 1.4026, 1.4405, 1.5025, 1.6068, 1.7805, 2.0697");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0369, 0.1056, 0.1554, 0.2404, 0.3860, 0.6305, 1.0356", \
          "0.0369, 0.1056, 0.1557, 0.2404, 0.3864, 0.6327, 1.0336", \
          "0.0369, 0.1059, 0.1557, 0.2413, 0.3854, 0.6325, 1.0334", \
          "0.0369, 0.1060, 0.1557, 0.2411, 0.3851, 0.6336, 1.0370", \
          "0.0369, 0.1060, 0.1553, 0.2408, 0.3886, 0.6336, 1.0379", \
          "0.0371, 0.1059, 0.1553, 0.2408, 0.3864, 0.6339, 1.0402", \
          "0.0368, 0.1060, 0.1558, 0.2403, 0.3879, 0.6282, 1.0432");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2947, 0.3416, 0.3660, 0.4018, 0.4575, 0.5475, 0.6964", \
          "0.3254, 0.3722, 0.3966, 0.4325, 0.4881, 0.5780, 0.7271", \
          "0.3553, 0.4021, 0.4265, 0.4624, 0.5180, 0.6079, 0.7571", \
          "0.4064, 0.4531, 0.4776, 0.5134, 0.5691, 0.6591, 0.8081", \
          "0.4813, 0.5281, 0.5525, 0.5884, 0.6441, 0.7341, 0.8831", \
          "0.5879, 0.6347, 0.6591, 0.6950, 0.7507, 0.8406, 0.9897", \
          "0.7415, 0.7881, 0.8125, 0.8484, 0.9041, 0.9940, 1.1430");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0355, 0.0715, 0.0934, 0.1307, 0.1956, 0.3084, 0.5019", \
          "0.0356, 0.0715, 0.0934, 0.1305, 0.1951, 0.3084, 0.5014", \
          "0.0356, 0.0714, 0.0933, 0.1305, 0.1956, 0.3086, 0.5007", \
          "0.0354, 0.0712, 0.0934, 0.1305, 0.1956, 0.3082, 0.5024", \
          "0.0353, 0.0712, 0.0935, 0.1306, 0.1956, 0.3085, 0.5009", \
          "0.0355, 0.0715, 0.0935, 0.1309, 0.1954, 0.3081, 0.5016", \
          "0.0355, 0.0716, 0.0939, 0.1309, 0.1952, 0.3082, 0.5014");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00022, 0.00017, 0.00022, 0.00022, 0.00022, 0.00022, 0.00022", \
          "0.00003, 0.00005, 0.00005, 0.00005, 0.00005, 0.00005, 0.00004", \
          "0.00013, 0.00013, 0.00013, 0.00013, 0.00013, 0.00012, 0.00013", \
          "0.00056, 0.00056, 0.00056, 0.00058, 0.00056, 0.00056, 0.00055", \
          "0.00190, 0.00190, 0.00190, 0.00190, 0.00190, 0.00190, 0.00189", \
          "0.00535, 0.00533, 0.00534, 0.00534, 0.00534, 0.00533, 0.00533", \
          "0.01329, 0.01328, 0.01328, 0.01328, 0.01329, 0.01328, 0.01330");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03043, 0.03043, 0.03044, 0.03043, 0.03043, 0.03043, 0.03042", \
          "0.03031, 0.03030, 0.03030, 0.03030, 0.03031, 0.03030, 0.03030", \
          "0.03054, 0.03054, 0.03054, 0.03054, 0.03054, 0.03054, 0.03054", \
          "0.03122, 0.03122, 0.03123, 0.03122, 0.03122, 0.03122, 0.03122", \
          "0.03291, 0.03291, 0.03291, 0.03291, 0.03291, 0.03291, 0.03291", \
          "0.03674, 0.03674, 0.03674, 0.03674, 0.03674, 0.03675, 0.03674", \
          "0.04505, 0.04504, 0.04504, 0.04505, 0.04504, 0.04504, 0.04504");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.37430, 0.36172, 0.35940, 0.35853, 0.35893, 0.36020, 0.36036", \
          "0.38241, 0.36947, 0.36750, 0.36669, 0.36707, 0.36832, 0.36900", \
          "0.39509, 0.38217, 0.37996, 0.37932, 0.37977, 0.38082, 0.38110", \
          "0.42210, 0.40913, 0.40719, 0.40662, 0.40676, 0.40800, 0.40831", \
          "0.47227, 0.45937, 0.45737, 0.45655, 0.45661, 0.45818, 0.45893", \
          "0.55941, 0.54638, 0.54449, 0.54352, 0.54391, 0.54517, 0.55001", \
          "0.70627, 0.69329, 0.69129, 0.69029, 0.69071, 0.69202, 0.69077");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.41093, 0.39060, 0.38724, 0.38480, 0.38298, 0.38161, 0.38050", \
          "0.40695, 0.38687, 0.38360, 0.38110, 0.37927, 0.37834, 0.37690", \
          "0.40708, 0.38654, 0.38320, 0.38077, 0.37896, 0.37759, 0.37660", \
          "0.40992, 0.38964, 0.38631, 0.38375, 0.38207, 0.38024, 0.37956", \
          "0.41533, 0.39457, 0.39122, 0.38876, 0.38696, 0.38560, 0.38462", \
          "0.42755, 0.40686, 0.40336, 0.40085, 0.39900, 0.39764, 0.39663", \
          "0.45239, 0.43111, 0.42744, 0.42475, 0.42281, 0.42136, 0.42036");
        }
      }
    }
  }
}
