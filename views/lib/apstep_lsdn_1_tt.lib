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
    cell_leakage_power : 44.8;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 60.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 29.2;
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
      capacitance : 0.00465;
      rise_capacitance : 0.00465;
      fall_capacitance : 0.00465;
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
          "0.0854, 0.1260, 0.3031", \
          "0.1022, 0.1426, 0.3206", \
          "0.0468, 0.0940, 0.2822");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0328, 0.0816, 0.3329", \
          "0.0349, 0.0821, 0.3329", \
          "0.0474, 0.0943, 0.3464");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3336, 0.3789, 0.5101", \
          "0.3472, 0.3923, 0.5231", \
          "0.6124, 0.6574, 0.7880");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0577, 0.0864, 0.2188", \
          "0.0578, 0.0864, 0.2188", \
          "0.0576, 0.0865, 0.2188");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00227, -0.00191, -0.00174", \
          "-0.00252, -0.00229, -0.00199", \
          "-0.00296, -0.00285, -0.00257");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01709, 0.01718, 0.01753", \
          "0.01584, 0.01592, 0.01622", \
          "0.01512, 0.01519, 0.01546");
        }
      }
    }
  }
}
