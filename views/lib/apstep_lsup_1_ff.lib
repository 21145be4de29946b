/* apstep_lsup_1_ff: NLDM timing and power of the apstep level shifter apstep_lsup_1 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_1_ff) {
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
  cell (apstep_lsup_1) {
    area : 87.0912;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 34.8;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 21.0;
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
      capacitance : 0.01003;
      rise_capacitance : 0.01003;
      fall_capacitance : 0.01003;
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
          "0.2214, 0.2669, 0.4551", \
          "0.2592, 0.3046, 0.4929", \
          "0.4910, 0.5356, 0.7222");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0591, 0.1034, 0.3563", \
          "0.0589, 0.1031, 0.3563", \
          "0.0565, 0.1015, 0.3561");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3668, 0.4075, 0.5349", \
          "0.3916, 0.4323, 0.5597", \
          "0.4862, 0.5270, 0.6542");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0590, 0.0874, 0.2003", \
          "0.0590, 0.0875, 0.2003", \
          "0.0589, 0.0875, 0.2003");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00152, -0.00152, -0.00152", \
          "-0.00168, -0.00168, -0.00168", \
          "-0.00008, -0.00007, -0.00007");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01823, 0.01823, 0.01823", \
          "0.01821, 0.01821, 0.01821", \
          "0.02025, 0.02025, 0.02025");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.25324, 0.24478, 0.23504", \
          "0.25369, 0.24537, 0.23574", \
          "0.30018, 0.29226, 0.28093");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.27094, 0.25886, 0.24552", \
          "0.26469, 0.25252, 0.23906", \
          "0.26824, 0.25601, 0.24240");
        }
      }
    }
  }
}
