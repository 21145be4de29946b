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
    cell_leakage_power : 49.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 28.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 21.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 11.4;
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
      capacitance : 0.02035;
      rise_capacitance : 0.02035;
      fall_capacitance : 0.02035;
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
          "0.4004, 0.4133, 0.4653", \
          "0.4393, 0.4523, 0.5042", \
          "0.6309, 0.6438, 0.6958");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0364, 0.0486, 0.1095", \
          "0.0368, 0.0484, 0.1095", \
          "0.0369, 0.0489, 0.1094");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3140, 0.3253, 0.3646", \
          "0.3456, 0.3568, 0.3961", \
          "0.4682, 0.4794, 0.5187");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0355, 0.0433, 0.0739", \
          "0.0357, 0.0434, 0.0738", \
          "0.0354, 0.0435, 0.0738");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00238, -0.00237, -0.00237", \
          "-0.00253, -0.00254, -0.00254", \
          "-0.00134, -0.00134, -0.00135");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03301, 0.03301, 0.03301", \
          "0.03291, 0.03291, 0.03291", \
          "0.03470, 0.03470, 0.03470");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.55396, 0.53796, 0.51652", \
          "0.56089, 0.54482, 0.52338", \
          "0.62752, 0.61150, 0.59009");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.63126, 0.61483, 0.58113", \
          "0.62741, 0.61102, 0.57732", \
          "0.63235, 0.61592, 0.58213");
        }
      }
    }
  }
}
