/* apstep_lsup_1_tt: NLDM timing and power of the apstep level shifter apstep_lsup_1 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_1_tt) {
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
  cell (apstep_lsup_1) {
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 45.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 31.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 2.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 54.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.3;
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
      capacitance : 0.01354;
      rise_capacitance : 0.01354;
      fall_capacitance : 0.01354;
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
          "0.2687, 0.3607, 0.7542", \
          "0.3104, 0.4024, 0.7959", \
          "0.5531, 0.6442, 1.0357");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0924, 0.1901, 0.7266", \
          "0.0925, 0.1901, 0.7266", \
          "0.0918, 0.1895, 0.7266");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5555, 0.6261, 0.8474", \
          "0.5783, 0.6488, 0.8701", \
          "0.6905, 0.7610, 0.9821");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0797, 0.1312, 0.3497", \
          "0.0797, 0.1312, 0.3497", \
          "0.0796, 0.1313, 0.3497");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00139, -0.00139, -0.00139", \
          "-0.00168, -0.00168, -0.00168", \
          "-0.00135, -0.00135, -0.00135");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02048, 0.02048, 0.02048", \
          "0.02026, 0.02026, 0.02026", \
          "0.02084, 0.02083, 0.02083");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.20339, 0.19968, 0.19761", \
          "0.20373, 0.20001, 0.19792", \
          "0.22470, 0.22085, 0.21775");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.21663, 0.21168, 0.20782", \
          "0.21004, 0.20504, 0.20112", \
          "0.20836, 0.20333, 0.19933");
        }
      }
    }
  }
}
