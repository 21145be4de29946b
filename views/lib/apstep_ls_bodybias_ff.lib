/* apstep_ls_bodybias_ff: NLDM timing and power of the apstep level shifter apstep_ls_bodybias at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_bodybias_ff) {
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
  cell (apstep_ls_bodybias) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 274015.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 273690.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 13.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 274302.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 24.3;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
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
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.03014;
      rise_capacitance : 0.03014;
      fall_capacitance : 0.03015;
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
          "0.1627, 0.1845, 0.2861", \
          "0.1999, 0.2216, 0.3230", \
          "0.3874, 0.4119, 0.5133");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0641, 0.0871, 0.2183", \
          "0.0642, 0.0871, 0.2181", \
          "0.0775, 0.0973, 0.2192");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5584, 0.6037, 0.7845", \
          "0.5784, 0.6237, 0.8046", \
          "0.6406, 0.6861, 0.8679");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1994, 0.2371, 0.4045", \
          "0.2002, 0.2379, 0.4050", \
          "0.2020, 0.2395, 0.4058");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00226, -0.00226, -0.00225", \
          "-0.00226, -0.00226, -0.00226", \
          "0.00404, 0.00404, 0.00404");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03455, 0.03455, 0.03457", \
          "0.03502, 0.03502, 0.03503", \
          "0.04182, 0.04182, 0.04183");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.64694, 0.65650, 0.69785", \
          "0.64126, 0.65025, 0.69052", \
          "0.67411, 0.68229, 0.71835");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.99289, 1.05695, 1.31493", \
          "0.97559, 1.03934, 1.29711", \
          "0.96015, 1.02391, 1.28296");
        }
      }
    }
  }
}
