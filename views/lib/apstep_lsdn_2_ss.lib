/* apstep_lsdn_2_ss: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_2_ss) {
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
  cell (apstep_lsdn_2) {
    area : 38.1024;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 444.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 682.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 206.8;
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
      capacitance : 0.00692;
      rise_capacitance : 0.00692;
      fall_capacitance : 0.00692;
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
          "0.1543, 0.1921, 0.3266", \
          "0.1765, 0.2141, 0.3484", \
          "0.2109, 0.2562, 0.4059");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0480, 0.0826, 0.2480", \
          "0.0478, 0.0828, 0.2480", \
          "0.0657, 0.1015, 0.2654");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.4427, 0.4881, 0.6153", \
          "0.4657, 0.5109, 0.6378", \
          "0.7160, 0.7612, 0.8878");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0799, 0.1058, 0.2135", \
          "0.0800, 0.1058, 0.2135", \
          "0.0799, 0.1057, 0.2136");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00403, -0.00372, -0.00318", \
          "-0.00417, -0.00392, -0.00340", \
          "-0.00466, -0.00455, -0.00419");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02443, 0.02448, 0.02494", \
          "0.02344, 0.02348, 0.02392", \
          "0.02232, 0.02236, 0.02276");
        }
      }
    }
  }
}
