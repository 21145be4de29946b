/* apstep_lsup_4_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsup_4) {
    area : 130.637;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 52.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 30.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 64.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.6;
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
      capacitance : 0.03446;
      rise_capacitance : 0.03446;
      fall_capacitance : 0.03446;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2481, 0.3197, 0.3604, 0.4248, 0.5319, 0.7102, 1.0089", \
          "0.2882, 0.3597, 0.4005, 0.4647, 0.5719, 0.7502, 1.0489", \
          "0.3303, 0.4019, 0.4426, 0.5069, 0.6139, 0.7922, 1.0909", \
          "0.4204, 0.4918, 0.5325, 0.5966, 0.7035, 0.8816, 1.1801", \
          "0.6129, 0.6839, 0.7242, 0.7879, 0.8939, 1.0711, 1.3688", \
          "1.0061, 1.0779, 1.1173, 1.1792, 1.2829, 1.4573, 1.7521", \
          "1.7391, 1.8186, 1.8609, 1.9223, 2.0231, 2.1938, 2.4839");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0590, 0.1308, 0.1794, 0.2634, 0.4115, 0.6648, 1.0908", \
          "0.0590, 0.1313, 0.1796, 0.2632, 0.4115, 0.6653, 1.0946", \
          "0.0587, 0.1307, 0.1796, 0.2633, 0.4115, 0.6652, 1.0951", \
          "0.0584, 0.1308, 0.1792, 0.2631, 0.4115, 0.6651, 1.0951", \
          "0.0581, 0.1304, 0.1792, 0.2629, 0.4114, 0.6649, 1.0930", \
          "0.0667, 0.1355, 0.1822, 0.2644, 0.4116, 0.6651, 1.0946", \
          "0.0877, 0.1555, 0.1992, 0.2760, 0.4164, 0.6655, 1.0922");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5431, 0.5995, 0.6279, 0.6666, 0.7214, 0.7996, 0.9156", \
          "0.5635, 0.6197, 0.6479, 0.6868, 0.7416, 0.8196, 0.9356", \
          "0.5914, 0.6476, 0.6756, 0.7141, 0.7691, 0.8473, 0.9633", \
          "0.6406, 0.6967, 0.7250, 0.7638, 0.8183, 0.8966, 1.0126", \
          "0.7121, 0.7682, 0.7963, 0.8350, 0.8899, 0.9680, 1.0840", \
          "0.8038, 0.8603, 0.8885, 0.9275, 0.9825, 1.0608, 1.1772", \
          "0.9259, 0.9824, 1.0106, 1.0492, 1.1043, 1.1827, 1.2988");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0617, 0.0999, 0.1200, 0.1500, 0.1964, 0.2723, 0.4005", \
          "0.0622, 0.0996, 0.1194, 0.1501, 0.1962, 0.2725, 0.4005", \
          "0.0614, 0.1002, 0.1195, 0.1498, 0.1966, 0.2725, 0.4005", \
          "0.0617, 0.0997, 0.1206, 0.1499, 0.1966, 0.2721, 0.4006", \
          "0.0617, 0.1003, 0.1201, 0.1499, 0.1962, 0.2717, 0.4004", \
          "0.0625, 0.1009, 0.1202, 0.1505, 0.1971, 0.2723, 0.4012", \
          "0.0622, 0.1003, 0.1207, 0.1506, 0.1970, 0.2728, 0.4013");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00121, -0.00121, -0.00121, -0.00121, -0.00121, -0.00121, -0.00121", \
          "-0.00182, -0.00182, -0.00182, -0.00185, -0.00182, -0.00177, -0.00182", \
          "-0.00197, -0.00196, -0.00197, -0.00198, -0.00200, -0.00198, -0.00202", \
          "-0.00197, -0.00197, -0.00197, -0.00197, -0.00197, -0.00197, -0.00196", \
          "-0.00155, -0.00155, -0.00155, -0.00154, -0.00155, -0.00155, -0.00155", \
          "-0.00027, -0.00027, -0.00027, -0.00026, -0.00027, -0.00027, -0.00027", \
          "0.00293, 0.00293, 0.00294, 0.00293, 0.00293, 0.00293, 0.00292");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02245, 0.02245, 0.02245, 0.02244, 0.02245, 0.02245, 0.02245", \
          "0.02193, 0.02193, 0.02193, 0.02193, 0.02193, 0.02192, 0.02193", \
          "0.02186, 0.02186, 0.02186, 0.02186, 0.02186, 0.02186, 0.02186", \
          "0.02200, 0.02200, 0.02200, 0.02199, 0.02200, 0.02202, 0.02200", \
          "0.02258, 0.02257, 0.02257, 0.02257, 0.02257, 0.02256, 0.02257", \
          "0.02405, 0.02405, 0.02405, 0.02405, 0.02406, 0.02405, 0.02405", \
          "0.02751, 0.02750, 0.02751, 0.02751, 0.02751, 0.02751, 0.02751");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.49496, 0.48031, 0.47867, 0.47790, 0.47833, 0.47948, 0.47837", \
          "0.49453, 0.47990, 0.47832, 0.47740, 0.47763, 0.47880, 0.47781", \
          "0.49806, 0.48338, 0.48183, 0.48082, 0.48125, 0.48226, 0.48117", \
          "0.51438, 0.50006, 0.49825, 0.49702, 0.49685, 0.49766, 0.49609", \
          "0.57564, 0.56151, 0.55929, 0.55726, 0.55506, 0.55358, 0.55034", \
          "0.75014, 0.72959, 0.72439, 0.71788, 0.71065, 0.70269, 0.69577", \
          "1.08651, 1.05273, 1.04355, 1.03137, 1.01722, 1.00060, 0.98337");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.53231, 0.50489, 0.49560, 0.48654, 0.47919, 0.47252, 0.46664", \
          "0.52103, 0.49324, 0.48385, 0.47490, 0.46717, 0.46079, 0.45459", \
          "0.51727, 0.48939, 0.47995, 0.47094, 0.46313, 0.45640, 0.45054", \
          "0.51519, 0.48737, 0.47798, 0.46896, 0.46106, 0.45426, 0.44857", \
          "0.51568, 0.48748, 0.47796, 0.46885, 0.46092, 0.45422, 0.44841", \
          "0.51859, 0.49029, 0.48057, 0.47113, 0.46299, 0.45606, 0.45023", \
          "0.52515, 0.49679, 0.48690, 0.47746, 0.46928, 0.46235, 0.45647");
        }
      }
    }
  }
}
