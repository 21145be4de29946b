/* apstep_lsdn_2_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 38 table points. */
library (apstep_lsdn_2_fast_1p65V_3p6V_m40C) {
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
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsdn_2) {
    area : 38.1024;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 696.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1104.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 288.5;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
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
      level_shifter_data_pin : true;
      capacitance : 0.00759;
      rise_capacitance : 0.00759;
      fall_capacitance : 0.00758;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.0707, 0.1012, 0.1175, 0.1423, 0.1822, 0.2473, 0.3556", \
          "0.0817, 0.1121, 0.1284, 0.1532, 0.1930, 0.2584, 0.3665", \
          "0.0771, 0.1102, 0.1275, 0.1536, 0.1940, 0.2593, 0.3678", \
          "0.0527, 0.0878, 0.1057, 0.1321, 0.1734, 0.2404, 0.3499", \
          "-0.0218, 0.0163, 0.0356, 0.0631, 0.1047, 0.1711, 0.2807", \
          "-0.2101, -0.1681, -0.1468, -0.1168, -0.0737, -0.0073, 0.1014", \
          "-0.6440, -0.5977, -0.5740, -0.5401, -0.4932, -0.4250, -0.3171");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0167, 0.0470, 0.0668, 0.0998, 0.1576, 0.2538, 0.4137", \
          "0.0189, 0.0478, 0.0671, 0.1000, 0.1573, 0.2542, 0.4149", \
          "0.0224, 0.0529, 0.0721, 0.1041, 0.1597, 0.2548, 0.4150", \
          "0.0281, 0.0579, 0.0771, 0.1085, 0.1639, 0.2582, 0.4184", \
          "0.0380, 0.0671, 0.0862, 0.1156, 0.1678, 0.2624, 0.4212", \
          "0.0529, 0.0821, 0.1002, 0.1291, 0.1782, 0.2673, 0.4261", \
          "0.0750, 0.1029, 0.1232, 0.1520, 0.1986, 0.2804, 0.4300");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0986, 0.1256, 0.1392, 0.1590, 0.1899, 0.2398, 0.3226", \
          "0.1416, 0.1686, 0.1821, 0.2019, 0.2328, 0.2827, 0.3655", \
          "0.1906, 0.2176, 0.2310, 0.2508, 0.2817, 0.3317, 0.4145", \
          "0.2920, 0.3187, 0.3322, 0.3520, 0.3828, 0.4328, 0.5155", \
          "0.4849, 0.5141, 0.5284, 0.5488, 0.5798, 0.6297, 0.7121", \
          "0.8358, 0.8690, 0.8849, 0.9073, 0.9396, 0.9901, 1.0731", \
          "1.4870, 1.5247, 1.5432, 1.5687, 1.6038, 1.6553, 1.7375");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0186, 0.0399, 0.0535, 0.0759, 0.1153, 0.1831, 0.2990", \
          "0.0187, 0.0400, 0.0536, 0.0758, 0.1152, 0.1835, 0.3003", \
          "0.0187, 0.0399, 0.0535, 0.0760, 0.1154, 0.1831, 0.3006", \
          "0.0187, 0.0403, 0.0539, 0.0761, 0.1153, 0.1837, 0.3009", \
          "0.0267, 0.0467, 0.0589, 0.0798, 0.1170, 0.1836, 0.2983", \
          "0.0393, 0.0594, 0.0714, 0.0916, 0.1254, 0.1891, 0.3017", \
          "0.0591, 0.0794, 0.0916, 0.1103, 0.1417, 0.1993, 0.3081");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.02652, 0.02508, 0.02531, 0.02555, 0.02571, 0.02564, 0.02539", \
          "0.02503, 0.02299, 0.02308, 0.02326, 0.02343, 0.02353, 0.02326", \
          "0.02524, 0.02252, 0.02247, 0.02253, 0.02264, 0.02275, 0.02243", \
          "0.00114, 0.02256, 0.02226, 0.02210, 0.02209, 0.02212, 0.02165", \
          "0.00610, 0.02418, 0.02330, 0.02269, 0.02230, 0.02211, 0.02201", \
          "0.01458, 0.00321, 0.00096, 0.02493, 0.02386, 0.02314, 0.02269", \
          "0.02780, 0.01235, 0.00842, 0.00516, 0.00243, 0.00027, 0.02492");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02652, 0.02508, 0.02531, 0.02555, 0.02571, 0.02564, 0.02539", \
          "0.02503, 0.02299, 0.02308, 0.02326, 0.02343, 0.02353, 0.02326", \
          "0.02524, 0.02252, 0.02247, 0.02253, 0.02264, 0.02275, 0.02243", \
          "0.05165, 0.02256, 0.02226, 0.02210, 0.02209, 0.02212, 0.02165", \
          "0.05505, 0.02418, 0.02330, 0.02269, 0.02230, 0.02211, 0.02201", \
          "0.06170, 0.05321, 0.05175, 0.02493, 0.02386, 0.02314, 0.02269", \
          "0.07290, 0.06034, 0.05723, 0.05494, 0.05322, 0.05200, 0.02492");
        }
      }
    }
  }
}
