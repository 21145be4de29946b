/* apstep_lsup_4_ss: NLDM timing and power of the apstep level shifter apstep_lsup_4 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_4_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3.00;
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
  voltage_map (VDD, 1.08);
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 3.00;
  }
  default_operating_conditions : ss;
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
    cell_leakage_power : 591.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 433.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 421.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 249.7;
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
      capacitance : 0.03313;
      rise_capacitance : 0.03313;
      fall_capacitance : 0.03314;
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
          "0.6269, 0.6820, 0.8766", \
          "0.6690, 0.7241, 0.9187", \
          "0.9026, 0.9577, 1.1522");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1483, 0.1934, 0.3831", \
          "0.1485, 0.1934, 0.3831", \
          "0.1483, 0.1931, 0.3828");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.0959, 1.1318, 1.2463", \
          "1.1117, 1.1475, 1.2619", \
          "1.2492, 1.2849, 1.3990");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0989, 0.1224, 0.2019", \
          "0.0989, 0.1226, 0.2019", \
          "0.0992, 0.1226, 0.2021");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00076, -0.00076, -0.00076", \
          "-0.00119, -0.00120, -0.00120", \
          "-0.00150, -0.00150, -0.00150");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01777, 0.01777, 0.01777", \
          "0.01736, 0.01736, 0.01736", \
          "0.01721, 0.01721, 0.01721");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.53523, 0.52060, 0.49997", \
          "0.53390, 0.51926, 0.49865", \
          "0.54245, 0.52786, 0.50733");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.44303, 0.43352, 0.41328", \
          "0.43641, 0.42683, 0.40649", \
          "0.42805, 0.41839, 0.39782");
        }
      }
    }
  }
}
