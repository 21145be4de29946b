/* apstep_lswr_2_slow_1p08V_3p0V_125C_VDDL0p9V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V, VDDL 0.90 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_2_slow_1p08V_3p0V_125C_VDDL0p9V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p08V_3p0V_125C_VDDL0p9V) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_3p0V_125C_VDDL0p9V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0165, 0.02729, 0.04515, 0.07504, 0.12486, 0.2079");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0165, 0.02729, 0.04515, 0.07504, 0.12486, 0.2079");
  }
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 4711.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 6291.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 320.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 2707.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 104.2;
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
      capacitance : 0.00714;
      rise_capacitance : 0.00713;
      fall_capacitance : 0.00715;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.2079;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1621, 0.2972, 0.3874, 0.5355, 0.7820, 1.1918, 1.8729", \
          "0.1952, 0.3303, 0.4207, 0.5691, 0.8159, 1.2256, 1.9068", \
          "0.2268, 0.3618, 0.4525, 0.6011, 0.8479, 1.2579, 1.9392", \
          "0.2775, 0.4122, 0.5028, 0.6514, 0.8985, 1.3086, 1.9902", \
          "0.3376, 0.4760, 0.5672, 0.7156, 0.9627, 1.3724, 2.0542", \
          "0.3848, 0.5320, 0.6249, 0.7759, 1.0254, 1.4362, 2.1177", \
          "0.3469, 0.5250, 0.6230, 0.7781, 1.0326, 1.4506, 2.1384");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0872, 0.2650, 0.3893, 0.5953, 0.9396, 1.5124, 2.4672", \
          "0.0871, 0.2649, 0.3894, 0.5952, 0.9390, 1.5124, 2.4655", \
          "0.0874, 0.2648, 0.3892, 0.5953, 0.9392, 1.5117, 2.4670", \
          "0.0919, 0.2652, 0.3891, 0.5947, 0.9390, 1.5125, 2.4657", \
          "0.1051, 0.2717, 0.3933, 0.5966, 0.9388, 1.5110, 2.4658", \
          "0.1369, 0.2876, 0.4061, 0.6073, 0.9464, 1.5159, 2.4660", \
          "0.2046, 0.3341, 0.4397, 0.6313, 0.9662, 1.5331, 2.4807");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.6828, 0.7798, 0.8337, 0.9179, 1.0561, 1.2854, 1.6686", \
          "0.6966, 0.7931, 0.8468, 0.9310, 1.0689, 1.2984, 1.6817", \
          "0.7264, 0.8229, 0.8765, 0.9605, 1.0985, 1.3281, 1.7110", \
          "0.7964, 0.8928, 0.9464, 1.0303, 1.1683, 1.3980, 1.7812", \
          "0.9349, 1.0313, 1.0849, 1.1688, 1.3068, 1.5365, 1.9196", \
          "1.1507, 1.2473, 1.3012, 1.3851, 1.5233, 1.7531, 2.1364", \
          "1.4701, 1.5680, 1.6220, 1.7066, 1.8452, 2.0756, 2.4589");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0916, 0.1756, 0.2361, 0.3405, 0.5219, 0.8290, 1.3459", \
          "0.0919, 0.1758, 0.2367, 0.3405, 0.5221, 0.8290, 1.3454", \
          "0.0920, 0.1762, 0.2364, 0.3406, 0.5221, 0.8291, 1.3454", \
          "0.0921, 0.1762, 0.2366, 0.3409, 0.5221, 0.8291, 1.3458", \
          "0.0920, 0.1761, 0.2369, 0.3409, 0.5222, 0.8288, 1.3458", \
          "0.0933, 0.1767, 0.2369, 0.3411, 0.5218, 0.8291, 1.3452", \
          "0.0950, 0.1784, 0.2386, 0.3426, 0.5241, 0.8308, 1.3465");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01260, 0.01321, 0.01351, 0.01400, 0.01483, 0.01622, 0.01857", \
          "0.01251, 0.01312, 0.01345, 0.01396, 0.01481, 0.01621, 0.01856", \
          "0.01243, 0.01304, 0.01338, 0.01391, 0.01477, 0.01618, 0.01854", \
          "0.01233, 0.01289, 0.01324, 0.01378, 0.01466, 0.01610, 0.01847", \
          "0.01230, 0.01278, 0.01311, 0.01367, 0.01455, 0.01601, 0.01841", \
          "0.01251, 0.01277, 0.01308, 0.01361, 0.01449, 0.01596, 0.01837", \
          "0.01388, 0.01309, 0.01326, 0.01371, 0.01455, 0.01600, 0.01841");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01687, 0.01818, 0.01878, 0.01968, 0.02105, 0.02336, 0.02728", \
          "0.01635, 0.01761, 0.01820, 0.01905, 0.02046, 0.02278, 0.02672", \
          "0.01617, 0.01741, 0.01800, 0.01886, 0.02025, 0.02257, 0.02652", \
          "0.01602, 0.01726, 0.01784, 0.01869, 0.02008, 0.02241, 0.02638", \
          "0.01591, 0.01714, 0.01771, 0.01857, 0.01995, 0.02231, 0.02625", \
          "0.01582, 0.01703, 0.01760, 0.01845, 0.01986, 0.02220, 0.02618", \
          "0.01574, 0.01695, 0.01753, 0.01840, 0.01980, 0.02213, 0.02608");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00038, -0.00051, -0.00038, -0.00038, -0.00038, -0.00026, -0.00038", \
          "-0.00046, -0.00047, -0.00048, -0.00048, -0.00050, -0.00050, -0.00048", \
          "-0.00053, -0.00053, -0.00053, -0.00053, -0.00053, -0.00053, -0.00053", \
          "-0.00058, -0.00058, -0.00058, -0.00058, -0.00057, -0.00057, -0.00058", \
          "-0.00058, -0.00058, -0.00058, -0.00058, -0.00058, -0.00058, -0.00058", \
          "-0.00049, -0.00049, -0.00049, -0.00049, -0.00049, -0.00049, -0.00049", \
          "-0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00343, 0.00343, 0.00344, 0.00343, 0.00344, 0.00343, 0.00343", \
          "0.00333, 0.00327, 0.00323, 0.00322, 0.00333, 0.00328, 0.00328", \
          "0.00323, 0.00325, 0.00323, 0.00323, 0.00323, 0.00320, 0.00326", \
          "0.00321, 0.00320, 0.00321, 0.00320, 0.00320, 0.00319, 0.00321", \
          "0.00321, 0.00322, 0.00321, 0.00321, 0.00322, 0.00320, 0.00321", \
          "0.00331, 0.00331, 0.00331, 0.00331, 0.00331, 0.00331, 0.00331", \
          "0.00356, 0.00356, 0.00356, 0.00356, 0.00356, 0.00356, 0.00357");
        }
      }
    }
  }
}
