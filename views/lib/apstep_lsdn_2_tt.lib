/* apstep_lsdn_2_tt: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_2_tt) {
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
  cell (apstep_lsdn_2) {
    area : 34.4736;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 88.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 121.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 55.5;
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
      capacitance : 0.00355;
      rise_capacitance : 0.00355;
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
          "0.0845, 0.1078, 0.1919", \
          "0.1014, 0.1246, 0.2092", \
          "0.0638, 0.0932, 0.1868");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0300, 0.0522, 0.1598", \
          "0.0317, 0.0532, 0.1599", \
          "0.0483, 0.0700, 0.1728");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.6332, 0.6809, 0.8127", \
          "0.6323, 0.6795, 0.8107", \
          "0.8794, 0.9267, 1.0578");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1320, 0.1558, 0.2390", \
          "0.1319, 0.1558, 0.2390", \
          "0.1320, 0.1558, 0.2389");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00412, 0.00457, 0.00503", \
          "0.00402, 0.00430, 0.00482", \
          "0.00398, 0.00404, 0.00438");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01959, 0.01824, 0.01762", \
          "0.01861, 0.01725, 0.01662", \
          "0.01789, 0.01653, 0.01590");
        }
      }
    }
  }
}
