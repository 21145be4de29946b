/* apstep_lsdn_1_ss: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_1_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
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
    voltage : 1.08;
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
  cell (apstep_lsdn_1) {
    area : 30.8448;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 211.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 341.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 80.8;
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
      capacitance : 0.00344;
      rise_capacitance : 0.00344;
      fall_capacitance : 0.00344;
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
          "0.1150, 0.1707, 0.4129", \
          "0.1368, 0.1925, 0.4358", \
          "0.1314, 0.1964, 0.4546");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0475, 0.1134, 0.4535", \
          "0.0479, 0.1135, 0.4534", \
          "0.0643, 0.1295, 0.4646");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.8101, 0.9139, 1.1968", \
          "0.7783, 0.8814, 1.1638", \
          "0.9982, 1.1012, 1.3833");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1473, 0.2085, 0.4700", \
          "0.1474, 0.2085, 0.4700", \
          "0.1473, 0.2085, 0.4701");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00056, 0.00078, 0.00081", \
          "0.00044, 0.00063, 0.00076", \
          "0.00025, 0.00038, 0.00058");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01084, 0.01081, 0.01102", \
          "0.01011, 0.01007, 0.01026", \
          "0.00954, 0.00950, 0.00967");
        }
      }
    }
  }
}
