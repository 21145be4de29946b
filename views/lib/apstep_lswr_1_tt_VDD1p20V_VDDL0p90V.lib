/* apstep_lswr_1_tt_VDD1p20V_VDDL0p90V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at corner tt_VDD1p20V_VDDL0p90V
   (27 C, VDD 1.20 V, VDDL 0.90 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_1_tt_VDD1p20V_VDDL0p90V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.20;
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (tt_VDD1p20V_VDDL0p90V) {
    process : 1;
    temperature : 27;
    voltage : 1.20;
  }
  default_operating_conditions : tt_VDD1p20V_VDDL0p90V;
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
  cell (apstep_lswr_1) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.40, 1.32);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 501.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 645.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 40.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 315.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 3.1;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.00746;
      rise_capacitance : 0.00746;
      fall_capacitance : 0.00746;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.1540, 0.2400, 0.6536", \
          "0.1885, 0.2749, 0.6894", \
          "0.2956, 0.3829, 0.7983");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1023, 0.2168, 0.7896", \
          "0.1023, 0.2169, 0.7895", \
          "0.1103, 0.2208, 0.7894");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.4667, 0.5168, 0.7368", \
          "0.4896, 0.5393, 0.7592", \
          "0.6757, 0.7254, 0.9452");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0749, 0.1286, 0.4234", \
          "0.0749, 0.1288, 0.4234", \
          "0.0752, 0.1289, 0.4234");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01576, 0.01642, 0.01929", \
          "0.01561, 0.01630, 0.01926", \
          "0.01533, 0.01598, 0.01902");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01889, 0.02014, 0.02501", \
          "0.01825, 0.01946, 0.02432", \
          "0.01789, 0.01908, 0.02394");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00043, -0.00043, -0.00043", \
          "-0.00054, -0.00054, -0.00054", \
          "-0.00065, -0.00065, -0.00065");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00348, 0.00348, 0.00348", \
          "0.00331, 0.00331, 0.00331", \
          "0.00325, 0.00325, 0.00325");
        }
      }
    }
  }
}
