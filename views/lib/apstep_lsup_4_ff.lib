/* apstep_lsup_4_ff: NLDM timing and power of the apstep level shifter apstep_lsup_4 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_4_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 3.60;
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
    voltage : 3.60;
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
  cell (apstep_lsup_4) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 44.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 27.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 21.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.1;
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
      capacitance : 0.00999;
      rise_capacitance : 0.00999;
      fall_capacitance : 0.00999;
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
          "0.4644, 0.4806, 0.5391", \
          "0.4974, 0.5136, 0.5720", \
          "0.7040, 0.7201, 0.7784");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0911, 0.1006, 0.1498", \
          "0.0904, 0.1000, 0.1492", \
          "0.0892, 0.0988, 0.1487");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.6069, 0.6240, 0.6881", \
          "0.6337, 0.6507, 0.7146", \
          "0.7262, 0.7432, 0.8071");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1387, 0.1503, 0.1949", \
          "0.1386, 0.1504, 0.1949", \
          "0.1387, 0.1505, 0.1949");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00156, -0.00156, -0.00156", \
          "-0.00172, -0.00172, -0.00172", \
          "-0.00011, -0.00011, -0.00011");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01828, 0.01827, 0.01827", \
          "0.01826, 0.01826, 0.01826", \
          "0.02031, 0.02031, 0.02031");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.84162, 0.80417, 0.71217", \
          "0.83374, 0.79643, 0.70499", \
          "0.85261, 0.81546, 0.72514");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "1.18553, 1.15158, 1.02613", \
          "1.18129, 1.14729, 1.02178", \
          "1.18407, 1.15006, 1.02449");
        }
      }
    }
  }
}
