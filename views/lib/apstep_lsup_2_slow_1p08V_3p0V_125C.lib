/* apstep_lsup_2_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsup_2) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 431.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 285.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 252.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 249.0;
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
      capacitance : 0.01680;
      rise_capacitance : 0.01686;
      fall_capacitance : 0.01675;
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
          "0.9694, 1.1101, 1.1970, 1.3387, 1.5749, 1.9676, 2.6213", \
          "1.0096, 1.1502, 1.2372, 1.3789, 1.6151, 2.0077, 2.6626", \
          "1.0521, 1.1928, 1.2797, 1.4215, 1.6576, 2.0504, 2.7058", \
          "1.1463, 1.2871, 1.3740, 1.5156, 1.7518, 2.1446, 2.7999", \
          "1.3542, 1.4951, 1.5820, 1.7236, 1.9599, 2.3524, 3.0064", \
          "1.7878, 1.9285, 2.0153, 2.1572, 2.3933, 2.7857, 3.4387", \
          "2.6589, 2.7995, 2.8864, 3.0280, 3.2644, 3.6569, 4.3093");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0814, 0.2437, 0.3601, 0.5579, 0.8976, 1.4616, 2.4067", \
          "0.0815, 0.2437, 0.3601, 0.5579, 0.8979, 1.4693, 2.4049", \
          "0.0815, 0.2437, 0.3593, 0.5578, 0.8981, 1.4631, 2.4005", \
          "0.0815, 0.2437, 0.3599, 0.5591, 0.8991, 1.4655, 2.4032", \
          "0.0815, 0.2434, 0.3594, 0.5591, 0.8981, 1.4748, 2.4078", \
          "0.0812, 0.2437, 0.3604, 0.5575, 0.8970, 1.4768, 2.4066", \
          "0.0815, 0.2430, 0.3604, 0.5578, 0.8975, 1.4786, 2.4062");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.0655, 1.1625, 1.2112, 1.2814, 1.3878, 1.5557, 1.8295", \
          "1.0920, 1.1892, 1.2379, 1.3082, 1.4145, 1.5824, 1.8562", \
          "1.1220, 1.2192, 1.2678, 1.3380, 1.4444, 1.6123, 1.8862", \
          "1.1867, 1.2838, 1.3325, 1.4028, 1.5092, 1.6769, 1.9509", \
          "1.3130, 1.4094, 1.4585, 1.5287, 1.6351, 1.8028, 2.0768", \
          "1.5244, 1.6211, 1.6698, 1.7402, 1.8464, 2.0142, 2.2882", \
          "1.8337, 1.9303, 1.9793, 2.0497, 2.1561, 2.3239, 2.5977");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0805, 0.1524, 0.1948, 0.2655, 0.3883, 0.5993, 0.9618", \
          "0.0802, 0.1522, 0.1947, 0.2655, 0.3884, 0.5984, 0.9619", \
          "0.0801, 0.1521, 0.1947, 0.2659, 0.3881, 0.6000, 0.9618", \
          "0.0797, 0.1522, 0.1950, 0.2659, 0.3887, 0.6000, 0.9651", \
          "0.0797, 0.1519, 0.1946, 0.2653, 0.3883, 0.6002, 0.9626", \
          "0.0797, 0.1518, 0.1941, 0.2653, 0.3883, 0.6003, 0.9640", \
          "0.0800, 0.1515, 0.1948, 0.2654, 0.3880, 0.5997, 0.9668");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00040, 0.00030, 0.00040, 0.00039, 0.00036, 0.00038, 0.00040", \
          "0.00022, 0.00021, 0.00026, 0.00022, 0.00030, 0.00030, 0.00029", \
          "0.00021, 0.00020, 0.00020, 0.00020, 0.00017, 0.00017, 0.00023", \
          "0.00015, 0.00016, 0.00016, 0.00016, 0.00016, 0.00016, 0.00015", \
          "0.00019, 0.00019, 0.00019, 0.00020, 0.00020, 0.00019, 0.00020", \
          "0.00045, 0.00045, 0.00045, 0.00045, 0.00045, 0.00045, 0.00046", \
          "0.00120, 0.00120, 0.00120, 0.00120, 0.00120, 0.00120, 0.00120");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01896, 0.01898, 0.01895, 0.01897, 0.01895, 0.01896, 0.01897", \
          "0.01878, 0.01875, 0.01879, 0.01875, 0.01878, 0.01878, 0.01883", \
          "0.01873, 0.01874, 0.01872, 0.01872, 0.01873, 0.01873, 0.01873", \
          "0.01872, 0.01870, 0.01872, 0.01871, 0.01872, 0.01873, 0.01872", \
          "0.01880, 0.01880, 0.01880, 0.01880, 0.01881, 0.01880, 0.01881", \
          "0.01911, 0.01911, 0.01911, 0.01910, 0.01911, 0.01910, 0.01911", \
          "0.01990, 0.01991, 0.01990, 0.01990, 0.01990, 0.01990, 0.01990");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.27651, 0.27301, 0.27292, 0.27363, 0.27491, 0.27356, 0.27574", \
          "0.27558, 0.27160, 0.27196, 0.27271, 0.27406, 0.27280, 0.27456", \
          "0.27537, 0.27167, 0.27178, 0.27255, 0.27371, 0.27241, 0.27464", \
          "0.27774, 0.27400, 0.27414, 0.27490, 0.27610, 0.27745, 0.27658", \
          "0.28838, 0.28466, 0.28469, 0.28558, 0.28682, 0.28541, 0.28787", \
          "0.31548, 0.31175, 0.31183, 0.31264, 0.31389, 0.31523, 0.31554", \
          "0.37205, 0.36829, 0.36842, 0.36915, 0.37042, 0.37165, 0.37137");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.32445, 0.31302, 0.31120, 0.31014, 0.30934, 0.30897, 0.30872", \
          "0.32119, 0.30980, 0.30808, 0.30688, 0.30626, 0.30585, 0.30556", \
          "0.31875, 0.30742, 0.30561, 0.30452, 0.30384, 0.30348, 0.30322", \
          "0.31576, 0.30459, 0.30278, 0.30161, 0.30100, 0.30060, 0.30033", \
          "0.31396, 0.30261, 0.30099, 0.29986, 0.29921, 0.29884, 0.29858", \
          "0.31591, 0.30477, 0.30309, 0.30194, 0.30134, 0.30088, 0.30072", \
          "0.32036, 0.30916, 0.30752, 0.30644, 0.30581, 0.30544, 0.30520");
        }
      }
    }
  }
}
