/* apstep_lswr_1_ff_VDD1p32V_VDDL0p90V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at corner ff_VDD1p32V_VDDL0p90V
   (-40 C, VDD 1.32 V, VDDL 0.90 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_1_ff_VDD1p32V_VDDL0p90V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (ff_VDD1p32V_VDDL0p90V) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_VDD1p32V_VDDL0p90V;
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
  cell (apstep_lswr_1) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.40, 1.32);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 303.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 473.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 30.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 102.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 0.5;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.00791;
      rise_capacitance : 0.00791;
      fall_capacitance : 0.00792;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.1049, 0.1587, 0.4155", \
          "0.1387, 0.1926, 0.4500", \
          "0.2280, 0.2826, 0.5412");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0660, 0.1377, 0.4966", \
          "0.0660, 0.1377, 0.4965", \
          "0.0787, 0.1439, 0.4977");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3283, 0.3612, 0.5054", \
          "0.3558, 0.3886, 0.5327", \
          "0.5315, 0.5644, 0.7085");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0517, 0.0875, 0.2847", \
          "0.0519, 0.0877, 0.2847", \
          "0.0523, 0.0879, 0.2847");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01906, 0.01990, 0.02355", \
          "0.01884, 0.01971, 0.02348", \
          "0.01866, 0.01942, 0.02324");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02302, 0.02464, 0.03103", \
          "0.02232, 0.02389, 0.03026", \
          "0.02187, 0.02344, 0.02983");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00049, -0.00050, -0.00049", \
          "-0.00062, -0.00062, -0.00062", \
          "-0.00069, -0.00069, -0.00069");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00359, 0.00359, 0.00359", \
          "0.00343, 0.00343, 0.00343", \
          "0.00342, 0.00342, 0.00342");
        }
      }
    }
  }
}
