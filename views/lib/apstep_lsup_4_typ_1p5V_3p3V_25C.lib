/* apstep_lsup_4_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_typ_1p5V_3p3V_25C) {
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
  cell (apstep_lsup_4) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 100.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 47.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 141.6;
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
      capacitance : 0.01909;
      rise_capacitance : 0.01910;
      fall_capacitance : 0.01908;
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
          "0.5285, 0.5777, 0.6066, 0.6524, 0.7277, 0.8528, 1.0614", \
          "0.5625, 0.6118, 0.6408, 0.6865, 0.7616, 0.8868, 1.0954", \
          "0.5963, 0.6454, 0.6745, 0.7202, 0.7954, 0.9205, 1.1291", \
          "0.6589, 0.7081, 0.7371, 0.7829, 0.8580, 0.9831, 1.1917", \
          "0.7722, 0.8215, 0.8505, 0.8962, 0.9713, 1.0965, 1.3051", \
          "0.9750, 1.0242, 1.0532, 1.0989, 1.1741, 1.2993, 1.5080", \
          "1.3342, 1.3834, 1.4125, 1.4582, 1.5334, 1.6587, 1.8672");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0479, 0.0998, 0.1343, 0.1935, 0.2973, 0.4734, 0.7684", \
          "0.0480, 0.0997, 0.1341, 0.1943, 0.2971, 0.4736, 0.7689", \
          "0.0479, 0.0995, 0.1346, 0.1937, 0.2974, 0.4733, 0.7692", \
          "0.0479, 0.0999, 0.1342, 0.1938, 0.2972, 0.4726, 0.7701", \
          "0.0480, 0.0999, 0.1347, 0.1936, 0.2972, 0.4728, 0.7718", \
          "0.0479, 0.0995, 0.1346, 0.1940, 0.2973, 0.4732, 0.7719", \
          "0.0481, 0.0995, 0.1342, 0.1939, 0.2972, 0.4734, 0.7692");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3442, 0.3825, 0.4026, 0.4312, 0.4727, 0.5344, 0.6309", \
          "0.3731, 0.4114, 0.4316, 0.4601, 0.5016, 0.5633, 0.6599", \
          "0.4010, 0.4394, 0.4595, 0.4881, 0.5296, 0.5913, 0.6879", \
          "0.4480, 0.4864, 0.5064, 0.5350, 0.5765, 0.6382, 0.7347", \
          "0.5166, 0.5551, 0.5751, 0.6037, 0.6452, 0.7069, 0.8034", \
          "0.6184, 0.6566, 0.6767, 0.7052, 0.7468, 0.8084, 0.9050", \
          "0.7723, 0.8106, 0.8306, 0.8592, 0.9007, 0.9623, 1.0589");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0461, 0.0728, 0.0882, 0.1127, 0.1522, 0.2194, 0.3367", \
          "0.0461, 0.0728, 0.0879, 0.1124, 0.1519, 0.2196, 0.3370", \
          "0.0457, 0.0726, 0.0882, 0.1125, 0.1522, 0.2192, 0.3376", \
          "0.0460, 0.0724, 0.0884, 0.1126, 0.1521, 0.2194, 0.3372", \
          "0.0453, 0.0728, 0.0883, 0.1125, 0.1522, 0.2191, 0.3363", \
          "0.0459, 0.0726, 0.0882, 0.1126, 0.1522, 0.2199, 0.3363", \
          "0.0457, 0.0727, 0.0884, 0.1128, 0.1523, 0.2199, 0.3371");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00247, -0.00249, -0.00248, -0.00246, -0.00249, -0.00248, -0.00248", \
          "-0.00261, -0.00263, -0.00261, -0.00261, -0.00264, -0.00261, -0.00261", \
          "-0.00237, -0.00238, -0.00235, -0.00237, -0.00237, -0.00237, -0.00237", \
          "-0.00146, -0.00147, -0.00147, -0.00147, -0.00147, -0.00147, -0.00146", \
          "0.00109, 0.00109, 0.00109, 0.00109, 0.00109, 0.00109, 0.00109", \
          "0.00739, 0.00738, 0.00738, 0.00738, 0.00739, 0.00738, 0.00739", \
          "0.02150, 0.02150, 0.02150, 0.02150, 0.02150, 0.02149, 0.02150");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03943, 0.03942, 0.03942, 0.03942, 0.03942, 0.03942, 0.03942", \
          "0.03939, 0.03939, 0.03939, 0.03938, 0.03939, 0.03938, 0.03938", \
          "0.03986, 0.03986, 0.03986, 0.03986, 0.03986, 0.03986, 0.03986", \
          "0.04114, 0.04114, 0.04114, 0.04114, 0.04114, 0.04114, 0.04114", \
          "0.04417, 0.04417, 0.04419, 0.04418, 0.04418, 0.04418, 0.04418", \
          "0.05093, 0.05094, 0.05092, 0.05092, 0.05093, 0.05093, 0.05093", \
          "0.06538, 0.06537, 0.06538, 0.06538, 0.06538, 0.06538, 0.06538");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.42919, 0.41207, 0.40826, 0.40559, 0.40329, 0.40377, 0.40237", \
          "0.43065, 0.41383, 0.40976, 0.40672, 0.40490, 0.40526, 0.40392", \
          "0.43609, 0.41901, 0.41532, 0.41214, 0.41045, 0.41066, 0.40913", \
          "0.44963, 0.43256, 0.42854, 0.42567, 0.42392, 0.42419, 0.42273", \
          "0.47668, 0.45983, 0.45594, 0.45281, 0.45099, 0.45136, 0.44992", \
          "0.52585, 0.50878, 0.50497, 0.50190, 0.50019, 0.50036, 0.50213", \
          "0.61065, 0.59354, 0.58976, 0.58663, 0.58492, 0.58520, 0.58690");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.47910, 0.45539, 0.44873, 0.44372, 0.44027, 0.43779, 0.43593", \
          "0.47613, 0.45235, 0.44576, 0.44078, 0.43740, 0.43478, 0.43296", \
          "0.47520, 0.45131, 0.44474, 0.43978, 0.43648, 0.43386, 0.43197", \
          "0.47537, 0.45149, 0.44487, 0.43988, 0.43661, 0.43408, 0.43213", \
          "0.47479, 0.45069, 0.44396, 0.43895, 0.43550, 0.43310, 0.43124", \
          "0.47779, 0.45371, 0.44705, 0.44193, 0.43851, 0.43603, 0.43421", \
          "0.49050, 0.46613, 0.45926, 0.45403, 0.45045, 0.44792, 0.44613");
        }
      }
    }
  }
}
