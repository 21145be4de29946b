/* apstep_lsup_2_ss: NLDM timing and power of the apstep level shifter apstep_lsup_2 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_2_ss) {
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
  cell (apstep_lsup_2) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 339.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 215.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 249.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 136.8;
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
      capacitance : 0.00917;
      rise_capacitance : 0.00917;
      fall_capacitance : 0.00917;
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
          "1.8089, 1.8813, 2.1316", \
          "1.8419, 1.9141, 2.1645", \
          "2.0323, 2.1045, 2.3547");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.2304, 0.2837, 0.5344", \
          "0.2303, 0.2836, 0.5343", \
          "0.2297, 0.2830, 0.5339");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.7643, 1.8214, 2.0079", \
          "1.7841, 1.8412, 2.0278", \
          "1.9179, 1.9748, 2.1611");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1729, 0.2119, 0.3469", \
          "0.1729, 0.2119, 0.3469", \
          "0.1728, 0.2119, 0.3469");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00079, -0.00079, -0.00079", \
          "-0.00095, -0.00095, -0.00095", \
          "-0.00100, -0.00100, -0.00100");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01143, 0.01143, 0.01143", \
          "0.01124, 0.01124, 0.01124", \
          "0.01128, 0.01128, 0.01128");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.45750, 0.44058, 0.40866", \
          "0.45492, 0.43798, 0.40610", \
          "0.44648, 0.42957, 0.39783");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.37396, 0.36135, 0.33349", \
          "0.37139, 0.35879, 0.33094", \
          "0.36622, 0.35357, 0.32567");
        }
      }
    }
  }
}
