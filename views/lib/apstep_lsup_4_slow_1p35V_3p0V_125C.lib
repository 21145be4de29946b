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
    area : 130.637;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 737.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 122.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 433.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 669.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 249.7;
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
      capacitance : 0.03265;
      rise_capacitance : 0.03268;
      fall_capacitance : 0.03262;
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
          "0.2303, 0.3325, 0.3965, 0.5013, 0.6726, 0.9535, 1.4208", \
          "0.2686, 0.3706, 0.4346, 0.5395, 0.7107, 0.9915, 1.4589", \
          "0.3084, 0.4103, 0.4741, 0.5782, 0.7497, 1.0307, 1.4981", \
          "0.3926, 0.4939, 0.5573, 0.6613, 0.8321, 1.1125, 1.5800", \
          "0.5689, 0.6679, 0.7299, 0.8321, 1.0007, 1.2805, 1.7474", \
          "0.8907, 0.9970, 1.0579, 1.1569, 1.3229, 1.5996, 2.0642", \
          "1.4611, 1.5801, 1.6438, 1.7415, 1.9040, 2.1762, 2.6361");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0680, 0.1834, 0.2672, 0.4095, 0.6480, 1.0491, 1.7247", \
          "0.0679, 0.1828, 0.2672, 0.4095, 0.6476, 1.0490, 1.7218", \
          "0.0678, 0.1826, 0.2682, 0.4088, 0.6478, 1.0489, 1.7247", \
          "0.0678, 0.1832, 0.2678, 0.4087, 0.6471, 1.0487, 1.7242", \
          "0.0693, 0.1836, 0.2672, 0.4077, 0.6468, 1.0486, 1.7247", \
          "0.0861, 0.1956, 0.2746, 0.4098, 0.6474, 1.0486, 1.7257", \
          "0.1120, 0.2233, 0.2956, 0.4232, 0.6518, 1.0501, 1.7249");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.6798, 0.7666, 0.8092, 0.8674, 0.9491, 1.0645, 1.2342", \
          "0.6918, 0.7782, 0.8205, 0.8790, 0.9607, 1.0760, 1.2457", \
          "0.7136, 0.7998, 0.8425, 0.9005, 0.9821, 1.0977, 1.2673", \
          "0.7531, 0.8393, 0.8814, 0.9400, 1.0219, 1.1370, 1.3065", \
          "0.8087, 0.8949, 0.9372, 0.9954, 1.0771, 1.1924, 1.3622", \
          "0.8800, 0.9669, 1.0097, 1.0686, 1.1503, 1.2660, 1.4359", \
          "0.9751, 1.0616, 1.1041, 1.1628, 1.2448, 1.3609, 1.5313");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0925, 0.1512, 0.1816, 0.2267, 0.2961, 0.4091, 0.5962", \
          "0.0934, 0.1516, 0.1813, 0.2271, 0.2963, 0.4084, 0.5960", \
          "0.0929, 0.1513, 0.1818, 0.2270, 0.2962, 0.4091, 0.5962", \
          "0.0935, 0.1518, 0.1812, 0.2277, 0.2969, 0.4086, 0.5967", \
          "0.0934, 0.1515, 0.1815, 0.2271, 0.2962, 0.4083, 0.5964", \
          "0.0940, 0.1536, 0.1822, 0.2283, 0.2982, 0.4087, 0.5969", \
          "0.0944, 0.1529, 0.1833, 0.2284, 0.2978, 0.4110, 0.5979");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00133, -0.00132, -0.00133, -0.00133, -0.00132, -0.00132, -0.00132", \
          "-0.00209, -0.00210, -0.00198, -0.00196, -0.00196, -0.00204, -0.00212", \
          "-0.00216, -0.00214, -0.00216, -0.00216, -0.00216, -0.00212, -0.00212", \
          "-0.00179, -0.00178, -0.00179, -0.00179, -0.00179, -0.00179, -0.00179", \
          "-0.00051, -0.00051, -0.00051, -0.00051, -0.00051, -0.00052, -0.00051", \
          "0.00282, 0.00282, 0.00282, 0.00282, 0.00281, 0.00281, 0.00281", \
          "0.01054, 0.01054, 0.01054, 0.01054, 0.01054, 0.01054, 0.01053");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02726, 0.02726, 0.02726, 0.02726, 0.02726, 0.02726, 0.02726", \
          "0.02667, 0.02667, 0.02667, 0.02667, 0.02667, 0.02668, 0.02667", \
          "0.02672, 0.02674, 0.02672, 0.02672, 0.02670, 0.02673, 0.02672", \
          "0.02724, 0.02724, 0.02724, 0.02724, 0.02724, 0.02724, 0.02724", \
          "0.02874, 0.02873, 0.02872, 0.02874, 0.02874, 0.02873, 0.02875", \
          "0.03234, 0.03233, 0.03234, 0.03233, 0.03234, 0.03235, 0.03233", \
          "0.04034, 0.04034, 0.04034, 0.04033, 0.04034, 0.04033, 0.04033");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.34289, 0.34464, 0.34882, 0.35429, 0.36005, 0.36485, 0.36600", \
          "0.34171, 0.34339, 0.34742, 0.35303, 0.35861, 0.36340, 0.36390", \
          "0.34203, 0.34391, 0.34754, 0.35257, 0.35817, 0.36311, 0.36450", \
          "0.34844, 0.34998, 0.35337, 0.35775, 0.36267, 0.36724, 0.36855", \
          "0.38201, 0.38062, 0.38234, 0.38471, 0.38755, 0.39062, 0.39123", \
          "0.46967, 0.46152, 0.46049, 0.45937, 0.45854, 0.45818, 0.45642", \
          "0.63673, 0.61923, 0.61489, 0.60960, 0.60417, 0.59796, 0.59256");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.41370, 0.39426, 0.38811, 0.38220, 0.37716, 0.37249, 0.36844", \
          "0.40319, 0.38348, 0.37728, 0.37134, 0.36611, 0.36139, 0.35736", \
          "0.39922, 0.37941, 0.37312, 0.36709, 0.36186, 0.35722, 0.35312", \
          "0.39628, 0.37650, 0.37004, 0.36409, 0.35883, 0.35411, 0.35009", \
          "0.39430, 0.37441, 0.36805, 0.36190, 0.35658, 0.35187, 0.34788", \
          "0.39444, 0.37420, 0.36761, 0.36127, 0.35567, 0.35086, 0.34684", \
          "0.39537, 0.37517, 0.36866, 0.36231, 0.35681, 0.35205, 0.34804");
        }
      }
    }
  }
}
