/* apstep_lsup_4_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_typ_1p5V_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.50;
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
  voltage_map (VDD, 1.50);
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p5V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.50;
  }
  default_operating_conditions : sg13g2_io_typ_1p5V_3p3V_25C;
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
    cell_leakage_power : 126.8;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 70.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 173.0;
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
      capacitance : 0.03399;
      rise_capacitance : 0.03399;
      fall_capacitance : 0.03399;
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
          "0.1277, 0.1898, 0.2309, 0.2980, 0.4079, 0.5883, 0.8881", \
          "0.1640, 0.2259, 0.2668, 0.3338, 0.4438, 0.6239, 0.9239", \
          "0.2026, 0.2640, 0.3045, 0.3712, 0.4804, 0.6608, 0.9608", \
          "0.2810, 0.3410, 0.3805, 0.4461, 0.5544, 0.7337, 1.0336", \
          "0.4142, 0.4776, 0.5161, 0.5797, 0.6861, 0.8642, 1.1628", \
          "0.6391, 0.7086, 0.7473, 0.8095, 0.9140, 1.0894, 1.3855", \
          "1.0322, 1.1091, 1.1504, 1.2117, 1.3135, 1.4853, 1.7773");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0379, 0.1129, 0.1683, 0.2575, 0.4091, 0.6637, 1.0931", \
          "0.0379, 0.1128, 0.1685, 0.2572, 0.4089, 0.6638, 1.0933", \
          "0.0377, 0.1130, 0.1680, 0.2572, 0.4089, 0.6639, 1.0933", \
          "0.0402, 0.1134, 0.1673, 0.2565, 0.4085, 0.6638, 1.0938", \
          "0.0486, 0.1175, 0.1689, 0.2571, 0.4086, 0.6638, 1.0938", \
          "0.0611, 0.1297, 0.1779, 0.2615, 0.4104, 0.6646, 1.0946", \
          "0.0801, 0.1488, 0.1930, 0.2714, 0.4142, 0.6656, 1.0946");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4059, 0.4624, 0.4906, 0.5295, 0.5840, 0.6621, 0.7781", \
          "0.4201, 0.4762, 0.5043, 0.5430, 0.5977, 0.6758, 0.7919", \
          "0.4392, 0.4953, 0.5233, 0.5622, 0.6167, 0.6948, 0.8108", \
          "0.4669, 0.5230, 0.5511, 0.5897, 0.6445, 0.7225, 0.8385", \
          "0.5037, 0.5604, 0.5885, 0.6272, 0.6819, 0.7600, 0.8761", \
          "0.5505, 0.6069, 0.6353, 0.6741, 0.7291, 0.8075, 0.9241", \
          "0.6155, 0.6718, 0.7000, 0.7389, 0.7939, 0.8723, 0.9887");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0615, 0.0993, 0.1190, 0.1501, 0.1955, 0.2725, 0.3999", \
          "0.0610, 0.0995, 0.1194, 0.1499, 0.1962, 0.2712, 0.4000", \
          "0.0614, 0.0996, 0.1192, 0.1498, 0.1958, 0.2723, 0.3999", \
          "0.0610, 0.0990, 0.1189, 0.1494, 0.1960, 0.2721, 0.3991", \
          "0.0626, 0.1004, 0.1201, 0.1498, 0.1964, 0.2727, 0.4006", \
          "0.0622, 0.1005, 0.1207, 0.1513, 0.1973, 0.2739, 0.4010", \
          "0.0618, 0.1006, 0.1203, 0.1501, 0.1971, 0.2735, 0.4015");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00211, -0.00210, -0.00211, -0.00210, -0.00210, -0.00210, -0.00211", \
          "-0.00280, -0.00280, -0.00275, -0.00277, -0.00284, -0.00280, -0.00280", \
          "-0.00248, -0.00248, -0.00251, -0.00248, -0.00248, -0.00247, -0.00248", \
          "-0.00110, -0.00110, -0.00110, -0.00110, -0.00110, -0.00110, -0.00109", \
          "0.00268, 0.00269, 0.00269, 0.00269, 0.00268, 0.00268, 0.00268", \
          "0.01165, 0.01164, 0.01165, 0.01164, 0.01164, 0.01164, 0.01163", \
          "0.03123, 0.03124, 0.03123, 0.03123, 0.03123, 0.03122, 0.03123");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03439, 0.03440, 0.03440, 0.03441, 0.03441, 0.03441, 0.03441", \
          "0.03411, 0.03411, 0.03411, 0.03411, 0.03411, 0.03410, 0.03411", \
          "0.03474, 0.03474, 0.03475, 0.03474, 0.03475, 0.03474, 0.03474", \
          "0.03655, 0.03654, 0.03654, 0.03655, 0.03654, 0.03654, 0.03655", \
          "0.04084, 0.04084, 0.04084, 0.04084, 0.04084, 0.04084, 0.04082", \
          "0.05031, 0.05031, 0.05030, 0.05031, 0.05031, 0.05029, 0.05030", \
          "0.07032, 0.07032, 0.07032, 0.07032, 0.07032, 0.07032, 0.07033");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.39809, 0.40411, 0.41050, 0.41872, 0.42609, 0.43274, 0.43484", \
          "0.39997, 0.40566, 0.41169, 0.41888, 0.42614, 0.43311, 0.43576", \
          "0.40820, 0.41299, 0.41788, 0.42448, 0.43119, 0.43741, 0.43953", \
          "0.44252, 0.44279, 0.44557, 0.44901, 0.45353, 0.45801, 0.45929", \
          "0.52284, 0.51587, 0.51538, 0.51508, 0.51523, 0.51622, 0.51434", \
          "0.67706, 0.66027, 0.65634, 0.65157, 0.64645, 0.64097, 0.63403", \
          "0.95653, 0.92721, 0.91935, 0.90930, 0.89727, 0.88362, 0.87008");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.51568, 0.48892, 0.47999, 0.47141, 0.46373, 0.45695, 0.45095", \
          "0.50005, 0.47273, 0.46359, 0.45485, 0.44681, 0.44007, 0.43404", \
          "0.49687, 0.46932, 0.46007, 0.45128, 0.44335, 0.43647, 0.43099", \
          "0.49454, 0.46715, 0.45791, 0.44883, 0.44091, 0.43393, 0.42826", \
          "0.49451, 0.46655, 0.45711, 0.44784, 0.43975, 0.43263, 0.42689", \
          "0.49425, 0.46641, 0.45695, 0.44764, 0.43948, 0.43246, 0.42663", \
          "0.50172, 0.47380, 0.46423, 0.45497, 0.44681, 0.43984, 0.43402");
        }
      }
    }
  }
}
