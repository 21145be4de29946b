/* apstep_lsupen_1_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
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
    index_2 ("0.001, 0.02016, 0.03351, 0.05558, 0.09254, 0.15414, 0.2568");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.02016, 0.03351, 0.05558, 0.09254, 0.15414, 0.2568");
  }
  cell (apstep_lsupen_1) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 318.3;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 175.0;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 6.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 175.0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 449.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 449.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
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
      capacitance : 0.01508;
      rise_capacitance : 0.01508;
      fall_capacitance : 0.01508;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00645;
      rise_capacitance : 0.00645;
      fall_capacitance : 0.00644;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.2568;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1363, 0.2755, 0.3685, 0.5203, 0.7733, 1.1961, 1.8978", \
          "0.1676, 0.3064, 0.3993, 0.5512, 0.8042, 1.2265, 1.9289", \
          "0.2020, 0.3395, 0.4320, 0.5837, 0.8367, 1.2592, 1.9614", \
          "0.2689, 0.4036, 0.4951, 0.6459, 0.8983, 1.3210, 2.0205", \
          "0.3757, 0.5109, 0.6007, 0.7497, 1.0007, 1.4218, 2.1239", \
          "0.5459, 0.6847, 0.7724, 0.9189, 1.1673, 1.5857, 2.2867", \
          "0.8258, 0.9728, 1.0581, 1.2010, 1.4451, 1.8588, 2.5537");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0478, 0.2245, 0.3495, 0.5573, 0.9171, 1.5035, 2.4764", \
          "0.0477, 0.2244, 0.3495, 0.5572, 0.9174, 1.5081, 2.4768", \
          "0.0475, 0.2243, 0.3495, 0.5575, 0.9181, 1.4953, 2.4778", \
          "0.0511, 0.2244, 0.3495, 0.5572, 0.9207, 1.5014, 2.4749", \
          "0.0611, 0.2265, 0.3503, 0.5574, 0.9100, 1.5100, 2.4759", \
          "0.0763, 0.2323, 0.3526, 0.5599, 0.9190, 1.4987, 2.4771", \
          "0.0975, 0.2440, 0.3580, 0.5604, 0.9191, 1.5016, 2.4712");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3755, 0.4914, 0.5498, 0.6353, 0.7691, 0.9872, 1.3503", \
          "0.3893, 0.5053, 0.5637, 0.6491, 0.7829, 1.0010, 1.3640", \
          "0.3973, 0.5134, 0.5715, 0.6571, 0.7910, 1.0091, 1.3721", \
          "0.4069, 0.5228, 0.5810, 0.6665, 0.8003, 1.0184, 1.3814", \
          "0.4230, 0.5399, 0.5983, 0.6839, 0.8178, 1.0359, 1.3989", \
          "0.4512, 0.5676, 0.6261, 0.7118, 0.8460, 1.0645, 1.4276", \
          "0.5002, 0.6193, 0.6790, 0.7658, 0.9005, 1.1190, 1.4823");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0717, 0.1598, 0.2124, 0.3026, 0.4603, 0.7381, 1.2123", \
          "0.0715, 0.1593, 0.2125, 0.3023, 0.4610, 0.7383, 1.2148", \
          "0.0713, 0.1594, 0.2125, 0.3025, 0.4609, 0.7381, 1.2149", \
          "0.0713, 0.1597, 0.2125, 0.3028, 0.4608, 0.7384, 1.2147", \
          "0.0723, 0.1601, 0.2139, 0.3035, 0.4607, 0.7382, 1.2138", \
          "0.0722, 0.1605, 0.2139, 0.3039, 0.4617, 0.7391, 1.2112", \
          "0.0769, 0.1656, 0.2191, 0.3075, 0.4646, 0.7411, 1.2120");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00317, -0.00315, -0.00316, -0.00315, -0.00315, -0.00318, -0.00314", \
          "-0.00234, -0.00242, -0.00244, -0.00242, -0.00243, -0.00231, -0.00255", \
          "-0.00048, -0.00055, -0.00050, -0.00054, -0.00055, -0.00050, -0.00055", \
          "0.00433, 0.00430, 0.00424, 0.00434, 0.00429, 0.00430, 0.00430", \
          "0.01559, 0.01561, 0.01559, 0.01556, 0.01558, 0.01558, 0.01561", \
          "0.04001, 0.03999, 0.03999, 0.04001, 0.04000, 0.04000, 0.04000", \
          "0.09086, 0.09082, 0.09082, 0.09081, 0.09083, 0.09084, 0.09083");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03994, 0.03995, 0.03997, 0.03996, 0.03997, 0.03996, 0.03997", \
          "0.04145, 0.04145, 0.04146, 0.04145, 0.04144, 0.04146, 0.04145", \
          "0.04387, 0.04387, 0.04387, 0.04392, 0.04387, 0.04387, 0.04387", \
          "0.04937, 0.04937, 0.04937, 0.04937, 0.04937, 0.04937, 0.04937", \
          "0.06123, 0.06123, 0.06127, 0.06127, 0.06130, 0.06130, 0.06127", \
          "0.08618, 0.08618, 0.08617, 0.08621, 0.08619, 0.08616, 0.08619", \
          "0.13736, 0.13735, 0.13735, 0.13736, 0.13737, 0.13736, 0.13736");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.26395, 0.26364, 0.26441, 0.26524, 0.26591, 0.26828, 0.26628", \
          "0.26690, 0.26627, 0.26696, 0.26783, 0.26860, 0.27041, 0.26940", \
          "0.27547, 0.27364, 0.27414, 0.27471, 0.27542, 0.27893, 0.27634", \
          "0.30127, 0.29581, 0.29524, 0.29492, 0.29512, 0.29771, 0.29534", \
          "0.35268, 0.34212, 0.33976, 0.33786, 0.33657, 0.33738, 0.33584", \
          "0.44659, 0.42905, 0.42451, 0.41987, 0.41587, 0.41290, 0.41152", \
          "0.61235, 0.58585, 0.57857, 0.57058, 0.56242, 0.55526, 0.54904");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.32627, 0.30938, 0.30627, 0.30381, 0.30106, 0.29908, 0.29763", \
          "0.31773, 0.30068, 0.29750, 0.29477, 0.29214, 0.29028, 0.28880", \
          "0.31240, 0.29539, 0.29207, 0.28931, 0.28689, 0.28498, 0.28354", \
          "0.30423, 0.28708, 0.28379, 0.28084, 0.27850, 0.27659, 0.27516", \
          "0.30153, 0.28395, 0.28059, 0.27761, 0.27516, 0.27319, 0.27165", \
          "0.30846, 0.29085, 0.28736, 0.28444, 0.28190, 0.27993, 0.27846", \
          "0.34656, 0.32733, 0.32336, 0.31997, 0.31707, 0.31473, 0.31302");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.3085, 0.4453, 0.5371, 0.6880, 0.9404, 1.3612, 2.0637", \
          "0.3275, 0.4643, 0.5560, 0.7070, 0.9594, 1.3801, 2.0824", \
          "0.3534, 0.4902, 0.5819, 0.7329, 0.9853, 1.4062, 2.1085", \
          "0.4075, 0.5441, 0.6358, 0.7868, 1.0392, 1.4601, 2.1628", \
          "0.5047, 0.6412, 0.7328, 0.8837, 1.1360, 1.5569, 2.2597", \
          "0.6743, 0.8110, 0.9021, 1.0525, 1.3047, 1.7254, 2.4276", \
          "0.9678, 1.1056, 1.1963, 1.3460, 1.5977, 2.0179, 2.7187");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0503, 0.2237, 0.3488, 0.5578, 0.9101, 1.4988, 2.4772", \
          "0.0504, 0.2237, 0.3488, 0.5577, 0.9075, 1.4992, 2.4741", \
          "0.0503, 0.2237, 0.3487, 0.5575, 0.9079, 1.5074, 2.4741", \
          "0.0504, 0.2238, 0.3487, 0.5577, 0.9120, 1.5019, 2.4758", \
          "0.0513, 0.2239, 0.3488, 0.5572, 0.9108, 1.4972, 2.4777", \
          "0.0528, 0.2240, 0.3483, 0.5566, 0.9087, 1.5001, 2.4766", \
          "0.0562, 0.2258, 0.3488, 0.5559, 0.9057, 1.4947, 2.4743");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5631, 0.6805, 0.7391, 0.8248, 0.9582, 1.1758, 1.5383", \
          "0.5834, 0.7008, 0.7594, 0.8450, 0.9785, 1.1960, 1.5583", \
          "0.6086, 0.7259, 0.7847, 0.8703, 1.0038, 1.2213, 1.5838", \
          "0.6620, 0.7793, 0.8380, 0.9236, 1.0571, 1.2745, 1.6371", \
          "0.7547, 0.8721, 0.9307, 1.0164, 1.1500, 1.3674, 1.7298", \
          "0.9059, 1.0232, 1.0817, 1.1676, 1.3013, 1.5188, 1.8809", \
          "1.1363, 1.2535, 1.3123, 1.3982, 1.5319, 1.7495, 2.1114");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0781, 0.1662, 0.2188, 0.3078, 0.4649, 0.7427, 1.2166", \
          "0.0785, 0.1660, 0.2187, 0.3078, 0.4641, 0.7400, 1.2160", \
          "0.0784, 0.1659, 0.2187, 0.3079, 0.4648, 0.7431, 1.2182", \
          "0.0785, 0.1661, 0.2187, 0.3070, 0.4651, 0.7424, 1.2170", \
          "0.0785, 0.1662, 0.2186, 0.3077, 0.4645, 0.7420, 1.2154", \
          "0.0789, 0.1661, 0.2187, 0.3077, 0.4648, 0.7433, 1.2198", \
          "0.0807, 0.1669, 0.2192, 0.3075, 0.4647, 0.7393, 1.2175");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00304, -0.00304, -0.00304, -0.00303, -0.00303, -0.00303, -0.00306", \
          "-0.00303, -0.00303, -0.00303, -0.00303, -0.00304, -0.00303, -0.00302", \
          "-0.00303, -0.00303, -0.00303, -0.00303, -0.00303, -0.00303, -0.00302", \
          "-0.00303, -0.00303, -0.00303, -0.00303, -0.00303, -0.00303, -0.00303", \
          "-0.00303, -0.00303, -0.00303, -0.00303, -0.00303, -0.00303, -0.00303", \
          "-0.00304, -0.00302, -0.00303, -0.00303, -0.00303, -0.00303, -0.00303", \
          "-0.00303, -0.00303, -0.00303, -0.00303, -0.00303, -0.00303, -0.00303");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00304, 0.00304, 0.00304, 0.00304, 0.00304, 0.00303, 0.00304", \
          "0.00303, 0.00303, 0.00303, 0.00304, 0.00303, 0.00304, 0.00303", \
          "0.00303, 0.00303, 0.00303, 0.00303, 0.00301, 0.00303, 0.00303", \
          "0.00303, 0.00303, 0.00303, 0.00303, 0.00303, 0.00303, 0.00303", \
          "0.00303, 0.00303, 0.00303, 0.00303, 0.00303, 0.00303, 0.00303", \
          "0.00303, 0.00303, 0.00303, 0.00303, 0.00303, 0.00303, 0.00303", \
          "0.00303, 0.00303, 0.00303, 0.00303, 0.00303, 0.00303, 0.00303");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.44594, 0.44220, 0.44210, 0.44229, 0.44234, 0.44067, 0.44096", \
          "0.44540, 0.44162, 0.44182, 0.44192, 0.44176, 0.44006, 0.44096", \
          "0.44809, 0.44429, 0.44424, 0.44438, 0.44452, 0.44190, 0.44366", \
          "0.45780, 0.45384, 0.45373, 0.45405, 0.45399, 0.45201, 0.45328", \
          "0.48367, 0.47899, 0.47881, 0.47885, 0.47898, 0.47730, 0.47909", \
          "0.53524, 0.52982, 0.52911, 0.52891, 0.52898, 0.52545, 0.52834", \
          "0.65592, 0.64828, 0.64705, 0.64624, 0.64594, 0.64592, 0.64516");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.44543, 0.42307, 0.41845, 0.41396, 0.40971, 0.40591, 0.40298", \
          "0.45093, 0.42870, 0.42401, 0.41952, 0.41522, 0.41156, 0.40855", \
          "0.46337, 0.44124, 0.43653, 0.43207, 0.42791, 0.42412, 0.42113", \
          "0.49622, 0.47398, 0.46942, 0.46491, 0.46075, 0.45707, 0.45397", \
          "0.56336, 0.54122, 0.53663, 0.53240, 0.52838, 0.52466, 0.52155", \
          "0.69456, 0.67208, 0.66748, 0.66338, 0.65952, 0.65595, 0.65272", \
          "0.94209, 0.91879, 0.91397, 0.90982, 0.90612, 0.90269, 0.89953");
        }
      }
    }
  }
}
