/* apstep_ls_cc6t_tt: NLDM timing and power of the apstep level shifter apstep_ls_cc6t at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_cc6t_tt) {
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
  cell (apstep_ls_cc6t) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 87.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 71.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 3.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 96.1;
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
      capacitance : 0.02770;
      rise_capacitance : 0.02770;
      fall_capacitance : 0.02771;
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
          "0.2726, 0.3912, 0.9557", \
          "0.3139, 0.4307, 0.9958", \
          "0.5423, 0.6553, 1.2174");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1963, 0.3501, 1.1205", \
          "0.1962, 0.3501, 1.1205", \
          "0.1963, 0.3501, 1.1205");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.1505, 0.1993, 0.4366", \
          "0.1831, 0.2318, 0.4681", \
          "0.2953, 0.3424, 0.5745");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1258, 0.1925, 0.4967", \
          "0.1240, 0.1900, 0.4927", \
          "0.1368, 0.1966, 0.4886");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00191, -0.00189, -0.00187", \
          "-0.00252, -0.00252, -0.00252", \
          "-0.00170, -0.00171, -0.00171");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03853, 0.03855, 0.03857", \
          "0.03809, 0.03809, 0.03810", \
          "0.03948, 0.03948, 0.03947");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.18078, 0.21628, 0.37220", \
          "0.18134, 0.21523, 0.37175", \
          "0.21989, 0.25092, 0.40559");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.18653, 0.20536, 0.27818", \
          "0.18066, 0.19943, 0.27180", \
          "0.17833, 0.19531, 0.26371");
        }
      }
    }
  }
}
