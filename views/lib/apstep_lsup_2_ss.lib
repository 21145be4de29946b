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
    area : 108.864;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 483.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 284.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 421.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 182.5;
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
      capacitance : 0.02182;
      rise_capacitance : 0.02182;
      fall_capacitance : 0.02183;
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
          "0.5837, 0.6721, 0.9912", \
          "0.6259, 0.7143, 1.0333", \
          "0.8591, 0.9474, 1.2663");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1572, 0.2390, 0.6182", \
          "0.1572, 0.2390, 0.6182", \
          "0.1567, 0.2386, 0.6180");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.1376, 1.1965, 1.3754", \
          "1.1529, 1.2117, 1.3907", \
          "1.2825, 1.3410, 1.5196");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1159, 0.1544, 0.2924", \
          "0.1159, 0.1545, 0.2925", \
          "0.1161, 0.1546, 0.2926");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00168, -0.00169, -0.00168", \
          "-0.00192, -0.00192, -0.00192", \
          "-0.00200, -0.00200, -0.00200");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01725, 0.01725, 0.01725", \
          "0.01704, 0.01704, 0.01704", \
          "0.01706, 0.01706, 0.01706");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.31201, 0.30483, 0.29793", \
          "0.31111, 0.30393, 0.29705", \
          "0.31656, 0.30942, 0.30255");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.31662, 0.30933, 0.29869", \
          "0.31071, 0.30337, 0.29263", \
          "0.30348, 0.29603, 0.28506");
        }
      }
    }
  }
}
