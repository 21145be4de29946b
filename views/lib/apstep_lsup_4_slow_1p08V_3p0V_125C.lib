/* apstep_lsup_4_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_slow_1p08V_3p0V_125C) {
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
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_3p0V_125C;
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
    cell_leakage_power : 593.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 433.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 423.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 249.7;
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
      capacitance : 0.03315;
      rise_capacitance : 0.03316;
      fall_capacitance : 0.03314;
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
          "0.6176, 0.7552, 0.8286, 0.9343, 1.0981, 1.3705, 1.8307", \
          "0.6585, 0.7960, 0.8695, 0.9752, 1.1391, 1.4115, 1.8718", \
          "0.7010, 0.8383, 0.9121, 1.0176, 1.1815, 1.4539, 1.9141", \
          "0.7908, 0.9277, 1.0014, 1.1069, 1.2708, 1.5432, 2.0035", \
          "0.9828, 1.1195, 1.1935, 1.2986, 1.4623, 1.7349, 2.1949", \
          "1.3952, 1.5319, 1.6054, 1.7108, 1.8744, 2.1462, 2.6056", \
          "2.2670, 2.4033, 2.4762, 2.5810, 2.7427, 3.0126, 3.4695");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1434, 0.2670, 0.3360, 0.4526, 0.6682, 1.0537, 1.7271", \
          "0.1439, 0.2651, 0.3358, 0.4537, 0.6682, 1.0542, 1.7245", \
          "0.1432, 0.2637, 0.3347, 0.4537, 0.6684, 1.0543, 1.7260", \
          "0.1440, 0.2660, 0.3358, 0.4532, 0.6683, 1.0541, 1.7272", \
          "0.1439, 0.2652, 0.3339, 0.4530, 0.6686, 1.0543, 1.7247", \
          "0.1434, 0.2640, 0.3352, 0.4530, 0.6677, 1.0543, 1.7275", \
          "0.1418, 0.2646, 0.3346, 0.4531, 0.6682, 1.0544, 1.7272");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.0889, 1.1761, 1.2184, 1.2770, 1.3592, 1.4747, 1.6446", \
          "1.1038, 1.1909, 1.2332, 1.2922, 1.3738, 1.4895, 1.6594", \
          "1.1294, 1.2161, 1.2586, 1.3171, 1.3990, 1.5145, 1.6844", \
          "1.1856, 1.2721, 1.3146, 1.3731, 1.4551, 1.5707, 1.7406", \
          "1.2849, 1.3714, 1.4138, 1.4724, 1.5542, 1.6699, 1.8397", \
          "1.4301, 1.5163, 1.5587, 1.6172, 1.6990, 1.8147, 1.9846", \
          "1.6159, 1.7029, 1.7454, 1.8039, 1.8864, 2.0025, 2.1724");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0955, 0.1531, 0.1840, 0.2289, 0.2981, 0.4102, 0.5975", \
          "0.0963, 0.1539, 0.1833, 0.2288, 0.2978, 0.4103, 0.5975", \
          "0.0969, 0.1539, 0.1838, 0.2288, 0.2980, 0.4098, 0.5972", \
          "0.0959, 0.1537, 0.1840, 0.2292, 0.2978, 0.4105, 0.5975", \
          "0.0963, 0.1534, 0.1836, 0.2293, 0.2986, 0.4105, 0.5962", \
          "0.0970, 0.1536, 0.1840, 0.2293, 0.2981, 0.4105, 0.5960", \
          "0.0982, 0.1554, 0.1855, 0.2305, 0.2996, 0.4105, 0.5984");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00075, -0.00075, -0.00075, -0.00073, -0.00074, -0.00075, -0.00075", \
          "-0.00118, -0.00124, -0.00118, -0.00124, -0.00117, -0.00118, -0.00124", \
          "-0.00136, -0.00136, -0.00138, -0.00136, -0.00136, -0.00136, -0.00138", \
          "-0.00149, -0.00149, -0.00149, -0.00149, -0.00149, -0.00149, -0.00150", \
          "-0.00144, -0.00145, -0.00145, -0.00145, -0.00146, -0.00145, -0.00145", \
          "-0.00106, -0.00106, -0.00106, -0.00105, -0.00106, -0.00106, -0.00107", \
          "0.00006, 0.00006, 0.00007, 0.00007, 0.00006, 0.00006, 0.00006");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01779, 0.01777, 0.01776, 0.01778, 0.01777, 0.01778, 0.01778", \
          "0.01738, 0.01738, 0.01738, 0.01738, 0.01738, 0.01738, 0.01738", \
          "0.01724, 0.01724, 0.01723, 0.01727, 0.01727, 0.01724, 0.01724", \
          "0.01717, 0.01716, 0.01716, 0.01717, 0.01716, 0.01718, 0.01718", \
          "0.01727, 0.01727, 0.01727, 0.01727, 0.01727, 0.01727, 0.01727", \
          "0.01771, 0.01771, 0.01771, 0.01771, 0.01771, 0.01771, 0.01771", \
          "0.01887, 0.01887, 0.01888, 0.01887, 0.01888, 0.01888, 0.01887");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.53755, 0.50920, 0.50266, 0.49571, 0.48961, 0.48352, 0.47646", \
          "0.53620, 0.50804, 0.50132, 0.49439, 0.48810, 0.48222, 0.47514", \
          "0.53609, 0.50782, 0.50100, 0.49434, 0.48822, 0.48213, 0.47493", \
          "0.53860, 0.51028, 0.50372, 0.49679, 0.49065, 0.48457, 0.47778", \
          "0.55214, 0.52392, 0.51735, 0.51004, 0.50381, 0.49777, 0.49104", \
          "0.60059, 0.57262, 0.56605, 0.55899, 0.55246, 0.54550, 0.53802", \
          "0.73982, 0.71213, 0.70543, 0.69799, 0.68931, 0.67997, 0.67107");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.44445, 0.42348, 0.41650, 0.41013, 0.40463, 0.40000, 0.39594", \
          "0.43792, 0.41682, 0.40988, 0.40337, 0.39786, 0.39315, 0.38909", \
          "0.43451, 0.41327, 0.40635, 0.39985, 0.39430, 0.38945, 0.38536", \
          "0.43105, 0.40968, 0.40267, 0.39611, 0.39047, 0.38568, 0.38158", \
          "0.42912, 0.40774, 0.40081, 0.39404, 0.38837, 0.38362, 0.37959", \
          "0.42910, 0.40773, 0.40063, 0.39389, 0.38814, 0.38330, 0.37920", \
          "0.43140, 0.40971, 0.40243, 0.39548, 0.38956, 0.38458, 0.38035");
        }
      }
    }
  }
}
