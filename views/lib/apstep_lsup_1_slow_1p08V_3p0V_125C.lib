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
    index_2 ("0.001, 0.01229, 0.02015, 0.03316, 0.05493, 0.09122, 0.1517");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01229, 0.02015, 0.03316, 0.05493, 0.09122, 0.1517");
  }
  cell (apstep_lsup_1) {
    area : 87.0912;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 295.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 150.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 252.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 110.9;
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
      capacitance : 0.00917;
      rise_capacitance : 0.00917;
      fall_capacitance : 0.00917;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1517;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "1.3497, 1.5194, 1.6075, 1.7390, 1.9585, 2.3343, 2.9769", \
          "1.3834, 1.5537, 1.6417, 1.7731, 1.9928, 2.3685, 3.0121", \
          "1.4146, 1.5851, 1.6732, 1.8041, 2.0235, 2.4003, 3.0442", \
          "1.4914, 1.6613, 1.7494, 1.8811, 2.1002, 2.4773, 3.1212", \
          "1.6738, 1.8431, 1.9323, 2.0640, 2.2839, 2.6606, 3.3039", \
          "2.0837, 2.2539, 2.3420, 2.4739, 2.6933, 3.0696, 3.7147", \
          "2.9593, 3.1298, 3.2174, 3.3504, 3.5705, 3.9476, 4.5910");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1802, 0.3291, 0.4264, 0.5983, 0.9182, 1.4902, 2.4417", \
          "0.1795, 0.3295, 0.4250, 0.5980, 0.9185, 1.4930, 2.4527", \
          "0.1801, 0.3288, 0.4261, 0.5985, 0.9171, 1.4917, 2.4554", \
          "0.1798, 0.3274, 0.4259, 0.5980, 0.9181, 1.4898, 2.4562", \
          "0.1794, 0.3272, 0.4256, 0.5979, 0.9178, 1.4890, 2.4502", \
          "0.1784, 0.3265, 0.4253, 0.5982, 0.9182, 1.4945, 2.4505", \
          "0.1788, 0.3280, 0.4242, 0.5974, 0.9169, 1.4923, 2.4601");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.4703, 1.5915, 1.6517, 1.7366, 1.8584, 2.0395, 2.3220", \
          "1.4814, 1.6024, 1.6627, 1.7477, 1.8695, 2.0505, 2.3332", \
          "1.5025, 1.6234, 1.6839, 1.7688, 1.8906, 2.0717, 2.3542", \
          "1.5537, 1.6750, 1.7351, 1.8201, 1.9418, 2.1229, 2.4053", \
          "1.6556, 1.7762, 1.8364, 1.9213, 2.0430, 2.2241, 2.5066", \
          "1.8201, 1.9411, 2.0012, 2.0860, 2.2077, 2.3888, 2.6713", \
          "2.0513, 2.1719, 2.2323, 2.3171, 2.4388, 2.6198, 2.9020");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1166, 0.2019, 0.2487, 0.3216, 0.4419, 0.6427, 0.9946", \
          "0.1178, 0.2008, 0.2491, 0.3217, 0.4419, 0.6438, 0.9950", \
          "0.1168, 0.2015, 0.2484, 0.3216, 0.4411, 0.6434, 0.9958", \
          "0.1177, 0.2020, 0.2487, 0.3209, 0.4412, 0.6438, 0.9954", \
          "0.1178, 0.2016, 0.2483, 0.3218, 0.4419, 0.6428, 0.9946", \
          "0.1164, 0.2018, 0.2494, 0.3211, 0.4395, 0.6440, 0.9951", \
          "0.1182, 0.2025, 0.2491, 0.3214, 0.4421, 0.6439, 0.9937");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00097, -0.00074, -0.00077, -0.00076, -0.00075, -0.00074, -0.00073", \
          "-0.00093, -0.00093, -0.00093, -0.00093, -0.00093, -0.00093, -0.00093", \
          "-0.00099, -0.00099, -0.00099, -0.00096, -0.00099, -0.00099, -0.00096", \
          "-0.00101, -0.00101, -0.00101, -0.00103, -0.00102, -0.00101, -0.00104", \
          "-0.00093, -0.00093, -0.00093, -0.00093, -0.00093, -0.00092, -0.00093", \
          "-0.00059, -0.00059, -0.00059, -0.00059, -0.00059, -0.00059, -0.00060", \
          "0.00029, 0.00029, 0.00029, 0.00029, 0.00029, 0.00029, 0.00029");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01153, 0.01152, 0.01152, 0.01152, 0.01153, 0.01154, 0.01153", \
          "0.01134, 0.01134, 0.01136, 0.01134, 0.01134, 0.01128, 0.01134", \
          "0.01135, 0.01126, 0.01135, 0.01135, 0.01130, 0.01130, 0.01130", \
          "0.01131, 0.01133, 0.01128, 0.01134, 0.01131, 0.01128, 0.01131", \
          "0.01144, 0.01143, 0.01142, 0.01144, 0.01143, 0.01141, 0.01144", \
          "0.01178, 0.01178, 0.01178, 0.01179, 0.01178, 0.01179, 0.01178", \
          "0.01268, 0.01268, 0.01268, 0.01268, 0.01268, 0.01268, 0.01268");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.28260, 0.27002, 0.26537, 0.25964, 0.25293, 0.24589, 0.23809", \
          "0.28089, 0.26833, 0.26369, 0.25795, 0.25127, 0.24424, 0.23802", \
          "0.27854, 0.26601, 0.26142, 0.25582, 0.24890, 0.24208, 0.23571", \
          "0.27633, 0.26380, 0.25921, 0.25361, 0.24701, 0.24016, 0.23385", \
          "0.27733, 0.26464, 0.26023, 0.25462, 0.24806, 0.24154, 0.23338", \
          "0.28687, 0.27431, 0.26981, 0.26426, 0.25762, 0.25103, 0.24314", \
          "0.31508, 0.30272, 0.29832, 0.29276, 0.28636, 0.27977, 0.27348");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.23475, 0.22567, 0.22323, 0.22123, 0.21963, 0.21833, 0.21739", \
          "0.23095, 0.22190, 0.21946, 0.21746, 0.21584, 0.21450, 0.21359", \
          "0.22863, 0.21950, 0.21709, 0.21507, 0.21344, 0.21217, 0.21116", \
          "0.22589, 0.21673, 0.21441, 0.21229, 0.21069, 0.20932, 0.20840", \
          "0.22459, 0.21550, 0.21302, 0.21101, 0.20934, 0.20805, 0.20707", \
          "0.22581, 0.21667, 0.21424, 0.21217, 0.21052, 0.20923, 0.20823", \
          "0.22837, 0.21914, 0.21666, 0.21458, 0.21284, 0.21152, 0.21048");
        }
      }
    }
  }
}
