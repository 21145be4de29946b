/* apstep_lsdn_2_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 49 table points. */
library (apstep_lsdn_2_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsdn_2) {
    area : 38.1024;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 444.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 682.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 206.8;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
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
      level_shifter_data_pin : true;
      capacitance : 0.00692;
      rise_capacitance : 0.00691;
      fall_capacitance : 0.00692;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1477, 0.2410, 0.2919, 0.3719, 0.5026, 0.7202, 1.0796", \
          "0.1694, 0.2622, 0.3132, 0.3933, 0.5246, 0.7426, 1.1018", \
          "0.1900, 0.2827, 0.3337, 0.4140, 0.5454, 0.7624, 1.1225", \
          "0.2059, 0.3102, 0.3625, 0.4433, 0.5749, 0.7934, 1.1530", \
          "0.1934, 0.3059, 0.3623, 0.4491, 0.5873, 0.8050, 1.1659", \
          "0.1056, 0.2315, 0.2906, 0.3784, 0.5168, 0.7421, 1.1118", \
          "-0.1687, -0.0218, 0.0435, 0.1351, 0.2749, 0.4987, 0.8678");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0429, 0.1383, 0.2034, 0.3122, 0.5003, 0.8077, 1.3189", \
          "0.0430, 0.1389, 0.2034, 0.3121, 0.5009, 0.8063, 1.3197", \
          "0.0436, 0.1389, 0.2034, 0.3127, 0.5000, 0.8068, 1.3197", \
          "0.0548, 0.1487, 0.2090, 0.3152, 0.4990, 0.8038, 1.3197", \
          "0.0653, 0.1620, 0.2267, 0.3328, 0.5114, 0.8180, 1.3183", \
          "0.0836, 0.1790, 0.2411, 0.3450, 0.5246, 0.8310, 1.3417", \
          "0.1145, 0.2111, 0.2696, 0.3666, 0.5397, 0.8413, 1.3603");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4346, 0.5389, 0.5860, 0.6536, 0.7578, 0.9254, 1.2029", \
          "0.4565, 0.5605, 0.6073, 0.6748, 0.7791, 0.9469, 1.2245", \
          "0.4954, 0.5993, 0.6463, 0.7138, 0.8179, 0.9858, 1.2630", \
          "0.5920, 0.6959, 0.7428, 0.8104, 0.9145, 1.0819, 1.3598", \
          "0.8057, 0.9096, 0.9563, 1.0238, 1.1278, 1.2956, 1.5732", \
          "1.2487, 1.3525, 1.3991, 1.4666, 1.5706, 1.7384, 2.0159", \
          "2.1455, 2.2491, 2.2956, 2.3630, 2.4668, 2.6346, 2.9120");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0762, 0.1435, 0.1863, 0.2568, 0.3801, 0.5990, 0.9694", \
          "0.0760, 0.1443, 0.1860, 0.2568, 0.3814, 0.5972, 0.9685", \
          "0.0765, 0.1440, 0.1863, 0.2564, 0.3814, 0.6004, 0.9694", \
          "0.0766, 0.1444, 0.1860, 0.2567, 0.3808, 0.5996, 0.9710", \
          "0.0760, 0.1443, 0.1864, 0.2566, 0.3818, 0.5972, 0.9692", \
          "0.0759, 0.1444, 0.1865, 0.2565, 0.3818, 0.6001, 0.9733", \
          "0.0778, 0.1453, 0.1874, 0.2573, 0.3810, 0.6015, 0.9780");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01019, 0.01065, 0.01096, 0.01097, 0.01105, 0.01117, 0.01101", \
          "0.00963, 0.01003, 0.01020, 0.01038, 0.01047, 0.01052, 0.01046", \
          "0.00934, 0.00968, 0.00983, 0.00999, 0.01013, 0.01015, 0.01015", \
          "0.00902, 0.00931, 0.00945, 0.00962, 0.00976, 0.00980, 0.00981", \
          "0.00875, 0.00895, 0.00910, 0.00924, 0.00937, 0.00948, 0.00946", \
          "0.00855, 0.00864, 0.00875, 0.00889, 0.00901, 0.00911, 0.00905", \
          "0.00857, 0.00841, 0.00849, 0.00858, 0.00870, 0.00880, 0.00904");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01019, 0.01065, 0.01096, 0.01097, 0.01105, 0.01117, 0.01101", \
          "0.00963, 0.01003, 0.01020, 0.01038, 0.01047, 0.01052, 0.01046", \
          "0.00934, 0.00968, 0.00983, 0.00999, 0.01013, 0.01015, 0.01015", \
          "0.00902, 0.00931, 0.00945, 0.00962, 0.00976, 0.00980, 0.00981", \
          "0.00875, 0.00895, 0.00910, 0.00924, 0.00937, 0.00948, 0.00946", \
          "0.00855, 0.00864, 0.00875, 0.00889, 0.00901, 0.00911, 0.00905", \
          "0.00857, 0.00841, 0.00849, 0.00858, 0.00870, 0.00880, 0.00904");
        }
      }
    }
  }
}
