/* apstep_lsup_2_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.01726, 0.02859, 0.04732, 0.07869, 0.13097, 0.2181");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01726, 0.02859, 0.04732, 0.07869, 0.13097, 0.2181");
  }
  cell (apstep_lsup_2) {
    area : 108.864;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 485.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 284.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 423.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 182.5;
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
      capacitance : 0.02187;
      rise_capacitance : 0.02194;
      fall_capacitance : 0.02180;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.2181;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.5697, 0.7383, 0.8298, 0.9707, 1.2057, 1.6035, 2.2709", \
          "0.6104, 0.7795, 0.8708, 1.0116, 1.2467, 1.6445, 2.3120", \
          "0.6530, 0.8218, 0.9131, 1.0539, 1.2890, 1.6868, 2.3542", \
          "0.7424, 0.9109, 1.0024, 1.1431, 1.3782, 1.7760, 2.4435", \
          "0.9340, 1.1025, 1.1938, 1.3344, 1.5692, 1.9667, 2.6340", \
          "1.3441, 1.5125, 1.6037, 1.7437, 1.9778, 2.3744, 3.0408", \
          "2.2082, 2.3741, 2.4639, 2.6020, 2.8336, 3.2268, 3.8900");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1477, 0.3065, 0.4088, 0.5925, 0.9235, 1.5004, 2.4741", \
          "0.1476, 0.3062, 0.4086, 0.5920, 0.9232, 1.5003, 2.4646", \
          "0.1474, 0.3056, 0.4090, 0.5916, 0.9236, 1.5001, 2.4739", \
          "0.1476, 0.3064, 0.4089, 0.5921, 0.9234, 1.4993, 2.4736", \
          "0.1476, 0.3060, 0.4087, 0.5919, 0.9235, 1.4997, 2.4724", \
          "0.1472, 0.3051, 0.4084, 0.5925, 0.9234, 1.4996, 2.4774", \
          "0.1454, 0.3051, 0.4086, 0.5924, 0.9237, 1.5005, 2.4726");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.1265, 1.2360, 1.2900, 1.3644, 1.4700, 1.6230, 1.8562", \
          "1.1411, 1.2507, 1.3042, 1.3789, 1.4846, 1.6375, 1.8708", \
          "1.1657, 1.2751, 1.3288, 1.4031, 1.5089, 1.6618, 1.8951", \
          "1.2191, 1.3279, 1.3817, 1.4563, 1.5618, 1.7148, 1.9481", \
          "1.3111, 1.4203, 1.4736, 1.5481, 1.6537, 1.8067, 2.0399", \
          "1.4466, 1.5555, 1.6093, 1.6838, 1.7893, 1.9423, 2.1755", \
          "1.6260, 1.7351, 1.7891, 1.8637, 1.9698, 2.1236, 2.3570");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1107, 0.1836, 0.2244, 0.2859, 0.3835, 0.5469, 0.8229", \
          "0.1107, 0.1845, 0.2248, 0.2860, 0.3841, 0.5470, 0.8239", \
          "0.1109, 0.1846, 0.2243, 0.2860, 0.3841, 0.5470, 0.8226", \
          "0.1111, 0.1842, 0.2250, 0.2863, 0.3842, 0.5470, 0.8219", \
          "0.1112, 0.1847, 0.2246, 0.2861, 0.3842, 0.5466, 0.8242", \
          "0.1104, 0.1844, 0.2247, 0.2863, 0.3832, 0.5475, 0.8239", \
          "0.1124, 0.1858, 0.2266, 0.2884, 0.3850, 0.5475, 0.8235");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00167, -0.00157, -0.00167, -0.00167, -0.00157, -0.00167, -0.00166", \
          "-0.00191, -0.00201, -0.00196, -0.00191, -0.00191, -0.00191, -0.00193", \
          "-0.00195, -0.00203, -0.00204, -0.00200, -0.00200, -0.00200, -0.00199", \
          "-0.00204, -0.00203, -0.00205, -0.00203, -0.00203, -0.00204, -0.00203", \
          "-0.00192, -0.00192, -0.00192, -0.00192, -0.00193, -0.00192, -0.00192", \
          "-0.00148, -0.00149, -0.00148, -0.00148, -0.00148, -0.00148, -0.00148", \
          "-0.00032, -0.00032, -0.00032, -0.00032, -0.00031, -0.00032, -0.00032");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01723, 0.01724, 0.01726, 0.01726, 0.01726, 0.01725, 0.01724", \
          "0.01705, 0.01705, 0.01705, 0.01705, 0.01708, 0.01705, 0.01705", \
          "0.01699, 0.01699, 0.01699, 0.01699, 0.01699, 0.01699, 0.01699", \
          "0.01700, 0.01699, 0.01700, 0.01700, 0.01700, 0.01700, 0.01700", \
          "0.01712, 0.01715, 0.01715, 0.01715, 0.01717, 0.01715, 0.01714", \
          "0.01763, 0.01764, 0.01763, 0.01761, 0.01762, 0.01762, 0.01761", \
          "0.01884, 0.01883, 0.01883, 0.01883, 0.01883, 0.01883, 0.01883");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.31362, 0.30229, 0.29987, 0.29808, 0.29669, 0.29559, 0.29387", \
          "0.31286, 0.30131, 0.29893, 0.29716, 0.29561, 0.29472, 0.29231", \
          "0.31273, 0.30121, 0.29901, 0.29704, 0.29548, 0.29458, 0.29316", \
          "0.31430, 0.30272, 0.30043, 0.29865, 0.29702, 0.29611, 0.29443", \
          "0.32306, 0.31161, 0.30926, 0.30726, 0.30560, 0.30449, 0.30409", \
          "0.35448, 0.34315, 0.34081, 0.33855, 0.33632, 0.33469, 0.33387", \
          "0.44426, 0.43229, 0.42925, 0.42579, 0.42195, 0.41821, 0.41515");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.31776, 0.30542, 0.30200, 0.29897, 0.29629, 0.29392, 0.29159", \
          "0.31201, 0.29954, 0.29605, 0.29296, 0.29018, 0.28782, 0.28564", \
          "0.30898, 0.29641, 0.29290, 0.28977, 0.28701, 0.28461, 0.28241", \
          "0.30595, 0.29335, 0.28978, 0.28663, 0.28387, 0.28139, 0.27922", \
          "0.30422, 0.29166, 0.28809, 0.28489, 0.28214, 0.27964, 0.27747", \
          "0.30433, 0.29155, 0.28803, 0.28475, 0.28193, 0.27945, 0.27728", \
          "0.30623, 0.29330, 0.28958, 0.28623, 0.28333, 0.28082, 0.27862");
        }
      }
    }
  }
}
