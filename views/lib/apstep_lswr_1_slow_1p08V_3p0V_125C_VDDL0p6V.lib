/* apstep_lswr_1_slow_1p08V_3p0V_125C_VDDL0p6V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V, VDDL 0.60 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_1_slow_1p08V_3p0V_125C_VDDL0p6V) {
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
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p08V_3p0V_125C_VDDL0p6V) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_3p0V_125C_VDDL0p6V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00831, 0.0134, 0.02183, 0.03593, 0.05943, 0.0986");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00831, 0.0134, 0.02183, 0.03593, 0.05943, 0.0986");
  }
  cell (apstep_lswr_1) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 3359.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 3842.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 174.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 2648.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 53.8;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.00674;
      rise_capacitance : 0.00691;
      fall_capacitance : 0.00658;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.0986;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.3724, 0.5104, 0.6019, 0.7508, 0.9968, 1.4029, 2.0755", \
          "0.4107, 0.5487, 0.6402, 0.7893, 1.0352, 1.4413, 2.1141", \
          "0.4487, 0.5865, 0.6780, 0.8271, 1.0731, 1.4792, 2.1523", \
          "0.5254, 0.6627, 0.7542, 0.9034, 1.1497, 1.5562, 2.2292", \
          "0.6784, 0.8152, 0.9065, 1.0557, 1.3021, 1.7088, 2.3823", \
          "0.9449, 1.0858, 1.1766, 1.3248, 1.5705, 1.9767, 2.6503", \
          "1.3106, 1.4885, 1.5885, 1.7434, 1.9939, 2.4013, 3.0747");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1639, 0.3289, 0.4463, 0.6413, 0.9684, 1.5118, 2.4179", \
          "0.1638, 0.3288, 0.4463, 0.6416, 0.9681, 1.5130, 2.4185", \
          "0.1637, 0.3289, 0.4463, 0.6413, 0.9680, 1.5118, 2.4181", \
          "0.1639, 0.3289, 0.4463, 0.6413, 0.9677, 1.5124, 2.4192", \
          "0.1654, 0.3291, 0.4461, 0.6412, 0.9682, 1.5127, 2.4194", \
          "0.1980, 0.3420, 0.4529, 0.6434, 0.9676, 1.5117, 2.4178", \
          "0.2952, 0.4160, 0.5113, 0.6830, 0.9902, 1.5217, 2.4196");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.5801, 1.6823, 1.7384, 1.8230, 1.9573, 2.1774, 2.5435", \
          "1.5918, 1.6940, 1.7504, 1.8348, 1.9689, 2.1888, 2.5551", \
          "1.6172, 1.7194, 1.7753, 1.8599, 1.9940, 2.2142, 2.5802", \
          "1.6848, 1.7869, 1.8429, 1.9275, 2.0615, 2.2813, 2.6477", \
          "1.8420, 1.9437, 2.0001, 2.0845, 2.2185, 2.4385, 2.8050", \
          "2.1786, 2.2807, 2.3367, 2.4212, 2.5551, 2.7751, 3.1412", \
          "2.8508, 2.9530, 3.0090, 3.0934, 3.2273, 3.4472, 3.8135");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1610, 0.2359, 0.2889, 0.3837, 0.5513, 0.8426, 1.3406", \
          "0.1611, 0.2360, 0.2895, 0.3837, 0.5511, 0.8427, 1.3406", \
          "0.1613, 0.2360, 0.2891, 0.3838, 0.5512, 0.8427, 1.3406", \
          "0.1613, 0.2362, 0.2894, 0.3839, 0.5514, 0.8427, 1.3406", \
          "0.1615, 0.2364, 0.2895, 0.3835, 0.5513, 0.8426, 1.3406", \
          "0.1615, 0.2365, 0.2894, 0.3840, 0.5515, 0.8427, 1.3406", \
          "0.1618, 0.2367, 0.2896, 0.3839, 0.5515, 0.8427, 1.3406");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01266, 0.01326, 0.01356, 0.01412, 0.01494, 0.01631, 0.01857", \
          "0.01266, 0.01325, 0.01356, 0.01411, 0.01495, 0.01631, 0.01856", \
          "0.01263, 0.01321, 0.01356, 0.01408, 0.01493, 0.01630, 0.01856", \
          "0.01262, 0.01315, 0.01349, 0.01406, 0.01490, 0.01628, 0.01854", \
          "0.01256, 0.01307, 0.01342, 0.01396, 0.01482, 0.01621, 0.01849", \
          "0.01253, 0.01308, 0.01339, 0.01392, 0.01478, 0.01618, 0.01848", \
          "0.01262, 0.01315, 0.01348, 0.01402, 0.01487, 0.01629, 0.01859");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01321, 0.01393, 0.01431, 0.01484, 0.01569, 0.01698, 0.01917", \
          "0.01302, 0.01381, 0.01412, 0.01470, 0.01547, 0.01679, 0.01896", \
          "0.01292, 0.01365, 0.01401, 0.01455, 0.01537, 0.01669, 0.01886", \
          "0.01282, 0.01354, 0.01391, 0.01442, 0.01525, 0.01654, 0.01875", \
          "0.01274, 0.01343, 0.01383, 0.01433, 0.01516, 0.01648, 0.01866", \
          "0.01269, 0.01344, 0.01376, 0.01429, 0.01508, 0.01639, 0.01858", \
          "0.01264, 0.01337, 0.01373, 0.01426, 0.01507, 0.01637, 0.01857");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00013, 0.00003, -0.00029, 0.00004, -0.00028, -0.00013, -0.00012", \
          "-0.00014, -0.00018, -0.00017, -0.00016, -0.00013, -0.00014, -0.00014", \
          "-0.00016, -0.00016, -0.00015, -0.00016, -0.00016, -0.00016, -0.00016", \
          "-0.00017, -0.00017, -0.00018, -0.00017, -0.00017, -0.00017, -0.00017", \
          "-0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00020", \
          "-0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022", \
          "-0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00146, 0.00146, 0.00146, 0.00148, 0.00140, 0.00146, 0.00146", \
          "0.00143, 0.00138, 0.00142, 0.00138, 0.00138, 0.00143, 0.00152", \
          "0.00143, 0.00140, 0.00138, 0.00140, 0.00137, 0.00143, 0.00140", \
          "0.00138, 0.00138, 0.00138, 0.00139, 0.00137, 0.00139, 0.00138", \
          "0.00136, 0.00136, 0.00136, 0.00135, 0.00136, 0.00136, 0.00136", \
          "0.00134, 0.00134, 0.00134, 0.00134, 0.00134, 0.00134, 0.00134", \
          "0.00134, 0.00134, 0.00134, 0.00134, 0.00134, 0.00134, 0.00134");
        }
      }
    }
  }
}
