/* apstep_lsup_1_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_fast_1p65V_3p6V_m40C) {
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
    index_2 ("0.001, 0.0203, 0.03374, 0.05597, 0.09318, 0.15522, 0.2586");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0203, 0.03374, 0.05597, 0.09318, 0.15522, 0.2586");
  }
  cell (apstep_lsup_1) {
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 316.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 175.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 449.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.0;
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
      capacitance : 0.01405;
      rise_capacitance : 0.01404;
      fall_capacitance : 0.01406;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.2586;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.0858, 0.2248, 0.3177, 0.4702, 0.7248, 1.1521, 1.8551", \
          "0.1190, 0.2565, 0.3495, 0.5020, 0.7566, 1.1815, 1.8866", \
          "0.1516, 0.2868, 0.3793, 0.5317, 0.7867, 1.2106, 1.9172", \
          "0.2037, 0.3373, 0.4289, 0.5806, 0.8349, 1.2621, 1.9648", \
          "0.2846, 0.4181, 0.5082, 0.6585, 0.9117, 1.3380, 2.0411", \
          "0.4089, 0.5435, 0.6317, 0.7797, 1.0310, 1.4530, 2.1568", \
          "0.5942, 0.7308, 0.8171, 0.9627, 1.2110, 1.6293, 2.3312");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0332, 0.2148, 0.3415, 0.5573, 0.9187, 1.5043, 2.4829", \
          "0.0332, 0.2147, 0.3416, 0.5554, 0.9185, 1.5102, 2.4795", \
          "0.0350, 0.2148, 0.3415, 0.5567, 0.9068, 1.5109, 2.4797", \
          "0.0406, 0.2148, 0.3413, 0.5573, 0.9186, 1.5097, 2.4773", \
          "0.0483, 0.2157, 0.3421, 0.5548, 0.9188, 1.5127, 2.4799", \
          "0.0577, 0.2177, 0.3424, 0.5521, 0.9086, 1.5085, 2.4885", \
          "0.0663, 0.2207, 0.3432, 0.5533, 0.9109, 1.4971, 2.4869");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2933, 0.4019, 0.4562, 0.5383, 0.6707, 0.8899, 1.2565", \
          "0.3099, 0.4185, 0.4728, 0.5549, 0.6872, 0.9065, 1.2723", \
          "0.3182, 0.4267, 0.4810, 0.5631, 0.6954, 0.9148, 1.2809", \
          "0.3305, 0.4387, 0.4930, 0.5751, 0.7074, 0.9266, 1.2930", \
          "0.3475, 0.4565, 0.5111, 0.5935, 0.7259, 0.9452, 1.3114", \
          "0.3776, 0.4867, 0.5412, 0.6236, 0.7561, 0.9759, 1.3418", \
          "0.4246, 0.5386, 0.5953, 0.6795, 0.8134, 1.0333, 1.3992");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0534, 0.1386, 0.1927, 0.2859, 0.4500, 0.7361, 1.2288", \
          "0.0534, 0.1387, 0.1927, 0.2854, 0.4507, 0.7353, 1.2158", \
          "0.0532, 0.1386, 0.1926, 0.2855, 0.4506, 0.7350, 1.2152", \
          "0.0531, 0.1386, 0.1926, 0.2857, 0.4509, 0.7357, 1.2159", \
          "0.0536, 0.1395, 0.1935, 0.2867, 0.4516, 0.7361, 1.2170", \
          "0.0541, 0.1395, 0.1935, 0.2870, 0.4521, 0.7354, 1.2158", \
          "0.0594, 0.1466, 0.2013, 0.2931, 0.4561, 0.7383, 1.2160");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00290, -0.00288, -0.00291, -0.00291, -0.00291, -0.00293, -0.00292", \
          "-0.00220, -0.00212, -0.00220, -0.00220, -0.00220, -0.00201, -0.00219", \
          "-0.00020, -0.00030, -0.00039, -0.00029, -0.00030, -0.00022, -0.00021", \
          "0.00463, 0.00458, 0.00454, 0.00458, 0.00458, 0.00451, 0.00463", \
          "0.01588, 0.01587, 0.01590, 0.01586, 0.01585, 0.01586, 0.01587", \
          "0.04025, 0.04026, 0.04027, 0.04026, 0.04025, 0.04025, 0.04025", \
          "0.09108, 0.09105, 0.09105, 0.09106, 0.09108, 0.09108, 0.09108");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03928, 0.03937, 0.03933, 0.03930, 0.03929, 0.03934, 0.03931", \
          "0.04085, 0.04084, 0.04084, 0.04084, 0.04087, 0.04083, 0.04084", \
          "0.04325, 0.04325, 0.04325, 0.04326, 0.04317, 0.04334, 0.04325", \
          "0.04874, 0.04875, 0.04874, 0.04869, 0.04870, 0.04872, 0.04874", \
          "0.06064, 0.06064, 0.06064, 0.06064, 0.06060, 0.06064, 0.06064", \
          "0.08553, 0.08553, 0.08556, 0.08552, 0.08551, 0.08555, 0.08556", \
          "0.13671, 0.13671, 0.13670, 0.13670, 0.13671, 0.13672, 0.13672");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.19537, 0.19830, 0.19874, 0.19944, 0.19991, 0.20228, 0.19977", \
          "0.20256, 0.20391, 0.20464, 0.20538, 0.20600, 0.20784, 0.20602", \
          "0.21455, 0.21331, 0.21383, 0.21442, 0.21498, 0.21616, 0.21510", \
          "0.23594, 0.23109, 0.23067, 0.23066, 0.23088, 0.23248, 0.23072", \
          "0.27362, 0.26451, 0.26255, 0.26115, 0.26031, 0.26383, 0.25981", \
          "0.33709, 0.32352, 0.31967, 0.31604, 0.31303, 0.31333, 0.30996", \
          "0.43875, 0.42170, 0.41626, 0.41035, 0.40468, 0.39997, 0.39546");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.24289, 0.23044, 0.22812, 0.22665, 0.22483, 0.22416, 0.22294", \
          "0.23730, 0.22439, 0.22234, 0.22056, 0.21915, 0.21813, 0.21717", \
          "0.23256, 0.21960, 0.21752, 0.21576, 0.21428, 0.21329, 0.21240", \
          "0.22772, 0.21447, 0.21229, 0.21055, 0.20897, 0.20776, 0.20695", \
          "0.22711, 0.21362, 0.21140, 0.20954, 0.20805, 0.20689, 0.20609", \
          "0.23746, 0.22381, 0.22153, 0.21964, 0.21811, 0.21695, 0.21608", \
          "0.28121, 0.26566, 0.26292, 0.26063, 0.25871, 0.25723, 0.25614");
        }
      }
    }
  }
}
