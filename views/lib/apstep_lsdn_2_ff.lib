/* apstep_lsdn_2_ff: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_2_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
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
  voltage_map (VDD, 1.32);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff;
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
    cell_leakage_power : 172.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 236.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 107.4;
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
      capacitance : 0.00748;
      rise_capacitance : 0.00748;
      fall_capacitance : 0.00749;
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
          "0.0743, 0.0904, 0.1463", \
          "0.0857, 0.1023, 0.1583", \
          "0.0095, 0.0305, 0.0946");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0207, 0.0354, 0.1032", \
          "0.0238, 0.0373, 0.1036", \
          "0.0365, 0.0513, 0.1156");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.1668, 0.1843, 0.2351", \
          "0.2064, 0.2239, 0.2745", \
          "0.4830, 0.5004, 0.5509");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0303, 0.0417, 0.0865", \
          "0.0302, 0.0417, 0.0866", \
          "0.0301, 0.0416, 0.0866");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00699, -0.00666, -0.00574", \
          "-0.00740, -0.00731, -0.00669", \
          "-0.00747, -0.00791, -0.00798");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03857, 0.03827, 0.03884", \
          "0.03650, 0.03619, 0.03669", \
          "0.03527, 0.03494, 0.03529");
        }
      }
    }
  }
}
