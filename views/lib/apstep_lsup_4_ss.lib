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
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 542.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 420.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 249.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 337.1;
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
      capacitance : 0.01891;
      rise_capacitance : 0.01890;
      fall_capacitance : 0.01891;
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
          "1.0861, 1.1165, 1.2372", \
          "1.1258, 1.1562, 1.2768", \
          "1.3670, 1.3974, 1.5181");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0783, 0.1083, 0.2514", \
          "0.0783, 0.1081, 0.2514", \
          "0.0780, 0.1081, 0.2514");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.1604, 1.1845, 1.2652", \
          "1.1891, 1.2131, 1.2937", \
          "1.3527, 1.3766, 1.4573");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0816, 0.0973, 0.1559", \
          "0.0817, 0.0972, 0.1558", \
          "0.0810, 0.0967, 0.1555");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00139, -0.00139, -0.00139", \
          "-0.00151, -0.00151, -0.00151", \
          "-0.00160, -0.00160, -0.00160");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02073, 0.02073, 0.02073", \
          "0.02055, 0.02055, 0.02055", \
          "0.02052, 0.02052, 0.02052");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.37721, 0.37163, 0.36482", \
          "0.37573, 0.37015, 0.36334", \
          "0.38132, 0.37574, 0.36893");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.47847, 0.46871, 0.44922", \
          "0.47533, 0.46557, 0.44617", \
          "0.46768, 0.45798, 0.43877");
        }
      }
    }
  }
}
