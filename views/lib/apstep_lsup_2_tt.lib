/* apstep_lsup_2_tt: NLDM timing and power of the apstep level shifter apstep_lsup_2 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_2_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.30;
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
  voltage_map (VDD, 1.20);
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (tt) {
    process : 1;
    temperature : 27;
    voltage : 3.30;
  }
  default_operating_conditions : tt;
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
    area : 108.864;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 47.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 31.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 4.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 54.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.0;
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
      capacitance : 0.02276;
      rise_capacitance : 0.02276;
      fall_capacitance : 0.02277;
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
          "0.2482, 0.2957, 0.4925", \
          "0.2893, 0.3367, 0.5335", \
          "0.5231, 0.5703, 0.7654");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0722, 0.1203, 0.3791", \
          "0.0719, 0.1203, 0.3791", \
          "0.0716, 0.1197, 0.3790");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5687, 0.6071, 0.7256", \
          "0.5897, 0.6278, 0.7461", \
          "0.7007, 0.7388, 0.8569");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0745, 0.1000, 0.1918", \
          "0.0746, 0.0998, 0.1919", \
          "0.0747, 0.1000, 0.1920");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00230, -0.00230, -0.00230", \
          "-0.00262, -0.00262, -0.00262", \
          "-0.00232, -0.00232, -0.00232");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02186, 0.02186, 0.02186", \
          "0.02161, 0.02162, 0.02162", \
          "0.02216, 0.02216, 0.02216");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.30962, 0.30684, 0.30825", \
          "0.30922, 0.30645, 0.30779", \
          "0.34127, 0.33855, 0.33816");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.36917, 0.35952, 0.34470", \
          "0.35972, 0.34989, 0.33477", \
          "0.35539, 0.34551, 0.33009");
        }
      }
    }
  }
}
