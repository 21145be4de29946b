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
    area : 87.0912;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 32.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 23.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 2.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 36.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.0;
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
      capacitance : 0.00955;
      rise_capacitance : 0.00955;
      fall_capacitance : 0.00956;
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
          "0.4781, 0.5509, 0.8201", \
          "0.5159, 0.5886, 0.8580", \
          "0.7521, 0.8245, 1.0940");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1070, 0.1711, 0.5262", \
          "0.1065, 0.1707, 0.5262", \
          "0.1053, 0.1696, 0.5260");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.6342, 0.6906, 0.8634", \
          "0.6574, 0.7138, 0.8865", \
          "0.7860, 0.8422, 1.0148");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0787, 0.1181, 0.2706", \
          "0.0786, 0.1181, 0.2706", \
          "0.0789, 0.1182, 0.2706");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00110, -0.00110, -0.00110", \
          "-0.00131, -0.00131, -0.00131", \
          "-0.00107, -0.00107, -0.00107");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01456, 0.01456, 0.01456", \
          "0.01436, 0.01436, 0.01437", \
          "0.01480, 0.01479, 0.01479");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.25616, 0.24681, 0.23264", \
          "0.25386, 0.24457, 0.23061", \
          "0.26402, 0.25494, 0.24129");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.23591, 0.22763, 0.21947", \
          "0.23081, 0.22249, 0.21427", \
          "0.22957, 0.22119, 0.21286");
        }
      }
    }
  }
}
