/* apstep_lsup_4_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_typ_1p2V_3p3V_25C) {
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
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C;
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
    cell_leakage_power : 40.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 22.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 5.0;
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
      capacitance : 0.01953;
      rise_capacitance : 0.01953;
      fall_capacitance : 0.01953;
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
          "0.5894, 0.6386, 0.6676, 0.7134, 0.7885, 0.9137, 1.1223", \
          "0.6294, 0.6785, 0.7075, 0.7533, 0.8284, 0.9536, 1.1621", \
          "0.6734, 0.7226, 0.7516, 0.7973, 0.8724, 0.9976, 1.2062", \
          "0.7689, 0.8181, 0.8471, 0.8928, 0.9680, 1.0931, 1.3018", \
          "0.9635, 1.0126, 1.0417, 1.0874, 1.1626, 1.2878, 1.4963", \
          "1.3353, 1.3843, 1.4136, 1.4593, 1.5346, 1.6597, 1.8682", \
          "2.0262, 2.0753, 2.1045, 2.1499, 2.2254, 2.3506, 2.5591");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0480, 0.0995, 0.1347, 0.1936, 0.2967, 0.4724, 0.7685", \
          "0.0478, 0.0994, 0.1343, 0.1938, 0.2967, 0.4734, 0.7699", \
          "0.0478, 0.0994, 0.1343, 0.1935, 0.2971, 0.4727, 0.7718", \
          "0.0478, 0.1001, 0.1342, 0.1938, 0.2968, 0.4731, 0.7720", \
          "0.0478, 0.0994, 0.1344, 0.1941, 0.2973, 0.4731, 0.7736", \
          "0.0481, 0.0999, 0.1345, 0.1936, 0.2967, 0.4728, 0.7719", \
          "0.0482, 0.0997, 0.1346, 0.1941, 0.2973, 0.4735, 0.7724");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5510, 0.5893, 0.6094, 0.6379, 0.6794, 0.7411, 0.8376", \
          "0.5815, 0.6198, 0.6399, 0.6684, 0.7099, 0.7716, 0.8681", \
          "0.6136, 0.6519, 0.6720, 0.7005, 0.7421, 0.8037, 0.9002", \
          "0.6759, 0.7142, 0.7343, 0.7628, 0.8043, 0.8660, 0.9624", \
          "0.7810, 0.8193, 0.8393, 0.8679, 0.9094, 0.9710, 1.0675", \
          "0.9350, 0.9733, 0.9933, 1.0219, 1.0633, 1.1250, 1.2215", \
          "1.1546, 1.1930, 1.2130, 1.2416, 1.2832, 1.3448, 1.4412");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0484, 0.0750, 0.0901, 0.1145, 0.1534, 0.2203, 0.3376", \
          "0.0481, 0.0748, 0.0902, 0.1142, 0.1534, 0.2200, 0.3376", \
          "0.0481, 0.0746, 0.0899, 0.1144, 0.1533, 0.2202, 0.3377", \
          "0.0482, 0.0747, 0.0901, 0.1142, 0.1534, 0.2205, 0.3377", \
          "0.0480, 0.0745, 0.0899, 0.1142, 0.1532, 0.2203, 0.3378", \
          "0.0479, 0.0745, 0.0901, 0.1140, 0.1533, 0.2205, 0.3373", \
          "0.0482, 0.0749, 0.0900, 0.1144, 0.1533, 0.2208, 0.3380");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00183, -0.00183, -0.00182, -0.00183, -0.00182, -0.00182, -0.00182", \
          "-0.00200, -0.00200, -0.00200, -0.00200, -0.00200, -0.00200, -0.00200", \
          "-0.00205, -0.00205, -0.00206, -0.00205, -0.00205, -0.00204, -0.00205", \
          "-0.00203, -0.00203, -0.00203, -0.00203, -0.00202, -0.00203, -0.00202", \
          "-0.00176, -0.00176, -0.00176, -0.00176, -0.00176, -0.00176, -0.00176", \
          "-0.00089, -0.00090, -0.00090, -0.00090, -0.00090, -0.00090, -0.00091", \
          "0.00131, 0.00131, 0.00131, 0.00131, 0.00131, 0.00131, 0.00131");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02629, 0.02629, 0.02629, 0.02629, 0.02629, 0.02629, 0.02629", \
          "0.02607, 0.02607, 0.02607, 0.02606, 0.02607, 0.02607, 0.02607", \
          "0.02605, 0.02606, 0.02605, 0.02606, 0.02606, 0.02605, 0.02605", \
          "0.02617, 0.02618, 0.02618, 0.02617, 0.02617, 0.02617, 0.02617", \
          "0.02657, 0.02658, 0.02657, 0.02657, 0.02657, 0.02657, 0.02657", \
          "0.02760, 0.02760, 0.02760, 0.02761, 0.02760, 0.02760, 0.02761", \
          "0.03001, 0.03001, 0.03001, 0.03001, 0.03001, 0.03001, 0.03001");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.44555, 0.42844, 0.42465, 0.42149, 0.41985, 0.42008, 0.42184", \
          "0.44531, 0.42822, 0.42440, 0.42126, 0.41955, 0.41982, 0.41844", \
          "0.44873, 0.43163, 0.42818, 0.42417, 0.42301, 0.42324, 0.42151", \
          "0.46171, 0.44463, 0.44077, 0.43766, 0.43587, 0.43618, 0.43534", \
          "0.49256, 0.47545, 0.47164, 0.46854, 0.46690, 0.46708, 0.46883", \
          "0.55058, 0.53338, 0.52970, 0.52654, 0.52487, 0.52512, 0.52668", \
          "0.65153, 0.63437, 0.63065, 0.62736, 0.62574, 0.62600, 0.62769");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.54019, 0.51355, 0.50537, 0.49889, 0.49422, 0.49097, 0.48851", \
          "0.53647, 0.50965, 0.50146, 0.49500, 0.49043, 0.48709, 0.48472", \
          "0.53381, 0.50706, 0.49904, 0.49251, 0.48788, 0.48460, 0.48225", \
          "0.53204, 0.50543, 0.49734, 0.49086, 0.48620, 0.48297, 0.48065", \
          "0.53430, 0.50770, 0.49977, 0.49328, 0.48867, 0.48563, 0.48282", \
          "0.53965, 0.51291, 0.50493, 0.49849, 0.49381, 0.49050, 0.48826", \
          "0.55342, 0.52645, 0.51828, 0.51170, 0.50700, 0.50364, 0.50125");
        }
      }
    }
  }
}
