/* apstep_ls_wilson_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_ls_wilson at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_wilson_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.00829, 0.01337, 0.02176, 0.03582, 0.05925, 0.0983");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00829, 0.01337, 0.02176, 0.03582, 0.05925, 0.0983");
  }
  cell (apstep_ls_wilson) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 103.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 68.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 11.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 124.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 4.5;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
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
      capacitance : 0.02024;
      rise_capacitance : 0.02026;
      fall_capacitance : 0.02023;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.0983;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.4485, 0.5302, 0.5869, 0.6836, 0.8412, 1.0933, 1.5040", \
          "0.4877, 0.5694, 0.6276, 0.7230, 0.8810, 1.1338, 1.5447", \
          "0.5265, 0.6090, 0.6655, 0.7628, 0.9202, 1.1729, 1.5841", \
          "0.6063, 0.6877, 0.7445, 0.8412, 0.9997, 1.2526, 1.6641", \
          "0.7664, 0.8471, 0.9045, 1.0013, 1.1597, 1.4127, 1.8243", \
          "1.0620, 1.1434, 1.2005, 1.2982, 1.4572, 1.7112, 2.1228", \
          "1.5257, 1.6187, 1.6784, 1.7782, 1.9390, 2.1937, 2.6061");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.5494, 0.6431, 0.7070, 0.8106, 0.9805, 1.2975, 2.0421", \
          "0.5488, 0.6426, 0.7066, 0.8105, 0.9804, 1.2976, 2.0419", \
          "0.5484, 0.6422, 0.7063, 0.8102, 0.9804, 1.2975, 2.0421", \
          "0.5485, 0.6421, 0.7062, 0.8102, 0.9803, 1.2975, 2.0421", \
          "0.5500, 0.6429, 0.7068, 0.8106, 0.9805, 1.2975, 2.0421", \
          "0.5625, 0.6492, 0.7102, 0.8117, 0.9807, 1.2976, 2.0420", \
          "0.6017, 0.6784, 0.7322, 0.8236, 0.9852, 1.2997, 2.0428");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1658, 0.2048, 0.2315, 0.2757, 0.3490, 0.4709, 0.6734", \
          "0.1984, 0.2374, 0.2643, 0.3082, 0.3817, 0.5035, 0.7061", \
          "0.2280, 0.2669, 0.2937, 0.3376, 0.4112, 0.5330, 0.7356", \
          "0.2740, 0.3127, 0.3393, 0.3829, 0.4559, 0.5776, 0.7799", \
          "0.3362, 0.3750, 0.4015, 0.4453, 0.5181, 0.6390, 0.8405", \
          "0.4185, 0.4572, 0.4836, 0.5266, 0.5988, 0.7193, 0.9206", \
          "0.5245, 0.5643, 0.5910, 0.6342, 0.7059, 0.8254, 1.0251");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1319, 0.1838, 0.2199, 0.2792, 0.3782, 0.5413, 0.8094", \
          "0.1319, 0.1838, 0.2199, 0.2793, 0.3782, 0.5414, 0.8095", \
          "0.1324, 0.1840, 0.2200, 0.2794, 0.3782, 0.5414, 0.8095", \
          "0.1370, 0.1869, 0.2222, 0.2807, 0.3788, 0.5415, 0.8096", \
          "0.1476, 0.1954, 0.2296, 0.2867, 0.3830, 0.5442, 0.8108", \
          "0.1668, 0.2104, 0.2425, 0.2973, 0.3915, 0.5509, 0.8157", \
          "0.2047, 0.2427, 0.2714, 0.3217, 0.4105, 0.5643, 0.8252");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00148, 0.00145, 0.00143, 0.00143, 0.00158, 0.00156, 0.00157", \
          "0.00043, 0.00083, 0.00119, 0.00084, 0.00083, 0.00070, 0.00084", \
          "0.00055, 0.00076, 0.00076, 0.00076, 0.00076, 0.00053, 0.00053", \
          "0.00106, 0.00105, 0.00105, 0.00105, 0.00105, 0.00118, 0.00091", \
          "0.00222, 0.00221, 0.00222, 0.00216, 0.00221, 0.00220, 0.00227", \
          "0.00532, 0.00531, 0.00531, 0.00530, 0.00531, 0.00530, 0.00530", \
          "0.01275, 0.01275, 0.01274, 0.01273, 0.01272, 0.01274, 0.01273");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03334, 0.03342, 0.03337, 0.03337, 0.03339, 0.03337, 0.03340", \
          "0.03299, 0.03300, 0.03298, 0.03298, 0.03295, 0.03298, 0.03296", \
          "0.03308, 0.03331, 0.03307, 0.03324, 0.03305, 0.03300, 0.03306", \
          "0.03359, 0.03358, 0.03357, 0.03358, 0.03360, 0.03366, 0.03356", \
          "0.03506, 0.03518, 0.03506, 0.03504, 0.03504, 0.03515, 0.03503", \
          "0.03860, 0.03853, 0.03859, 0.03859, 0.03858, 0.03858, 0.03863", \
          "0.04654, 0.04656, 0.04655, 0.04656, 0.04656, 0.04657, 0.04658");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.43643, 0.45207, 0.46215, 0.47736, 0.49870, 0.53072, 0.58098", \
          "0.43558, 0.45137, 0.46131, 0.47677, 0.49886, 0.53055, 0.58044", \
          "0.43444, 0.45012, 0.46015, 0.47568, 0.49793, 0.52990, 0.57993", \
          "0.43354, 0.44900, 0.45902, 0.47458, 0.49680, 0.52886, 0.57916", \
          "0.43320, 0.44842, 0.45832, 0.47357, 0.49580, 0.52759, 0.57803", \
          "0.43263, 0.44764, 0.45734, 0.47255, 0.49455, 0.52648, 0.57667", \
          "0.43011, 0.44543, 0.45502, 0.47023, 0.49237, 0.52456, 0.57468");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.27339, 0.28063, 0.28509, 0.29615, 0.31718, 0.35386, 0.41447", \
          "0.26980, 0.27748, 0.28250, 0.29401, 0.31535, 0.35191, 0.41225", \
          "0.26902, 0.27695, 0.28182, 0.29335, 0.31478, 0.35084, 0.41168", \
          "0.26988, 0.27722, 0.28205, 0.29356, 0.31444, 0.35112, 0.41133", \
          "0.27196, 0.27914, 0.28382, 0.29536, 0.31618, 0.35173, 0.41171", \
          "0.27634, 0.28315, 0.28759, 0.29850, 0.31890, 0.35426, 0.41366", \
          "0.28554, 0.29159, 0.29553, 0.30573, 0.32514, 0.35927, 0.41758");
        }
      }
    }
  }
}
