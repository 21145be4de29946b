/* apstep_lsupen_1_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 38 table points. */
library (apstep_lsupen_1_slow_1p08V_3p0V_125C) {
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
  voltage_map (IOVDD, 3.00);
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
    index_2 ("0.001, 0.00622, 0.00986, 0.01587, 0.02594, 0.04273, 0.0707");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00622, 0.00986, 0.01587, 0.02594, 0.04273, 0.0707");
  }
  cell (apstep_lsupen_1) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 295.5;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 150.0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 103.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 252.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 137.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 252.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 133.3;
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
      capacitance : 0.00920;
      rise_capacitance : 0.00930;
      fall_capacitance : 0.00910;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01044;
      rise_capacitance : 0.01044;
      fall_capacitance : 0.01044;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.0707;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "1.5283, 1.6547, 1.7332, 1.8525, 2.0438, 2.3721, 2.9362", \
          "1.5640, 1.6894, 1.7683, 1.8875, 2.0789, 2.4076, 2.9718", \
          "1.5948, 1.7203, 1.7999, 1.9182, 2.1103, 2.4392, 3.0044", \
          "1.6701, 1.7957, 1.8743, 1.9937, 2.1854, 2.5143, 3.0800", \
          "1.8427, 1.9693, 2.0487, 2.1672, 2.3591, 2.6886, 3.2552", \
          "2.2321, 2.3585, 2.4368, 2.5560, 2.7483, 3.0783, 3.6448", \
          "3.0805, 3.2063, 3.2851, 3.4034, 3.5960, 3.9257, 4.4920");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.3881, 0.5145, 0.5956, 0.7386, 1.0017, 1.4737, 2.3115", \
          "0.3877, 0.5133, 0.5949, 0.7388, 1.0016, 1.4736, 2.3023", \
          "0.3859, 0.5108, 0.5911, 0.7381, 1.0008, 1.4732, 2.3096", \
          "0.3840, 0.5101, 0.5909, 0.7367, 0.9998, 1.4721, 2.3050", \
          "0.3807, 0.5065, 0.5890, 0.7342, 0.9984, 1.4728, 2.3060", \
          "0.3798, 0.5062, 0.5879, 0.7330, 0.9976, 1.4724, 2.3075", \
          "0.3757, 0.5042, 0.5871, 0.7331, 0.9974, 1.4705, 2.3088");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.7379, 1.8066, 1.8462, 1.9033, 1.9853, 2.1004, 2.2651", \
          "1.7556, 1.8243, 1.8640, 1.9213, 2.0031, 2.1186, 2.2830", \
          "1.7802, 1.8490, 1.8885, 1.9459, 2.0275, 2.1430, 2.3079", \
          "1.8351, 1.9030, 1.9425, 1.9999, 2.0816, 2.1970, 2.3617", \
          "1.9344, 2.0032, 2.0419, 2.0994, 2.1808, 2.2964, 2.4609", \
          "2.0949, 2.1635, 2.2029, 2.2598, 2.3411, 2.4567, 2.6215", \
          "2.3245, 2.3928, 2.4324, 2.4891, 2.5710, 2.6862, 2.8509");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.2106, 0.2531, 0.2777, 0.3179, 0.3782, 0.4742, 0.6316", \
          "0.2105, 0.2531, 0.2785, 0.3174, 0.3788, 0.4737, 0.6301", \
          "0.2115, 0.2529, 0.2784, 0.3181, 0.3783, 0.4742, 0.6309", \
          "0.2110, 0.2531, 0.2784, 0.3174, 0.3786, 0.4742, 0.6311", \
          "0.2101, 0.2530, 0.2784, 0.3174, 0.3786, 0.4742, 0.6311", \
          "0.2106, 0.2523, 0.2780, 0.3182, 0.3787, 0.4744, 0.6309", \
          "0.2115, 0.2529, 0.2785, 0.3174, 0.3791, 0.4738, 0.6313");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00077, 0.00002, 0.00006, -0.00037, -0.00009, -0.00038, 0.00000", \
          "-0.00056, -0.00069, -0.00041, -0.00054, -0.00044, -0.00055, -0.00055", \
          "-0.00062, -0.00062, -0.00056, -0.00062, -0.00054, -0.00062, -0.00062", \
          "-0.00065, -0.00068, -0.00065, -0.00064, -0.00064, -0.00064, -0.00064", \
          "-0.00055, -0.00055, -0.00056, -0.00056, -0.00056, -0.00056, -0.00056", \
          "-0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022", \
          "0.00066, 0.00066, 0.00066, 0.00066, 0.00066, 0.00065, 0.00066");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01115, 0.01115, 0.01116, 0.01110, 0.01112, 0.01116, 0.01114", \
          "0.01098, 0.01098, 0.01098, 0.01097, 0.01097, 0.01097, 0.01097", \
          "0.01094, 0.01093, 0.01094, 0.01094, 0.01094, 0.01093, 0.01094", \
          "0.01094, 0.01094, 0.01094, 0.01094, 0.01094, 0.01094, 0.01094", \
          "0.01106, 0.01106, 0.01106, 0.01106, 0.01106, 0.01106, 0.01106", \
          "0.01142, 0.01142, 0.01142, 0.01142, 0.01142, 0.01142, 0.01144", \
          "0.01231, 0.01231, 0.01232, 0.01231, 0.01231, 0.01231, 0.01231");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.29905, 0.29184, 0.28860, 0.28463, 0.27998, 0.27477, 0.26936", \
          "0.29723, 0.29008, 0.28690, 0.28294, 0.27828, 0.27318, 0.26767", \
          "0.29447, 0.28736, 0.28428, 0.28026, 0.27587, 0.27074, 0.26541", \
          "0.29170, 0.28473, 0.28149, 0.27779, 0.27329, 0.26817, 0.26294", \
          "0.29080, 0.28398, 0.28092, 0.27708, 0.27273, 0.26766, 0.26260", \
          "0.29670, 0.29009, 0.28692, 0.28325, 0.27897, 0.27402, 0.26896", \
          "0.32146, 0.31467, 0.31164, 0.30790, 0.30365, 0.29859, 0.29353");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.26411, 0.25986, 0.25787, 0.25545, 0.25306, 0.25086, 0.24897", \
          "0.26159, 0.25734, 0.25537, 0.25303, 0.25059, 0.24837, 0.24649", \
          "0.25990, 0.25563, 0.25365, 0.25133, 0.24889, 0.24664, 0.24479", \
          "0.25786, 0.25354, 0.25154, 0.24919, 0.24673, 0.24449, 0.24262", \
          "0.25652, 0.25224, 0.25017, 0.24783, 0.24533, 0.24309, 0.24120", \
          "0.25719, 0.25284, 0.25083, 0.24844, 0.24593, 0.24366, 0.24178", \
          "0.25919, 0.25481, 0.25280, 0.25037, 0.24786, 0.24557, 0.24367");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2207, 0.3394, 0.4188, 0.5486, 0.7638, 1.1213, 1.7142", \
          "0.2237, 0.3426, 0.4234, 0.5551, 0.7730, 1.1330, 1.7285", \
          "0.2344, 0.3505, 0.4306, 0.5613, 0.7793, 1.1396, 1.7364", \
          "0.2668, 0.3777, 0.4552, 0.5835, 0.7986, 1.1569, 1.7541", \
          "0.3309, 0.4493, 0.5282, 0.6508, 0.8594, 1.2107, 1.8009", \
          "0.4663, 0.5934, 0.6750, 0.8053, 1.0157, 1.3547, 1.9295", \
          "0.7130, 0.8659, 0.9594, 1.1017, 1.3239, 1.6770, 2.2448");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2155, 0.3722, 0.4815, 0.6630, 0.9653, 1.4682, 2.3121", \
          "0.2148, 0.3724, 0.4809, 0.6612, 0.9639, 1.4691, 2.3087", \
          "0.2142, 0.3716, 0.4814, 0.6614, 0.9613, 1.4688, 2.3069", \
          "0.2309, 0.3783, 0.4835, 0.6613, 0.9642, 1.4697, 2.3074", \
          "0.2688, 0.4074, 0.5072, 0.6774, 0.9693, 1.4627, 2.3044", \
          "0.3331, 0.4726, 0.5737, 0.7326, 1.0092, 1.4918, 2.3098", \
          "0.4677, 0.6078, 0.7033, 0.8645, 1.1387, 1.5837, 2.3742");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0552, 0.0809, 0.0982, 0.1263, 0.1728, 0.2498, 0.3774", \
          "0.0775, 0.1028, 0.1200, 0.1481, 0.1948, 0.2718, 0.3994", \
          "0.0917, 0.1246, 0.1435, 0.1713, 0.2178, 0.2946, 0.4222", \
          "0.1041, 0.1491, 0.1749, 0.2121, 0.2647, 0.3415, 0.4688", \
          "0.1048, 0.1666, 0.2026, 0.2540, 0.3269, 0.4274, 0.5635", \
          "0.0735, 0.1575, 0.2072, 0.2786, 0.3806, 0.5204, 0.7089", \
          "-0.0337, 0.0798, 0.1470, 0.2457, 0.3868, 0.5818, 0.8453");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0511, 0.0835, 0.1058, 0.1430, 0.2054, 0.3092, 0.4816", \
          "0.0589, 0.0863, 0.1071, 0.1430, 0.2054, 0.3090, 0.4817", \
          "0.0809, 0.1035, 0.1206, 0.1515, 0.2079, 0.3090, 0.4817", \
          "0.1173, 0.1454, 0.1630, 0.1885, 0.2347, 0.3221, 0.4832", \
          "0.1779, 0.2148, 0.2376, 0.2705, 0.3185, 0.3917, 0.5263", \
          "0.2842, 0.3354, 0.3651, 0.4080, 0.4677, 0.5584, 0.6864", \
          "0.4661, 0.5421, 0.5829, 0.6393, 0.7207, 0.8390, 1.0037");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00003, 0.00001, 0.00001, -0.00000, 0.00000, -0.00003, 0.00003", \
          "-0.00000, -0.00000, 0.00000, 0.00000, -0.00000, 0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000", \
          "-0.00000, -0.00000, 0.00000, -0.00000, 0.00000, -0.00000, -0.00000", \
          "0.00000, 0.00000, 0.00000, 0.00000, 0.00000, -0.00000, -0.00000", \
          "0.00017, 0.00016, 0.00016, 0.00015, 0.00000, 0.00000, -0.00000", \
          "0.00016, 0.00016, 0.00016, 0.00016, 0.00015, 0.00015, 0.00014");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "-0.00003, 0.00001, 0.00001, -0.00000, 0.00000, -0.00003, 0.00003", \
          "-0.00000, -0.00000, 0.00000, 0.00000, -0.00000, 0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000", \
          "-0.00000, -0.00000, 0.00000, -0.00000, 0.00000, -0.00000, -0.00000", \
          "0.00000, 0.00000, 0.00000, 0.00000, 0.00000, -0.00000, -0.00000", \
          "-0.00016, -0.00016, -0.00016, -0.00015, 0.00000, 0.00000, -0.00000", \
          "-0.00016, -0.00016, -0.00016, -0.00016, -0.00016, -0.00015, -0.00014");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.03822, 0.04020, 0.04056, 0.04019, 0.04063, 0.03979, 0.04186", \
          "0.03663, 0.03744, 0.03789, 0.03838, 0.03858, 0.03923, 0.03945", \
          "0.03704, 0.03735, 0.03754, 0.03788, 0.03833, 0.03873, 0.03914", \
          "0.04041, 0.03975, 0.03953, 0.03930, 0.03920, 0.03925, 0.03922", \
          "0.05101, 0.04868, 0.04772, 0.04639, 0.04501, 0.04327, 0.04226", \
          "0.13882, 0.13498, 0.13337, 0.13103, 0.06284, 0.05868, 0.05439", \
          "0.19353, 0.18746, 0.18412, 0.17960, 0.17335, 0.16608, 0.15776");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03822, 0.04020, 0.04056, 0.04019, 0.04063, 0.03979, 0.04186", \
          "0.03663, 0.03744, 0.03789, 0.03838, 0.03858, 0.03923, 0.03945", \
          "0.03704, 0.03735, 0.03754, 0.03788, 0.03833, 0.03873, 0.03914", \
          "0.04041, 0.03975, 0.03953, 0.03930, 0.03920, 0.03925, 0.03922", \
          "0.05101, 0.04868, 0.04772, 0.04639, 0.04501, 0.04327, 0.04226", \
          "0.01338, 0.00836, 0.00565, 0.00215, 0.06284, 0.05868, 0.05439", \
          "0.06716, 0.05971, 0.05544, 0.04955, 0.04181, 0.03237, 0.02180");
        }
      }
    }
  }
}
