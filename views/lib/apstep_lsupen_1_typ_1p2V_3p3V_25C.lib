/* apstep_lsupen_1_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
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
    index_2 ("0.001, 0.01386, 0.02281, 0.03762, 0.06241, 0.10373, 0.1726");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01386, 0.02281, 0.03762, 0.06241, 0.10373, 0.1726");
  }
  cell (apstep_lsupen_1) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 49.9;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 30.5;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 30.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 1.9;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 64.8;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.4;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 64.8;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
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
      capacitance : 0.01462;
      rise_capacitance : 0.01462;
      fall_capacitance : 0.01462;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00635;
      rise_capacitance : 0.00636;
      fall_capacitance : 0.00634;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.1726;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.4333, 0.5892, 0.6771, 0.8195, 1.0591, 1.4606, 2.1321", \
          "0.4714, 0.6271, 0.7150, 0.8574, 1.0970, 1.4985, 2.1728", \
          "0.5117, 0.6674, 0.7553, 0.8978, 1.1374, 1.5388, 2.2126", \
          "0.5985, 0.7540, 0.8419, 0.9843, 1.2239, 1.6254, 2.2996", \
          "0.7863, 0.9419, 1.0295, 1.1718, 1.4109, 1.8122, 2.4862", \
          "1.1871, 1.3417, 1.4287, 1.5696, 1.8072, 2.2070, 2.8799", \
          "2.0015, 2.1565, 2.2413, 2.3789, 2.6124, 3.0073, 3.6758");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1198, 0.2730, 0.3818, 0.5732, 0.9116, 1.4957, 2.4622", \
          "0.1198, 0.2733, 0.3821, 0.5733, 0.9118, 1.4937, 2.4480", \
          "0.1198, 0.2734, 0.3819, 0.5732, 0.9121, 1.4859, 2.4512", \
          "0.1198, 0.2737, 0.3822, 0.5733, 0.9120, 1.4861, 2.4466", \
          "0.1196, 0.2734, 0.3817, 0.5734, 0.9120, 1.4928, 2.4470", \
          "0.1194, 0.2735, 0.3823, 0.5737, 0.9122, 1.4823, 2.4538", \
          "0.1371, 0.2822, 0.3874, 0.5756, 0.9112, 1.4853, 2.4678");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.6872, 0.8046, 0.8638, 0.9488, 1.0749, 1.2704, 1.5867", \
          "0.7086, 0.8255, 0.8848, 0.9698, 1.0958, 1.2913, 1.6077", \
          "0.7334, 0.8506, 0.9099, 0.9949, 1.1210, 1.3164, 1.6328", \
          "0.7781, 0.8951, 0.9544, 1.0394, 1.1655, 1.3609, 1.6773", \
          "0.8445, 0.9616, 1.0209, 1.1059, 1.2319, 1.4273, 1.7437", \
          "0.9318, 1.0494, 1.1089, 1.1938, 1.3200, 1.5155, 1.8319", \
          "1.0465, 1.1640, 1.2232, 1.3085, 1.4347, 1.6306, 1.9476");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0961, 0.1808, 0.2305, 0.3112, 0.4464, 0.6792, 1.0840", \
          "0.0967, 0.1822, 0.2313, 0.3115, 0.4464, 0.6792, 1.0858", \
          "0.0967, 0.1822, 0.2313, 0.3114, 0.4462, 0.6792, 1.0857", \
          "0.0957, 0.1824, 0.2309, 0.3110, 0.4463, 0.6791, 1.0843", \
          "0.0966, 0.1822, 0.2310, 0.3118, 0.4459, 0.6793, 1.0860", \
          "0.0970, 0.1825, 0.2319, 0.3112, 0.4466, 0.6795, 1.0856", \
          "0.0970, 0.1823, 0.2322, 0.3123, 0.4464, 0.6803, 1.0863");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00148, -0.00153, -0.00148, -0.00156, -0.00142, -0.00148, -0.00148", \
          "-0.00166, -0.00178, -0.00178, -0.00194, -0.00178, -0.00178, -0.00163", \
          "-0.00183, -0.00183, -0.00183, -0.00183, -0.00184, -0.00183, -0.00183", \
          "-0.00172, -0.00172, -0.00172, -0.00172, -0.00175, -0.00175, -0.00172", \
          "-0.00122, -0.00122, -0.00122, -0.00122, -0.00122, -0.00122, -0.00122", \
          "0.00013, 0.00014, 0.00013, 0.00013, 0.00013, 0.00013, 0.00013", \
          "0.00341, 0.00342, 0.00341, 0.00342, 0.00341, 0.00342, 0.00341");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02078, 0.02083, 0.02081, 0.02079, 0.02079, 0.02084, 0.02079", \
          "0.02062, 0.02061, 0.02061, 0.02062, 0.02062, 0.02061, 0.02061", \
          "0.02064, 0.02064, 0.02064, 0.02064, 0.02063, 0.02064, 0.02064", \
          "0.02085, 0.02085, 0.02085, 0.02085, 0.02086, 0.02091, 0.02092", \
          "0.02148, 0.02148, 0.02148, 0.02148, 0.02152, 0.02145, 0.02148", \
          "0.02302, 0.02303, 0.02305, 0.02304, 0.02304, 0.02303, 0.02304", \
          "0.02657, 0.02656, 0.02656, 0.02656, 0.02656, 0.02657, 0.02657");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.28362, 0.27247, 0.26944, 0.26731, 0.26543, 0.26439, 0.26604", \
          "0.28328, 0.27178, 0.26918, 0.26702, 0.26523, 0.26412, 0.26433", \
          "0.28416, 0.27262, 0.27002, 0.26777, 0.26610, 0.26496, 0.26604", \
          "0.28843, 0.27684, 0.27424, 0.27197, 0.27053, 0.26919, 0.26960", \
          "0.30403, 0.29252, 0.28980, 0.28746, 0.28552, 0.28417, 0.28481", \
          "0.35135, 0.33976, 0.33645, 0.33306, 0.33050, 0.32837, 0.32829", \
          "0.46758, 0.45206, 0.44759, 0.44252, 0.43726, 0.43231, 0.42913");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.28894, 0.27961, 0.27748, 0.27568, 0.27409, 0.27286, 0.27160", \
          "0.28197, 0.27241, 0.27032, 0.26854, 0.26699, 0.26566, 0.26451", \
          "0.27898, 0.26936, 0.26727, 0.26549, 0.26386, 0.26249, 0.26144", \
          "0.27752, 0.26788, 0.26580, 0.26398, 0.26233, 0.26111, 0.26003", \
          "0.27792, 0.26825, 0.26620, 0.26432, 0.26266, 0.26135, 0.26030", \
          "0.27966, 0.26983, 0.26767, 0.26567, 0.26412, 0.26274, 0.26160", \
          "0.28497, 0.27517, 0.27299, 0.27112, 0.26947, 0.26813, 0.26703");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.7170, 0.8729, 0.9597, 1.1006, 1.3383, 1.7376, 2.4098", \
          "0.7356, 0.8914, 0.9782, 1.1191, 1.3567, 1.7560, 2.4283", \
          "0.7600, 0.9158, 1.0027, 1.1436, 1.3812, 1.7807, 2.4528", \
          "0.8146, 0.9703, 1.0571, 1.1979, 1.4356, 1.8349, 2.5070", \
          "0.9184, 1.0744, 1.1612, 1.3018, 1.5394, 1.9385, 2.6105", \
          "1.0976, 1.2546, 1.3414, 1.4819, 1.7188, 2.1179, 2.7890", \
          "1.4026, 1.5605, 1.6473, 1.7872, 2.0236, 2.4220, 3.0917");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1246, 0.2771, 0.3840, 0.5742, 0.9116, 1.4842, 2.4566", \
          "0.1244, 0.2761, 0.3841, 0.5742, 0.9127, 1.4891, 2.4570", \
          "0.1253, 0.2763, 0.3841, 0.5741, 0.9130, 1.4915, 2.4545", \
          "0.1246, 0.2770, 0.3842, 0.5741, 0.9114, 1.4968, 2.4470", \
          "0.1257, 0.2774, 0.3843, 0.5741, 0.9111, 1.4977, 2.4447", \
          "0.1283, 0.2792, 0.3856, 0.5750, 0.9123, 1.4829, 2.4575", \
          "0.1316, 0.2817, 0.3873, 0.5752, 0.9110, 1.4901, 2.4665");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.7214, 0.8403, 0.9003, 0.9858, 1.1120, 1.3073, 1.6235", \
          "0.7432, 0.8621, 0.9221, 1.0076, 1.1338, 1.3290, 1.6453", \
          "0.7694, 0.8885, 0.9484, 1.0339, 1.1601, 1.3553, 1.6716", \
          "0.8279, 0.9467, 1.0065, 1.0921, 1.2183, 1.4135, 1.7298", \
          "0.9363, 1.0554, 1.1153, 1.2009, 1.3271, 1.5224, 1.8386", \
          "1.1262, 1.2448, 1.3049, 1.3905, 1.5168, 1.7121, 2.0283", \
          "1.4363, 1.5550, 1.6150, 1.7007, 1.8273, 2.0226, 2.3388");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1032, 0.1883, 0.2384, 0.3168, 0.4517, 0.6831, 1.0931", \
          "0.1033, 0.1884, 0.2376, 0.3165, 0.4517, 0.6835, 1.0932", \
          "0.1035, 0.1882, 0.2378, 0.3164, 0.4511, 0.6835, 1.0930", \
          "0.1029, 0.1884, 0.2376, 0.3169, 0.4519, 0.6834, 1.0930", \
          "0.1032, 0.1883, 0.2381, 0.3171, 0.4511, 0.6837, 1.0929", \
          "0.1034, 0.1881, 0.2371, 0.3169, 0.4514, 0.6832, 1.0927", \
          "0.1048, 0.1896, 0.2389, 0.3166, 0.4507, 0.6836, 1.0921");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00208, -0.00207, -0.00207, -0.00209, -0.00206, -0.00205, -0.00209", \
          "-0.00205, -0.00205, -0.00205, -0.00208, -0.00205, -0.00207, -0.00203", \
          "-0.00205, -0.00205, -0.00205, -0.00208, -0.00203, -0.00205, -0.00203", \
          "-0.00205, -0.00205, -0.00205, -0.00205, -0.00205, -0.00205, -0.00205", \
          "-0.00205, -0.00205, -0.00204, -0.00205, -0.00205, -0.00205, -0.00205", \
          "-0.00205, -0.00205, -0.00205, -0.00206, -0.00205, -0.00205, -0.00205", \
          "-0.00205, -0.00205, -0.00205, -0.00205, -0.00205, -0.00205, -0.00205");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00206, 0.00206, 0.00205, 0.00207, 0.00206, 0.00205, 0.00204", \
          "0.00205, 0.00206, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205", \
          "0.00204, 0.00205, 0.00205, 0.00205, 0.00205, 0.00203, 0.00205", \
          "0.00205, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205", \
          "0.00205, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205", \
          "0.00205, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205", \
          "0.00205, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205, 0.00205");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.44348, 0.43053, 0.42712, 0.42376, 0.42129, 0.41895, 0.41602", \
          "0.44249, 0.42948, 0.42610, 0.42258, 0.42009, 0.41766, 0.41495", \
          "0.44289, 0.42984, 0.42650, 0.42322, 0.42071, 0.41814, 0.41513", \
          "0.44570, 0.43268, 0.42933, 0.42608, 0.42325, 0.42097, 0.41763", \
          "0.45625, 0.44311, 0.44005, 0.43639, 0.43354, 0.43111, 0.42756", \
          "0.48289, 0.46891, 0.46550, 0.46180, 0.45886, 0.45631, 0.45300", \
          "0.53464, 0.52013, 0.51632, 0.51252, 0.50908, 0.50628, 0.50238");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.33144, 0.31962, 0.31665, 0.31395, 0.31113, 0.30839, 0.30604", \
          "0.33311, 0.32113, 0.31847, 0.31555, 0.31276, 0.31008, 0.30781", \
          "0.33824, 0.32642, 0.32360, 0.32080, 0.31802, 0.31527, 0.31304", \
          "0.35406, 0.34220, 0.33937, 0.33663, 0.33389, 0.33121, 0.32889", \
          "0.38924, 0.37737, 0.37444, 0.37193, 0.36926, 0.36668, 0.36428", \
          "0.46063, 0.44867, 0.44586, 0.44334, 0.44083, 0.43832, 0.43592", \
          "0.59695, 0.58461, 0.58173, 0.57924, 0.57696, 0.57463, 0.57238");
        }
      }
    }
  }
}
