/* apstep_lsup_4_tt: NLDM timing and power of the apstep level shifter apstep_lsup_4 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_4_tt) {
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
  cell (apstep_lsup_4) {
    area : 130.637;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 48.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 31.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 7.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 54.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 4.1;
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
      capacitance : 0.03447;
      rise_capacitance : 0.03446;
      fall_capacitance : 0.03448;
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
          "0.2543, 0.2825, 0.3907", \
          "0.2954, 0.3236, 0.4318", \
          "0.5297, 0.5578, 0.6655");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0627, 0.0900, 0.2153", \
          "0.0629, 0.0899, 0.2153", \
          "0.0623, 0.0892, 0.2148");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5491, 0.5725, 0.6481", \
          "0.5704, 0.5937, 0.6691", \
          "0.6885, 0.7118, 0.7871");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0641, 0.0798, 0.1325", \
          "0.0641, 0.0798, 0.1325", \
          "0.0643, 0.0798, 0.1325");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00124, -0.00124, -0.00123", \
          "-0.00184, -0.00184, -0.00184", \
          "-0.00177, -0.00177, -0.00177");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02243, 0.02243, 0.02243", \
          "0.02192, 0.02192, 0.02192", \
          "0.02230, 0.02230, 0.02230");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.49393, 0.48564, 0.47882", \
          "0.49366, 0.48533, 0.47853", \
          "0.54258, 0.53455, 0.52746");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.53033, 0.51802, 0.49115", \
          "0.51911, 0.50661, 0.47945", \
          "0.51356, 0.50102, 0.47358");
        }
      }
    }
  }
}
