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
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 98.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 47.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 4.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 141.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.7;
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
      capacitance : 0.01732;
      rise_capacitance : 0.01733;
      fall_capacitance : 0.01731;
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
          "0.4684, 0.5572, 0.6123, 0.7025, 0.8533, 1.1039, 1.5216", \
          "0.5034, 0.5923, 0.6473, 0.7375, 0.8882, 1.1391, 1.5569", \
          "0.5369, 0.6258, 0.6809, 0.7711, 0.9219, 1.1725, 1.5898", \
          "0.5988, 0.6878, 0.7429, 0.8331, 0.9837, 1.2344, 1.6523", \
          "0.7112, 0.8001, 0.8553, 0.9454, 1.0961, 1.3468, 1.7644", \
          "0.9124, 1.0014, 1.0564, 1.1468, 1.2974, 1.5483, 1.9656", \
          "1.2676, 1.3564, 1.4117, 1.5017, 1.6526, 1.9033, 2.3205");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0518, 0.1539, 0.2275, 0.3531, 0.5645, 0.9254, 1.5169", \
          "0.0519, 0.1542, 0.2271, 0.3527, 0.5667, 0.9232, 1.5151", \
          "0.0519, 0.1539, 0.2275, 0.3530, 0.5688, 0.9272, 1.5141", \
          "0.0519, 0.1542, 0.2275, 0.3522, 0.5678, 0.9271, 1.5137", \
          "0.0519, 0.1542, 0.2275, 0.3529, 0.5678, 0.9260, 1.5193", \
          "0.0519, 0.1536, 0.2275, 0.3520, 0.5681, 0.9202, 1.5210", \
          "0.0519, 0.1541, 0.2275, 0.3530, 0.5681, 0.9231, 1.5239");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3312, 0.3955, 0.4283, 0.4760, 0.5490, 0.6655, 0.8573", \
          "0.3603, 0.4244, 0.4572, 0.5049, 0.5779, 0.6945, 0.8861", \
          "0.3883, 0.4525, 0.4853, 0.5330, 0.6061, 0.7226, 0.9142", \
          "0.4356, 0.4996, 0.5324, 0.5801, 0.6531, 0.7697, 0.9613", \
          "0.5045, 0.5685, 0.6014, 0.6491, 0.7221, 0.8386, 1.0302", \
          "0.6057, 0.6700, 0.7028, 0.7505, 0.8235, 0.9401, 1.1318", \
          "0.7587, 0.8228, 0.8556, 0.9033, 0.9764, 1.0929, 1.2846");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0481, 0.0966, 0.1260, 0.1747, 0.2598, 0.4065, 0.6562", \
          "0.0478, 0.0964, 0.1259, 0.1750, 0.2595, 0.4058, 0.6594", \
          "0.0480, 0.0968, 0.1259, 0.1750, 0.2592, 0.4059, 0.6584", \
          "0.0478, 0.0967, 0.1260, 0.1749, 0.2599, 0.4066, 0.6585", \
          "0.0479, 0.0968, 0.1260, 0.1748, 0.2598, 0.4067, 0.6584", \
          "0.0479, 0.0966, 0.1262, 0.1752, 0.2596, 0.4050, 0.6581", \
          "0.0477, 0.0965, 0.1264, 0.1753, 0.2599, 0.4054, 0.6574");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00021, 0.00023, 0.00021, 0.00021, 0.00021, 0.00021, 0.00023", \
          "0.00006, 0.00009, 0.00009, 0.00009, 0.00009, 0.00009, 0.00009", \
          "0.00036, 0.00033, 0.00033, 0.00033, 0.00033, 0.00033, 0.00034", \
          "0.00123, 0.00123, 0.00120, 0.00123, 0.00123, 0.00121, 0.00123", \
          "0.00378, 0.00378, 0.00378, 0.00379, 0.00379, 0.00378, 0.00378", \
          "0.01007, 0.01007, 0.01008, 0.01008, 0.01007, 0.01008, 0.01008", \
          "0.02420, 0.02420, 0.02421, 0.02420, 0.02421, 0.02420, 0.02419");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03670, 0.03671, 0.03670, 0.03671, 0.03670, 0.03671, 0.03670", \
          "0.03666, 0.03667, 0.03667, 0.03667, 0.03668, 0.03667, 0.03667", \
          "0.03716, 0.03714, 0.03715, 0.03715, 0.03715, 0.03715, 0.03715", \
          "0.03843, 0.03843, 0.03843, 0.03843, 0.03843, 0.03843, 0.03843", \
          "0.04148, 0.04148, 0.04148, 0.04149, 0.04148, 0.04149, 0.04149", \
          "0.04822, 0.04823, 0.04823, 0.04823, 0.04823, 0.04822, 0.04823", \
          "0.06266, 0.06265, 0.06266, 0.06266, 0.06267, 0.06266, 0.06266");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.29717, 0.29080, 0.29009, 0.29055, 0.29178, 0.29226, 0.29367", \
          "0.30008, 0.29343, 0.29297, 0.29340, 0.29467, 0.29485, 0.29650", \
          "0.30598, 0.29933, 0.29890, 0.29931, 0.30057, 0.30112, 0.30218", \
          "0.31979, 0.31323, 0.31249, 0.31322, 0.31444, 0.31459, 0.31591", \
          "0.34715, 0.34028, 0.34013, 0.34076, 0.34187, 0.34339, 0.34317", \
          "0.39616, 0.38955, 0.38912, 0.38956, 0.39078, 0.39237, 0.39296", \
          "0.47982, 0.47313, 0.47276, 0.47307, 0.47439, 0.47599, 0.47622");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.31493, 0.30232, 0.30068, 0.29959, 0.29902, 0.29800, 0.29770", \
          "0.31174, 0.29920, 0.29765, 0.29652, 0.29554, 0.29512, 0.29466", \
          "0.31067, 0.29837, 0.29677, 0.29571, 0.29493, 0.29432, 0.29386", \
          "0.31110, 0.29863, 0.29702, 0.29598, 0.29519, 0.29459, 0.29416", \
          "0.31068, 0.29811, 0.29649, 0.29539, 0.29468, 0.29399, 0.29365", \
          "0.31442, 0.30177, 0.30009, 0.29905, 0.29829, 0.29771, 0.29730", \
          "0.32628, 0.31337, 0.31164, 0.31054, 0.30978, 0.30922, 0.30879");
        }
      }
    }
  }
}
