/* apstep_lswr_2_tt_VDD1p20V_VDDL0p60V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at corner tt_VDD1p20V_VDDL0p60V
   (27 C, VDD 1.20 V, VDDL 0.60 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_2_tt_VDD1p20V_VDDL0p60V) {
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
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (tt_VDD1p20V_VDDL0p60V) {
    process : 1;
    temperature : 27;
    voltage : 1.20;
  }
  default_operating_conditions : tt_VDD1p20V_VDDL0p60V;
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
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.40, 1.32);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 788.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1226.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 16.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 331.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 2.0;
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
      capacitance : 0.00704;
      rise_capacitance : 0.00704;
      fall_capacitance : 0.00704;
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
          "0.2580, 0.3138, 0.5404", \
          "0.3003, 0.3560, 0.5827", \
          "0.5136, 0.5689, 0.7948");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0993, 0.1503, 0.4378", \
          "0.0993, 0.1504, 0.4378", \
          "0.1003, 0.1509, 0.4377");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.2246, 1.2753, 1.4229", \
          "1.2411, 1.2918, 1.4394", \
          "1.4394, 1.4900, 1.6376");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1039, 0.1319, 0.2523", \
          "0.1040, 0.1320, 0.2524", \
          "0.1041, 0.1323, 0.2525");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01480, 0.01535, 0.01710", \
          "0.01478, 0.01533, 0.01708", \
          "0.01468, 0.01515, 0.01682");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01813, 0.01870, 0.02043", \
          "0.01790, 0.01847, 0.02019", \
          "0.01765, 0.01821, 0.01990");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00014, -0.00014, -0.00014", \
          "-0.00016, -0.00016, -0.00016", \
          "-0.00020, -0.00020, -0.00020");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00149, 0.00149, 0.00149", \
          "0.00144, 0.00144, 0.00144", \
          "0.00138, 0.00138, 0.00138");
        }
      }
    }
  }
}
