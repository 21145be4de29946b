/* apstep_ls_cc6t_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_ls_cc6t at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_cc6t_fast_1p32V_3p6V_m40C) {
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
    index_2 ("0.001, 0.01379, 0.02269, 0.03742, 0.06209, 0.10319, 0.1717");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01379, 0.02269, 0.03742, 0.06209, 0.10319, 0.1717");
  }
  cell (apstep_ls_cc6t) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 185.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 3.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 226.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.3;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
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
      capacitance : 0.02905;
      rise_capacitance : 0.02907;
      fall_capacitance : 0.02902;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1717;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1625, 0.2955, 0.3847, 0.5317, 0.7732, 1.1755, 1.8410", \
          "0.1991, 0.3296, 0.4190, 0.5655, 0.8088, 1.2105, 1.8799", \
          "0.2340, 0.3636, 0.4524, 0.5982, 0.8414, 1.2441, 1.9103", \
          "0.2973, 0.4256, 0.5139, 0.6593, 0.9019, 1.3047, 1.9717", \
          "0.4116, 0.5392, 0.6271, 0.7722, 1.0138, 1.4162, 2.0875", \
          "0.6162, 0.7464, 0.8352, 0.9816, 1.2238, 1.6272, 2.2941", \
          "0.9778, 1.1209, 1.2148, 1.3666, 1.6156, 2.0229, 2.6954");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1207, 0.2897, 0.4072, 0.6018, 0.9284, 1.4731, 2.3842", \
          "0.1206, 0.2898, 0.4073, 0.6018, 0.9279, 1.4728, 2.3841", \
          "0.1206, 0.2896, 0.4074, 0.6018, 0.9278, 1.4719, 2.3815", \
          "0.1210, 0.2896, 0.4076, 0.6028, 0.9316, 1.4742, 2.3828", \
          "0.1222, 0.2902, 0.4072, 0.6027, 0.9281, 1.4740, 2.3833", \
          "0.1295, 0.2917, 0.4084, 0.6028, 0.9281, 1.4714, 2.3784", \
          "0.1441, 0.2978, 0.4112, 0.6050, 0.9307, 1.4758, 2.3803");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0814, 0.1203, 0.1466, 0.1898, 0.2617, 0.3805, 0.5757", \
          "0.1103, 0.1489, 0.1751, 0.2182, 0.2898, 0.4082, 0.6030", \
          "0.1317, 0.1703, 0.1962, 0.2389, 0.3102, 0.4281, 0.6226", \
          "0.1608, 0.1992, 0.2250, 0.2675, 0.3384, 0.4557, 0.6493", \
          "0.1990, 0.2378, 0.2631, 0.3046, 0.3744, 0.4911, 0.6844", \
          "0.2462, 0.2870, 0.3125, 0.3536, 0.4224, 0.5369, 0.7275", \
          "0.2991, 0.3446, 0.3718, 0.4143, 0.4838, 0.5988, 0.7883");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0543, 0.1046, 0.1391, 0.1953, 0.2855, 0.4280, 0.6560", \
          "0.0547, 0.1038, 0.1382, 0.1940, 0.2839, 0.4262, 0.6538", \
          "0.0588, 0.1056, 0.1389, 0.1938, 0.2830, 0.4249, 0.6521", \
          "0.0660, 0.1097, 0.1416, 0.1952, 0.2835, 0.4243, 0.6508", \
          "0.0793, 0.1171, 0.1467, 0.1979, 0.2839, 0.4240, 0.6505", \
          "0.1025, 0.1350, 0.1614, 0.2076, 0.2884, 0.4239, 0.6480", \
          "0.1401, 0.1698, 0.1926, 0.2341, 0.3089, 0.4379, 0.6549");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00274, -0.00297, -0.00277, -0.00273, -0.00265, -0.00282, -0.00273", \
          "-0.00340, -0.00340, -0.00341, -0.00364, -0.00352, -0.00342, -0.00341", \
          "-0.00295, -0.00296, -0.00296, -0.00297, -0.00314, -0.00297, -0.00298", \
          "-0.00128, -0.00129, -0.00120, -0.00130, -0.00121, -0.00132, -0.00132", \
          "0.00321, 0.00317, 0.00320, 0.00316, 0.00315, 0.00315, 0.00308", \
          "0.01385, 0.01383, 0.01383, 0.01383, 0.01382, 0.01381, 0.01379", \
          "0.03744, 0.03742, 0.03742, 0.03741, 0.03741, 0.03741, 0.03739");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04853, 0.04865, 0.04858, 0.04861, 0.04857, 0.04863, 0.04865", \
          "0.04864, 0.04862, 0.04864, 0.04864, 0.04864, 0.04864, 0.04864", \
          "0.04950, 0.04948, 0.04949, 0.04949, 0.04949, 0.04941, 0.04949", \
          "0.05179, 0.05178, 0.05177, 0.05177, 0.05170, 0.05177, 0.05177", \
          "0.05711, 0.05708, 0.05711, 0.05711, 0.05706, 0.05710, 0.05710", \
          "0.06871, 0.06875, 0.06877, 0.06879, 0.06879, 0.06880, 0.06883", \
          "0.09318, 0.09328, 0.09332, 0.09334, 0.09338, 0.09344, 0.09346");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.19683, 0.26819, 0.31365, 0.38631, 0.50494, 0.69906, 1.01999", \
          "0.20495, 0.27251, 0.31758, 0.39050, 0.50986, 0.70501, 1.02702", \
          "0.21800, 0.28422, 0.32871, 0.40089, 0.52034, 0.71619, 1.03928", \
          "0.24436, 0.30908, 0.35301, 0.42493, 0.54410, 0.74011, 1.06323", \
          "0.29318, 0.35727, 0.40090, 0.47234, 0.59110, 0.78627, 1.10969", \
          "0.37827, 0.44483, 0.48914, 0.56090, 0.68023, 0.87610, 1.20122", \
          "0.52200, 0.59769, 0.64580, 0.72204, 0.84512, 1.04455, 1.37229");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.20185, 0.22753, 0.24348, 0.26768, 0.30327, 0.35372, 0.42556", \
          "0.19707, 0.22209, 0.23791, 0.26171, 0.29688, 0.34699, 0.41784", \
          "0.19675, 0.22108, 0.23645, 0.25964, 0.29390, 0.34318, 0.41247", \
          "0.19581, 0.21895, 0.23417, 0.25734, 0.29160, 0.33961, 0.40858", \
          "0.19798, 0.21729, 0.23052, 0.25166, 0.28442, 0.33381, 0.40355", \
          "0.20797, 0.22357, 0.23443, 0.25216, 0.28050, 0.32401, 0.39002", \
          "0.22986, 0.24230, 0.25114, 0.26572, 0.28968, 0.32767, 0.38583");
        }
      }
    }
  }
}
