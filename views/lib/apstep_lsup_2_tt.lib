/* apstep_lsup_2_tt: NLDM timing and power of the apstep level shifter apstep_lsup_2 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_2_tt) {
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
  cell (apstep_lsup_2) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 34.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 23.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 4.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 36.0;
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
      capacitance : 0.01746;
      rise_capacitance : 0.01746;
      fall_capacitance : 0.01746;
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
          "0.5322, 0.5665, 0.7104", \
          "0.5749, 0.6092, 0.7530", \
          "0.8222, 0.8566, 1.0004");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0570, 0.0934, 0.2808", \
          "0.0570, 0.0933, 0.2808", \
          "0.0570, 0.0933, 0.2808");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5235, 0.5498, 0.6376", \
          "0.5546, 0.5809, 0.6686", \
          "0.7093, 0.7357, 0.8234");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0526, 0.0712, 0.1481", \
          "0.0525, 0.0711, 0.1480", \
          "0.0524, 0.0708, 0.1481");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00032, 0.00032, 0.00032", \
          "0.00015, 0.00015, 0.00015", \
          "0.00025, 0.00025, 0.00025");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02412, 0.02412, 0.02412", \
          "0.02390, 0.02390, 0.02389", \
          "0.02423, 0.02423, 0.02423");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.31170, 0.30796, 0.30571", \
          "0.31292, 0.30917, 0.30688", \
          "0.34820, 0.34448, 0.34219");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.35780, 0.35000, 0.34188", \
          "0.35371, 0.34597, 0.33787", \
          "0.35171, 0.34401, 0.33600");
        }
      }
    }
  }
}
