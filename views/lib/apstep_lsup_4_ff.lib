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
    area : 130.637;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 59.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 20.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 27.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 6.6;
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
      capacitance : 0.03621;
      rise_capacitance : 0.03620;
      fall_capacitance : 0.03622;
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
          "0.1362, 0.1532, 0.2237", \
          "0.1745, 0.1914, 0.2619", \
          "0.3894, 0.4066, 0.4749");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0344, 0.0519, 0.1410", \
          "0.0345, 0.0517, 0.1410", \
          "0.0391, 0.0553, 0.1416");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3243, 0.3409, 0.3957", \
          "0.3472, 0.3636, 0.4182", \
          "0.4267, 0.4433, 0.4977");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0471, 0.0584, 0.0968", \
          "0.0469, 0.0583, 0.0970", \
          "0.0475, 0.0589, 0.0971");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00189, -0.00189, -0.00189", \
          "-0.00253, -0.00253, -0.00253", \
          "-0.00075, -0.00075, -0.00075");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02802, 0.02802, 0.02802", \
          "0.02766, 0.02766, 0.02767", \
          "0.03013, 0.03014, 0.03014");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.53838, 0.53306, 0.53343", \
          "0.54644, 0.54118, 0.54126", \
          "0.73054, 0.72173, 0.70998");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.64678, 0.62991, 0.59090", \
          "0.63231, 0.61529, 0.57576", \
          "0.63205, 0.61488, 0.57453");
        }
      }
    }
  }
}
