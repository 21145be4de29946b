/* apstep_ls_wilson_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_ls_wilson at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_wilson_fast_1p32V_3p6V_m40C) {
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
    index_2 ("0.001, 0.01355, 0.02229, 0.03674, 0.06094, 0.10128, 0.1685");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01355, 0.02229, 0.03674, 0.06094, 0.10128, 0.1685");
  }
  cell (apstep_ls_wilson) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 198.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 28.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 226.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.5;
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
      capacitance : 0.02139;
      rise_capacitance : 0.02138;
      fall_capacitance : 0.02140;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1685;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2617, 0.3498, 0.4108, 0.5124, 0.6765, 0.9419, 1.3786", \
          "0.2961, 0.3831, 0.4445, 0.5462, 0.7103, 0.9762, 1.4133", \
          "0.3301, 0.4168, 0.4783, 0.5799, 0.7444, 1.0103, 1.4476", \
          "0.3981, 0.4844, 0.5461, 0.6481, 0.8126, 1.0787, 1.5162", \
          "0.5158, 0.6025, 0.6642, 0.7668, 0.9319, 1.1982, 1.6359", \
          "0.6829, 0.7757, 0.8380, 0.9416, 1.1077, 1.3748, 1.8134", \
          "0.8929, 1.0098, 1.0771, 1.1829, 1.3513, 1.6201, 2.0595");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.3623, 0.4667, 0.5361, 0.6472, 0.8350, 1.3015, 2.2220", \
          "0.3617, 0.4661, 0.5358, 0.6471, 0.8349, 1.3015, 2.2219", \
          "0.3617, 0.4660, 0.5358, 0.6470, 0.8348, 1.3015, 2.2219", \
          "0.3632, 0.4667, 0.5362, 0.6473, 0.8350, 1.3015, 2.2219", \
          "0.3713, 0.4693, 0.5373, 0.6476, 0.8351, 1.3014, 2.2219", \
          "0.3921, 0.4799, 0.5427, 0.6494, 0.8360, 1.3019, 2.2223", \
          "0.4281, 0.5091, 0.5654, 0.6610, 0.8396, 1.3054, 2.2240");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0945, 0.1292, 0.1529, 0.1919, 0.2568, 0.3648, 0.5445", \
          "0.1235, 0.1582, 0.1819, 0.2208, 0.2857, 0.3938, 0.5734", \
          "0.1448, 0.1794, 0.2029, 0.2417, 0.3065, 0.4144, 0.5940", \
          "0.1737, 0.2084, 0.2320, 0.2708, 0.3353, 0.4428, 0.6220", \
          "0.2112, 0.2464, 0.2699, 0.3083, 0.3726, 0.4800, 0.6588", \
          "0.2573, 0.2944, 0.3183, 0.3569, 0.4209, 0.5276, 0.7060", \
          "0.3075, 0.3493, 0.3750, 0.4152, 0.4805, 0.5888, 0.7682");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0662, 0.1105, 0.1416, 0.1930, 0.2787, 0.4203, 0.6537", \
          "0.0666, 0.1107, 0.1417, 0.1931, 0.2787, 0.4204, 0.6539", \
          "0.0695, 0.1121, 0.1426, 0.1934, 0.2787, 0.4204, 0.6539", \
          "0.0755, 0.1162, 0.1459, 0.1956, 0.2801, 0.4210, 0.6540", \
          "0.0866, 0.1237, 0.1518, 0.2002, 0.2835, 0.4232, 0.6555", \
          "0.1077, 0.1403, 0.1658, 0.2111, 0.2908, 0.4282, 0.6590", \
          "0.1449, 0.1736, 0.1963, 0.2376, 0.3129, 0.4453, 0.6709");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00112, 0.00113, 0.00114, 0.00116, 0.00116, 0.00117, 0.00123", \
          "0.00065, 0.00064, 0.00064, 0.00064, 0.00081, 0.00064, 0.00071", \
          "0.00111, 0.00112, 0.00110, 0.00109, 0.00093, 0.00110, 0.00087", \
          "0.00279, 0.00278, 0.00269, 0.00278, 0.00277, 0.00276, 0.00266", \
          "0.00727, 0.00727, 0.00733, 0.00726, 0.00725, 0.00725, 0.00727", \
          "0.01798, 0.01797, 0.01796, 0.01795, 0.01795, 0.01794, 0.01793", \
          "0.04157, 0.04157, 0.04159, 0.04160, 0.04161, 0.04160, 0.04158");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04237, 0.04228, 0.04228, 0.04237, 0.04227, 0.04226, 0.04227", \
          "0.04245, 0.04247, 0.04245, 0.04244, 0.04245, 0.04244, 0.04242", \
          "0.04331, 0.04329, 0.04329, 0.04335, 0.04316, 0.04329, 0.04327", \
          "0.04543, 0.04546, 0.04558, 0.04572, 0.04547, 0.04555, 0.04555", \
          "0.05101, 0.05090, 0.05096, 0.05089, 0.05090, 0.05097, 0.05088", \
          "0.06248, 0.06254, 0.06255, 0.06256, 0.06257, 0.06253, 0.06255", \
          "0.08701, 0.08704, 0.08709, 0.08713, 0.08716, 0.08719, 0.08721");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.54161, 0.57738, 0.59863, 0.62987, 0.67441, 0.74240, 0.86028", \
          "0.54006, 0.57465, 0.59622, 0.62754, 0.67203, 0.74079, 0.85880", \
          "0.53866, 0.57293, 0.59453, 0.62586, 0.67045, 0.73936, 0.85749", \
          "0.53822, 0.57186, 0.59311, 0.62425, 0.66869, 0.73751, 0.85613", \
          "0.53752, 0.57058, 0.59145, 0.62232, 0.66664, 0.73544, 0.85420", \
          "0.53492, 0.56807, 0.58802, 0.61878, 0.66325, 0.73239, 0.85171", \
          "0.53207, 0.56536, 0.58414, 0.61350, 0.65853, 0.72822, 0.84769");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.31761, 0.32933, 0.33770, 0.35806, 0.39364, 0.45400, 0.55437", \
          "0.31415, 0.32635, 0.33523, 0.35533, 0.39113, 0.45150, 0.55198", \
          "0.31457, 0.32623, 0.33529, 0.35575, 0.39098, 0.45125, 0.55170", \
          "0.31672, 0.32829, 0.33684, 0.35671, 0.39171, 0.45161, 0.55175", \
          "0.32057, 0.33184, 0.34015, 0.35981, 0.39422, 0.45342, 0.55280", \
          "0.32906, 0.33970, 0.34752, 0.36613, 0.39935, 0.45766, 0.55617", \
          "0.34605, 0.35582, 0.36297, 0.38040, 0.41222, 0.46876, 0.56495");
        }
      }
    }
  }
}
