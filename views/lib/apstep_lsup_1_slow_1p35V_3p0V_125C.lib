/* apstep_lsup_1_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_slow_1p35V_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.35;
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
  voltage_map (VDD, 1.35);
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p35V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.35;
  }
  default_operating_conditions : sg13g2_io_slow_1p35V_3p0V_125C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0124, 0.02034, 0.03348, 0.05547, 0.09212, 0.1532");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0124, 0.02034, 0.03348, 0.05547, 0.09212, 0.1532");
  }
  cell (apstep_lsup_1) {
    area : 87.0912;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 389.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 116.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 150.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 401.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 110.9;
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
      capacitance : 0.00909;
      rise_capacitance : 0.00907;
      fall_capacitance : 0.00910;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1532;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.3516, 0.5058, 0.5951, 0.7388, 0.9778, 1.3758, 2.0417", \
          "0.3894, 0.5433, 0.6326, 0.7763, 1.0153, 1.4134, 2.0776", \
          "0.4290, 0.5828, 0.6719, 0.8155, 1.0545, 1.4526, 2.1188", \
          "0.5142, 0.6675, 0.7565, 0.8999, 1.1388, 1.5369, 2.2000", \
          "0.6979, 0.8499, 0.9382, 1.0809, 1.3191, 1.7167, 2.3805", \
          "1.0821, 1.2286, 1.3146, 1.4549, 1.6908, 2.0865, 2.7508", \
          "1.7912, 1.9441, 2.0281, 2.1648, 2.3964, 2.7876, 3.4465");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1095, 0.2700, 0.3817, 0.5771, 0.9165, 1.5091, 2.4506", \
          "0.1087, 0.2696, 0.3815, 0.5769, 0.9165, 1.5104, 2.4774", \
          "0.1086, 0.2688, 0.3812, 0.5767, 0.9173, 1.5088, 2.4716", \
          "0.1085, 0.2690, 0.3810, 0.5766, 0.9164, 1.5093, 2.4791", \
          "0.1083, 0.2681, 0.3806, 0.5765, 0.9176, 1.5119, 2.4802", \
          "0.1107, 0.2674, 0.3800, 0.5759, 0.9163, 1.4895, 2.4689", \
          "0.1332, 0.2818, 0.3876, 0.5781, 0.9176, 1.5055, 2.4878");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.7516, 0.8737, 0.9344, 1.0196, 1.1418, 1.3239, 1.6090", \
          "0.7701, 0.8917, 0.9528, 1.0378, 1.1600, 1.3422, 1.6271", \
          "0.7940, 0.9158, 0.9764, 1.0615, 1.1840, 1.3661, 1.6510", \
          "0.8383, 0.9599, 1.0208, 1.1057, 1.2281, 1.4102, 1.6951", \
          "0.9063, 1.0277, 1.0884, 1.1736, 1.2958, 1.4780, 1.7630", \
          "1.0048, 1.1267, 1.1874, 1.2728, 1.3952, 1.5775, 1.8624", \
          "1.1545, 1.2765, 1.3372, 1.4225, 1.5453, 1.7281, 2.0137");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1111, 0.1978, 0.2456, 0.3197, 0.4423, 0.6461, 1.0031", \
          "0.1108, 0.1972, 0.2460, 0.3198, 0.4423, 0.6471, 1.0023", \
          "0.1110, 0.1974, 0.2469, 0.3193, 0.4418, 0.6476, 1.0030", \
          "0.1109, 0.1973, 0.2469, 0.3194, 0.4407, 0.6475, 1.0018", \
          "0.1107, 0.1976, 0.2469, 0.3198, 0.4411, 0.6471, 1.0021", \
          "0.1118, 0.1987, 0.2467, 0.3202, 0.4426, 0.6476, 1.0032", \
          "0.1112, 0.1991, 0.2480, 0.3211, 0.4428, 0.6483, 1.0028");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00109, -0.00112, -0.00137, -0.00113, -0.00112, -0.00108, -0.00112", \
          "-0.00135, -0.00134, -0.00134, -0.00143, -0.00134, -0.00134, -0.00134", \
          "-0.00134, -0.00135, -0.00130, -0.00134, -0.00130, -0.00130, -0.00124", \
          "-0.00096, -0.00094, -0.00095, -0.00093, -0.00095, -0.00095, -0.00098", \
          "0.00012, 0.00011, 0.00011, 0.00011, 0.00011, 0.00011, 0.00010", \
          "0.00274, 0.00274, 0.00274, 0.00274, 0.00273, 0.00273, 0.00273", \
          "0.00868, 0.00868, 0.00867, 0.00867, 0.00867, 0.00867, 0.00867");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01751, 0.01752, 0.01752, 0.01751, 0.01752, 0.01752, 0.01751", \
          "0.01733, 0.01733, 0.01733, 0.01732, 0.01732, 0.01733, 0.01733", \
          "0.01746, 0.01746, 0.01746, 0.01746, 0.01746, 0.01746, 0.01746", \
          "0.01793, 0.01793, 0.01792, 0.01793, 0.01793, 0.01793, 0.01792", \
          "0.01911, 0.01911, 0.01911, 0.01911, 0.01913, 0.01911, 0.01911", \
          "0.02183, 0.02184, 0.02184, 0.02183, 0.02184, 0.02184, 0.02186", \
          "0.02785, 0.02785, 0.02784, 0.02784, 0.02784, 0.02785, 0.02785");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.15822, 0.15361, 0.15285, 0.15255, 0.15254, 0.15275, 0.15082", \
          "0.15740, 0.15286, 0.15217, 0.15188, 0.15181, 0.15198, 0.15108", \
          "0.15722, 0.15289, 0.15205, 0.15166, 0.15167, 0.15186, 0.15057", \
          "0.15924, 0.15476, 0.15410, 0.15365, 0.15360, 0.15379, 0.15304", \
          "0.16859, 0.16401, 0.16307, 0.16238, 0.16205, 0.16206, 0.16131", \
          "0.19590, 0.19000, 0.18821, 0.18667, 0.18541, 0.18450, 0.18400", \
          "0.24858, 0.24037, 0.23759, 0.23463, 0.23158, 0.22891, 0.22693");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.17190, 0.16405, 0.16221, 0.16066, 0.15938, 0.15829, 0.15734", \
          "0.16810, 0.16019, 0.15833, 0.15678, 0.15548, 0.15440, 0.15350", \
          "0.16637, 0.15846, 0.15655, 0.15502, 0.15373, 0.15262, 0.15173", \
          "0.16536, 0.15743, 0.15553, 0.15396, 0.15266, 0.15154, 0.15066", \
          "0.16519, 0.15721, 0.15532, 0.15374, 0.15247, 0.15134, 0.15045", \
          "0.16586, 0.15777, 0.15582, 0.15421, 0.15286, 0.15175, 0.15087", \
          "0.16832, 0.16025, 0.15829, 0.15667, 0.15533, 0.15422, 0.15334");
        }
      }
    }
  }
}
