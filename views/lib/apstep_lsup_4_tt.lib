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
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 36.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 23.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 36.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 5.7;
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
      capacitance : 0.01953;
      rise_capacitance : 0.01953;
      fall_capacitance : 0.01954;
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
          "0.5954, 0.6145, 0.6910", \
          "0.6365, 0.6556, 0.7320", \
          "0.8811, 0.9002, 0.9766");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0509, 0.0697, 0.1597", \
          "0.0506, 0.0696, 0.1597", \
          "0.0509, 0.0692, 0.1597");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5563, 0.5717, 0.6252", \
          "0.5877, 0.6031, 0.6565", \
          "0.7409, 0.7564, 0.8099");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0501, 0.0608, 0.1009", \
          "0.0500, 0.0603, 0.1008", \
          "0.0499, 0.0602, 0.1007");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00184, -0.00184, -0.00184", \
          "-0.00201, -0.00201, -0.00201", \
          "-0.00190, -0.00190, -0.00190");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02628, 0.02628, 0.02628", \
          "0.02606, 0.02606, 0.02606", \
          "0.02638, 0.02638, 0.02638");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.44368, 0.43487, 0.42310", \
          "0.44358, 0.43475, 0.42297", \
          "0.47647, 0.46767, 0.45586");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.53881, 0.52650, 0.50224", \
          "0.53478, 0.52249, 0.49835", \
          "0.53141, 0.51920, 0.49524");
        }
      }
    }
  }
}
