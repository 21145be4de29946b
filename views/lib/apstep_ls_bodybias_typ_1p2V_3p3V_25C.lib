/* apstep_ls_bodybias_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_ls_bodybias at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_ls_bodybias_typ_1p2V_3p3V_25C) {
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
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C;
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
  cell (apstep_ls_bodybias) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 50287.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 49917.8;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 5.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 50637.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 14.6;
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
      capacitance : 0.02860;
      rise_capacitance : 0.02860;
      fall_capacitance : 0.02860;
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
          "0.2810, 0.3783, 0.4372, 0.5326, 0.6910, 0.9521, 1.3862", \
          "0.3208, 0.4177, 0.4765, 0.5718, 0.7300, 0.9908, 1.4246", \
          "0.3620, 0.4587, 0.5174, 0.6126, 0.7707, 1.0315, 1.4652", \
          "0.4485, 0.5447, 0.6033, 0.6983, 0.8563, 1.1172, 1.5508", \
          "0.6266, 0.7235, 0.7819, 0.8767, 1.0345, 1.2956, 1.7293", \
          "0.9569, 1.0717, 1.1326, 1.2286, 1.3871, 1.6487, 2.0830", \
          "1.5256, 1.6879, 1.7659, 1.8735, 2.0393, 2.3062, 2.7445");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1069, 0.2012, 0.2743, 0.3999, 0.6154, 0.9765, 1.5809", \
          "0.1068, 0.2013, 0.2738, 0.4003, 0.6145, 0.9759, 1.5807", \
          "0.1069, 0.2013, 0.2742, 0.3994, 0.6142, 0.9752, 1.5806", \
          "0.1071, 0.2014, 0.2737, 0.3993, 0.6143, 0.9746, 1.5802", \
          "0.1107, 0.2032, 0.2742, 0.3992, 0.6138, 0.9758, 1.5793", \
          "0.1397, 0.2205, 0.2856, 0.4035, 0.6136, 0.9762, 1.5789", \
          "0.1896, 0.2751, 0.3294, 0.4322, 0.6258, 0.9786, 1.5779");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.9856, 1.1944, 1.3142, 1.4921, 1.7588, 2.1585, 2.7611", \
          "1.0071, 1.2157, 1.3356, 1.5137, 1.7807, 2.1807, 2.7835", \
          "1.0308, 1.2396, 1.3595, 1.5376, 1.8048, 2.2049, 2.8078", \
          "1.0694, 1.2782, 1.3982, 1.5763, 1.8437, 2.2439, 2.8469", \
          "1.1224, 1.3316, 1.4518, 1.6302, 1.8978, 2.2982, 2.9015", \
          "1.1969, 1.4080, 1.5288, 1.7079, 1.9761, 2.3770, 2.9808", \
          "1.2876, 1.5020, 1.6247, 1.8066, 2.0791, 2.4850, 3.0928");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.3415, 0.5171, 0.6263, 0.7943, 1.0553, 1.4606, 2.0945", \
          "0.3422, 0.5178, 0.6269, 0.7947, 1.0556, 1.4608, 2.0947", \
          "0.3425, 0.5180, 0.6272, 0.7951, 1.0558, 1.4610, 2.0948", \
          "0.3430, 0.5185, 0.6275, 0.7953, 1.0560, 1.4611, 2.0950", \
          "0.3441, 0.5193, 0.6282, 0.7958, 1.0562, 1.4613, 2.0949", \
          "0.3488, 0.5223, 0.6308, 0.7979, 1.0578, 1.4625, 2.0956", \
          "0.3511, 0.5280, 0.6385, 0.8085, 1.0712, 1.4767, 2.1083");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00154, -0.00154, -0.00153, -0.00155, -0.00154, -0.00155, -0.00153", \
          "-0.00191, -0.00191, -0.00191, -0.00191, -0.00195, -0.00191, -0.00190", \
          "-0.00184, -0.00184, -0.00182, -0.00187, -0.00184, -0.00184, -0.00181", \
          "-0.00130, -0.00128, -0.00130, -0.00129, -0.00129, -0.00128, -0.00128", \
          "0.00045, 0.00045, 0.00045, 0.00045, 0.00046, 0.00046, 0.00046", \
          "0.00484, 0.00483, 0.00484, 0.00484, 0.00484, 0.00484, 0.00485", \
          "0.01455, 0.01456, 0.01456, 0.01456, 0.01456, 0.01456, 0.01457");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02746, 0.02746, 0.02746, 0.02744, 0.02745, 0.02745, 0.02742", \
          "0.02722, 0.02723, 0.02723, 0.02723, 0.02722, 0.02722, 0.02719", \
          "0.02746, 0.02746, 0.02746, 0.02746, 0.02746, 0.02745, 0.02741", \
          "0.02819, 0.02820, 0.02819, 0.02819, 0.02819, 0.02819, 0.02816", \
          "0.03002, 0.03002, 0.03002, 0.03001, 0.03002, 0.03000, 0.02999", \
          "0.03415, 0.03415, 0.03415, 0.03414, 0.03413, 0.03413, 0.03412", \
          "0.04306, 0.04306, 0.04306, 0.04306, 0.04305, 0.04305, 0.04304");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.54737, 0.57211, 0.58606, 0.60657, 0.63735, 0.68548, 0.76161", \
          "0.54157, 0.56572, 0.57961, 0.60008, 0.63112, 0.67894, 0.75481", \
          "0.53929, 0.56289, 0.57657, 0.59699, 0.62794, 0.67594, 0.75184", \
          "0.54116, 0.56382, 0.57713, 0.59725, 0.62817, 0.67638, 0.75273", \
          "0.55432, 0.57582, 0.58857, 0.60830, 0.63899, 0.68733, 0.76388", \
          "0.58302, 0.60768, 0.62116, 0.64127, 0.67221, 0.72077, 0.79834", \
          "0.63226, 0.66592, 0.68281, 0.70617, 0.73994, 0.79066, 0.86975");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.83626, 0.98686, 1.07353, 1.20350, 1.40023, 1.69991, 2.15857", \
          "0.82606, 0.97633, 1.06298, 1.19284, 1.39013, 1.69004, 2.14915", \
          "0.82166, 0.97177, 1.05847, 1.18832, 1.38574, 1.68598, 2.14499", \
          "0.81732, 0.96736, 1.05407, 1.18394, 1.38170, 1.68204, 2.14119", \
          "0.81245, 0.96259, 1.04958, 1.17977, 1.37777, 1.67856, 2.13793", \
          "0.80953, 0.96079, 1.04814, 1.17892, 1.37746, 1.67885, 2.13908", \
          "0.79814, 0.95202, 1.04106, 1.17417, 1.37620, 1.68040, 2.14317");
        }
      }
    }
  }
}
