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
    area : 34.4736;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 420.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 681.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 159.0;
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
          "0.1276, 0.1636, 0.2946", \
          "0.1498, 0.1854, 0.3168", \
          "0.1672, 0.2104, 0.3544");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0469, 0.0811, 0.2479", \
          "0.0470, 0.0815, 0.2480", \
          "0.0664, 0.1003, 0.2638");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.0475, 1.1299, 1.3474", \
          "1.0255, 1.1070, 1.3240", \
          "1.2308, 1.3123, 1.5290");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.2178, 0.2581, 0.3934", \
          "0.2178, 0.2581, 0.3934", \
          "0.2178, 0.2581, 0.3934");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00340, 0.00374, 0.00408", \
          "0.00331, 0.00358, 0.00398", \
          "0.00317, 0.00330, 0.00366");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01506, 0.01435, 0.01409", \
          "0.01441, 0.01369, 0.01342", \
          "0.01372, 0.01301, 0.01274");
        }
      }
    }
  }
}
