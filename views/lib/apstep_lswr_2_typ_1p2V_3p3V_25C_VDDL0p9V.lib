/* apstep_lswr_2_typ_1p2V_3p3V_25C_VDDL0p9V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V, VDDL 0.90 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_2_typ_1p2V_3p3V_25C_VDDL0p9V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C_VDDL0p9V) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C_VDDL0p9V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 750.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1127.7;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 37.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 299.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 36.5;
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
      capacitance : 0.00743;
      rise_capacitance : 0.00746;
      fall_capacitance : 0.00740;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1110, 0.2344, 0.3170, 0.4526, 0.6788, 1.0546, 1.6800", \
          "0.1457, 0.2691, 0.3518, 0.4876, 0.7139, 1.0897, 1.7153", \
          "0.1772, 0.3002, 0.3831, 0.5190, 0.7453, 1.1215, 1.7469", \
          "0.2241, 0.3475, 0.4303, 0.5662, 0.7926, 1.1686, 1.7945", \
          "0.2818, 0.4089, 0.4924, 0.6285, 0.8549, 1.2310, 1.8567", \
          "0.3314, 0.4725, 0.5573, 0.6955, 0.9243, 1.3015, 1.9274", \
          "0.3159, 0.4988, 0.5895, 0.7316, 0.9651, 1.3487, 1.9814");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0566, 0.2220, 0.3377, 0.5287, 0.8487, 1.3817, 2.2715", \
          "0.0566, 0.2220, 0.3378, 0.5286, 0.8487, 1.3815, 2.2708", \
          "0.0575, 0.2219, 0.3377, 0.5289, 0.8486, 1.3825, 2.2712", \
          "0.0637, 0.2229, 0.3378, 0.5289, 0.8485, 1.3814, 2.2699", \
          "0.0787, 0.2283, 0.3416, 0.5309, 0.8491, 1.3814, 2.2710", \
          "0.1124, 0.2431, 0.3519, 0.5390, 0.8558, 1.3851, 2.2699", \
          "0.1699, 0.2905, 0.3850, 0.5596, 0.8707, 1.3987, 2.2813");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4601, 0.5397, 0.5844, 0.6558, 0.7746, 0.9725, 1.3026", \
          "0.4816, 0.5609, 0.6055, 0.6769, 0.7957, 0.9937, 1.3237", \
          "0.5160, 0.5951, 0.6397, 0.7111, 0.8299, 1.0279, 1.3580", \
          "0.5907, 0.6698, 0.7144, 0.7858, 0.9046, 1.1026, 1.4327", \
          "0.7283, 0.8074, 0.8520, 0.9235, 1.0423, 1.2403, 1.5705", \
          "0.9357, 1.0158, 1.0606, 1.1322, 1.2511, 1.4492, 1.7795", \
          "1.2504, 1.3315, 1.3765, 1.4483, 1.5674, 1.7657, 2.0964");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0567, 0.1303, 0.1841, 0.2766, 0.4355, 0.7035, 1.1533", \
          "0.0568, 0.1303, 0.1840, 0.2768, 0.4354, 0.7035, 1.1531", \
          "0.0568, 0.1305, 0.1840, 0.2768, 0.4355, 0.7035, 1.1532", \
          "0.0567, 0.1302, 0.1840, 0.2767, 0.4355, 0.7035, 1.1525", \
          "0.0573, 0.1305, 0.1843, 0.2768, 0.4354, 0.7036, 1.1529", \
          "0.0586, 0.1311, 0.1849, 0.2772, 0.4356, 0.7034, 1.1535", \
          "0.0603, 0.1320, 0.1855, 0.2776, 0.4366, 0.7053, 1.1544");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01549, 0.01653, 0.01708, 0.01800, 0.01956, 0.02223, 0.02660", \
          "0.01536, 0.01640, 0.01699, 0.01793, 0.01952, 0.02221, 0.02658", \
          "0.01523, 0.01625, 0.01685, 0.01782, 0.01943, 0.02214, 0.02645", \
          "0.01514, 0.01608, 0.01669, 0.01767, 0.01931, 0.02204, 0.02645", \
          "0.01514, 0.01597, 0.01655, 0.01755, 0.01921, 0.02196, 0.02629", \
          "0.01540, 0.01599, 0.01655, 0.01752, 0.01917, 0.02193, 0.02627", \
          "0.01664, 0.01635, 0.01682, 0.01771, 0.01931, 0.02206, 0.02643");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02091, 0.02307, 0.02408, 0.02566, 0.02828, 0.03268, 0.04013", \
          "0.02027, 0.02236, 0.02337, 0.02494, 0.02756, 0.03199, 0.03945", \
          "0.02010, 0.02217, 0.02317, 0.02474, 0.02737, 0.03180, 0.03927", \
          "0.01997, 0.02202, 0.02302, 0.02460, 0.02722, 0.03165, 0.03913", \
          "0.01986, 0.02190, 0.02288, 0.02449, 0.02710, 0.03153, 0.03901", \
          "0.01969, 0.02173, 0.02276, 0.02430, 0.02694, 0.03137, 0.03886", \
          "0.01953, 0.02158, 0.02259, 0.02418, 0.02680, 0.03121, 0.03865");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00042, -0.00042, -0.00034, -0.00041, -0.00043, -0.00042, -0.00039", \
          "-0.00054, -0.00054, -0.00054, -0.00054, -0.00052, -0.00055, -0.00056", \
          "-0.00060, -0.00059, -0.00059, -0.00059, -0.00059, -0.00060, -0.00059", \
          "-0.00064, -0.00064, -0.00064, -0.00064, -0.00064, -0.00064, -0.00064", \
          "-0.00065, -0.00065, -0.00065, -0.00065, -0.00065, -0.00065, -0.00065", \
          "-0.00057, -0.00057, -0.00057, -0.00057, -0.00057, -0.00057, -0.00057", \
          "-0.00035, -0.00035, -0.00035, -0.00035, -0.00035, -0.00035, -0.00035");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00348, 0.00348, 0.00348, 0.00349, 0.00349, 0.00349, 0.00349", \
          "0.00332, 0.00328, 0.00331, 0.00332, 0.00332, 0.00332, 0.00332", \
          "0.00329, 0.00327, 0.00327, 0.00327, 0.00327, 0.00328, 0.00328", \
          "0.00326, 0.00325, 0.00325, 0.00326, 0.00325, 0.00325, 0.00325", \
          "0.00327, 0.00327, 0.00326, 0.00326, 0.00327, 0.00327, 0.00327", \
          "0.00335, 0.00335, 0.00335, 0.00335, 0.00335, 0.00335, 0.00335", \
          "0.00356, 0.00356, 0.00356, 0.00356, 0.00357, 0.00357, 0.00357");
        }
      }
    }
  }
}
