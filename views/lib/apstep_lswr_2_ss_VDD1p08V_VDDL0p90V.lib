/* apstep_lswr_2_ss_VDD1p08V_VDDL0p90V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at corner ss_VDD1p08V_VDDL0p90V
   (125 C, VDD 1.08 V, VDDL 0.90 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_2_ss_VDD1p08V_VDDL0p90V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (ss_VDD1p08V_VDDL0p90V) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_VDD1p08V_VDDL0p90V;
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
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.40, 1.32);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 4704.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 6291.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 320.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 2707.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 89.6;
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
      capacitance : 0.00716;
      rise_capacitance : 0.00716;
      fall_capacitance : 0.00716;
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
          "0.1726, 0.2433, 0.5773", \
          "0.2065, 0.2771, 0.6118", \
          "0.3263, 0.3982, 0.7333");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0987, 0.1902, 0.6505", \
          "0.0987, 0.1903, 0.6505", \
          "0.1097, 0.1960, 0.6503");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.6848, 0.7379, 0.9344", \
          "0.6998, 0.7526, 0.9486", \
          "0.8765, 0.9292, 1.1249");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0970, 0.1397, 0.3694", \
          "0.0973, 0.1401, 0.3695", \
          "0.0975, 0.1402, 0.3696");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01248, 0.01283, 0.01398", \
          "0.01237, 0.01272, 0.01394", \
          "0.01211, 0.01239, 0.01367");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01689, 0.01763, 0.01978", \
          "0.01636, 0.01708, 0.01918", \
          "0.01599, 0.01668, 0.01875");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00039, -0.00039, -0.00039", \
          "-0.00048, -0.00048, -0.00049", \
          "-0.00059, -0.00059, -0.00059");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00343, 0.00343, 0.00343", \
          "0.00327, 0.00327, 0.00327", \
          "0.00320, 0.00320, 0.00320");
        }
      }
    }
  }
}
