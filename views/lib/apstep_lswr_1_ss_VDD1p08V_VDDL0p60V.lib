/* apstep_lswr_1_ss_VDD1p08V_VDDL0p60V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at corner ss_VDD1p08V_VDDL0p60V
   (125 C, VDD 1.08 V, VDDL 0.60 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_1_ss_VDD1p08V_VDDL0p60V) {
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
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (ss_VDD1p08V_VDDL0p60V) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_VDD1p08V_VDDL0p60V;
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
    cell_leakage_power : 3359.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 3842.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 174.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 2648.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 52.6;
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
      capacitance : 0.00678;
      rise_capacitance : 0.00678;
      fall_capacitance : 0.00678;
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
          "0.4016, 0.5524, 1.2538", \
          "0.4409, 0.5917, 1.2932", \
          "0.6388, 0.7887, 1.4913");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1890, 0.3703, 1.2938", \
          "0.1890, 0.3703, 1.2938", \
          "0.1893, 0.3704, 1.2937");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.5599, 1.6646, 2.0525", \
          "1.5727, 1.6774, 2.0652", \
          "1.7481, 1.8526, 2.2401");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1712, 0.2523, 0.7242", \
          "0.1713, 0.2526, 0.7243", \
          "0.1716, 0.2529, 0.7243");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01226, 0.01288, 0.01532", \
          "0.01224, 0.01286, 0.01530", \
          "0.01210, 0.01270, 0.01518");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01311, 0.01385, 0.01624", \
          "0.01292, 0.01365, 0.01603", \
          "0.01269, 0.01341, 0.01577");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00013, -0.00013, -0.00013", \
          "-0.00014, -0.00014, -0.00014", \
          "-0.00019, -0.00019, -0.00019");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00146, 0.00146, 0.00146", \
          "0.00142, 0.00142, 0.00142", \
          "0.00136, 0.00136, 0.00136");
        }
      }
    }
  }
}
