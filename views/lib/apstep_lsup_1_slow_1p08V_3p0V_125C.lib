/* apstep_lsup_1_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.00894, 0.01447, 0.02362, 0.03893, 0.06446, 0.107");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00894, 0.01447, 0.02362, 0.03893, 0.06446, 0.107");
  }
  cell (apstep_lsup_1) {
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 396.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 160.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 423.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 129.6;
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
      capacitance : 0.01298;
      rise_capacitance : 0.01296;
      fall_capacitance : 0.01299;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.107;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.6435, 0.8209, 0.9135, 1.0522, 1.2821, 1.6686, 2.3186", \
          "0.6852, 0.8623, 0.9550, 1.0937, 1.3235, 1.7100, 2.3594", \
          "0.7271, 0.9042, 0.9970, 1.1357, 1.3655, 1.7521, 2.4018", \
          "0.8167, 0.9938, 1.0864, 1.2250, 1.4549, 1.8416, 2.4918", \
          "1.0126, 1.1895, 1.2819, 1.4204, 1.6503, 2.0369, 2.6870", \
          "1.4319, 1.6070, 1.6992, 1.8375, 2.0668, 2.4530, 3.1022", \
          "2.3037, 2.4743, 2.5644, 2.7013, 2.9292, 3.3134, 3.9608");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1831, 0.3341, 0.4296, 0.6039, 0.9202, 1.4883, 2.4407", \
          "0.1829, 0.3344, 0.4298, 0.6039, 0.9202, 1.4845, 2.4262", \
          "0.1829, 0.3352, 0.4303, 0.6038, 0.9201, 1.4855, 2.4191", \
          "0.1838, 0.3346, 0.4297, 0.6034, 0.9200, 1.4782, 2.4432", \
          "0.1825, 0.3328, 0.4300, 0.6022, 0.9201, 1.4871, 2.4387", \
          "0.1789, 0.3320, 0.4282, 0.6020, 0.9197, 1.4794, 2.4222", \
          "0.1710, 0.3241, 0.4227, 0.5993, 0.9191, 1.4847, 2.4259");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.0688, 1.1840, 1.2434, 1.3267, 1.4477, 1.6290, 1.9135", \
          "1.0860, 1.2011, 1.2601, 1.3438, 1.4646, 1.6459, 1.9305", \
          "1.1111, 1.2266, 1.2854, 1.3692, 1.4899, 1.6712, 1.9559", \
          "1.1649, 1.2806, 1.3394, 1.4229, 1.5436, 1.7250, 2.0097", \
          "1.2587, 1.3739, 1.4334, 1.5168, 1.6373, 1.8186, 2.1032", \
          "1.3957, 1.5113, 1.5707, 1.6539, 1.7745, 1.9558, 2.2405", \
          "1.5769, 1.6927, 1.7522, 1.8360, 1.9570, 2.1389, 2.4241");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1121, 0.1952, 0.2426, 0.3170, 0.4393, 0.6441, 1.0029", \
          "0.1120, 0.1953, 0.2435, 0.3171, 0.4397, 0.6442, 1.0044", \
          "0.1126, 0.1948, 0.2435, 0.3171, 0.4382, 0.6450, 1.0025", \
          "0.1127, 0.1949, 0.2430, 0.3169, 0.4395, 0.6456, 1.0031", \
          "0.1127, 0.1958, 0.2423, 0.3169, 0.4376, 0.6451, 1.0044", \
          "0.1132, 0.1961, 0.2422, 0.3173, 0.4397, 0.6454, 1.0023", \
          "0.1140, 0.1965, 0.2446, 0.3185, 0.4388, 0.6470, 1.0048");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00069, -0.00092, -0.00103, -0.00093, -0.00107, -0.00093, -0.00092", \
          "-0.00100, -0.00114, -0.00132, -0.00115, -0.00130, -0.00115, -0.00115", \
          "-0.00118, -0.00113, -0.00133, -0.00123, -0.00115, -0.00123, -0.00123", \
          "-0.00130, -0.00126, -0.00126, -0.00126, -0.00129, -0.00126, -0.00121", \
          "-0.00115, -0.00114, -0.00114, -0.00114, -0.00114, -0.00117, -0.00114", \
          "-0.00069, -0.00069, -0.00069, -0.00069, -0.00069, -0.00070, -0.00069", \
          "0.00048, 0.00049, 0.00049, 0.00048, 0.00048, 0.00048, 0.00048");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01606, 0.01608, 0.01610, 0.01609, 0.01609, 0.01613, 0.01607", \
          "0.01593, 0.01594, 0.01594, 0.01593, 0.01593, 0.01599, 0.01593", \
          "0.01588, 0.01588, 0.01589, 0.01601, 0.01589, 0.01602, 0.01578", \
          "0.01583, 0.01596, 0.01590, 0.01582, 0.01597, 0.01597, 0.01597", \
          "0.01606, 0.01606, 0.01606, 0.01606, 0.01606, 0.01606, 0.01603", \
          "0.01654, 0.01654, 0.01654, 0.01654, 0.01654, 0.01654, 0.01657", \
          "0.01776, 0.01777, 0.01777, 0.01776, 0.01776, 0.01777, 0.01777");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.20418, 0.19703, 0.19473, 0.19266, 0.19080, 0.18905, 0.18786", \
          "0.20386, 0.19671, 0.19442, 0.19235, 0.19044, 0.18874, 0.18754", \
          "0.20360, 0.19640, 0.19416, 0.19209, 0.19026, 0.18851, 0.18732", \
          "0.20405, 0.19697, 0.19482, 0.19265, 0.19080, 0.18907, 0.18791", \
          "0.20903, 0.20197, 0.19984, 0.19766, 0.19564, 0.19397, 0.19288", \
          "0.22539, 0.21844, 0.21631, 0.21410, 0.21195, 0.21012, 0.20890", \
          "0.26565, 0.25913, 0.25713, 0.25453, 0.25196, 0.24965, 0.24779");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.19530, 0.19111, 0.19010, 0.18923, 0.18850, 0.18805, 0.18729", \
          "0.19120, 0.18694, 0.18590, 0.18503, 0.18430, 0.18367, 0.18313", \
          "0.18886, 0.18456, 0.18351, 0.18258, 0.18191, 0.18115, 0.18066", \
          "0.18656, 0.18229, 0.18127, 0.18040, 0.17963, 0.17897, 0.17838", \
          "0.18595, 0.18163, 0.18058, 0.17968, 0.17892, 0.17829, 0.17769", \
          "0.18669, 0.18235, 0.18129, 0.18038, 0.17961, 0.17897, 0.17841", \
          "0.18900, 0.18458, 0.18350, 0.18254, 0.18172, 0.18109, 0.18056");
        }
      }
    }
  }
}
