/* apstep_lsup_1_ff: NLDM timing and power of the apstep level shifter apstep_lsup_1 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_1_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 3.60;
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
  voltage_map (VDD, 1.32);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (ff) {
    process : 1;
    temperature : -40;
    voltage : 3.60;
  }
  default_operating_conditions : ff;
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
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 50.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 27.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.0;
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
      capacitance : 0.01423;
      rise_capacitance : 0.01423;
      fall_capacitance : 0.01423;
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
          "0.1405, 0.1986, 0.4743", \
          "0.1795, 0.2375, 0.5130", \
          "0.3985, 0.4546, 0.7234");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0507, 0.1209, 0.4951", \
          "0.0509, 0.1209, 0.4951", \
          "0.0560, 0.1221, 0.4950");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3453, 0.3963, 0.5599", \
          "0.3687, 0.4196, 0.5833", \
          "0.4407, 0.4917, 0.6552");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0593, 0.0965, 0.2597", \
          "0.0591, 0.0965, 0.2596", \
          "0.0597, 0.0968, 0.2598");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00197, -0.00197, -0.00197", \
          "-0.00220, -0.00220, -0.00220", \
          "-0.00014, -0.00014, -0.00014");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02575, 0.02575, 0.02575", \
          "0.02576, 0.02576, 0.02576", \
          "0.02845, 0.02845, 0.02845");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.21640, 0.21426, 0.21456", \
          "0.22028, 0.21804, 0.21815", \
          "0.27982, 0.27485, 0.26893");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.25168, 0.24395, 0.23711", \
          "0.24478, 0.23700, 0.23006", \
          "0.24422, 0.23627, 0.22909");
        }
      }
    }
  }
}
