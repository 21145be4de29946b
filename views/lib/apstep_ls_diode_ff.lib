/* apstep_ls_diode_ff: NLDM timing and power of the apstep level shifter apstep_ls_diode at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_diode_ff) {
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
  cell (apstep_ls_diode) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 98.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 11.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 42.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 5.8;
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
      capacitance : 0.02858;
      rise_capacitance : 0.02858;
      fall_capacitance : 0.02858;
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
          "0.1081, 0.1478, 0.3418", \
          "0.1458, 0.1851, 0.3788", \
          "0.3090, 0.3484, 0.5349");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0485, 0.0993, 0.3672", \
          "0.0483, 0.0995, 0.3672", \
          "0.0616, 0.1063, 0.3675");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.4447, 0.4930, 0.6643", \
          "0.4639, 0.5122, 0.6833", \
          "0.5204, 0.5687, 0.7397");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0935, 0.1313, 0.2917", \
          "0.0936, 0.1312, 0.2918", \
          "0.0937, 0.1315, 0.2919");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00301, -0.00301, -0.00301", \
          "-0.00338, -0.00337, -0.00338", \
          "0.00120, 0.00120, 0.00120");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.04333, 0.04333, 0.04333", \
          "0.04354, 0.04354, 0.04353", \
          "0.04959, 0.04959, 0.04959");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.25518, 0.25554, 0.25799", \
          "0.25804, 0.25793, 0.25987", \
          "0.31708, 0.31207, 0.30376");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.41687, 0.40560, 0.38504", \
          "0.40667, 0.39529, 0.37447", \
          "0.39504, 0.38358, 0.36247");
        }
      }
    }
  }
}
