/* apstep_lsup_2_ff: NLDM timing and power of the apstep level shifter apstep_lsup_2 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_2_ff) {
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
  cell (apstep_lsup_2) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 38.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 14.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 21.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.1;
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
      capacitance : 0.01003;
      rise_capacitance : 0.01003;
      fall_capacitance : 0.01003;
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
          "0.3090, 0.3357, 0.4332", \
          "0.3447, 0.3713, 0.4688", \
          "0.5654, 0.5918, 0.6889");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0722, 0.0932, 0.2038", \
          "0.0713, 0.0928, 0.2035", \
          "0.0702, 0.0915, 0.2029");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.4566, 0.4829, 0.5717", \
          "0.4819, 0.5082, 0.5969", \
          "0.5750, 0.6013, 0.6900");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0841, 0.1027, 0.1664", \
          "0.0841, 0.1028, 0.1664", \
          "0.0841, 0.1027, 0.1665");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00154, -0.00154, -0.00154", \
          "-0.00170, -0.00170, -0.00170", \
          "-0.00009, -0.00009, -0.00009");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01809, 0.01809, 0.01809", \
          "0.01808, 0.01808, 0.01807", \
          "0.02013, 0.02013, 0.02013");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.41733, 0.39848, 0.36850", \
          "0.41468, 0.39599, 0.36638", \
          "0.45021, 0.43219, 0.40328");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.50404, 0.48159, 0.42740", \
          "0.49843, 0.47592, 0.42161", \
          "0.50142, 0.47886, 0.42444");
        }
      }
    }
  }
}
