/* apstep_ls_wilson_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_ls_wilson at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_wilson_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.00476, 0.00738, 0.01171, 0.01896, 0.03105, 0.0512");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00476, 0.00738, 0.01171, 0.01896, 0.03105, 0.0512");
  }
  cell (apstep_ls_wilson) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 1036.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 749.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 832.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 287.6;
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
      capacitance : 0.01910;
      rise_capacitance : 0.01878;
      fall_capacitance : 0.01942;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.0512;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.8667, 0.9365, 0.9824, 1.0608, 1.1894, 1.4043, 1.7508", \
          "0.9104, 0.9805, 1.0271, 1.1045, 1.2341, 1.4492, 1.7950", \
          "0.9515, 1.0217, 1.0684, 1.1458, 1.2759, 1.4901, 1.8379", \
          "1.0361, 1.1057, 1.1518, 1.2309, 1.3597, 1.5754, 1.9229", \
          "1.2070, 1.2758, 1.3243, 1.4014, 1.5314, 1.7469, 2.0944", \
          "1.5508, 1.6208, 1.6673, 1.7448, 1.8745, 2.0914, 2.4383", \
          "2.2142, 2.2852, 2.3319, 2.4095, 2.5404, 2.7569, 3.1057");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.8849, 0.9603, 1.0124, 1.0981, 1.2407, 1.4765, 1.8920", \
          "0.8850, 0.9604, 1.0124, 1.0980, 1.2405, 1.4768, 1.8919", \
          "0.8851, 0.9604, 1.0123, 1.0980, 1.2404, 1.4766, 1.8921", \
          "0.8852, 0.9603, 1.0123, 1.0980, 1.2405, 1.4766, 1.8920", \
          "0.8857, 0.9604, 1.0127, 1.0982, 1.2404, 1.4765, 1.8920", \
          "0.8872, 0.9620, 1.0135, 1.0986, 1.2405, 1.4766, 1.8920", \
          "0.9075, 0.9767, 1.0253, 1.1058, 1.2438, 1.4774, 1.8921");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3372, 0.3851, 0.4183, 0.4730, 0.5643, 0.7160, 0.9681", \
          "0.3711, 0.4191, 0.4521, 0.5068, 0.5982, 0.7501, 1.0024", \
          "0.4053, 0.4534, 0.4864, 0.5413, 0.6328, 0.7844, 1.0368", \
          "0.4661, 0.5143, 0.5477, 0.6024, 0.6938, 0.8456, 1.0978", \
          "0.5601, 0.6074, 0.6402, 0.6945, 0.7853, 0.9364, 1.1879", \
          "0.6874, 0.7345, 0.7673, 0.8211, 0.9118, 1.0622, 1.3121", \
          "0.8571, 0.9036, 0.9358, 0.9889, 1.0781, 1.2268, 1.4758");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.3250, 0.3924, 0.4390, 0.5154, 0.6421, 0.8503, 1.1903", \
          "0.3251, 0.3925, 0.4390, 0.5155, 0.6422, 0.8504, 1.1905", \
          "0.3251, 0.3925, 0.4391, 0.5155, 0.6423, 0.8505, 1.1907", \
          "0.3254, 0.3927, 0.4394, 0.5157, 0.6423, 0.8504, 1.1907", \
          "0.3321, 0.3978, 0.4435, 0.5188, 0.6443, 0.8512, 1.1910", \
          "0.3504, 0.4138, 0.4583, 0.5318, 0.6547, 0.8591, 1.1961", \
          "0.3838, 0.4429, 0.4849, 0.5553, 0.6748, 0.8757, 1.2099");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00155, 0.00159, 0.00157, 0.00157, 0.00159, 0.00173, 0.00159", \
          "0.00133, 0.00163, 0.00112, 0.00142, 0.00113, 0.00114, 0.00126", \
          "0.00062, 0.00132, 0.00096, 0.00097, 0.00097, 0.00105, 0.00074", \
          "0.00094, 0.00094, 0.00094, 0.00094, 0.00093, 0.00093, 0.00106", \
          "0.00126, 0.00127, 0.00127, 0.00127, 0.00117, 0.00126, 0.00121", \
          "0.00236, 0.00236, 0.00235, 0.00236, 0.00238, 0.00236, 0.00234", \
          "0.00516, 0.00514, 0.00515, 0.00517, 0.00516, 0.00516, 0.00516");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02594, 0.02575, 0.02586, 0.02583, 0.02596, 0.02608, 0.02598", \
          "0.02526, 0.02572, 0.02570, 0.02524, 0.02524, 0.02599, 0.02568", \
          "0.02549, 0.02547, 0.02587, 0.02562, 0.02562, 0.02564, 0.02582", \
          "0.02568, 0.02568, 0.02568, 0.02568, 0.02567, 0.02567, 0.02566", \
          "0.02594, 0.02609, 0.02608, 0.02595, 0.02607, 0.02593, 0.02606", \
          "0.02720, 0.02726, 0.02726, 0.02719, 0.02725, 0.02724, 0.02724", \
          "0.03015, 0.03015, 0.03017, 0.03016, 0.03019, 0.03015, 0.03014");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.34902, 0.35572, 0.35964, 0.36576, 0.37523, 0.38956, 0.41006", \
          "0.34987, 0.35602, 0.35957, 0.36550, 0.37527, 0.38953, 0.41001", \
          "0.34891, 0.35524, 0.35889, 0.36509, 0.37474, 0.38932, 0.40977", \
          "0.34786, 0.35401, 0.35801, 0.36424, 0.37398, 0.38847, 0.40931", \
          "0.34704, 0.35318, 0.35717, 0.36340, 0.37326, 0.38769, 0.40853", \
          "0.34645, 0.35251, 0.35647, 0.36268, 0.37227, 0.38694, 0.40781", \
          "0.34529, 0.35164, 0.35539, 0.36146, 0.37131, 0.38589, 0.40703");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.23946, 0.24551, 0.24957, 0.25568, 0.26656, 0.28797, 0.32512", \
          "0.23772, 0.24410, 0.24810, 0.25410, 0.26517, 0.28668, 0.32374", \
          "0.23706, 0.24326, 0.24733, 0.25346, 0.26450, 0.28614, 0.32331", \
          "0.23624, 0.24250, 0.24654, 0.25276, 0.26385, 0.28544, 0.32263", \
          "0.23660, 0.24269, 0.24665, 0.25288, 0.26383, 0.28531, 0.32240", \
          "0.23855, 0.24455, 0.24843, 0.25435, 0.26541, 0.28651, 0.32307", \
          "0.24280, 0.24845, 0.25214, 0.25785, 0.26834, 0.28910, 0.32541");
        }
      }
    }
  }
}
