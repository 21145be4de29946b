/* apstep_ls_bodybias_tt: NLDM timing and power of the apstep level shifter apstep_ls_bodybias at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_bodybias_tt) {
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
  cell (apstep_ls_bodybias) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 52750.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 52364.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 53113.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 16.6;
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
      capacitance : 0.02864;
      rise_capacitance : 0.02864;
      fall_capacitance : 0.02864;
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
          "0.2876, 0.3252, 0.4794", \
          "0.3286, 0.3660, 0.5199", \
          "0.5522, 0.5895, 0.7424");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1108, 0.1434, 0.3274", \
          "0.1110, 0.1435, 0.3271", \
          "0.1127, 0.1450, 0.3271");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.0005, 1.0818, 1.3969", \
          "1.0227, 1.1038, 1.4191", \
          "1.1151, 1.1963, 1.5120");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.3502, 0.4159, 0.6999", \
          "0.3509, 0.4166, 0.7004", \
          "0.3523, 0.4179, 0.7013");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00156, -0.00156, -0.00156", \
          "-0.00190, -0.00189, -0.00190", \
          "-0.00036, -0.00036, -0.00036");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02746, 0.02746, 0.02747", \
          "0.02725, 0.02726, 0.02726", \
          "0.02920, 0.02920, 0.02920");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.55147, 0.56081, 0.59717", \
          "0.54549, 0.55456, 0.59056", \
          "0.55087, 0.55902, 0.59258");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.84437, 0.90268, 1.12949", \
          "0.83403, 0.89210, 1.11887", \
          "0.82187, 0.87983, 1.10675");
        }
      }
    }
  }
}
