/* apstep_lsupen_1_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 30 table points. */
library (apstep_lsupen_1_fast_1p32V_3p6V_m40C) {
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
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01484, 0.02449, 0.04043, 0.06713, 0.11163, 0.1858");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01484, 0.02449, 0.04043, 0.06713, 0.11163, 0.1858");
  }
  cell (apstep_lsupen_1) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 227.3;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 0.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 98.2;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 326.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 98.2;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 302.0;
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
      capacitance : 0.01002;
      rise_capacitance : 0.01004;
      fall_capacitance : 0.00999;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01116;
      rise_capacitance : 0.01116;
      fall_capacitance : 0.01116;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.1858;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2793, 0.4002, 0.4837, 0.6239, 0.8610, 1.2577, 1.9219", \
          "0.3146, 0.4356, 0.5190, 0.6592, 0.8964, 1.2936, 1.9553", \
          "0.3534, 0.4743, 0.5576, 0.6977, 0.9348, 1.3317, 1.9956", \
          "0.4379, 0.5584, 0.6415, 0.7811, 1.0175, 1.4141, 2.0795", \
          "0.6183, 0.7369, 0.8190, 0.9569, 1.1910, 1.5854, 2.2487", \
          "0.9645, 1.0804, 1.1601, 1.2951, 1.5252, 1.9151, 2.5741", \
          "1.5718, 1.6873, 1.7652, 1.8974, 2.1236, 2.5079, 3.1643");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1059, 0.2623, 0.3796, 0.5775, 0.9131, 1.4708, 2.3879", \
          "0.1054, 0.2619, 0.3796, 0.5770, 0.9099, 1.4689, 2.3985", \
          "0.1054, 0.2619, 0.3796, 0.5769, 0.9126, 1.4706, 2.3996", \
          "0.1049, 0.2620, 0.3795, 0.5777, 0.9115, 1.4696, 2.3927", \
          "0.1041, 0.2617, 0.3792, 0.5774, 0.9103, 1.4698, 2.3971", \
          "0.1131, 0.2637, 0.3799, 0.5771, 0.9089, 1.4720, 2.3887", \
          "0.1225, 0.2688, 0.3822, 0.5778, 0.9125, 1.4699, 2.3953");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5029, 0.5755, 0.6133, 0.6672, 0.7457, 0.8641, 1.0512", \
          "0.5243, 0.5967, 0.6348, 0.6886, 0.7670, 0.8854, 1.0724", \
          "0.5479, 0.6200, 0.6580, 0.7118, 0.7902, 0.9086, 1.0956", \
          "0.5845, 0.6567, 0.6947, 0.7486, 0.8270, 0.9454, 1.1324", \
          "0.6379, 0.7100, 0.7479, 0.8017, 0.8802, 0.9986, 1.1857", \
          "0.7129, 0.7853, 0.8233, 0.8773, 0.9560, 1.0746, 1.2618", \
          "0.8274, 0.8998, 0.9380, 0.9919, 1.0705, 1.1891, 1.3763");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0983, 0.1453, 0.1731, 0.2171, 0.2920, 0.4224, 0.6477", \
          "0.0985, 0.1454, 0.1732, 0.2170, 0.2920, 0.4223, 0.6495", \
          "0.0983, 0.1454, 0.1732, 0.2171, 0.2924, 0.4225, 0.6498", \
          "0.0987, 0.1451, 0.1732, 0.2171, 0.2921, 0.4224, 0.6494", \
          "0.0986, 0.1454, 0.1731, 0.2174, 0.2927, 0.4226, 0.6487", \
          "0.0990, 0.1461, 0.1736, 0.2177, 0.2926, 0.4227, 0.6502", \
          "0.0990, 0.1456, 0.1735, 0.2176, 0.2932, 0.4230, 0.6502");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00095, -0.00100, -0.00095, -0.00106, -0.00096, -0.00109, -0.00085", \
          "-0.00114, -0.00118, -0.00114, -0.00114, -0.00120, -0.00119, -0.00108", \
          "-0.00097, -0.00091, -0.00098, -0.00098, -0.00094, -0.00100, -0.00096", \
          "-0.00039, -0.00038, -0.00038, -0.00038, -0.00038, -0.00038, -0.00038", \
          "0.00124, 0.00126, 0.00126, 0.00125, 0.00125, 0.00125, 0.00125", \
          "0.00512, 0.00512, 0.00512, 0.00513, 0.00512, 0.00511, 0.00511", \
          "0.01363, 0.01365, 0.01363, 0.01363, 0.01362, 0.01362, 0.01363");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01767, 0.01770, 0.01771, 0.01769, 0.01771, 0.01770, 0.01769", \
          "0.01766, 0.01766, 0.01763, 0.01766, 0.01766, 0.01771, 0.01766", \
          "0.01796, 0.01796, 0.01796, 0.01795, 0.01796, 0.01801, 0.01796", \
          "0.01874, 0.01874, 0.01874, 0.01874, 0.01874, 0.01874, 0.01874", \
          "0.02059, 0.02059, 0.02059, 0.02059, 0.02059, 0.02059, 0.02057", \
          "0.02467, 0.02467, 0.02466, 0.02468, 0.02469, 0.02467, 0.02467", \
          "0.03334, 0.03334, 0.03334, 0.03334, 0.03334, 0.03334, 0.03334");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.27781, 0.27187, 0.27040, 0.26992, 0.26992, 0.27099, 0.27520", \
          "0.27612, 0.27044, 0.26884, 0.26819, 0.26835, 0.26933, 0.27344", \
          "0.27867, 0.27298, 0.27138, 0.27061, 0.27062, 0.27166, 0.27557", \
          "0.29148, 0.28559, 0.28393, 0.28281, 0.28243, 0.28304, 0.28759", \
          "0.33167, 0.32481, 0.32238, 0.31995, 0.31795, 0.31670, 0.32166", \
          "0.41730, 0.40704, 0.40303, 0.39846, 0.39357, 0.38904, 0.38551", \
          "0.55753, 0.54449, 0.53923, 0.53273, 0.52507, 0.51679, 0.50874");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.34682, 0.32893, 0.32295, 0.31743, 0.31280, 0.30897, 0.30580", \
          "0.34070, 0.32257, 0.31659, 0.31101, 0.30635, 0.30251, 0.29944", \
          "0.33991, 0.32167, 0.31561, 0.31007, 0.30541, 0.30153, 0.29851", \
          "0.34067, 0.32241, 0.31634, 0.31078, 0.30611, 0.30229, 0.29922", \
          "0.34296, 0.32458, 0.31849, 0.31288, 0.30822, 0.30439, 0.30132", \
          "0.34725, 0.32883, 0.32268, 0.31709, 0.31242, 0.30860, 0.30553", \
          "0.35672, 0.33824, 0.33212, 0.32656, 0.32191, 0.31816, 0.31510");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.0936, 0.2237, 0.3112, 0.4542, 0.6923, 1.0923, 1.7510", \
          "0.1057, 0.2307, 0.3177, 0.4611, 0.7008, 1.0982, 1.7590", \
          "0.1276, 0.2481, 0.3328, 0.4739, 0.7114, 1.1078, 1.7714", \
          "0.1736, 0.2957, 0.3765, 0.5126, 0.7449, 1.1361, 1.7958", \
          "0.2633, 0.3951, 0.4780, 0.6097, 0.8330, 1.2150, 1.8657", \
          "0.4270, 0.5871, 0.6763, 0.8140, 1.0369, 1.4033, 2.0335", \
          "0.7282, 0.9367, 1.0474, 1.2061, 1.4434, 1.8178, 2.4250");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0873, 0.2600, 0.3798, 0.5792, 0.9129, 1.4699, 2.3970", \
          "0.0891, 0.2595, 0.3800, 0.5794, 0.9116, 1.4673, 2.3987", \
          "0.0974, 0.2602, 0.3793, 0.5787, 0.9116, 1.4665, 2.4001", \
          "0.1156, 0.2699, 0.3850, 0.5800, 0.9104, 1.4677, 2.4000", \
          "0.1523, 0.3003, 0.4071, 0.5938, 0.9176, 1.4699, 2.3939", \
          "0.2261, 0.3703, 0.4751, 0.6455, 0.9514, 1.4811, 2.3943", \
          "0.3548, 0.5205, 0.6233, 0.7877, 1.0762, 1.5623, 2.4402");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0314, 0.0678, 0.0923, 0.1323, 0.1989, 0.3098, 0.4942", \
          "0.0406, 0.0837, 0.1077, 0.1475, 0.2139, 0.3245, 0.5088", \
          "0.0383, 0.0941, 0.1231, 0.1639, 0.2299, 0.3400, 0.5242", \
          "0.0239, 0.0978, 0.1360, 0.1892, 0.2632, 0.3727, 0.5557", \
          "-0.0184, 0.0799, 0.1314, 0.2023, 0.3006, 0.4351, 0.6224", \
          "-0.1206, 0.0079, 0.0770, 0.1733, 0.3061, 0.4863, 0.7300", \
          "-0.3485, -0.1826, -0.0909, 0.0376, 0.2172, 0.4630, 0.7916");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0268, 0.0722, 0.1037, 0.1553, 0.2420, 0.3862, 0.6270", \
          "0.0464, 0.0803, 0.1072, 0.1557, 0.2419, 0.3863, 0.6271", \
          "0.0654, 0.1026, 0.1249, 0.1666, 0.2449, 0.3861, 0.6271", \
          "0.0987, 0.1442, 0.1700, 0.2080, 0.2732, 0.3977, 0.6272", \
          "0.1570, 0.2184, 0.2501, 0.2944, 0.3625, 0.4665, 0.6639", \
          "0.2604, 0.3467, 0.3894, 0.4450, 0.5285, 0.6463, 0.8223", \
          "0.4422, 0.5716, 0.6329, 0.7118, 0.8160, 0.9630, 1.1693");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00000, -0.00000, -0.00001, -0.00001, -0.00001, -0.00001, -0.00001", \
          "-0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000, -0.00000", \
          "0.00000, 0.00000, 0.00000, -0.00000, -0.00000, 0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, 0.00000, -0.00000, -0.00000, -0.00000", \
          "0.00025, 0.00024, 0.00023, 0.00021, 0.00019, -0.00000, 0.00000", \
          "0.00024, 0.00024, 0.00024, 0.00023, 0.00022, 0.00020, 0.00018", \
          "0.00023, 0.00023, 0.00024, 0.00023, 0.00023, 0.00023, 0.00021");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00000, -0.00000, -0.00001, -0.00001, -0.00001, -0.00001, -0.00001", \
          "-0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000, -0.00000", \
          "0.00000, 0.00000, 0.00000, -0.00000, -0.00000, 0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, 0.00000, -0.00000, -0.00000, -0.00000", \
          "-0.00025, -0.00024, -0.00023, -0.00021, -0.00019, -0.00000, 0.00000", \
          "-0.00024, -0.00024, -0.00024, -0.00023, -0.00022, -0.00020, -0.00018", \
          "-0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00021");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.05433, 0.05716, 0.05765, 0.05805, 0.05859, 0.05884, 0.06125", \
          "0.05665, 0.05610, 0.05629, 0.05670, 0.05720, 0.05767, 0.06058", \
          "0.06729, 0.06264, 0.06133, 0.06022, 0.05945, 0.05904, 0.06129", \
          "0.09405, 0.08346, 0.07939, 0.07504, 0.07074, 0.06703, 0.06672", \
          "0.25000, 0.23518, 0.22873, 0.22080, 0.21127, 0.09569, 0.08777", \
          "0.37560, 0.35215, 0.34119, 0.32684, 0.30901, 0.28823, 0.26436", \
          "0.63135, 0.59835, 0.58177, 0.55990, 0.53127, 0.49492, 0.45189");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.05433, 0.05716, 0.05765, 0.05805, 0.05859, 0.05884, 0.06125", \
          "0.05665, 0.05610, 0.05629, 0.05670, 0.05720, 0.05767, 0.06058", \
          "0.06729, 0.06264, 0.06133, 0.06022, 0.05945, 0.05904, 0.06129", \
          "0.09405, 0.08346, 0.07939, 0.07504, 0.07074, 0.06703, 0.06672", \
          "0.05651, 0.03468, 0.02487, 0.01367, 0.00176, 0.09569, 0.08777", \
          "0.17984, 0.14732, 0.13155, 0.11183, 0.08824, 0.06313, 0.03847", \
          "0.43406, 0.38992, 0.36620, 0.33453, 0.29411, 0.24742, 0.19641");
        }
      }
    }
  }
}
