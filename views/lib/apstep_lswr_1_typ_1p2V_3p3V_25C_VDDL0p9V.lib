/* apstep_lswr_1_typ_1p2V_3p3V_25C_VDDL0p9V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V, VDDL 0.90 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_1_typ_1p2V_3p3V_25C_VDDL0p9V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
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
  voltage_map (VDD, 1.20);
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C_VDDL0p9V) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C_VDDL0p9V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01341, 0.02206, 0.03636, 0.0603, 0.1002, 0.1667");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01341, 0.02206, 0.03636, 0.0603, 0.1002, 0.1667");
  }
  cell (apstep_lswr_1) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 473.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 589.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 37.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 284.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 36.5;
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
      capacitance : 0.00740;
      rise_capacitance : 0.00746;
      fall_capacitance : 0.00735;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.1667;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1414, 0.2742, 0.3639, 0.5114, 0.7572, 1.1659, 1.8462", \
          "0.1751, 0.3084, 0.3985, 0.5462, 0.7922, 1.2011, 1.8816", \
          "0.2049, 0.3382, 0.4285, 0.5764, 0.8225, 1.2316, 1.9118", \
          "0.2490, 0.3822, 0.4725, 0.6205, 0.8669, 1.2760, 1.9567", \
          "0.3036, 0.4391, 0.5301, 0.6782, 0.9245, 1.3339, 2.0146", \
          "0.3536, 0.4959, 0.5885, 0.7391, 0.9879, 1.3982, 2.0790", \
          "0.3429, 0.5160, 0.6129, 0.7680, 1.0224, 1.4398, 2.1268");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0877, 0.2653, 0.3893, 0.5940, 0.9362, 1.5072, 2.4580", \
          "0.0876, 0.2652, 0.3893, 0.5937, 0.9368, 1.5080, 2.4582", \
          "0.0879, 0.2652, 0.3890, 0.5941, 0.9363, 1.5076, 2.4584", \
          "0.0917, 0.2658, 0.3891, 0.5938, 0.9366, 1.5071, 2.4593", \
          "0.1014, 0.2708, 0.3927, 0.5954, 0.9365, 1.5070, 2.4587", \
          "0.1296, 0.2826, 0.4025, 0.6040, 0.9431, 1.5108, 2.4586", \
          "0.1925, 0.3230, 0.4306, 0.6232, 0.9591, 1.5249, 2.4689");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4624, 0.5392, 0.5870, 0.6651, 0.7957, 1.0139, 1.3781", \
          "0.4840, 0.5603, 0.6080, 0.6860, 0.8167, 1.0350, 1.3994", \
          "0.5184, 0.5947, 0.6423, 0.7204, 0.8511, 1.0694, 1.4339", \
          "0.5932, 0.6694, 0.7170, 0.7950, 0.9257, 1.1441, 1.5086", \
          "0.7306, 0.8068, 0.8545, 0.9325, 1.0632, 1.2816, 1.6462", \
          "0.9376, 1.0145, 1.0624, 1.1406, 1.2714, 1.4899, 1.8543", \
          "1.2515, 1.3292, 1.3771, 1.4554, 1.5866, 1.8054, 2.1705");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0683, 0.1526, 0.2152, 0.3211, 0.5000, 0.8003, 1.3034", \
          "0.0682, 0.1526, 0.2152, 0.3211, 0.5000, 0.8003, 1.3028", \
          "0.0683, 0.1526, 0.2152, 0.3211, 0.4998, 0.8005, 1.3032", \
          "0.0683, 0.1527, 0.2152, 0.3211, 0.4999, 0.8002, 1.3027", \
          "0.0686, 0.1528, 0.2153, 0.3210, 0.4998, 0.8003, 1.3021", \
          "0.0701, 0.1537, 0.2160, 0.3216, 0.5002, 0.8004, 1.3040", \
          "0.0722, 0.1543, 0.2164, 0.3221, 0.5012, 0.8020, 1.3048");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01598, 0.01706, 0.01768, 0.01871, 0.02041, 0.02328, 0.02806", \
          "0.01588, 0.01697, 0.01762, 0.01866, 0.02039, 0.02327, 0.02805", \
          "0.01580, 0.01685, 0.01750, 0.01858, 0.02033, 0.02321, 0.02800", \
          "0.01570, 0.01676, 0.01741, 0.01848, 0.02024, 0.02314, 0.02794", \
          "0.01569, 0.01667, 0.01733, 0.01841, 0.02018, 0.02310, 0.02792", \
          "0.01582, 0.01670, 0.01735, 0.01844, 0.02020, 0.02313, 0.02798", \
          "0.01653, 0.01697, 0.01758, 0.01863, 0.02041, 0.02335, 0.02820");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01885, 0.02071, 0.02182, 0.02353, 0.02644, 0.03129, 0.03952", \
          "0.01819, 0.02003, 0.02110, 0.02282, 0.02574, 0.03062, 0.03887", \
          "0.01802, 0.01982, 0.02092, 0.02263, 0.02556, 0.03043, 0.03870", \
          "0.01790, 0.01972, 0.02077, 0.02248, 0.02539, 0.03027, 0.03856", \
          "0.01776, 0.01958, 0.02064, 0.02233, 0.02526, 0.03018, 0.03844", \
          "0.01754, 0.01938, 0.02043, 0.02216, 0.02506, 0.02999, 0.03826", \
          "0.01730, 0.01917, 0.02024, 0.02196, 0.02488, 0.02979, 0.03804");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00060, -0.00042, -0.00042, -0.00025, -0.00042, -0.00042, -0.00042", \
          "-0.00055, -0.00054, -0.00051, -0.00052, -0.00054, -0.00054, -0.00054", \
          "-0.00061, -0.00057, -0.00060, -0.00060, -0.00059, -0.00059, -0.00059", \
          "-0.00064, -0.00064, -0.00064, -0.00064, -0.00064, -0.00064, -0.00064", \
          "-0.00065, -0.00065, -0.00065, -0.00065, -0.00065, -0.00065, -0.00065", \
          "-0.00057, -0.00057, -0.00057, -0.00057, -0.00057, -0.00057, -0.00057", \
          "-0.00035, -0.00035, -0.00035, -0.00035, -0.00035, -0.00035, -0.00035");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00348, 0.00349, 0.00349, 0.00349, 0.00349, 0.00349, 0.00348", \
          "0.00326, 0.00325, 0.00332, 0.00332, 0.00338, 0.00332, 0.00332", \
          "0.00331, 0.00332, 0.00328, 0.00328, 0.00324, 0.00332, 0.00323", \
          "0.00326, 0.00326, 0.00326, 0.00326, 0.00326, 0.00328, 0.00326", \
          "0.00327, 0.00327, 0.00327, 0.00326, 0.00327, 0.00327, 0.00326", \
          "0.00335, 0.00336, 0.00336, 0.00335, 0.00335, 0.00336, 0.00335", \
          "0.00357, 0.00357, 0.00357, 0.00357, 0.00357, 0.00357, 0.00357");
        }
      }
    }
  }
}
