/* apstep_lsdn_2_tt: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_2_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.20;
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
    voltage : 1.20;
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
  cell (apstep_lsdn_2) {
    area : 38.1024;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 96.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 130.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 62.5;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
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
      input_signal_level : IOVDD;
      level_shifter_data_pin : true;
      capacitance : 0.00716;
      rise_capacitance : 0.00716;
      fall_capacitance : 0.00716;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.1030, 0.1274, 0.2138", \
          "0.1213, 0.1455, 0.2317", \
          "0.0963, 0.1270, 0.2237");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0306, 0.0534, 0.1599", \
          "0.0309, 0.0536, 0.1601", \
          "0.0473, 0.0699, 0.1751");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.2753, 0.3032, 0.3810", \
          "0.3064, 0.3341, 0.4117", \
          "0.5758, 0.6035, 0.6810");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0490, 0.0653, 0.1304", \
          "0.0491, 0.0653, 0.1303", \
          "0.0493, 0.0653, 0.1304");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00537, -0.00497, -0.00422", \
          "-0.00566, -0.00538, -0.00476", \
          "-0.00618, -0.00617, -0.00584");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03074, 0.03071, 0.03127", \
          "0.02922, 0.02918, 0.02970", \
          "0.02802, 0.02798, 0.02844");
        }
      }
    }
  }
}
