/* apstep_lsupen_1_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 30 table points. */
library (apstep_lsupen_1_fast_1p65V_3p6V_m40C) {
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
    index_2 ("0.001, 0.01488, 0.02455, 0.04054, 0.06731, 0.11193, 0.1863");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01488, 0.02455, 0.04054, 0.06731, 0.11193, 0.1863");
  }
  cell (apstep_lsupen_1) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 270.3;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 104.3;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 104.3;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 0.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 430.8;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 430.8;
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
      capacitance : 0.00990;
      rise_capacitance : 0.00991;
      fall_capacitance : 0.00990;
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
      max_capacitance : 0.1863;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1780, 0.3051, 0.3925, 0.5370, 0.7777, 1.1770, 1.8440", \
          "0.2100, 0.3366, 0.4238, 0.5681, 0.8086, 1.2083, 1.8727", \
          "0.2447, 0.3702, 0.4567, 0.6004, 0.8406, 1.2410, 1.9060", \
          "0.3143, 0.4363, 0.5212, 0.6632, 0.9020, 1.3013, 1.9677", \
          "0.4303, 0.5485, 0.6314, 0.7707, 1.0068, 1.4026, 2.0695", \
          "0.6141, 0.7306, 0.8112, 0.9476, 1.1799, 1.5724, 2.2353", \
          "0.9068, 1.0227, 1.1013, 1.2348, 1.4629, 1.8493, 2.5013");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0908, 0.2592, 0.3788, 0.5778, 0.9145, 1.4718, 2.3981", \
          "0.0908, 0.2591, 0.3787, 0.5777, 0.9151, 1.4731, 2.3936", \
          "0.0907, 0.2591, 0.3788, 0.5777, 0.9142, 1.4731, 2.4039", \
          "0.0919, 0.2591, 0.3788, 0.5778, 0.9128, 1.4737, 2.3954", \
          "0.0987, 0.2597, 0.3789, 0.5781, 0.9119, 1.4676, 2.4040", \
          "0.1094, 0.2627, 0.3801, 0.5787, 0.9131, 1.4732, 2.4003", \
          "0.1193, 0.2675, 0.3820, 0.5788, 0.9169, 1.4675, 2.4003");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4411, 0.5141, 0.5522, 0.6062, 0.6848, 0.8035, 0.9910", \
          "0.4547, 0.5271, 0.5651, 0.6191, 0.6977, 0.8163, 1.0039", \
          "0.4697, 0.5423, 0.5801, 0.6341, 0.7127, 0.8313, 1.0189", \
          "0.4920, 0.5647, 0.6028, 0.6567, 0.7354, 0.8540, 1.0417", \
          "0.5253, 0.5981, 0.6362, 0.6903, 0.7690, 0.8877, 1.0752", \
          "0.5814, 0.6543, 0.6924, 0.7466, 0.8255, 0.9445, 1.1324", \
          "0.6855, 0.7585, 0.7967, 0.8510, 0.9300, 1.0490, 1.2368");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0981, 0.1451, 0.1730, 0.2173, 0.2924, 0.4232, 0.6508", \
          "0.0984, 0.1452, 0.1730, 0.2171, 0.2929, 0.4233, 0.6508", \
          "0.0982, 0.1453, 0.1732, 0.2173, 0.2928, 0.4228, 0.6507", \
          "0.0983, 0.1453, 0.1731, 0.2173, 0.2924, 0.4232, 0.6497", \
          "0.0992, 0.1461, 0.1734, 0.2178, 0.2927, 0.4228, 0.6515", \
          "0.0989, 0.1461, 0.1740, 0.2182, 0.2938, 0.4236, 0.6499", \
          "0.1000, 0.1472, 0.1749, 0.2189, 0.2941, 0.4239, 0.6525");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00152, -0.00153, -0.00152, -0.00153, -0.00161, -0.00145, -0.00151", \
          "-0.00094, -0.00094, -0.00094, -0.00104, -0.00101, -0.00108, -0.00085", \
          "0.00062, 0.00047, 0.00053, 0.00060, 0.00053, 0.00053, 0.00053", \
          "0.00430, 0.00429, 0.00429, 0.00429, 0.00429, 0.00429, 0.00429", \
          "0.01292, 0.01291, 0.01290, 0.01291, 0.01291, 0.01291, 0.01288", \
          "0.03140, 0.03140, 0.03140, 0.03140, 0.03138, 0.03139, 0.03138", \
          "0.06972, 0.06972, 0.06975, 0.06972, 0.06971, 0.06972, 0.06970");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02712, 0.02711, 0.02711, 0.02715, 0.02714, 0.02712, 0.02712", \
          "0.02830, 0.02830, 0.02829, 0.02830, 0.02830, 0.02831, 0.02829", \
          "0.03014, 0.03014, 0.03014, 0.03014, 0.03014, 0.03018, 0.03013", \
          "0.03429, 0.03429, 0.03429, 0.03428, 0.03429, 0.03429, 0.03431", \
          "0.04323, 0.04323, 0.04324, 0.04323, 0.04321, 0.04323, 0.04323", \
          "0.06194, 0.06195, 0.06196, 0.06197, 0.06195, 0.06195, 0.06195", \
          "0.10039, 0.10039, 0.10039, 0.10039, 0.10041, 0.10040, 0.10040");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.23699, 0.23845, 0.24000, 0.24172, 0.24452, 0.24616, 0.25139", \
          "0.23837, 0.23961, 0.24095, 0.24308, 0.24542, 0.24677, 0.25218", \
          "0.24590, 0.24591, 0.24685, 0.24852, 0.25030, 0.25233, 0.25840", \
          "0.26671, 0.26457, 0.26423, 0.26447, 0.26542, 0.26689, 0.27214", \
          "0.30757, 0.30202, 0.30013, 0.29846, 0.29736, 0.29709, 0.30217", \
          "0.37826, 0.36919, 0.36567, 0.36179, 0.35787, 0.35455, 0.35744", \
          "0.49440, 0.48228, 0.47737, 0.47151, 0.46462, 0.45746, 0.45110");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.33511, 0.31741, 0.31147, 0.30601, 0.30139, 0.29761, 0.29446", \
          "0.32762, 0.30954, 0.30349, 0.29798, 0.29334, 0.28952, 0.28643", \
          "0.32667, 0.30848, 0.30244, 0.29688, 0.29224, 0.28846, 0.28539", \
          "0.32504, 0.30697, 0.30096, 0.29542, 0.29082, 0.28706, 0.28406", \
          "0.32366, 0.30536, 0.29925, 0.29367, 0.28903, 0.28523, 0.28219", \
          "0.32622, 0.30783, 0.30169, 0.29606, 0.29145, 0.28767, 0.28467", \
          "0.34177, 0.32307, 0.31680, 0.31106, 0.30634, 0.30245, 0.29937");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.0935, 0.2237, 0.3113, 0.4547, 0.6943, 1.0943, 1.7568", \
          "0.1057, 0.2308, 0.3180, 0.4618, 0.7019, 1.1002, 1.7624", \
          "0.1276, 0.2482, 0.3331, 0.4746, 0.7127, 1.1116, 1.7724", \
          "0.1735, 0.2959, 0.3768, 0.5134, 0.7459, 1.1378, 1.8017", \
          "0.2633, 0.3952, 0.4781, 0.6103, 0.8344, 1.2166, 1.8691", \
          "0.4269, 0.5873, 0.6768, 0.8150, 1.0383, 1.4056, 2.0361", \
          "0.7280, 0.9372, 1.0477, 1.2069, 1.4446, 1.8205, 2.4295");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0867, 0.2592, 0.3812, 0.5801, 0.9171, 1.4698, 2.4054", \
          "0.0889, 0.2598, 0.3800, 0.5802, 0.9130, 1.4715, 2.3990", \
          "0.0973, 0.2603, 0.3803, 0.5799, 0.9154, 1.4756, 2.4008", \
          "0.1155, 0.2702, 0.3846, 0.5794, 0.9151, 1.4734, 2.4005", \
          "0.1526, 0.3006, 0.4068, 0.5950, 0.9192, 1.4714, 2.3983", \
          "0.2250, 0.3717, 0.4728, 0.6473, 0.9532, 1.4856, 2.4049", \
          "0.3538, 0.5225, 0.6239, 0.7889, 1.0780, 1.5675, 2.4412");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0316, 0.0680, 0.0926, 0.1326, 0.1995, 0.3105, 0.4954", \
          "0.0407, 0.0839, 0.1080, 0.1478, 0.2143, 0.3252, 0.5101", \
          "0.0384, 0.0944, 0.1234, 0.1642, 0.2304, 0.3409, 0.5253", \
          "0.0243, 0.0980, 0.1364, 0.1896, 0.2638, 0.3735, 0.5571", \
          "-0.0180, 0.0800, 0.1315, 0.2030, 0.3013, 0.4360, 0.6236", \
          "-0.1208, 0.0086, 0.0773, 0.1740, 0.3069, 0.4873, 0.7315", \
          "-0.3487, -0.1822, -0.0909, 0.0382, 0.2182, 0.4642, 0.7940");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0268, 0.0725, 0.1039, 0.1557, 0.2424, 0.3871, 0.6286", \
          "0.0466, 0.0805, 0.1074, 0.1560, 0.2425, 0.3873, 0.6287", \
          "0.0653, 0.1025, 0.1251, 0.1669, 0.2454, 0.3872, 0.6287", \
          "0.0987, 0.1442, 0.1702, 0.2083, 0.2736, 0.3986, 0.6290", \
          "0.1566, 0.2179, 0.2488, 0.2952, 0.3633, 0.4673, 0.6655", \
          "0.2604, 0.3460, 0.3880, 0.4472, 0.5288, 0.6469, 0.8238", \
          "0.4424, 0.5738, 0.6327, 0.7105, 0.8182, 0.9682, 1.1732");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00001, -0.00000, 0.00000, -0.00001, -0.00002, 0.00001, -0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, -0.00000, 0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000, -0.00000", \
          "-0.00000, 0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000", \
          "0.00031, 0.00030, 0.00028, 0.00026, 0.00024, -0.00000, -0.00000", \
          "0.00030, 0.00030, 0.00030, 0.00029, 0.00027, 0.00025, 0.00022", \
          "0.00029, 0.00029, 0.00029, 0.00029, 0.00029, 0.00028, 0.00026");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "-0.00001, -0.00000, 0.00000, -0.00001, -0.00002, 0.00001, -0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, -0.00000, 0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000, -0.00000", \
          "-0.00000, 0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000", \
          "-0.00031, -0.00030, -0.00028, -0.00026, -0.00024, -0.00000, -0.00000", \
          "-0.00030, -0.00030, -0.00030, -0.00029, -0.00027, -0.00025, -0.00022", \
          "-0.00029, -0.00029, -0.00029, -0.00029, -0.00029, -0.00028, -0.00026");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.05423, 0.05706, 0.05787, 0.05815, 0.05842, 0.05920, 0.06115", \
          "0.05663, 0.05612, 0.05630, 0.05668, 0.05717, 0.05773, 0.06023", \
          "0.06728, 0.06261, 0.06131, 0.06024, 0.05948, 0.05904, 0.06105", \
          "0.09398, 0.08343, 0.07935, 0.07502, 0.07071, 0.06699, 0.06623", \
          "0.25002, 0.23509, 0.22865, 0.22068, 0.21135, 0.09561, 0.08780", \
          "0.37563, 0.35202, 0.34111, 0.32694, 0.30898, 0.28817, 0.26436", \
          "0.63140, 0.59826, 0.58168, 0.55965, 0.53096, 0.49527, 0.45206");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.05423, 0.05706, 0.05787, 0.05815, 0.05842, 0.05920, 0.06115", \
          "0.05663, 0.05612, 0.05630, 0.05668, 0.05717, 0.05773, 0.06023", \
          "0.06728, 0.06261, 0.06131, 0.06024, 0.05948, 0.05904, 0.06105", \
          "0.09398, 0.08343, 0.07935, 0.07502, 0.07071, 0.06699, 0.06623", \
          "0.05655, 0.03459, 0.02477, 0.01356, 0.00164, 0.09561, 0.08780", \
          "0.17981, 0.14722, 0.13145, 0.11161, 0.08806, 0.06300, 0.03838", \
          "0.43412, 0.38994, 0.36625, 0.33444, 0.29375, 0.24698, 0.19613");
        }
      }
    }
  }
}
