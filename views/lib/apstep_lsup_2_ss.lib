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
    cell_leakage_power : 430.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 285.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 249.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 249.0;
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
      capacitance : 0.01682;
      rise_capacitance : 0.01682;
      fall_capacitance : 0.01682;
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
          "0.9779, 1.0322, 1.2581", \
          "1.0192, 1.0735, 1.2994", \
          "1.2663, 1.3207, 1.5465");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0881, 0.1461, 0.4430", \
          "0.0882, 0.1460, 0.4430", \
          "0.0881, 0.1460, 0.4430");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.0733, 1.1134, 1.2437", \
          "1.1008, 1.1409, 1.2712", \
          "1.2651, 1.3052, 1.4355");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0838, 0.1115, 0.2242", \
          "0.0835, 0.1113, 0.2241", \
          "0.0832, 0.1110, 0.2240");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00037, 0.00037, 0.00037", \
          "0.00025, 0.00025, 0.00025", \
          "0.00016, 0.00016, 0.00016");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01896, 0.01896, 0.01896", \
          "0.01878, 0.01877, 0.01877", \
          "0.01875, 0.01875, 0.01875");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.27581, 0.27360, 0.27315", \
          "0.27488, 0.27267, 0.27223", \
          "0.28233, 0.28011, 0.27966");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.32347, 0.31735, 0.31082", \
          "0.32016, 0.31406, 0.30758", \
          "0.31345, 0.30739, 0.30103");
        }
      }
    }
  }
}
