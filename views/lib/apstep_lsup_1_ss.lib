/* apstep_lsup_1_ss: NLDM timing and power of the apstep level shifter apstep_lsup_1 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_1_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3.00;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.5;
  voltage_map (VDD, 1.08);
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 3.00;
  }
  default_operating_conditions : ss;
  lu_table_template (apstep_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.002, 0.01, 0.05");
  }
  power_lut_template (apstep_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.002, 0.01, 0.05");
  }
  cell (apstep_lsup_1) {
    area : 87.0912;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 293.7;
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
      value : 249.4;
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
      capacitance : 0.00918;
      rise_capacitance : 0.00918;
      fall_capacitance : 0.00918;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "1.3730, 1.4947, 1.9136", \
          "1.4080, 1.5296, 1.9486", \
          "1.6120, 1.7335, 2.1530");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1924, 0.2974, 0.8408", \
          "0.1923, 0.2973, 0.8408", \
          "0.1919, 0.2970, 0.8406");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.4886, 1.5752, 1.8355", \
          "1.5001, 1.5867, 1.8471", \
          "1.6285, 1.7148, 1.9750");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1251, 0.1852, 0.4117", \
          "0.1250, 0.1852, 0.4116", \
          "0.1251, 0.1852, 0.4117");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00078, -0.00078, -0.00078", \
          "-0.00093, -0.00093, -0.00093", \
          "-0.00098, -0.00098, -0.00098");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01152, 0.01152, 0.01152", \
          "0.01133, 0.01133, 0.01133", \
          "0.01136, 0.01136, 0.01136");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.28084, 0.27202, 0.25502", \
          "0.27907, 0.27025, 0.25330", \
          "0.27473, 0.26594, 0.24919");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.23372, 0.22712, 0.22026", \
          "0.22985, 0.22325, 0.21639", \
          "0.22373, 0.21708, 0.21015");
        }
      }
    }
  }
}
