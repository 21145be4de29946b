/* apstep_ls_bodybias_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_ls_bodybias at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_bodybias_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.01424, 0.02346, 0.0387, 0.06423, 0.10678, 0.1777");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01424, 0.02346, 0.0387, 0.06423, 0.10678, 0.1777");
  }
  cell (apstep_ls_bodybias) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 29668.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 28228.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 392.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 29592.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 1124.7;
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
      capacitance : 0.02763;
      rise_capacitance : 0.02763;
      fall_capacitance : 0.02764;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1777;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.5906, 0.7124, 0.7832, 0.8876, 1.0468, 1.3004, 1.7151", \
          "0.6322, 0.7534, 0.8240, 0.9282, 1.0872, 1.3405, 1.7552", \
          "0.6745, 0.7954, 0.8658, 0.9697, 1.1284, 1.3814, 1.7957", \
          "0.7618, 0.8826, 0.9527, 1.0563, 1.2148, 1.4675, 1.8818", \
          "0.9458, 1.0661, 1.1360, 1.2392, 1.3973, 1.6499, 2.0639", \
          "1.3311, 1.4520, 1.5219, 1.6251, 1.7828, 2.0349, 2.4487", \
          "2.0994, 2.2345, 2.3091, 2.4166, 2.5771, 2.8309, 3.2450");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2135, 0.3094, 0.3720, 0.4760, 0.6626, 0.9885, 1.5438", \
          "0.2136, 0.3088, 0.3705, 0.4753, 0.6613, 0.9870, 1.5421", \
          "0.2137, 0.3086, 0.3699, 0.4745, 0.6609, 0.9870, 1.5417", \
          "0.2135, 0.3077, 0.3699, 0.4737, 0.6599, 0.9863, 1.5412", \
          "0.2138, 0.3075, 0.3695, 0.4733, 0.6599, 0.9823, 1.5388", \
          "0.2163, 0.3101, 0.3711, 0.4745, 0.6601, 0.9839, 1.5378", \
          "0.2512, 0.3340, 0.3895, 0.4864, 0.6663, 0.9838, 1.5390");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.8472, 2.0894, 2.2314, 2.4407, 2.7503, 3.2051, 3.8744", \
          "1.8703, 2.1125, 2.2545, 2.4642, 2.7740, 3.2290, 3.8986", \
          "1.8975, 2.1396, 2.2815, 2.4911, 2.8011, 3.2562, 3.9258", \
          "1.9493, 2.1909, 2.3329, 2.5424, 2.8525, 3.3078, 3.9776", \
          "2.0280, 2.2700, 2.4119, 2.6213, 2.9316, 3.3872, 4.0572", \
          "2.1340, 2.3763, 2.5186, 2.7283, 3.0386, 3.4945, 4.1649", \
          "2.2830, 2.5274, 2.6707, 2.8817, 3.1935, 3.6507, 4.3224");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.5835, 0.7786, 0.9008, 1.0872, 1.3733, 1.8075, 2.4681", \
          "0.5839, 0.7790, 0.9010, 1.0875, 1.3735, 1.8079, 2.4687", \
          "0.5841, 0.7795, 0.9013, 1.0876, 1.3734, 1.8074, 2.4690", \
          "0.5844, 0.7799, 0.9020, 1.0883, 1.3740, 1.8079, 2.4687", \
          "0.5850, 0.7803, 0.9024, 1.0886, 1.3741, 1.8079, 2.4693", \
          "0.5860, 0.7813, 0.9032, 1.0893, 1.3747, 1.8084, 2.4684", \
          "0.5942, 0.7880, 0.9091, 1.0944, 1.3790, 1.8121, 2.4710");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00105, -0.00104, -0.00105, -0.00105, -0.00104, -0.00104, -0.00104", \
          "-0.00134, -0.00135, -0.00140, -0.00129, -0.00134, -0.00128, -0.00134", \
          "-0.00139, -0.00138, -0.00145, -0.00139, -0.00142, -0.00139, -0.00142", \
          "-0.00130, -0.00132, -0.00132, -0.00134, -0.00131, -0.00131, -0.00132", \
          "-0.00077, -0.00077, -0.00077, -0.00076, -0.00077, -0.00076, -0.00076", \
          "0.00088, 0.00089, 0.00088, 0.00088, 0.00088, 0.00088, 0.00088", \
          "0.00490, 0.00490, 0.00490, 0.00491, 0.00491, 0.00490, 0.00490");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02169, 0.02171, 0.02172, 0.02172, 0.02172, 0.02173, 0.02170", \
          "0.02140, 0.02141, 0.02141, 0.02141, 0.02141, 0.02140, 0.02139", \
          "0.02139, 0.02140, 0.02140, 0.02140, 0.02140, 0.02135, 0.02143", \
          "0.02159, 0.02160, 0.02159, 0.02159, 0.02158, 0.02158, 0.02159", \
          "0.02221, 0.02222, 0.02220, 0.02220, 0.02220, 0.02218, 0.02218", \
          "0.02373, 0.02373, 0.02374, 0.02374, 0.02373, 0.02372, 0.02372", \
          "0.02726, 0.02726, 0.02726, 0.02726, 0.02726, 0.02725, 0.02725");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.47471, 0.48838, 0.49663, 0.50864, 0.52642, 0.55245, 0.59165", \
          "0.47185, 0.48543, 0.49371, 0.50562, 0.52336, 0.54921, 0.58851", \
          "0.46913, 0.48257, 0.49079, 0.50257, 0.52031, 0.54633, 0.58542", \
          "0.46691, 0.48021, 0.48818, 0.49991, 0.51752, 0.54350, 0.58259", \
          "0.46775, 0.48084, 0.48863, 0.50021, 0.51757, 0.54318, 0.58245", \
          "0.47840, 0.49118, 0.49873, 0.50996, 0.52678, 0.55231, 0.59139", \
          "0.50667, 0.52112, 0.52922, 0.54090, 0.55795, 0.58360, 0.62269");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.63129, 0.70175, 0.74306, 0.80362, 0.89345, 1.02604, 1.22301", \
          "0.62696, 0.69761, 0.73881, 0.79944, 0.88923, 1.02196, 1.21919", \
          "0.62422, 0.69495, 0.73615, 0.79676, 0.88652, 1.01922, 1.21666", \
          "0.62138, 0.69188, 0.73302, 0.79361, 0.88352, 1.01620, 1.21369", \
          "0.61841, 0.68880, 0.72995, 0.79052, 0.88031, 1.01325, 1.21092", \
          "0.61519, 0.68567, 0.72685, 0.78748, 0.87746, 1.01052, 1.20818", \
          "0.61376, 0.68471, 0.72620, 0.78722, 0.87765, 1.01116, 1.20925");
        }
      }
    }
  }
}
