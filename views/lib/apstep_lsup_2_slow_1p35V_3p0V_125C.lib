/* apstep_lsup_2_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_slow_1p35V_3p0V_125C) {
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
    index_2 ("0.001, 0.01729, 0.02864, 0.04741, 0.07883, 0.13121, 0.2185");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01729, 0.02864, 0.04741, 0.07883, 0.13121, 0.2185");
  }
  cell (apstep_lsup_2) {
    area : 108.864;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 629.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 122.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 284.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 669.3;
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
      capacitance : 0.02148;
      rise_capacitance : 0.02146;
      fall_capacitance : 0.02150;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.2185;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2363, 0.3737, 0.4649, 0.6119, 0.8545, 1.2585, 1.9307", \
          "0.2745, 0.4117, 0.5028, 0.6504, 0.8924, 1.2965, 1.9686", \
          "0.3143, 0.4512, 0.5420, 0.6894, 0.9314, 1.3356, 2.0077", \
          "0.3981, 0.5339, 0.6240, 0.7708, 1.0125, 1.4168, 2.0890", \
          "0.5713, 0.7037, 0.7916, 0.9367, 1.1773, 1.5809, 2.2533", \
          "0.8808, 1.0189, 1.1044, 1.2459, 1.4840, 1.8851, 2.5557", \
          "1.4256, 1.5771, 1.6618, 1.8001, 2.0338, 2.4301, 3.0965");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0813, 0.2475, 0.3700, 0.5732, 0.9193, 1.5004, 2.4737", \
          "0.0814, 0.2500, 0.3700, 0.5728, 0.9192, 1.4990, 2.4784", \
          "0.0811, 0.2482, 0.3699, 0.5733, 0.9192, 1.5010, 2.4796", \
          "0.0809, 0.2485, 0.3695, 0.5731, 0.9193, 1.5008, 2.4827", \
          "0.0835, 0.2474, 0.3680, 0.5731, 0.9192, 1.5016, 2.4814", \
          "0.1025, 0.2556, 0.3713, 0.5736, 0.9191, 1.5011, 2.4834", \
          "0.1286, 0.2784, 0.3871, 0.5792, 0.9211, 1.5017, 2.4893");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.7161, 0.8257, 0.8796, 0.9540, 1.0593, 1.2123, 1.4457", \
          "0.7272, 0.8361, 0.8900, 0.9642, 1.0697, 1.2227, 1.4562", \
          "0.7473, 0.8562, 0.9100, 0.9844, 1.0896, 1.2426, 1.4761", \
          "0.7835, 0.8922, 0.9458, 1.0200, 1.1255, 1.2785, 1.5122", \
          "0.8359, 0.9446, 0.9983, 1.0726, 1.1781, 1.3311, 1.5646", \
          "0.9043, 1.0140, 1.0683, 1.1427, 1.2485, 1.4018, 1.6356", \
          "0.9950, 1.1045, 1.1585, 1.2329, 1.3392, 1.4929, 1.7277");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1079, 0.1825, 0.2238, 0.2849, 0.3834, 0.5451, 0.8251", \
          "0.1076, 0.1820, 0.2234, 0.2853, 0.3819, 0.5464, 0.8249", \
          "0.1087, 0.1816, 0.2238, 0.2851, 0.3835, 0.5470, 0.8250", \
          "0.1075, 0.1820, 0.2223, 0.2853, 0.3820, 0.5463, 0.8244", \
          "0.1083, 0.1826, 0.2222, 0.2852, 0.3830, 0.5464, 0.8247", \
          "0.1105, 0.1838, 0.2260, 0.2864, 0.3845, 0.5481, 0.8253", \
          "0.1100, 0.1842, 0.2258, 0.2874, 0.3853, 0.5495, 0.8260");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00233, -0.00232, -0.00234, -0.00233, -0.00233, -0.00232, -0.00233", \
          "-0.00267, -0.00266, -0.00266, -0.00267, -0.00266, -0.00267, -0.00267", \
          "-0.00254, -0.00254, -0.00262, -0.00262, -0.00262, -0.00262, -0.00255", \
          "-0.00221, -0.00215, -0.00219, -0.00217, -0.00217, -0.00217, -0.00213", \
          "-0.00078, -0.00080, -0.00081, -0.00080, -0.00080, -0.00080, -0.00079", \
          "0.00263, 0.00263, 0.00262, 0.00262, 0.00262, 0.00262, 0.00261", \
          "0.01044, 0.01043, 0.01044, 0.01044, 0.01044, 0.01044, 0.01043");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02606, 0.02608, 0.02607, 0.02609, 0.02607, 0.02607, 0.02607", \
          "0.02585, 0.02585, 0.02584, 0.02585, 0.02585, 0.02584, 0.02583", \
          "0.02594, 0.02601, 0.02601, 0.02607, 0.02601, 0.02595, 0.02601", \
          "0.02661, 0.02661, 0.02661, 0.02660, 0.02661, 0.02661, 0.02661", \
          "0.02818, 0.02818, 0.02818, 0.02818, 0.02818, 0.02818, 0.02818", \
          "0.03186, 0.03188, 0.03186, 0.03188, 0.03188, 0.03186, 0.03186", \
          "0.03994, 0.03994, 0.03994, 0.03994, 0.03994, 0.03994, 0.03993");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.22605, 0.23094, 0.23419, 0.23772, 0.24083, 0.24330, 0.24346", \
          "0.22484, 0.22969, 0.23288, 0.23631, 0.23948, 0.24199, 0.24180", \
          "0.22480, 0.22959, 0.23249, 0.23585, 0.23890, 0.24144, 0.24192", \
          "0.22872, 0.23286, 0.23575, 0.23832, 0.24118, 0.24372, 0.24384", \
          "0.24883, 0.25043, 0.25193, 0.25374, 0.25568, 0.25774, 0.25809", \
          "0.29867, 0.29595, 0.29582, 0.29578, 0.29596, 0.29646, 0.29616", \
          "0.39392, 0.38580, 0.38367, 0.38124, 0.37853, 0.37615, 0.37461");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.28642, 0.27518, 0.27191, 0.26928, 0.26631, 0.26361, 0.26157", \
          "0.27799, 0.26642, 0.26325, 0.26023, 0.25744, 0.25499, 0.25269", \
          "0.27485, 0.26318, 0.25989, 0.25687, 0.25405, 0.25147, 0.24933", \
          "0.27254, 0.26081, 0.25753, 0.25446, 0.25164, 0.24910, 0.24694", \
          "0.27096, 0.25921, 0.25590, 0.25279, 0.24994, 0.24742, 0.24529", \
          "0.27069, 0.25865, 0.25516, 0.25191, 0.24903, 0.24646, 0.24430", \
          "0.27191, 0.25995, 0.25650, 0.25327, 0.25037, 0.24784, 0.24574");
        }
      }
    }
  }
}
