/* apstep_ls_diode_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_ls_diode at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_diode_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.01228, 0.02014, 0.03313, 0.05489, 0.09116, 0.1516");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01228, 0.02014, 0.03313, 0.05489, 0.09116, 0.1516");
  }
  cell (apstep_ls_diode) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 796.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 312.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 832.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 245.3;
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
      capacitance : 0.02616;
      rise_capacitance : 0.02617;
      fall_capacitance : 0.02615;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1516;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.3611, 0.5036, 0.5904, 0.7322, 0.9679, 1.3618, 2.0181", \
          "0.4043, 0.5467, 0.6336, 0.7756, 1.0112, 1.4051, 2.0607", \
          "0.4474, 0.5897, 0.6766, 0.8184, 1.0542, 1.4481, 2.1044", \
          "0.5349, 0.6771, 0.7638, 0.9056, 1.1413, 1.5353, 2.1909", \
          "0.7163, 0.8574, 0.9436, 1.0846, 1.3197, 1.7134, 2.3691", \
          "1.0914, 1.2304, 1.3145, 1.4529, 1.6851, 2.0764, 2.7303", \
          "1.7900, 1.9488, 2.0348, 2.1693, 2.3955, 2.7795, 3.4275");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1362, 0.2903, 0.4030, 0.5981, 0.9358, 1.5076, 2.4647", \
          "0.1362, 0.2902, 0.4031, 0.5975, 0.9346, 1.5063, 2.4662", \
          "0.1363, 0.2904, 0.4030, 0.5980, 0.9347, 1.5075, 2.4515", \
          "0.1359, 0.2900, 0.4029, 0.5975, 0.9348, 1.5055, 2.4664", \
          "0.1350, 0.2905, 0.4026, 0.5973, 0.9356, 1.5044, 2.4654", \
          "0.1450, 0.2949, 0.4060, 0.5985, 0.9352, 1.5029, 2.4665", \
          "0.1923, 0.3350, 0.4358, 0.6141, 0.9388, 1.5084, 2.4554");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.2480, 1.4015, 1.4852, 1.6079, 1.7919, 2.0717, 2.5060", \
          "1.2584, 1.4111, 1.4951, 1.6180, 1.8021, 2.0817, 2.5161", \
          "1.2803, 1.4332, 1.5170, 1.6399, 1.8238, 2.1034, 2.5376", \
          "1.3288, 1.4811, 1.5654, 1.6881, 1.8720, 2.1516, 2.5858", \
          "1.4118, 1.5643, 1.6483, 1.7708, 1.9547, 2.2342, 2.6684", \
          "1.5280, 1.6806, 1.7646, 1.8875, 2.0713, 2.3510, 2.7851", \
          "1.6788, 1.8325, 1.9172, 2.0413, 2.2265, 2.5070, 2.9420");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1976, 0.3191, 0.3898, 0.5048, 0.6903, 1.0013, 1.5093", \
          "0.1974, 0.3176, 0.3905, 0.5034, 0.6929, 0.9978, 1.5107", \
          "0.1973, 0.3192, 0.3903, 0.5032, 0.6915, 0.9978, 1.5051", \
          "0.1980, 0.3193, 0.3901, 0.5032, 0.6902, 0.9981, 1.5066", \
          "0.1980, 0.3192, 0.3897, 0.5028, 0.6905, 0.9972, 1.5095", \
          "0.1972, 0.3179, 0.3904, 0.5039, 0.6905, 1.0004, 1.5041", \
          "0.2006, 0.3220, 0.3936, 0.5086, 0.6974, 1.0053, 1.5104");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00119, -0.00122, -0.00123, -0.00121, -0.00121, -0.00122, -0.00123", \
          "-0.00164, -0.00165, -0.00141, -0.00164, -0.00165, -0.00190, -0.00164", \
          "-0.00178, -0.00178, -0.00163, -0.00193, -0.00178, -0.00178, -0.00178", \
          "-0.00171, -0.00179, -0.00187, -0.00170, -0.00172, -0.00174, -0.00179", \
          "-0.00140, -0.00144, -0.00148, -0.00144, -0.00144, -0.00144, -0.00144", \
          "-0.00033, -0.00033, -0.00033, -0.00033, -0.00032, -0.00032, -0.00032", \
          "0.00251, 0.00251, 0.00251, 0.00251, 0.00251, 0.00252, 0.00251");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02678, 0.02675, 0.02675, 0.02677, 0.02677, 0.02678, 0.02676", \
          "0.02649, 0.02637, 0.02637, 0.02639, 0.02633, 0.02638, 0.02638", \
          "0.02629, 0.02631, 0.02631, 0.02631, 0.02631, 0.02631, 0.02632", \
          "0.02641, 0.02641, 0.02641, 0.02641, 0.02641, 0.02641, 0.02641", \
          "0.02685, 0.02680, 0.02690, 0.02685, 0.02684, 0.02685, 0.02685", \
          "0.02807, 0.02806, 0.02810, 0.02806, 0.02806, 0.02810, 0.02807", \
          "0.03102, 0.03102, 0.03103, 0.03102, 0.03097, 0.03103, 0.03100");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.20535, 0.20249, 0.20202, 0.20175, 0.20166, 0.20164, 0.20166", \
          "0.20535, 0.20251, 0.20206, 0.20176, 0.20168, 0.20171, 0.20170", \
          "0.20510, 0.20228, 0.20184, 0.20154, 0.20146, 0.20148, 0.20152", \
          "0.20519, 0.20232, 0.20181, 0.20156, 0.20140, 0.20150, 0.20154", \
          "0.20901, 0.20591, 0.20508, 0.20458, 0.20428, 0.20420, 0.20423", \
          "0.23082, 0.22600, 0.22431, 0.22259, 0.22103, 0.21989, 0.21914", \
          "0.28766, 0.27926, 0.27598, 0.27212, 0.26791, 0.26376, 0.26029");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.29162, 0.28279, 0.27962, 0.27605, 0.27236, 0.26859, 0.26482", \
          "0.28493, 0.27624, 0.27303, 0.26950, 0.26578, 0.26193, 0.25813", \
          "0.28161, 0.27285, 0.26960, 0.26610, 0.26231, 0.25847, 0.25467", \
          "0.27837, 0.26966, 0.26642, 0.26288, 0.25909, 0.25522, 0.25142", \
          "0.27659, 0.26787, 0.26458, 0.26106, 0.25723, 0.25337, 0.24958", \
          "0.27448, 0.26575, 0.26248, 0.25891, 0.25509, 0.25125, 0.24746", \
          "0.27412, 0.26519, 0.26186, 0.25818, 0.25422, 0.25028, 0.24642");
        }
      }
    }
  }
}
