/* apstep_lswr_2_fast_1p32V_3p6V_m40C_VDDL0p9V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V, VDDL 0.90 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_2_fast_1p32V_3p6V_m40C_VDDL0p9V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C_VDDL0p9V) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C_VDDL0p9V;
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
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 786.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1336.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 30.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 126.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 80.9;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.00792;
      rise_capacitance : 0.00791;
      fall_capacitance : 0.00793;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.0798, 0.1585, 0.2111, 0.2971, 0.4403, 0.6783, 1.0742", \
          "0.1139, 0.1924, 0.2449, 0.3313, 0.4745, 0.7126, 1.1086", \
          "0.1421, 0.2203, 0.2728, 0.3592, 0.5024, 0.7405, 1.1366", \
          "0.1808, 0.2604, 0.3130, 0.3990, 0.5424, 0.7804, 1.1766", \
          "0.2238, 0.3097, 0.3628, 0.4496, 0.5933, 0.8315, 1.2276", \
          "0.2494, 0.3549, 0.4099, 0.4981, 0.6439, 0.8844, 1.2816", \
          "0.2030, 0.3457, 0.4140, 0.5098, 0.6602, 0.9062, 1.3104");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0378, 0.1430, 0.2169, 0.3390, 0.5434, 0.8838, 1.4518", \
          "0.0380, 0.1431, 0.2168, 0.3391, 0.5433, 0.8838, 1.4523", \
          "0.0409, 0.1431, 0.2168, 0.3391, 0.5434, 0.8840, 1.4519", \
          "0.0490, 0.1454, 0.2181, 0.3393, 0.5434, 0.8838, 1.4516", \
          "0.0667, 0.1528, 0.2230, 0.3429, 0.5455, 0.8847, 1.4517", \
          "0.0969, 0.1758, 0.2384, 0.3523, 0.5527, 0.8904, 1.4555", \
          "0.1471, 0.2365, 0.2895, 0.3883, 0.5736, 0.9055, 1.4681");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3243, 0.3775, 0.4074, 0.4550, 0.5340, 0.6657, 0.8850", \
          "0.3504, 0.4034, 0.4332, 0.4808, 0.5599, 0.6915, 0.9109", \
          "0.3861, 0.4391, 0.4689, 0.5165, 0.5955, 0.7272, 0.9466", \
          "0.4585, 0.5115, 0.5413, 0.5889, 0.6679, 0.7996, 1.0190", \
          "0.5773, 0.6307, 0.6605, 0.7081, 0.7872, 0.9189, 1.1384", \
          "0.7537, 0.8079, 0.8379, 0.8856, 0.9649, 1.0967, 1.3162", \
          "1.0320, 1.0876, 1.1178, 1.1656, 1.2447, 1.3766, 1.5962");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0393, 0.0890, 0.1258, 0.1887, 0.2972, 0.4801, 0.7867", \
          "0.0394, 0.0891, 0.1259, 0.1888, 0.2972, 0.4800, 0.7855", \
          "0.0395, 0.0891, 0.1259, 0.1888, 0.2971, 0.4800, 0.7865", \
          "0.0396, 0.0893, 0.1259, 0.1889, 0.2971, 0.4799, 0.7861", \
          "0.0403, 0.0896, 0.1260, 0.1890, 0.2972, 0.4798, 0.7870", \
          "0.0415, 0.0903, 0.1267, 0.1896, 0.2977, 0.4804, 0.7865", \
          "0.0438, 0.0915, 0.1275, 0.1898, 0.2977, 0.4806, 0.7879");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01863, 0.01990, 0.02062, 0.02178, 0.02378, 0.02721, 0.03285", \
          "0.01841, 0.01968, 0.02042, 0.02164, 0.02369, 0.02717, 0.03286", \
          "0.01833, 0.01949, 0.02025, 0.02149, 0.02357, 0.02707, 0.03268", \
          "0.01831, 0.01934, 0.02011, 0.02135, 0.02345, 0.02698, 0.03264", \
          "0.01861, 0.01939, 0.02009, 0.02130, 0.02339, 0.02694, 0.03261", \
          "0.01962, 0.01983, 0.02042, 0.02152, 0.02355, 0.02704, 0.03270", \
          "0.02284, 0.02132, 0.02164, 0.02251, 0.02431, 0.02764, 0.03345");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02554, 0.02827, 0.02959, 0.03172, 0.03520, 0.04105, 0.05097", \
          "0.02483, 0.02749, 0.02877, 0.03088, 0.03438, 0.04025, 0.05020", \
          "0.02465, 0.02729, 0.02861, 0.03068, 0.03419, 0.04007, 0.05001", \
          "0.02452, 0.02714, 0.02846, 0.03054, 0.03403, 0.03994, 0.04987", \
          "0.02433, 0.02694, 0.02825, 0.03036, 0.03385, 0.03974, 0.04968", \
          "0.02410, 0.02669, 0.02802, 0.03011, 0.03358, 0.03943, 0.04933", \
          "0.02388, 0.02645, 0.02778, 0.02987, 0.03332, 0.03916, 0.04900");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00043, -0.00056, -0.00055, -0.00049, -0.00049, -0.00056, -0.00056", \
          "-0.00061, -0.00062, -0.00062, -0.00062, -0.00063, -0.00062, -0.00061", \
          "-0.00068, -0.00067, -0.00067, -0.00067, -0.00066, -0.00067, -0.00067", \
          "-0.00070, -0.00070, -0.00070, -0.00070, -0.00070, -0.00070, -0.00070", \
          "-0.00067, -0.00067, -0.00067, -0.00067, -0.00067, -0.00067, -0.00067", \
          "-0.00052, -0.00052, -0.00052, -0.00052, -0.00052, -0.00052, -0.00052", \
          "-0.00013, -0.00012, -0.00012, -0.00012, -0.00012, -0.00012, -0.00013");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00360, 0.00360, 0.00359, 0.00360, 0.00360, 0.00360, 0.00360", \
          "0.00344, 0.00344, 0.00342, 0.00343, 0.00343, 0.00343, 0.00343", \
          "0.00340, 0.00340, 0.00340, 0.00341, 0.00340, 0.00340, 0.00340", \
          "0.00340, 0.00340, 0.00340, 0.00340, 0.00340, 0.00339, 0.00340", \
          "0.00345, 0.00345, 0.00345, 0.00345, 0.00345, 0.00345, 0.00345", \
          "0.00361, 0.00361, 0.00362, 0.00362, 0.00362, 0.00361, 0.00362", \
          "0.00400, 0.00399, 0.00399, 0.00399, 0.00399, 0.00400, 0.00399");
        }
      }
    }
  }
}
