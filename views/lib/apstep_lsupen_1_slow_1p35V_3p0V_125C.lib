/* apstep_lsupen_1_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 38 table points. */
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
    index_2 ("0.001, 0.00624, 0.0099, 0.01594, 0.02605, 0.04291, 0.071");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00624, 0.0099, 0.01594, 0.02605, 0.04291, 0.071");
  }
  cell (apstep_lsupen_1) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 389.4;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 116.1;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 150.0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 116.1;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 103.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 401.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 137.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 401.0;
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
      capacitance : 0.00904;
      rise_capacitance : 0.00904;
      fall_capacitance : 0.00903;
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
      rise_capacitance : 0.01045;
      fall_capacitance : 0.01044;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.071;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.5144, 0.6310, 0.7107, 0.8406, 1.0566, 1.4177, 2.0183", \
          "0.5521, 0.6688, 0.7481, 0.8780, 1.0941, 1.4552, 2.0557", \
          "0.5907, 0.7074, 0.7868, 0.9167, 1.1325, 1.4936, 2.0939", \
          "0.6725, 0.7887, 0.8680, 0.9976, 1.2132, 1.5739, 2.1743", \
          "0.8464, 0.9624, 1.0409, 1.1698, 1.3841, 1.7434, 2.3427", \
          "1.2111, 1.3240, 1.4008, 1.5266, 1.7374, 2.0926, 2.6879", \
          "1.8999, 2.0141, 2.0879, 2.2090, 2.4137, 2.7614, 3.3487");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2448, 0.3890, 0.4905, 0.6657, 0.9638, 1.4649, 2.3120", \
          "0.2447, 0.3887, 0.4905, 0.6652, 0.9637, 1.4657, 2.3174", \
          "0.2453, 0.3884, 0.4902, 0.6652, 0.9634, 1.4663, 2.3065", \
          "0.2441, 0.3879, 0.4899, 0.6645, 0.9635, 1.4664, 2.3190", \
          "0.2446, 0.3873, 0.4897, 0.6652, 0.9635, 1.4663, 2.3184", \
          "0.2464, 0.3881, 0.4902, 0.6647, 0.9633, 1.4670, 2.3127", \
          "0.2758, 0.4061, 0.5027, 0.6712, 0.9646, 1.4659, 2.3056");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.1356, 1.2044, 1.2439, 1.3010, 1.3826, 1.4981, 1.6631", \
          "1.1483, 1.2172, 1.2566, 1.3140, 1.3956, 1.5111, 1.6762", \
          "1.1693, 1.2378, 1.2773, 1.3345, 1.4162, 1.5316, 1.6968", \
          "1.2094, 1.2780, 1.3173, 1.3744, 1.4558, 1.5715, 1.7364", \
          "1.2732, 1.3416, 1.3810, 1.4382, 1.5194, 1.6348, 1.7998", \
          "1.3672, 1.4355, 1.4747, 1.5316, 1.6136, 1.7289, 1.8940", \
          "1.5074, 1.5763, 1.6160, 1.6732, 1.7549, 1.8711, 2.0368");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.2093, 0.2505, 0.2770, 0.3168, 0.3776, 0.4740, 0.6322", \
          "0.2092, 0.2514, 0.2771, 0.3166, 0.3778, 0.4738, 0.6322", \
          "0.2093, 0.2513, 0.2772, 0.3160, 0.3776, 0.4739, 0.6323", \
          "0.2092, 0.2512, 0.2769, 0.3169, 0.3781, 0.4741, 0.6323", \
          "0.2094, 0.2508, 0.2767, 0.3166, 0.3780, 0.4739, 0.6320", \
          "0.2096, 0.2509, 0.2772, 0.3168, 0.3775, 0.4741, 0.6320", \
          "0.2105, 0.2528, 0.2785, 0.3177, 0.3797, 0.4757, 0.6347");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00064, -0.00066, -0.00067, -0.00067, -0.00064, -0.00101, -0.00069", \
          "-0.00089, -0.00088, -0.00073, -0.00102, -0.00089, -0.00070, -0.00106", \
          "-0.00083, -0.00084, -0.00072, -0.00094, -0.00084, -0.00084, -0.00096", \
          "-0.00049, -0.00049, -0.00051, -0.00049, -0.00049, -0.00049, -0.00050", \
          "0.00057, 0.00057, 0.00057, 0.00057, 0.00056, 0.00057, 0.00057", \
          "0.00321, 0.00321, 0.00320, 0.00320, 0.00320, 0.00320, 0.00319", \
          "0.00914, 0.00914, 0.00914, 0.00914, 0.00914, 0.00915, 0.00913");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01706, 0.01706, 0.01708, 0.01707, 0.01704, 0.01706, 0.01706", \
          "0.01687, 0.01687, 0.01686, 0.01686, 0.01686, 0.01687, 0.01686", \
          "0.01700, 0.01700, 0.01699, 0.01694, 0.01699, 0.01700, 0.01700", \
          "0.01747, 0.01747, 0.01747, 0.01746, 0.01747, 0.01746, 0.01747", \
          "0.01865, 0.01865, 0.01865, 0.01865, 0.01865, 0.01865, 0.01865", \
          "0.02139, 0.02139, 0.02139, 0.02139, 0.02139, 0.02139, 0.02142", \
          "0.02739, 0.02739, 0.02739, 0.02739, 0.02738, 0.02739, 0.02740");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.17813, 0.17735, 0.17720, 0.17731, 0.17788, 0.17895, 0.18001", \
          "0.17709, 0.17633, 0.17621, 0.17633, 0.17685, 0.17782, 0.17896", \
          "0.17648, 0.17573, 0.17558, 0.17569, 0.17624, 0.17721, 0.17827", \
          "0.17724, 0.17649, 0.17631, 0.17643, 0.17687, 0.17774, 0.17896", \
          "0.18339, 0.18256, 0.18228, 0.18223, 0.18233, 0.18298, 0.18393", \
          "0.20496, 0.20349, 0.20284, 0.20217, 0.20160, 0.20125, 0.20136", \
          "0.25190, 0.24910, 0.24780, 0.24617, 0.24434, 0.24250, 0.24095");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.22008, 0.21600, 0.21404, 0.21174, 0.20929, 0.20698, 0.20502", \
          "0.21656, 0.21247, 0.21054, 0.20827, 0.20577, 0.20346, 0.20152", \
          "0.21485, 0.21072, 0.20877, 0.20645, 0.20395, 0.20164, 0.19972", \
          "0.21354, 0.20938, 0.20741, 0.20506, 0.20256, 0.20024, 0.19829", \
          "0.21296, 0.20875, 0.20676, 0.20441, 0.20190, 0.19954, 0.19762", \
          "0.21269, 0.20847, 0.20647, 0.20412, 0.20156, 0.19924, 0.19733", \
          "0.21399, 0.20975, 0.20773, 0.20535, 0.20278, 0.20041, 0.19848");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2208, 0.3390, 0.4188, 0.5488, 0.7648, 1.1231, 1.7211", \
          "0.2240, 0.3425, 0.4233, 0.5553, 0.7738, 1.1352, 1.7331", \
          "0.2345, 0.3503, 0.4305, 0.5616, 0.7801, 1.1418, 1.7422", \
          "0.2663, 0.3775, 0.4552, 0.5839, 0.7995, 1.1593, 1.7575", \
          "0.3307, 0.4490, 0.5281, 0.6515, 0.8606, 1.2133, 1.8057", \
          "0.4663, 0.5935, 0.6754, 0.8060, 1.0172, 1.3579, 1.9346", \
          "0.7129, 0.8662, 0.9599, 1.1025, 1.3252, 1.6801, 2.2507");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2139, 0.3705, 0.4814, 0.6613, 0.9635, 1.4687, 2.3200", \
          "0.2133, 0.3707, 0.4798, 0.6622, 0.9646, 1.4705, 2.3155", \
          "0.2132, 0.3702, 0.4805, 0.6610, 0.9648, 1.4680, 2.3111", \
          "0.2308, 0.3770, 0.4829, 0.6604, 0.9651, 1.4673, 2.3143", \
          "0.2683, 0.4070, 0.5072, 0.6777, 0.9686, 1.4731, 2.3068", \
          "0.3335, 0.4741, 0.5745, 0.7336, 1.0113, 1.4941, 2.3181", \
          "0.4679, 0.6074, 0.7059, 0.8669, 1.1388, 1.5877, 2.3839");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0552, 0.0811, 0.0986, 0.1269, 0.1736, 0.2510, 0.3791", \
          "0.0778, 0.1031, 0.1205, 0.1488, 0.1956, 0.2729, 0.4010", \
          "0.0922, 0.1251, 0.1440, 0.1719, 0.2185, 0.2957, 0.4237", \
          "0.1046, 0.1496, 0.1757, 0.2128, 0.2655, 0.3425, 0.4702", \
          "0.1053, 0.1675, 0.2035, 0.2550, 0.3280, 0.4286, 0.5650", \
          "0.0738, 0.1582, 0.2081, 0.2797, 0.3817, 0.5218, 0.7108", \
          "-0.0332, 0.0802, 0.1481, 0.2466, 0.3881, 0.5839, 0.8481");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0518, 0.0843, 0.1068, 0.1439, 0.2062, 0.3103, 0.4834", \
          "0.0593, 0.0868, 0.1076, 0.1437, 0.2063, 0.3103, 0.4834", \
          "0.0809, 0.1036, 0.1209, 0.1518, 0.2085, 0.3100, 0.4833", \
          "0.1167, 0.1457, 0.1631, 0.1885, 0.2352, 0.3234, 0.4849", \
          "0.1788, 0.2161, 0.2373, 0.2703, 0.3193, 0.3917, 0.5280", \
          "0.2836, 0.3346, 0.3633, 0.4081, 0.4691, 0.5590, 0.6890", \
          "0.4661, 0.5406, 0.5827, 0.6410, 0.7248, 0.8369, 1.0034");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00001, 0.00000, 0.00001, 0.00000, -0.00000, 0.00002, -0.00000", \
          "0.00001, -0.00000, 0.00000, -0.00000, -0.00000, 0.00001, 0.00000", \
          "-0.00000, -0.00000, 0.00000, -0.00000, -0.00000, -0.00000, -0.00000", \
          "-0.00000, -0.00000, 0.00000, -0.00000, 0.00000, -0.00000, 0.00000", \
          "-0.00000, 0.00000, 0.00000, -0.00000, 0.00000, -0.00000, 0.00000", \
          "0.00021, 0.00020, 0.00020, 0.00019, -0.00000, -0.00000, -0.00000", \
          "0.00020, 0.00020, 0.00020, 0.00020, 0.00019, 0.00019, 0.00017");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "-0.00001, 0.00000, 0.00001, 0.00000, -0.00000, 0.00002, -0.00000", \
          "0.00001, -0.00000, 0.00000, -0.00000, -0.00000, 0.00001, 0.00000", \
          "-0.00000, -0.00000, 0.00000, -0.00000, -0.00000, -0.00000, -0.00000", \
          "-0.00000, -0.00000, 0.00000, -0.00000, 0.00000, -0.00000, 0.00000", \
          "-0.00000, 0.00000, 0.00000, -0.00000, 0.00000, -0.00000, 0.00000", \
          "-0.00021, -0.00020, -0.00020, -0.00019, -0.00000, -0.00000, -0.00000", \
          "-0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00019, -0.00017");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.03878, 0.03989, 0.04021, 0.04030, 0.04037, 0.04092, 0.04064", \
          "0.03696, 0.03749, 0.03790, 0.03822, 0.03871, 0.03943, 0.03963", \
          "0.03709, 0.03740, 0.03765, 0.03796, 0.03833, 0.03873, 0.03915", \
          "0.04037, 0.03975, 0.03950, 0.03931, 0.03933, 0.03923, 0.03950", \
          "0.05077, 0.04877, 0.04781, 0.04624, 0.04500, 0.04352, 0.04237", \
          "0.13882, 0.13522, 0.13335, 0.13098, 0.06256, 0.05870, 0.05440", \
          "0.19354, 0.18744, 0.18410, 0.17951, 0.17319, 0.16608, 0.15787");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03878, 0.03989, 0.04021, 0.04030, 0.04037, 0.04092, 0.04064", \
          "0.03696, 0.03749, 0.03790, 0.03822, 0.03871, 0.03943, 0.03963", \
          "0.03709, 0.03740, 0.03765, 0.03796, 0.03833, 0.03873, 0.03915", \
          "0.04037, 0.03975, 0.03950, 0.03931, 0.03933, 0.03923, 0.03950", \
          "0.05077, 0.04877, 0.04781, 0.04624, 0.04500, 0.04352, 0.04237", \
          "0.01304, 0.00829, 0.00547, 0.00191, 0.06256, 0.05870, 0.05440", \
          "0.06707, 0.05963, 0.05532, 0.04942, 0.04169, 0.03228, 0.02175");
        }
      }
    }
  }
}
