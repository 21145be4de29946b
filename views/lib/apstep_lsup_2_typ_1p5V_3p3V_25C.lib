/* apstep_lsup_2_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_typ_1p5V_3p3V_25C) {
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
  cell (apstep_lsup_2) {
    area : 108.864;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 125.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 70.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 4.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 173.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.7;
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
      capacitance : 0.02246;
      rise_capacitance : 0.02246;
      fall_capacitance : 0.02246;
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
          "0.1316, 0.2487, 0.3270, 0.4543, 0.6664, 1.0194, 1.6071", \
          "0.1678, 0.2842, 0.3627, 0.4897, 0.7020, 1.0551, 1.6426", \
          "0.2062, 0.3213, 0.3992, 0.5261, 0.7384, 1.0916, 1.6796", \
          "0.2825, 0.3947, 0.4715, 0.5972, 0.8090, 1.1622, 1.7498", \
          "0.4100, 0.5230, 0.5979, 0.7221, 0.9325, 1.2848, 1.8728", \
          "0.6234, 0.7411, 0.8142, 0.9362, 1.1439, 1.4937, 2.0800", \
          "0.9937, 1.1202, 1.1913, 1.3101, 1.5140, 1.8598, 2.4414");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0451, 0.1938, 0.2997, 0.4777, 0.7779, 1.2856, 2.1162", \
          "0.0451, 0.1958, 0.2996, 0.4777, 0.7775, 1.2818, 2.1153", \
          "0.0451, 0.1940, 0.2995, 0.4776, 0.7777, 1.2787, 2.1109", \
          "0.0479, 0.1946, 0.2995, 0.4775, 0.7779, 1.2875, 2.1176", \
          "0.0573, 0.1954, 0.2999, 0.4776, 0.7779, 1.2852, 2.1182", \
          "0.0705, 0.2025, 0.3030, 0.4788, 0.7784, 1.2860, 2.1191", \
          "0.0893, 0.2168, 0.3108, 0.4811, 0.7789, 1.2797, 2.1195");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4257, 0.5168, 0.5605, 0.6223, 0.7115, 0.8470, 1.0626", \
          "0.4387, 0.5293, 0.5730, 0.6345, 0.7239, 0.8594, 1.0750", \
          "0.4562, 0.5468, 0.5904, 0.6519, 0.7412, 0.8767, 1.0924", \
          "0.4824, 0.5730, 0.6166, 0.6782, 0.7675, 0.9029, 1.1187", \
          "0.5174, 0.6085, 0.6522, 0.7139, 0.8032, 0.9387, 1.1544", \
          "0.5618, 0.6528, 0.6968, 0.7587, 0.8485, 0.9847, 1.2011", \
          "0.6248, 0.7158, 0.7600, 0.8215, 0.9114, 1.0473, 1.2636");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0698, 0.1336, 0.1682, 0.2232, 0.3135, 0.4692, 0.7410", \
          "0.0702, 0.1337, 0.1685, 0.2226, 0.3147, 0.4698, 0.7410", \
          "0.0703, 0.1339, 0.1688, 0.2225, 0.3148, 0.4690, 0.7413", \
          "0.0703, 0.1337, 0.1686, 0.2233, 0.3148, 0.4691, 0.7412", \
          "0.0718, 0.1339, 0.1686, 0.2237, 0.3152, 0.4689, 0.7414", \
          "0.0714, 0.1346, 0.1695, 0.2243, 0.3165, 0.4718, 0.7423", \
          "0.0713, 0.1347, 0.1704, 0.2243, 0.3156, 0.4710, 0.7425");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00321, -0.00322, -0.00322, -0.00322, -0.00324, -0.00322, -0.00321", \
          "-0.00344, -0.00344, -0.00350, -0.00337, -0.00335, -0.00344, -0.00344", \
          "-0.00294, -0.00297, -0.00297, -0.00296, -0.00293, -0.00290, -0.00296", \
          "-0.00147, -0.00149, -0.00146, -0.00146, -0.00146, -0.00146, -0.00144", \
          "0.00245, 0.00245, 0.00243, 0.00244, 0.00244, 0.00246, 0.00245", \
          "0.01153, 0.01153, 0.01153, 0.01153, 0.01153, 0.01151, 0.01152", \
          "0.03124, 0.03123, 0.03123, 0.03123, 0.03124, 0.03124, 0.03123");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03307, 0.03306, 0.03307, 0.03306, 0.03308, 0.03307, 0.03309", \
          "0.03321, 0.03321, 0.03322, 0.03321, 0.03321, 0.03321, 0.03322", \
          "0.03394, 0.03394, 0.03394, 0.03394, 0.03394, 0.03394, 0.03394", \
          "0.03581, 0.03584, 0.03584, 0.03584, 0.03584, 0.03584, 0.03584", \
          "0.04022, 0.04022, 0.04022, 0.04019, 0.04022, 0.04022, 0.04020", \
          "0.04979, 0.04978, 0.04978, 0.04978, 0.04978, 0.04978, 0.04978", \
          "0.06987, 0.06988, 0.06989, 0.06989, 0.06989, 0.06989, 0.06989");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.26618, 0.27703, 0.28184, 0.28649, 0.28975, 0.29047, 0.29228", \
          "0.26639, 0.27655, 0.28196, 0.28515, 0.28878, 0.28911, 0.29179", \
          "0.27131, 0.27981, 0.28373, 0.28702, 0.29117, 0.29291, 0.29452", \
          "0.29115, 0.29534, 0.29793, 0.30073, 0.30363, 0.30638, 0.30680", \
          "0.33698, 0.33532, 0.33577, 0.33642, 0.33757, 0.33917, 0.33911", \
          "0.42544, 0.41683, 0.41453, 0.41230, 0.41026, 0.40910, 0.40719", \
          "0.58726, 0.56968, 0.56412, 0.55812, 0.55160, 0.54568, 0.53896");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.35321, 0.33429, 0.32973, 0.32566, 0.32171, 0.31822, 0.31567", \
          "0.34071, 0.32125, 0.31654, 0.31225, 0.30843, 0.30510, 0.30254", \
          "0.33816, 0.31850, 0.31382, 0.30954, 0.30569, 0.30238, 0.29982", \
          "0.33637, 0.31674, 0.31195, 0.30761, 0.30383, 0.30057, 0.29796", \
          "0.33571, 0.31566, 0.31065, 0.30635, 0.30231, 0.29899, 0.29644", \
          "0.33586, 0.31581, 0.31081, 0.30638, 0.30246, 0.29918, 0.29665", \
          "0.34320, 0.32300, 0.31803, 0.31362, 0.30974, 0.30649, 0.30394");
        }
      }
    }
  }
}
