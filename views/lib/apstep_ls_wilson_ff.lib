/* apstep_ls_wilson_ff: NLDM timing and power of the apstep level shifter apstep_ls_wilson at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_wilson_ff) {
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
  cell (apstep_ls_wilson) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 105.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 28.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 42.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.5;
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
      capacitance : 0.02137;
      rise_capacitance : 0.02137;
      fall_capacitance : 0.02137;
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
          "0.2684, 0.3246, 0.6033", \
          "0.3032, 0.3588, 0.6380", \
          "0.4722, 0.5271, 0.8076");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.3705, 0.4374, 0.7477", \
          "0.3698, 0.4367, 0.7476", \
          "0.3748, 0.4391, 0.7479");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.0979, 0.1200, 0.2280", \
          "0.1274, 0.1496, 0.2575", \
          "0.1992, 0.2215, 0.3285");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0697, 0.0980, 0.2401", \
          "0.0701, 0.0982, 0.2401", \
          "0.0845, 0.1088, 0.2441");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00108, 0.00109, 0.00110", \
          "0.00064, 0.00063, 0.00063", \
          "0.00509, 0.00509, 0.00508");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.04243, 0.04243, 0.04242", \
          "0.04249, 0.04249, 0.04248", \
          "0.04841, 0.04841, 0.04841");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.54433, 0.56773, 0.65489", \
          "0.54233, 0.56492, 0.65265", \
          "0.54010, 0.56191, 0.64806");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.31795, 0.32541, 0.37738", \
          "0.31461, 0.32210, 0.37486", \
          "0.31914, 0.32633, 0.37730");
        }
      }
    }
  }
}
