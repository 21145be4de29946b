/* apstep_ls_wilson_tt: NLDM timing and power of the apstep level shifter apstep_ls_wilson at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_wilson_tt) {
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
  cell (apstep_ls_wilson) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 92.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 71.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 12.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 96.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 5.1;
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
      capacitance : 0.02024;
      rise_capacitance : 0.02024;
      fall_capacitance : 0.02024;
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
          "0.4578, 0.5482, 0.9976", \
          "0.4982, 0.5887, 1.0388", \
          "0.7023, 0.7926, 1.2437");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.5629, 0.6656, 1.1590", \
          "0.5623, 0.6651, 1.1589", \
          "0.5626, 0.6650, 1.1589");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.1724, 0.2152, 0.4254", \
          "0.2058, 0.2487, 0.4589", \
          "0.3168, 0.3594, 0.5680");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1398, 0.1971, 0.4801", \
          "0.1398, 0.1971, 0.4802", \
          "0.1505, 0.2044, 0.4819");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00138, 0.00139, 0.00141", \
          "0.00081, 0.00081, 0.00081", \
          "0.00165, 0.00165, 0.00164");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03343, 0.03342, 0.03342", \
          "0.03300, 0.03300, 0.03299", \
          "0.03439, 0.03437, 0.03437");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.43800, 0.45542, 0.51914", \
          "0.43716, 0.45450, 0.51873", \
          "0.43464, 0.45176, 0.51614");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.27285, 0.27996, 0.33933", \
          "0.26988, 0.27732, 0.33721", \
          "0.27062, 0.27798, 0.33683");
        }
      }
    }
  }
}
