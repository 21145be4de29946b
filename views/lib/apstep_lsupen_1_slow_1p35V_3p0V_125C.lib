/* apstep_lsupen_1_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsupen_1_slow_1p35V_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.35;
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
  voltage_map (VDD, 1.35);
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p35V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.35;
  }
  default_operating_conditions : sg13g2_io_slow_1p35V_3p0V_125C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0089, 0.0144, 0.02349, 0.03872, 0.0641, 0.1064");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0089, 0.0144, 0.02349, 0.03872, 0.0641, 0.1064");
  }
  cell (apstep_lsupen_1) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 556.2;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 122.9;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 173.8;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 122.9;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 139.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 669.3;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 170.3;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 669.3;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 157.1;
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
      capacitance : 0.01399;
      rise_capacitance : 0.01410;
      fall_capacitance : 0.01388;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00620;
      rise_capacitance : 0.00620;
      fall_capacitance : 0.00621;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.1064;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.4035, 0.5488, 0.6386, 0.7831, 1.0200, 1.4116, 2.0622", \
          "0.4387, 0.5840, 0.6737, 0.8184, 1.0553, 1.4469, 2.0974", \
          "0.4760, 0.6212, 0.7109, 0.8554, 1.0923, 1.4840, 2.1345", \
          "0.5552, 0.7002, 0.7897, 0.9339, 1.1708, 1.5625, 2.2129", \
          "0.7254, 0.8694, 0.9585, 1.1020, 1.3381, 1.7294, 2.3800", \
          "1.0794, 1.2209, 1.3081, 1.4490, 1.6827, 2.0718, 2.7208", \
          "1.7242, 1.8793, 1.9669, 2.1048, 2.3339, 2.7180, 3.3626");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1377, 0.2977, 0.4116, 0.6030, 0.9327, 1.4914, 2.4599", \
          "0.1374, 0.2975, 0.4101, 0.6027, 0.9324, 1.4905, 2.4516", \
          "0.1373, 0.2971, 0.4114, 0.6028, 0.9326, 1.4905, 2.4548", \
          "0.1372, 0.2959, 0.4103, 0.6028, 0.9328, 1.4908, 2.4337", \
          "0.1367, 0.2968, 0.4107, 0.6027, 0.9328, 1.4900, 2.4583", \
          "0.1441, 0.2994, 0.4122, 0.6034, 0.9324, 1.4887, 2.4411", \
          "0.1810, 0.3295, 0.4332, 0.6136, 0.9357, 1.4891, 2.4517");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.9249, 1.0472, 1.1117, 1.2024, 1.3332, 1.5241, 1.8162", \
          "0.9400, 1.0626, 1.1271, 1.2178, 1.3486, 1.5395, 1.8316", \
          "0.9594, 1.0815, 1.1459, 1.2366, 1.3674, 1.5583, 1.8503", \
          "0.9927, 1.1151, 1.1796, 1.2701, 1.4009, 1.5919, 1.8837", \
          "1.0398, 1.1624, 1.2268, 1.3175, 1.4481, 1.6390, 1.9310", \
          "1.1029, 1.2253, 1.2898, 1.3805, 1.5111, 1.7019, 1.9939", \
          "1.1850, 1.3077, 1.3726, 1.4637, 1.5951, 1.7870, 2.0802");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1488, 0.2358, 0.2850, 0.3610, 0.4830, 0.6880, 1.0340", \
          "0.1499, 0.2353, 0.2852, 0.3611, 0.4846, 0.6881, 1.0347", \
          "0.1495, 0.2353, 0.2852, 0.3615, 0.4832, 0.6866, 1.0347", \
          "0.1497, 0.2355, 0.2851, 0.3616, 0.4830, 0.6864, 1.0347", \
          "0.1495, 0.2352, 0.2852, 0.3615, 0.4833, 0.6887, 1.0346", \
          "0.1510, 0.2357, 0.2849, 0.3623, 0.4854, 0.6891, 1.0338", \
          "0.1509, 0.2373, 0.2876, 0.3637, 0.4877, 0.6894, 1.0381");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00145, -0.00145, -0.00138, -0.00144, -0.00150, -0.00154, -0.00152", \
          "-0.00210, -0.00208, -0.00185, -0.00185, -0.00159, -0.00184, -0.00186", \
          "-0.00167, -0.00196, -0.00180, -0.00180, -0.00165, -0.00167, -0.00166", \
          "-0.00131, -0.00142, -0.00134, -0.00134, -0.00130, -0.00127, -0.00130", \
          "0.00005, 0.00005, 0.00005, 0.00005, 0.00005, 0.00007, 0.00003", \
          "0.00349, 0.00349, 0.00349, 0.00348, 0.00349, 0.00349, 0.00349", \
          "0.01133, 0.01135, 0.01133, 0.01133, 0.01133, 0.01133, 0.01133");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02486, 0.02489, 0.02497, 0.02490, 0.02487, 0.02495, 0.02497", \
          "0.02476, 0.02476, 0.02475, 0.02477, 0.02475, 0.02475, 0.02476", \
          "0.02495, 0.02495, 0.02480, 0.02494, 0.02493, 0.02494, 0.02494", \
          "0.02556, 0.02556, 0.02568, 0.02557, 0.02556, 0.02556, 0.02568", \
          "0.02716, 0.02725, 0.02716, 0.02721, 0.02716, 0.02711, 0.02716", \
          "0.03086, 0.03086, 0.03086, 0.03083, 0.03083, 0.03086, 0.03082", \
          "0.03897, 0.03897, 0.03897, 0.03896, 0.03897, 0.03896, 0.03896");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.19156, 0.18950, 0.18927, 0.18920, 0.18916, 0.18961, 0.18994", \
          "0.19090, 0.18881, 0.18867, 0.18867, 0.18886, 0.18921, 0.18951", \
          "0.19105, 0.18902, 0.18868, 0.18867, 0.18883, 0.18900, 0.18942", \
          "0.19264, 0.19041, 0.19016, 0.19011, 0.19024, 0.19053, 0.19090", \
          "0.20051, 0.19828, 0.19783, 0.19758, 0.19756, 0.19782, 0.19798", \
          "0.22728, 0.22381, 0.22276, 0.22177, 0.22098, 0.22053, 0.22039", \
          "0.28462, 0.27856, 0.27649, 0.27428, 0.27208, 0.27012, 0.26863");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.22085, 0.21568, 0.21438, 0.21293, 0.21168, 0.21077, 0.20986", \
          "0.21600, 0.21085, 0.20933, 0.20808, 0.20678, 0.20572, 0.20469", \
          "0.21330, 0.20811, 0.20658, 0.20522, 0.20400, 0.20294, 0.20200", \
          "0.21102, 0.20582, 0.20422, 0.20291, 0.20169, 0.20061, 0.19965", \
          "0.20856, 0.20343, 0.20181, 0.20047, 0.19920, 0.19804, 0.19720", \
          "0.20591, 0.20059, 0.19902, 0.19758, 0.19628, 0.19519, 0.19423", \
          "0.20584, 0.20048, 0.19891, 0.19744, 0.19617, 0.19504, 0.19411");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.8494, 0.9958, 1.0843, 1.2265, 1.4614, 1.8509, 2.4995", \
          "0.8669, 1.0133, 1.1018, 1.2439, 1.4788, 1.8683, 2.5170", \
          "0.8892, 1.0356, 1.1241, 1.2665, 1.5011, 1.8907, 2.5394", \
          "0.9410, 1.0873, 1.1758, 1.3179, 1.5528, 1.9424, 2.5911", \
          "1.0514, 1.1977, 1.2862, 1.4284, 1.6632, 2.0528, 2.7014", \
          "1.2505, 1.3972, 1.4856, 1.6277, 1.8620, 2.2516, 2.9004", \
          "1.5753, 1.7235, 1.8121, 1.9539, 2.1877, 2.5768, 3.2257");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1462, 0.3034, 0.4150, 0.6038, 0.9321, 1.4886, 2.4357", \
          "0.1462, 0.3023, 0.4144, 0.6040, 0.9321, 1.4893, 2.4339", \
          "0.1465, 0.3027, 0.4133, 0.6041, 0.9321, 1.4892, 2.4297", \
          "0.1460, 0.3025, 0.4145, 0.6037, 0.9323, 1.4891, 2.4340", \
          "0.1467, 0.3030, 0.4141, 0.6040, 0.9322, 1.4889, 2.4398", \
          "0.1478, 0.3041, 0.4160, 0.6044, 0.9324, 1.4890, 2.4368", \
          "0.1520, 0.3071, 0.4169, 0.6048, 0.9327, 1.4907, 2.4277");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.1754, 1.3007, 1.3661, 1.4585, 1.5906, 1.7825, 2.0753", \
          "1.1984, 1.3240, 1.3892, 1.4814, 1.6135, 1.8054, 2.0982", \
          "1.2246, 1.3501, 1.4154, 1.5078, 1.6397, 1.8317, 2.1245", \
          "1.2833, 1.4086, 1.4741, 1.5663, 1.6984, 1.8904, 2.1831", \
          "1.4023, 1.5276, 1.5929, 1.6851, 1.8171, 2.0091, 2.3018", \
          "1.6177, 1.7428, 1.8083, 1.9002, 2.0324, 2.2245, 2.5173", \
          "1.9916, 2.1166, 2.1819, 2.2740, 2.4062, 2.5986, 2.8915");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1601, 0.2483, 0.2964, 0.3731, 0.4955, 0.6970, 1.0461", \
          "0.1602, 0.2468, 0.2973, 0.3731, 0.4955, 0.6967, 1.0443", \
          "0.1601, 0.2468, 0.2976, 0.3734, 0.4953, 0.6986, 1.0451", \
          "0.1602, 0.2480, 0.2962, 0.3730, 0.4954, 0.6967, 1.0460", \
          "0.1600, 0.2477, 0.2963, 0.3730, 0.4956, 0.6966, 1.0460", \
          "0.1600, 0.2464, 0.2971, 0.3730, 0.4955, 0.6986, 1.0459", \
          "0.1603, 0.2485, 0.2970, 0.3728, 0.4935, 0.6976, 1.0438");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00208, -0.00208, -0.00209, -0.00210, -0.00212, -0.00211, -0.00212", \
          "-0.00207, -0.00208, -0.00208, -0.00208, -0.00208, -0.00211, -0.00211", \
          "-0.00207, -0.00208, -0.00208, -0.00210, -0.00208, -0.00208, -0.00207", \
          "-0.00208, -0.00208, -0.00207, -0.00207, -0.00206, -0.00206, -0.00207", \
          "-0.00208, -0.00207, -0.00207, -0.00207, -0.00207, -0.00207, -0.00207", \
          "-0.00207, -0.00207, -0.00207, -0.00207, -0.00207, -0.00207, -0.00207", \
          "-0.00207, -0.00207, -0.00207, -0.00207, -0.00207, -0.00207, -0.00207");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00210, 0.00207, 0.00209, 0.00210, 0.00209, 0.00209, 0.00210", \
          "0.00208, 0.00210, 0.00208, 0.00208, 0.00208, 0.00208, 0.00209", \
          "0.00207, 0.00209, 0.00208, 0.00209, 0.00206, 0.00206, 0.00207", \
          "0.00207, 0.00209, 0.00207, 0.00207, 0.00207, 0.00207, 0.00206", \
          "0.00208, 0.00207, 0.00208, 0.00208, 0.00207, 0.00207, 0.00207", \
          "0.00207, 0.00207, 0.00207, 0.00207, 0.00207, 0.00207, 0.00207", \
          "0.00207, 0.00207, 0.00207, 0.00207, 0.00207, 0.00207, 0.00207");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.31363, 0.31032, 0.30939, 0.30869, 0.30811, 0.30792, 0.30765", \
          "0.31275, 0.30939, 0.30857, 0.30796, 0.30748, 0.30705, 0.30677", \
          "0.31251, 0.30917, 0.30833, 0.30765, 0.30726, 0.30697, 0.30671", \
          "0.31302, 0.30952, 0.30880, 0.30817, 0.30765, 0.30762, 0.30716", \
          "0.31563, 0.31231, 0.31149, 0.31084, 0.31041, 0.31006, 0.30989", \
          "0.32590, 0.32232, 0.32142, 0.32053, 0.32014, 0.31987, 0.31964", \
          "0.34847, 0.34453, 0.34352, 0.34262, 0.34197, 0.34162, 0.34140");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.27715, 0.27032, 0.26845, 0.26675, 0.26445, 0.26234, 0.26083", \
          "0.27693, 0.27065, 0.26851, 0.26666, 0.26453, 0.26256, 0.26043", \
          "0.27837, 0.27184, 0.26994, 0.26788, 0.26599, 0.26396, 0.26200", \
          "0.28413, 0.27776, 0.27564, 0.27369, 0.27165, 0.26962, 0.26770", \
          "0.29957, 0.29299, 0.29105, 0.28912, 0.28711, 0.28518, 0.28324", \
          "0.33312, 0.32657, 0.32451, 0.32261, 0.32079, 0.31894, 0.31705", \
          "0.40024, 0.39359, 0.39148, 0.38959, 0.38790, 0.38618, 0.38442");
        }
      }
    }
  }
}
