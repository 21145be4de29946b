/* apstep_lsupen_1_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 34 table points. */
library (apstep_lsupen_1_typ_1p5V_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.50;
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
  voltage_map (VDD, 1.50);
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p5V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.50;
  }
  default_operating_conditions : sg13g2_io_typ_1p5V_3p3V_25C;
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
    cell_leakage_power : 96.1;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 47.9;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 47.9;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 0.5;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 141.6;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 141.6;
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
      capacitance : 0.00949;
      rise_capacitance : 0.00946;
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
      rise_capacitance : 0.01080;
      fall_capacitance : 0.01079;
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
          "0.2804, 0.4024, 0.4859, 0.6235, 0.8538, 1.2358, 1.8698", \
          "0.3158, 0.4373, 0.5210, 0.6586, 0.8888, 1.2706, 1.9048", \
          "0.3532, 0.4746, 0.5581, 0.6953, 0.9254, 1.3072, 1.9414", \
          "0.4332, 0.5537, 0.6361, 0.7724, 1.0015, 1.3828, 2.0179", \
          "0.5963, 0.7128, 0.7934, 0.9272, 1.1536, 1.5327, 2.1665", \
          "0.8849, 0.9994, 1.0772, 1.2077, 1.4298, 1.8042, 2.4322", \
          "1.3824, 1.4983, 1.5738, 1.7005, 1.9179, 2.2862, 2.9076");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1411, 0.2993, 0.4127, 0.6018, 0.9195, 1.4529, 2.3462", \
          "0.1413, 0.2991, 0.4125, 0.6016, 0.9205, 1.4593, 2.3437", \
          "0.1411, 0.2990, 0.4124, 0.6016, 0.9205, 1.4581, 2.3465", \
          "0.1411, 0.2989, 0.4122, 0.6017, 0.9213, 1.4566, 2.3493", \
          "0.1432, 0.2991, 0.4123, 0.6015, 0.9198, 1.4563, 2.3515", \
          "0.1586, 0.3044, 0.4145, 0.6021, 0.9213, 1.4607, 2.3452", \
          "0.1782, 0.3159, 0.4213, 0.6043, 0.9227, 1.4610, 2.3478");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.6675, 0.7370, 0.7747, 0.8284, 0.9054, 1.0164, 1.1827", \
          "0.6807, 0.7500, 0.7877, 0.8414, 0.9183, 1.0294, 1.1957", \
          "0.6998, 0.7691, 0.8068, 0.8606, 0.9374, 1.0484, 1.2147", \
          "0.7319, 0.8011, 0.8386, 0.8924, 0.9692, 1.0802, 1.2464", \
          "0.7798, 0.8491, 0.8870, 0.9404, 1.0174, 1.1284, 1.2947", \
          "0.8502, 0.9196, 0.9577, 1.0116, 1.0889, 1.2002, 1.3666", \
          "0.9651, 1.0344, 1.0722, 1.1263, 1.2033, 1.3147, 1.4813");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1331, 0.1770, 0.2027, 0.2434, 0.3080, 0.4151, 0.5981", \
          "0.1330, 0.1770, 0.2028, 0.2435, 0.3080, 0.4155, 0.5981", \
          "0.1337, 0.1765, 0.2028, 0.2435, 0.3081, 0.4155, 0.5968", \
          "0.1336, 0.1766, 0.2029, 0.2431, 0.3083, 0.4155, 0.5982", \
          "0.1337, 0.1771, 0.2030, 0.2435, 0.3082, 0.4155, 0.5971", \
          "0.1344, 0.1784, 0.2045, 0.2447, 0.3096, 0.4159, 0.5987", \
          "0.1340, 0.1780, 0.2038, 0.2445, 0.3089, 0.4168, 0.5994");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00105, -0.00097, -0.00104, -0.00102, -0.00125, -0.00105, -0.00073", \
          "-0.00101, -0.00116, -0.00105, -0.00116, -0.00104, -0.00116, -0.00116", \
          "-0.00079, -0.00070, -0.00079, -0.00079, -0.00072, -0.00073, -0.00078", \
          "0.00039, 0.00042, 0.00039, 0.00039, 0.00033, 0.00039, 0.00039", \
          "0.00342, 0.00341, 0.00342, 0.00341, 0.00341, 0.00341, 0.00341", \
          "0.01032, 0.01033, 0.01033, 0.01033, 0.01032, 0.01031, 0.01031", \
          "0.02517, 0.02519, 0.02517, 0.02518, 0.02516, 0.02518, 0.02515");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02162, 0.02162, 0.02162, 0.02161, 0.02162, 0.02161, 0.02163", \
          "0.02172, 0.02180, 0.02172, 0.02172, 0.02172, 0.02174, 0.02165", \
          "0.02230, 0.02223, 0.02230, 0.02230, 0.02230, 0.02229, 0.02229", \
          "0.02367, 0.02373, 0.02373, 0.02373, 0.02373, 0.02379, 0.02361", \
          "0.02694, 0.02701, 0.02707, 0.02701, 0.02697, 0.02701, 0.02698", \
          "0.03415, 0.03415, 0.03414, 0.03413, 0.03413, 0.03413, 0.03413", \
          "0.04910, 0.04911, 0.04910, 0.04911, 0.04910, 0.04911, 0.04910");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.20520, 0.20546, 0.20603, 0.20722, 0.20894, 0.21061, 0.21232", \
          "0.20413, 0.20422, 0.20471, 0.20601, 0.20744, 0.20942, 0.21097", \
          "0.20530, 0.20533, 0.20596, 0.20701, 0.20832, 0.21021, 0.21185", \
          "0.21266, 0.21231, 0.21262, 0.21323, 0.21400, 0.21615, 0.21744", \
          "0.23577, 0.23390, 0.23338, 0.23298, 0.23300, 0.23354, 0.23457", \
          "0.28163, 0.27755, 0.27584, 0.27406, 0.27236, 0.27109, 0.27051", \
          "0.36103, 0.35455, 0.35187, 0.34859, 0.34494, 0.34118, 0.33779");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.27004, 0.26140, 0.25797, 0.25429, 0.25099, 0.24819, 0.24591", \
          "0.26394, 0.25527, 0.25170, 0.24802, 0.24468, 0.24189, 0.23953", \
          "0.26246, 0.25367, 0.25009, 0.24640, 0.24303, 0.24026, 0.23799", \
          "0.26181, 0.25289, 0.24935, 0.24561, 0.24226, 0.23946, 0.23728", \
          "0.26131, 0.25242, 0.24889, 0.24516, 0.24180, 0.23906, 0.23683", \
          "0.26178, 0.25282, 0.24922, 0.24544, 0.24203, 0.23926, 0.23700", \
          "0.26517, 0.25617, 0.25258, 0.24885, 0.24548, 0.24272, 0.24048");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1385, 0.2634, 0.3472, 0.4843, 0.7126, 1.0919, 1.7279", \
          "0.1461, 0.2687, 0.3530, 0.4913, 0.7212, 1.1029, 1.7399", \
          "0.1632, 0.2815, 0.3641, 0.5009, 0.7300, 1.1111, 1.7479", \
          "0.2014, 0.3202, 0.3996, 0.5326, 0.7574, 1.1350, 1.7718", \
          "0.2824, 0.4072, 0.4889, 0.6173, 0.8345, 1.2028, 1.8279", \
          "0.4345, 0.5768, 0.6627, 0.7981, 1.0176, 1.3730, 1.9780", \
          "0.7114, 0.8909, 0.9926, 1.1441, 1.3762, 1.7447, 2.3369");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1316, 0.2973, 0.4135, 0.6053, 0.9236, 1.4582, 2.3429", \
          "0.1313, 0.2973, 0.4130, 0.6046, 0.9237, 1.4592, 2.3491", \
          "0.1384, 0.2966, 0.4118, 0.6034, 0.9238, 1.4538, 2.3425", \
          "0.1573, 0.3077, 0.4173, 0.6036, 0.9249, 1.4597, 2.3497", \
          "0.1896, 0.3370, 0.4404, 0.6203, 0.9307, 1.4592, 2.3517", \
          "0.2591, 0.4012, 0.5055, 0.6733, 0.9667, 1.4761, 2.3529", \
          "0.3859, 0.5417, 0.6404, 0.8073, 1.0921, 1.5660, 2.4017");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0398, 0.0701, 0.0904, 0.1235, 0.1785, 0.2696, 0.4211", \
          "0.0558, 0.0891, 0.1091, 0.1421, 0.1970, 0.2881, 0.4395", \
          "0.0601, 0.1041, 0.1280, 0.1618, 0.2164, 0.3072, 0.4584", \
          "0.0567, 0.1156, 0.1477, 0.1928, 0.2558, 0.3468, 0.4976", \
          "0.0315, 0.1115, 0.1553, 0.2167, 0.3018, 0.4186, 0.5777", \
          "-0.0418, 0.0651, 0.1245, 0.2082, 0.3254, 0.4846, 0.6991", \
          "-0.2197, -0.0794, 0.0001, 0.1145, 0.2746, 0.4937, 0.7884");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0351, 0.0729, 0.0991, 0.1422, 0.2144, 0.3349, 0.5356", \
          "0.0508, 0.0791, 0.1019, 0.1424, 0.2143, 0.3349, 0.5356", \
          "0.0699, 0.0995, 0.1182, 0.1531, 0.2178, 0.3346, 0.5354", \
          "0.1033, 0.1402, 0.1616, 0.1932, 0.2466, 0.3485, 0.5364", \
          "0.1602, 0.2081, 0.2358, 0.2745, 0.3328, 0.4193, 0.5789", \
          "0.2607, 0.3273, 0.3631, 0.4149, 0.4857, 0.5872, 0.7383", \
          "0.4384, 0.5382, 0.5893, 0.6576, 0.7525, 0.8804, 1.0638");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00001, 0.00002, 0.00000, 0.00000, 0.00001, 0.00003, 0.00000", \
          "0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000, 0.00000", \
          "-0.00000, 0.00000, -0.00000, 0.00000, -0.00000, -0.00000, 0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, 0.00000", \
          "0.00026, -0.00000, -0.00000, 0.00000, 0.00000, 0.00000, -0.00000", \
          "0.00026, 0.00025, 0.00025, 0.00024, 0.00023, 0.00021, 0.00019", \
          "0.00025, 0.00025, 0.00025, 0.00025, 0.00025, 0.00024, 0.00021");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00001, 0.00002, 0.00000, 0.00000, 0.00001, 0.00003, 0.00000", \
          "0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000, 0.00000", \
          "-0.00000, 0.00000, -0.00000, 0.00000, -0.00000, -0.00000, 0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, 0.00000", \
          "-0.00026, -0.00000, -0.00000, 0.00000, 0.00000, 0.00000, -0.00000", \
          "-0.00026, -0.00025, -0.00025, -0.00024, -0.00023, -0.00021, -0.00019", \
          "-0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00024, -0.00022");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.04655, 0.04830, 0.04827, 0.04867, 0.04925, 0.04992, 0.04924", \
          "0.04472, 0.04546, 0.04592, 0.04650, 0.04709, 0.04761, 0.04809", \
          "0.04791, 0.04722, 0.04706, 0.04714, 0.04726, 0.04761, 0.04794", \
          "0.05870, 0.05522, 0.05384, 0.05250, 0.05123, 0.05028, 0.04956", \
          "0.16324, 0.07798, 0.07470, 0.07078, 0.06643, 0.06222, 0.05815", \
          "0.22170, 0.21146, 0.20650, 0.19982, 0.19248, 0.18327, 0.17302", \
          "0.34317, 0.32779, 0.31978, 0.30916, 0.29530, 0.27795, 0.25774");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04655, 0.04830, 0.04827, 0.04867, 0.04925, 0.04992, 0.04924", \
          "0.04472, 0.04546, 0.04592, 0.04650, 0.04709, 0.04761, 0.04809", \
          "0.04791, 0.04722, 0.04706, 0.04714, 0.04726, 0.04761, 0.04794", \
          "0.05870, 0.05522, 0.05384, 0.05250, 0.05123, 0.05028, 0.04956", \
          "0.00731, 0.07798, 0.07470, 0.07078, 0.06643, 0.06222, 0.05815", \
          "0.06441, 0.05076, 0.04391, 0.03508, 0.02449, 0.01303, 0.00194", \
          "0.18447, 0.16503, 0.15442, 0.13995, 0.12157, 0.09996, 0.07610");
        }
      }
    }
  }
}
