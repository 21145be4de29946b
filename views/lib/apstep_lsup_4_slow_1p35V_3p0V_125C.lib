/* apstep_lsup_4_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_slow_1p35V_3p0V_125C) {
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
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsup_4) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 637.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 116.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 420.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 401.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 337.1;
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
      capacitance : 0.01843;
      rise_capacitance : 0.01843;
      fall_capacitance : 0.01843;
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
          "0.8424, 0.9208, 0.9668, 1.0390, 1.1576, 1.3539, 1.6806", \
          "0.8786, 0.9570, 1.0030, 1.0753, 1.1938, 1.3901, 1.7169", \
          "0.9163, 0.9947, 1.0407, 1.1129, 1.2315, 1.4280, 1.7545", \
          "0.9974, 1.0758, 1.1217, 1.1939, 1.3125, 1.5089, 1.8357", \
          "1.1562, 1.2346, 1.2807, 1.3529, 1.4712, 1.6678, 1.9944", \
          "1.4487, 1.5271, 1.5733, 1.6454, 1.7639, 1.9604, 2.2870", \
          "1.9824, 2.0608, 2.1067, 2.1792, 2.2977, 2.4943, 2.8209");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0744, 0.1567, 0.2119, 0.3076, 0.4713, 0.7500, 1.2237", \
          "0.0744, 0.1569, 0.2119, 0.3070, 0.4709, 0.7500, 1.2224", \
          "0.0748, 0.1569, 0.2122, 0.3076, 0.4713, 0.7508, 1.2239", \
          "0.0747, 0.1569, 0.2119, 0.3077, 0.4712, 0.7499, 1.2212", \
          "0.0747, 0.1570, 0.2128, 0.3067, 0.4704, 0.7504, 1.2210", \
          "0.0746, 0.1569, 0.2125, 0.3076, 0.4704, 0.7503, 1.2241", \
          "0.0750, 0.1567, 0.2122, 0.3070, 0.4701, 0.7505, 1.2237");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5802, 0.6381, 0.6682, 0.7106, 0.7715, 0.8613, 1.0001", \
          "0.6098, 0.6677, 0.6977, 0.7402, 0.8011, 0.8909, 1.0297", \
          "0.6405, 0.6983, 0.7284, 0.7708, 0.8317, 0.9216, 1.0604", \
          "0.6978, 0.7556, 0.7856, 0.8280, 0.8889, 0.9788, 1.1176", \
          "0.7898, 0.8476, 0.8777, 0.9200, 0.9810, 1.0708, 1.2096", \
          "0.9224, 0.9802, 1.0101, 1.0526, 1.1136, 1.2033, 1.3421", \
          "1.1175, 1.1753, 1.2053, 1.2478, 1.3086, 1.3984, 1.5373");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0700, 0.1108, 0.1342, 0.1706, 0.2289, 0.3269, 0.4971", \
          "0.0699, 0.1111, 0.1335, 0.1706, 0.2285, 0.3264, 0.4972", \
          "0.0704, 0.1108, 0.1340, 0.1705, 0.2284, 0.3266, 0.4958", \
          "0.0703, 0.1107, 0.1341, 0.1703, 0.2284, 0.3265, 0.4971", \
          "0.0699, 0.1108, 0.1342, 0.1703, 0.2286, 0.3267, 0.4968", \
          "0.0703, 0.1105, 0.1335, 0.1700, 0.2284, 0.3269, 0.4972", \
          "0.0694, 0.1109, 0.1335, 0.1703, 0.2292, 0.3267, 0.4972");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00186, -0.00186, -0.00186, -0.00186, -0.00186, -0.00186, -0.00189", \
          "-0.00204, -0.00204, -0.00205, -0.00209, -0.00208, -0.00205, -0.00201", \
          "-0.00204, -0.00203, -0.00201, -0.00202, -0.00202, -0.00204, -0.00201", \
          "-0.00178, -0.00178, -0.00179, -0.00180, -0.00181, -0.00180, -0.00180", \
          "-0.00096, -0.00096, -0.00096, -0.00096, -0.00096, -0.00096, -0.00096", \
          "0.00132, 0.00132, 0.00132, 0.00132, 0.00132, 0.00132, 0.00132", \
          "0.00680, 0.00680, 0.00681, 0.00681, 0.00681, 0.00680, 0.00680");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03102, 0.03103, 0.03103, 0.03102, 0.03102, 0.03103, 0.03103", \
          "0.03079, 0.03078, 0.03079, 0.03078, 0.03078, 0.03078, 0.03078", \
          "0.03086, 0.03086, 0.03086, 0.03086, 0.03085, 0.03086, 0.03086", \
          "0.03123, 0.03123, 0.03123, 0.03123, 0.03124, 0.03123, 0.03123", \
          "0.03229, 0.03229, 0.03229, 0.03229, 0.03229, 0.03229, 0.03229", \
          "0.03481, 0.03481, 0.03481, 0.03481, 0.03480, 0.03481, 0.03481", \
          "0.04047, 0.04047, 0.04047, 0.04048, 0.04047, 0.04047, 0.04047");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.34526, 0.33466, 0.33251, 0.33109, 0.33086, 0.33199, 0.33120", \
          "0.34424, 0.33363, 0.33147, 0.32976, 0.32977, 0.33092, 0.32988", \
          "0.34493, 0.33432, 0.33246, 0.33061, 0.33039, 0.33167, 0.33066", \
          "0.35069, 0.34022, 0.33822, 0.33649, 0.33617, 0.33741, 0.33804", \
          "0.36577, 0.35521, 0.35305, 0.35160, 0.35139, 0.35245, 0.35289", \
          "0.39486, 0.38417, 0.38184, 0.38071, 0.38053, 0.38161, 0.38358", \
          "0.44646, 0.43590, 0.43371, 0.43231, 0.43211, 0.43321, 0.43518");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.38710, 0.37025, 0.36592, 0.36267, 0.36063, 0.35926, 0.35824", \
          "0.38485, 0.36804, 0.36379, 0.36052, 0.35846, 0.35712, 0.35611", \
          "0.38334, 0.36657, 0.36220, 0.35903, 0.35696, 0.35563, 0.35465", \
          "0.38217, 0.36538, 0.36102, 0.35785, 0.35583, 0.35449, 0.35351", \
          "0.38217, 0.36538, 0.36105, 0.35787, 0.35585, 0.35451, 0.35356", \
          "0.38205, 0.36520, 0.36082, 0.35762, 0.35559, 0.35424, 0.35328", \
          "0.38638, 0.36939, 0.36496, 0.36175, 0.35963, 0.35832, 0.35738");
        }
      }
    }
  }
}
