/* apstep_lsup_4_ss: NLDM timing and power of the apstep level shifter apstep_lsup_4 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_4_ss) {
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
  cell (apstep_lsup_4) {
    area : 130.637;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 591.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 433.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 421.0;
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
      capacitance : 0.03339;
      rise_capacitance : 0.03339;
      fall_capacitance : 0.03339;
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
          "0.6269, 0.6820, 0.8766", \
          "0.6690, 0.7242, 0.9188", \
          "0.9026, 0.9577, 1.1522");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1486, 0.1934, 0.3831", \
          "0.1485, 0.1934, 0.3830", \
          "0.1481, 0.1931, 0.3828");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.0968, 1.1328, 1.2472", \
          "1.1126, 1.1484, 1.2628", \
          "1.2505, 1.2861, 1.4002");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0989, 0.1224, 0.2019", \
          "0.0989, 0.1225, 0.2020", \
          "0.0991, 0.1225, 0.2021");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00077, -0.00077, -0.00077", \
          "-0.00122, -0.00122, -0.00122", \
          "-0.00153, -0.00153, -0.00153");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01789, 0.01789, 0.01789", \
          "0.01747, 0.01746, 0.01746", \
          "0.01731, 0.01731, 0.01731");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.53525, 0.52062, 0.49999", \
          "0.53391, 0.51928, 0.49868", \
          "0.54247, 0.52788, 0.50735");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.44304, 0.43351, 0.41328", \
          "0.43641, 0.42682, 0.40649", \
          "0.42805, 0.41838, 0.39781");
        }
      }
    }
  }
}
