/* apstep_lsupen_1_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 34 table points. */
library (apstep_lsupen_1_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.00986, 0.01602, 0.02622, 0.0433, 0.07176, 0.1192");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00986, 0.01602, 0.02622, 0.0433, 0.07176, 0.1192");
  }
  cell (apstep_lsupen_1) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 36.3;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 22.2;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 22.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 0.5;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 47.6;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 47.6;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 0.6;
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
      isolation_cell_data_pin : true;
      capacitance : 0.00956;
      rise_capacitance : 0.00962;
      fall_capacitance : 0.00951;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01080;
      rise_capacitance : 0.01079;
      fall_capacitance : 0.01081;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.1192;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.5540, 0.6772, 0.7543, 0.8826, 1.1028, 1.4763, 2.1058", \
          "0.5910, 0.7138, 0.7909, 0.9193, 1.1397, 1.5133, 2.1429", \
          "0.6301, 0.7528, 0.8297, 0.9583, 1.1787, 1.5524, 2.1803", \
          "0.7163, 0.8386, 0.9157, 1.0441, 1.2645, 1.6383, 2.2679", \
          "0.9043, 1.0264, 1.1034, 1.2319, 1.4521, 1.8253, 2.4526", \
          "1.3074, 1.4292, 1.5059, 1.6338, 1.8529, 2.2241, 2.8494", \
          "2.1395, 2.2572, 2.3319, 2.4576, 2.6734, 3.0395, 3.6582");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1873, 0.3267, 0.4294, 0.6085, 0.9216, 1.4537, 2.3517", \
          "0.1869, 0.3260, 0.4289, 0.6081, 0.9223, 1.4532, 2.3462", \
          "0.1858, 0.3256, 0.4284, 0.6078, 0.9234, 1.4535, 2.3458", \
          "0.1853, 0.3246, 0.4278, 0.6078, 0.9227, 1.4530, 2.3505", \
          "0.1848, 0.3241, 0.4275, 0.6076, 0.9227, 1.4531, 2.3502", \
          "0.1829, 0.3230, 0.4267, 0.6072, 0.9223, 1.4533, 2.3426", \
          "0.1841, 0.3211, 0.4252, 0.6063, 0.9232, 1.4533, 2.3495");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.8335, 0.9031, 0.9409, 0.9946, 1.0717, 1.1826, 1.3488", \
          "0.8558, 0.9252, 0.9630, 1.0166, 1.0936, 1.2047, 1.3709", \
          "0.8831, 0.9523, 0.9900, 1.0438, 1.1206, 1.2319, 1.3980", \
          "0.9336, 1.0030, 1.0408, 1.0943, 1.1712, 1.2824, 1.4485", \
          "1.0134, 1.0827, 1.1203, 1.1741, 1.2509, 1.3620, 1.5282", \
          "1.1271, 1.1964, 1.2337, 1.2875, 1.3643, 1.4755, 1.6417", \
          "1.2899, 1.3592, 1.3971, 1.4508, 1.5278, 1.6392, 1.8056");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1344, 0.1776, 0.2033, 0.2436, 0.3083, 0.4158, 0.5978", \
          "0.1336, 0.1773, 0.2034, 0.2440, 0.3085, 0.4157, 0.5983", \
          "0.1336, 0.1776, 0.2034, 0.2439, 0.3085, 0.4157, 0.5973", \
          "0.1345, 0.1773, 0.2034, 0.2441, 0.3084, 0.4157, 0.5987", \
          "0.1344, 0.1773, 0.2034, 0.2441, 0.3085, 0.4157, 0.5978", \
          "0.1341, 0.1776, 0.2036, 0.2439, 0.3084, 0.4158, 0.5980", \
          "0.1346, 0.1784, 0.2041, 0.2446, 0.3091, 0.4167, 0.5974");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00064, -0.00054, -0.00063, -0.00063, -0.00073, -0.00062, -0.00063", \
          "-0.00086, -0.00095, -0.00086, -0.00086, -0.00086, -0.00086, -0.00097", \
          "-0.00086, -0.00090, -0.00089, -0.00089, -0.00089, -0.00089, -0.00093", \
          "-0.00078, -0.00081, -0.00081, -0.00081, -0.00081, -0.00078, -0.00081", \
          "-0.00042, -0.00043, -0.00043, -0.00042, -0.00043, -0.00043, -0.00043", \
          "0.00062, 0.00061, 0.00061, 0.00061, 0.00061, 0.00061, 0.00061", \
          "0.00313, 0.00311, 0.00312, 0.00312, 0.00312, 0.00313, 0.00312");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01411, 0.01413, 0.01411, 0.01411, 0.01413, 0.01411, 0.01413", \
          "0.01392, 0.01392, 0.01392, 0.01392, 0.01392, 0.01385, 0.01385", \
          "0.01387, 0.01399, 0.01387, 0.01400, 0.01401, 0.01393, 0.01394", \
          "0.01410, 0.01410, 0.01405, 0.01410, 0.01407, 0.01412, 0.01405", \
          "0.01457, 0.01454, 0.01455, 0.01457, 0.01458, 0.01455, 0.01457", \
          "0.01573, 0.01571, 0.01572, 0.01571, 0.01572, 0.01570, 0.01571", \
          "0.01831, 0.01831, 0.01831, 0.01832, 0.01832, 0.01831, 0.01832");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.27069, 0.26361, 0.26108, 0.25846, 0.25625, 0.25461, 0.25397", \
          "0.26790, 0.26090, 0.25840, 0.25584, 0.25360, 0.25210, 0.25153", \
          "0.26646, 0.25947, 0.25701, 0.25449, 0.25225, 0.25080, 0.25026", \
          "0.26782, 0.26085, 0.25849, 0.25586, 0.25361, 0.25226, 0.25162", \
          "0.27840, 0.27149, 0.26908, 0.26662, 0.26413, 0.26246, 0.26166", \
          "0.31335, 0.30676, 0.30429, 0.30149, 0.29871, 0.29612, 0.29437", \
          "0.39981, 0.39256, 0.38949, 0.38580, 0.38153, 0.37684, 0.37247");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.29097, 0.28230, 0.27872, 0.27507, 0.27178, 0.26898, 0.26674", \
          "0.28692, 0.27806, 0.27456, 0.27089, 0.26760, 0.26476, 0.26245", \
          "0.28502, 0.27612, 0.27263, 0.26902, 0.26563, 0.26292, 0.26058", \
          "0.28425, 0.27525, 0.27168, 0.26802, 0.26468, 0.26186, 0.25978", \
          "0.28531, 0.27628, 0.27272, 0.26903, 0.26569, 0.26291, 0.26062", \
          "0.28806, 0.27896, 0.27538, 0.27160, 0.26824, 0.26543, 0.26316", \
          "0.29394, 0.28481, 0.28123, 0.27747, 0.27409, 0.27133, 0.26904");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1386, 0.2639, 0.3478, 0.4849, 0.7133, 1.0929, 1.7284", \
          "0.1461, 0.2693, 0.3536, 0.4920, 0.7216, 1.1031, 1.7421", \
          "0.1633, 0.2820, 0.3646, 0.5016, 0.7306, 1.1112, 1.7519", \
          "0.2015, 0.3206, 0.4000, 0.5329, 0.7581, 1.1358, 1.7700", \
          "0.2824, 0.4075, 0.4892, 0.6179, 0.8350, 1.2033, 1.8252", \
          "0.4346, 0.5771, 0.6631, 0.7987, 1.0181, 1.3736, 1.9781", \
          "0.7114, 0.8909, 0.9927, 1.1443, 1.3765, 1.7450, 2.3376");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1327, 0.2980, 0.4139, 0.6054, 0.9251, 1.4591, 2.3484", \
          "0.1317, 0.2983, 0.4134, 0.6051, 0.9234, 1.4589, 2.3496", \
          "0.1389, 0.2979, 0.4134, 0.6053, 0.9237, 1.4589, 2.3506", \
          "0.1575, 0.3080, 0.4183, 0.6048, 0.9238, 1.4583, 2.3507", \
          "0.1896, 0.3374, 0.4414, 0.6206, 0.9322, 1.4566, 2.3506", \
          "0.2593, 0.4040, 0.5053, 0.6741, 0.9677, 1.4777, 2.3536", \
          "0.3877, 0.5393, 0.6426, 0.8097, 1.0931, 1.5667, 2.4075");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0397, 0.0699, 0.0902, 0.1233, 0.1783, 0.2695, 0.4211", \
          "0.0556, 0.0889, 0.1090, 0.1420, 0.1969, 0.2879, 0.4395", \
          "0.0599, 0.1039, 0.1278, 0.1617, 0.2163, 0.3072, 0.4584", \
          "0.0565, 0.1154, 0.1475, 0.1926, 0.2557, 0.3467, 0.4975", \
          "0.0315, 0.1115, 0.1550, 0.2164, 0.3018, 0.4185, 0.5777", \
          "-0.0421, 0.0651, 0.1240, 0.2083, 0.3253, 0.4846, 0.6991", \
          "-0.2202, -0.0786, 0.0005, 0.1148, 0.2751, 0.4937, 0.7885");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0348, 0.0728, 0.0989, 0.1421, 0.2144, 0.3350, 0.5356", \
          "0.0507, 0.0791, 0.1019, 0.1424, 0.2144, 0.3347, 0.5355", \
          "0.0701, 0.0996, 0.1182, 0.1531, 0.2178, 0.3346, 0.5356", \
          "0.1033, 0.1399, 0.1614, 0.1933, 0.2466, 0.3485, 0.5366", \
          "0.1608, 0.2098, 0.2363, 0.2747, 0.3329, 0.4195, 0.5785", \
          "0.2608, 0.3278, 0.3633, 0.4139, 0.4858, 0.5874, 0.7388", \
          "0.4365, 0.5364, 0.5859, 0.6572, 0.7516, 0.8807, 1.0636");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00001, -0.00000, -0.00000, -0.00000, -0.00000, 0.00001, 0.00000", \
          "-0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, 0.00000, -0.00000, 0.00000", \
          "0.00000, 0.00000, -0.00000, -0.00000, 0.00000, 0.00000, 0.00000", \
          "0.00021, 0.00000, 0.00000, 0.00000, 0.00000, -0.00000, 0.00000", \
          "0.00021, 0.00020, 0.00020, 0.00019, 0.00018, 0.00017, 0.00015", \
          "0.00020, 0.00020, 0.00020, 0.00020, 0.00020, 0.00019, 0.00017");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "-0.00001, -0.00000, -0.00000, -0.00000, -0.00000, 0.00001, 0.00000", \
          "-0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, 0.00000, -0.00000, 0.00000", \
          "0.00000, 0.00000, -0.00000, -0.00000, 0.00000, 0.00000, 0.00000", \
          "-0.00021, 0.00000, 0.00000, 0.00000, 0.00000, -0.00000, 0.00000", \
          "-0.00020, -0.00020, -0.00020, -0.00019, -0.00018, -0.00016, -0.00015", \
          "-0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00019, -0.00017");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.04601, 0.04760, 0.04820, 0.04854, 0.04879, 0.04940, 0.04925", \
          "0.04466, 0.04546, 0.04588, 0.04645, 0.04705, 0.04764, 0.04805", \
          "0.04793, 0.04717, 0.04704, 0.04709, 0.04728, 0.04757, 0.04793", \
          "0.05879, 0.05530, 0.05394, 0.05250, 0.05122, 0.05020, 0.04957", \
          "0.16322, 0.07805, 0.07478, 0.07086, 0.06659, 0.06197, 0.05822", \
          "0.22170, 0.21150, 0.20655, 0.20013, 0.19191, 0.18324, 0.17303", \
          "0.34314, 0.32785, 0.31959, 0.30956, 0.29551, 0.27791, 0.25795");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04601, 0.04760, 0.04820, 0.04854, 0.04879, 0.04940, 0.04925", \
          "0.04466, 0.04546, 0.04588, 0.04645, 0.04705, 0.04764, 0.04805", \
          "0.04793, 0.04717, 0.04704, 0.04709, 0.04728, 0.04757, 0.04793", \
          "0.05879, 0.05530, 0.05394, 0.05250, 0.05122, 0.05020, 0.04957", \
          "0.00717, 0.07805, 0.07478, 0.07086, 0.06659, 0.06197, 0.05822", \
          "0.06445, 0.05086, 0.04397, 0.03513, 0.02452, 0.01307, 0.00177", \
          "0.18461, 0.16510, 0.15442, 0.13997, 0.12156, 0.09998, 0.07611");
        }
      }
    }
  }
}
