/* apstep_lswr_2_fast_1p32V_3p6V_m40C_VDDL0p6V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V, VDDL 0.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_2_fast_1p32V_3p6V_m40C_VDDL0p6V) {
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
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C_VDDL0p6V) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C_VDDL0p6V;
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
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 737.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1336.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 5.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 126.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 7.3;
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
      capacitance : 0.00751;
      rise_capacitance : 0.00751;
      fall_capacitance : 0.00751;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1774, 0.2768, 0.3323, 0.4222, 0.5709, 0.8175, 1.2264", \
          "0.2189, 0.3181, 0.3736, 0.4636, 0.6123, 0.8589, 1.2677", \
          "0.2603, 0.3593, 0.4148, 0.5047, 0.6536, 0.9001, 1.3089", \
          "0.3441, 0.4424, 0.4978, 0.5876, 0.7365, 0.9831, 1.3920", \
          "0.5029, 0.6061, 0.6610, 0.7504, 0.8989, 1.1455, 1.5545", \
          "0.7507, 0.8879, 0.9487, 1.0395, 1.1875, 1.4330, 1.8418", \
          "1.1225, 1.3124, 1.3968, 1.5092, 1.6699, 1.9224, 2.3343");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0680, 0.1609, 0.2315, 0.3525, 0.5581, 0.9017, 1.4752", \
          "0.0679, 0.1610, 0.2314, 0.3525, 0.5582, 0.9018, 1.4754", \
          "0.0679, 0.1609, 0.2315, 0.3524, 0.5581, 0.9020, 1.4754", \
          "0.0682, 0.1610, 0.2315, 0.3525, 0.5579, 0.9024, 1.4752", \
          "0.0845, 0.1652, 0.2330, 0.3527, 0.5580, 0.9018, 1.4753", \
          "0.1258, 0.2057, 0.2621, 0.3679, 0.5624, 0.9023, 1.4750", \
          "0.1971, 0.2964, 0.3499, 0.4408, 0.6111, 0.9256, 1.4840");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.8414, 0.9221, 0.9593, 1.0124, 1.0943, 1.2277, 1.4489", \
          "0.8606, 0.9412, 0.9785, 1.0315, 1.1134, 1.2468, 1.4680", \
          "0.8952, 0.9759, 1.0131, 1.0662, 1.1480, 1.2814, 1.5026", \
          "0.9771, 1.0578, 1.0951, 1.1480, 1.2299, 1.3631, 1.5843", \
          "1.1530, 1.2336, 1.2709, 1.3237, 1.4057, 1.5390, 1.7602", \
          "1.5128, 1.5933, 1.6305, 1.6833, 1.7649, 1.8982, 2.1195", \
          "2.1731, 2.2547, 2.2923, 2.3455, 2.4269, 2.5600, 2.7810");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0703, 0.1220, 0.1533, 0.2081, 0.3080, 0.4852, 0.7893", \
          "0.0705, 0.1221, 0.1537, 0.2082, 0.3080, 0.4854, 0.7901", \
          "0.0705, 0.1221, 0.1536, 0.2081, 0.3080, 0.4853, 0.7891", \
          "0.0705, 0.1222, 0.1535, 0.2081, 0.3081, 0.4854, 0.7892", \
          "0.0705, 0.1222, 0.1535, 0.2082, 0.3081, 0.4850, 0.7892", \
          "0.0706, 0.1221, 0.1536, 0.2083, 0.3080, 0.4854, 0.7901", \
          "0.0728, 0.1243, 0.1554, 0.2094, 0.3085, 0.4855, 0.7891");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01780, 0.01951, 0.02034, 0.02159, 0.02370, 0.02723, 0.03292", \
          "0.01778, 0.01948, 0.02029, 0.02158, 0.02369, 0.02722, 0.03289", \
          "0.01777, 0.01943, 0.02024, 0.02153, 0.02364, 0.02719, 0.03293", \
          "0.01783, 0.01933, 0.02012, 0.02137, 0.02351, 0.02708, 0.03282", \
          "0.01836, 0.01943, 0.02012, 0.02133, 0.02342, 0.02700, 0.03281", \
          "0.01986, 0.02018, 0.02072, 0.02177, 0.02374, 0.02721, 0.03313", \
          "0.02363, 0.02241, 0.02267, 0.02344, 0.02510, 0.02829, 0.03398");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02238, 0.02388, 0.02463, 0.02573, 0.02738, 0.03012, 0.03479", \
          "0.02208, 0.02356, 0.02431, 0.02537, 0.02704, 0.02979, 0.03444", \
          "0.02196, 0.02342, 0.02414, 0.02524, 0.02691, 0.02966, 0.03430", \
          "0.02187, 0.02333, 0.02408, 0.02513, 0.02678, 0.02955, 0.03418", \
          "0.02182, 0.02324, 0.02401, 0.02506, 0.02671, 0.02946, 0.03410", \
          "0.02182, 0.02327, 0.02400, 0.02507, 0.02669, 0.02942, 0.03405", \
          "0.02182, 0.02329, 0.02395, 0.02498, 0.02663, 0.02935, 0.03397");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00020, -0.00019, -0.00012, -0.00016, -0.00016, -0.00016, -0.00020", \
          "-0.00018, -0.00018, -0.00018, -0.00019, -0.00018, -0.00018, -0.00018", \
          "-0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00020", \
          "-0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022", \
          "-0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00025", \
          "-0.00027, -0.00027, -0.00027, -0.00027, -0.00027, -0.00027, -0.00027", \
          "-0.00028, -0.00028, -0.00028, -0.00028, -0.00028, -0.00028, -0.00028");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00155, 0.00155, 0.00155, 0.00155, 0.00154, 0.00155, 0.00156", \
          "0.00150, 0.00149, 0.00150, 0.00150, 0.00150, 0.00150, 0.00150", \
          "0.00147, 0.00148, 0.00146, 0.00148, 0.00147, 0.00147, 0.00147", \
          "0.00145, 0.00145, 0.00145, 0.00145, 0.00145, 0.00145, 0.00145", \
          "0.00143, 0.00143, 0.00143, 0.00143, 0.00143, 0.00143, 0.00143", \
          "0.00142, 0.00142, 0.00142, 0.00142, 0.00142, 0.00142, 0.00142", \
          "0.00141, 0.00141, 0.00141, 0.00141, 0.00141, 0.00141, 0.00141");
        }
      }
    }
  }
}
