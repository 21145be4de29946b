/* apstep_lswr_2_ff_VDD1p32V_VDDL0p60V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at corner ff_VDD1p32V_VDDL0p60V
   (-40 C, VDD 1.32 V, VDDL 0.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_2_ff_VDD1p32V_VDDL0p60V) {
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
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (ff_VDD1p32V_VDDL0p60V) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_VDD1p32V_VDDL0p60V;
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
    cell_leakage_power : 734.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1336.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 5.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 126.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 0.3;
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
      capacitance : 0.00751;
      rise_capacitance : 0.00751;
      fall_capacitance : 0.00751;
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
          "0.1849, 0.2253, 0.3705", \
          "0.2275, 0.2679, 0.4130", \
          "0.4413, 0.4819, 0.6261");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0721, 0.1043, 0.2823", \
          "0.0721, 0.1043, 0.2824", \
          "0.0777, 0.1069, 0.2825");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.8494, 0.8837, 0.9850", \
          "0.8701, 0.9044, 1.0056", \
          "1.0801, 1.1144, 1.2157");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0733, 0.0936, 0.1758", \
          "0.0734, 0.0938, 0.1759", \
          "0.0735, 0.0939, 0.1761");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01808, 0.01881, 0.02098", \
          "0.01805, 0.01879, 0.02095", \
          "0.01825, 0.01876, 0.02065");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02253, 0.02313, 0.02514", \
          "0.02223, 0.02282, 0.02481", \
          "0.02195, 0.02254, 0.02451");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00016, -0.00016, -0.00016", \
          "-0.00018, -0.00019, -0.00019", \
          "-0.00024, -0.00024, -0.00024");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00155, 0.00155, 0.00155", \
          "0.00149, 0.00149, 0.00149", \
          "0.00144, 0.00144, 0.00144");
        }
      }
    }
  }
}
