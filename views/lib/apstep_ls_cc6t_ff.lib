/* apstep_ls_cc6t_ff: NLDM timing and power of the apstep level shifter apstep_ls_cc6t at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_cc6t_ff) {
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
  cell (apstep_ls_cc6t) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 92.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 3.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 42.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.3;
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
      capacitance : 0.02909;
      rise_capacitance : 0.02909;
      fall_capacitance : 0.02909;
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
          "0.1736, 0.2570, 0.6546", \
          "0.2109, 0.2925, 0.6892", \
          "0.3715, 0.4513, 0.8447");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1333, 0.2386, 0.7659", \
          "0.1333, 0.2386, 0.7659", \
          "0.1342, 0.2391, 0.7659");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.0851, 0.1095, 0.2271", \
          "0.1146, 0.1388, 0.2558", \
          "0.1871, 0.2113, 0.3254");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0582, 0.0895, 0.2419", \
          "0.0586, 0.0892, 0.2404", \
          "0.0762, 0.1008, 0.2414");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00292, -0.00291, -0.00288", \
          "-0.00340, -0.00340, -0.00341", \
          "0.00103, 0.00103, 0.00102");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.04861, 0.04863, 0.04865", \
          "0.04867, 0.04867, 0.04867", \
          "0.05461, 0.05461, 0.05462");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.20240, 0.24728, 0.44538", \
          "0.21073, 0.25295, 0.44990", \
          "0.27663, 0.31675, 0.50998");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.20389, 0.22019, 0.28670", \
          "0.19906, 0.21496, 0.28035", \
          "0.19806, 0.21118, 0.27206");
        }
      }
    }
  }
}
