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
    area : 108.864;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 53.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 11.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 27.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 4.0;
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
      capacitance : 0.02399;
      rise_capacitance : 0.02398;
      fall_capacitance : 0.02399;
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
          "0.1357, 0.1651, 0.3023", \
          "0.1739, 0.2033, 0.3402", \
          "0.3831, 0.4127, 0.5441");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0408, 0.0737, 0.2571", \
          "0.0409, 0.0736, 0.2571", \
          "0.0464, 0.0775, 0.2571");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3393, 0.3668, 0.4531", \
          "0.3610, 0.3884, 0.4745", \
          "0.4364, 0.4637, 0.5498");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0549, 0.0734, 0.1404", \
          "0.0546, 0.0733, 0.1405", \
          "0.0551, 0.0736, 0.1408");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00307, -0.00307, -0.00307", \
          "-0.00334, -0.00334, -0.00334", \
          "-0.00131, -0.00131, -0.00131");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02741, 0.02741, 0.02741", \
          "0.02737, 0.02737, 0.02737", \
          "0.03003, 0.03003, 0.03003");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.34480, 0.34394, 0.35135", \
          "0.34972, 0.34887, 0.35563", \
          "0.46012, 0.45554, 0.45054");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.44106, 0.42728, 0.40431", \
          "0.42948, 0.41552, 0.39202", \
          "0.42969, 0.41555, 0.39142");
        }
      }
    }
  }
}
