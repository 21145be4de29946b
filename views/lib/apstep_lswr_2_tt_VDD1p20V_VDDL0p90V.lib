/* apstep_lswr_2_tt_VDD1p20V_VDDL0p90V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at corner tt_VDD1p20V_VDDL0p90V
   (27 C, VDD 1.20 V, VDDL 0.90 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_2_tt_VDD1p20V_VDDL0p90V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (tt_VDD1p20V_VDDL0p90V) {
    process : 1;
    temperature : 27;
    voltage : 1.20;
  }
  default_operating_conditions : tt_VDD1p20V_VDDL0p90V;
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
    cell_leakage_power : 800.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1226.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 40.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 331.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 3.1;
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
      capacitance : 0.00746;
      rise_capacitance : 0.00746;
      fall_capacitance : 0.00747;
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
          "0.1179, 0.1631, 0.3760", \
          "0.1532, 0.1983, 0.4118", \
          "0.2661, 0.3123, 0.5263");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0640, 0.1228, 0.4194", \
          "0.0640, 0.1229, 0.4194", \
          "0.0778, 0.1304, 0.4207");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.4656, 0.4978, 0.6156", \
          "0.4884, 0.5204, 0.6380", \
          "0.6743, 0.7063, 0.8239");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0602, 0.0860, 0.2232", \
          "0.0602, 0.0860, 0.2233", \
          "0.0605, 0.0864, 0.2233");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01554, 0.01598, 0.01744", \
          "0.01538, 0.01580, 0.01735", \
          "0.01508, 0.01540, 0.01696");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02102, 0.02197, 0.02472", \
          "0.02039, 0.02130, 0.02401", \
          "0.02002, 0.02091, 0.02359");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00043, -0.00043, -0.00043", \
          "-0.00054, -0.00054, -0.00054", \
          "-0.00065, -0.00065, -0.00065");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00348, 0.00348, 0.00348", \
          "0.00331, 0.00331, 0.00331", \
          "0.00325, 0.00325, 0.00325");
        }
      }
    }
  }
}
