/* apstep_lsdn_1_tt: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_1_tt) {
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
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (tt) {
    process : 1;
    temperature : 27;
    voltage : 1.20;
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
  cell (apstep_lsdn_1) {
    area : 30.8448;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 44.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 60.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 27.8;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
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
      input_signal_level : IOVDD;
      level_shifter_data_pin : true;
      capacitance : 0.00354;
      rise_capacitance : 0.00354;
      fall_capacitance : 0.00354;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.0759, 0.1119, 0.2671", \
          "0.0904, 0.1272, 0.2833", \
          "0.0314, 0.0746, 0.2389");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0303, 0.0730, 0.2931", \
          "0.0336, 0.0740, 0.2932", \
          "0.0455, 0.0858, 0.3041");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.4803, 0.5429, 0.7133", \
          "0.4787, 0.5408, 0.7108", \
          "0.7354, 0.7975, 0.9673");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0881, 0.1259, 0.2827", \
          "0.0881, 0.1259, 0.2827", \
          "0.0881, 0.1259, 0.2827");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00053, 0.00083, 0.00092", \
          "0.00036, 0.00059, 0.00081", \
          "0.00013, 0.00024, 0.00050");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01346, 0.01334, 0.01359", \
          "0.01246, 0.01234, 0.01255", \
          "0.01190, 0.01178, 0.01197");
        }
      }
    }
  }
}
