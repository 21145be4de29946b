/* apstep_lsup_2_ff: NLDM timing and power of the apstep level shifter apstep_lsup_2 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_2_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 3.60;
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
  voltage_map (VDD, 1.32);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (ff) {
    process : 1;
    temperature : -40;
    voltage : 3.60;
  }
  default_operating_conditions : ff;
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
    cell_leakage_power : 41.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 15.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 21.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 8.2;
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
      capacitance : 0.01829;
      rise_capacitance : 0.01829;
      fall_capacitance : 0.01830;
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
          "0.3550, 0.3782, 0.4764", \
          "0.3949, 0.4180, 0.5163", \
          "0.5853, 0.6084, 0.7067");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0399, 0.0645, 0.1912", \
          "0.0399, 0.0646, 0.1912", \
          "0.0401, 0.0643, 0.1912");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.2983, 0.3174, 0.3822", \
          "0.3298, 0.3489, 0.4137", \
          "0.4535, 0.4727, 0.5376");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0377, 0.0514, 0.1091", \
          "0.0377, 0.0512, 0.1091", \
          "0.0374, 0.0514, 0.1091");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00021, 0.00021, 0.00021", \
          "0.00005, 0.00005, 0.00005", \
          "0.00124, 0.00124, 0.00124");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03041, 0.03041, 0.03041", \
          "0.03031, 0.03031, 0.03031", \
          "0.03211, 0.03211, 0.03210");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.37235, 0.36534, 0.35876", \
          "0.38100, 0.37400, 0.36739", \
          "0.44825, 0.44121, 0.43469");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.40880, 0.39803, 0.38593", \
          "0.40503, 0.39428, 0.38216", \
          "0.41076, 0.39997, 0.38778");
        }
      }
    }
  }
}
