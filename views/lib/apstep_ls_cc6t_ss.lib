/* apstep_ls_cc6t_ss: NLDM timing and power of the apstep level shifter apstep_ls_cc6t at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_cc6t_ss) {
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
  cell (apstep_ls_cc6t) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 701.8;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 187.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 825.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 187.8;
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
      capacitance : 0.02660;
      rise_capacitance : 0.02660;
      fall_capacitance : 0.02660;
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
          "0.5140, 0.6984, 1.5887", \
          "0.5549, 0.7382, 1.6303", \
          "0.7972, 0.9775, 1.8720");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.3198, 0.5668, 1.8051", \
          "0.3198, 0.5668, 1.8051", \
          "0.3200, 0.5668, 1.8051");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3085, 0.4321, 1.0293", \
          "0.3414, 0.4646, 1.0599", \
          "0.4897, 0.6093, 1.1970");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.3380, 0.5062, 1.2111", \
          "0.3319, 0.4994, 1.2036", \
          "0.3288, 0.4899, 1.1856");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00115, -0.00113, -0.00111", \
          "-0.00162, -0.00162, -0.00161", \
          "-0.00166, -0.00166, -0.00167");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03027, 0.03028, 0.03028", \
          "0.02983, 0.02984, 0.02984", \
          "0.03001, 0.03001, 0.03001");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.16582, 0.19351, 0.31924", \
          "0.16429, 0.19152, 0.31804", \
          "0.17397, 0.19996, 0.32774");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.17238, 0.19400, 0.27234", \
          "0.16806, 0.18980, 0.26840", \
          "0.16238, 0.18293, 0.25918");
        }
      }
    }
  }
}
