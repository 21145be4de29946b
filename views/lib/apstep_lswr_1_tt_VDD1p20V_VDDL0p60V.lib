/* apstep_lswr_1_tt_VDD1p20V_VDDL0p60V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at corner tt_VDD1p20V_VDDL0p60V
   (27 C, VDD 1.20 V, VDDL 0.60 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_1_tt_VDD1p20V_VDDL0p60V) {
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
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (tt_VDD1p20V_VDDL0p60V) {
    process : 1;
    temperature : 27;
    voltage : 1.20;
  }
  default_operating_conditions : tt_VDD1p20V_VDDL0p60V;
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
    cell_leakage_power : 489.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 645.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 16.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 315.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 2.0;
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
      capacitance : 0.00704;
      rise_capacitance : 0.00704;
      fall_capacitance : 0.00704;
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
          "0.2899, 0.3846, 0.8188", \
          "0.3321, 0.4267, 0.8611", \
          "0.5446, 0.6385, 1.0730");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1271, 0.2363, 0.8115", \
          "0.1272, 0.2363, 0.8115", \
          "0.1279, 0.2365, 0.8114");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.2125, 1.2816, 1.5159", \
          "1.2288, 1.2980, 1.5322", \
          "1.4274, 1.4965, 1.7306");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1184, 0.1660, 0.4332", \
          "0.1183, 0.1662, 0.4332", \
          "0.1187, 0.1665, 0.4333");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01522, 0.01604, 0.01917", \
          "0.01521, 0.01602, 0.01916", \
          "0.01505, 0.01580, 0.01896");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01584, 0.01669, 0.01935", \
          "0.01560, 0.01644, 0.01908", \
          "0.01536, 0.01619, 0.01881");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00014, -0.00014, -0.00014", \
          "-0.00016, -0.00016, -0.00016", \
          "-0.00020, -0.00020, -0.00020");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00149, 0.00149, 0.00149", \
          "0.00144, 0.00144, 0.00144", \
          "0.00138, 0.00138, 0.00138");
        }
      }
    }
  }
}
