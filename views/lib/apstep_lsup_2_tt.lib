/* apstep_lsup_2_tt: NLDM timing and power of the apstep level shifter apstep_lsup_2 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_2_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.30;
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
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (tt) {
    process : 1;
    temperature : 27;
    voltage : 3.30;
  }
  default_operating_conditions : tt;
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
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 32.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 23.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 3.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 36.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.4;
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
      capacitance : 0.00955;
      rise_capacitance : 0.00955;
      fall_capacitance : 0.00955;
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
          "0.6574, 0.7000, 0.8488", \
          "0.6929, 0.7354, 0.8841", \
          "0.9156, 0.9580, 1.1066");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1274, 0.1589, 0.3153", \
          "0.1268, 0.1584, 0.3149", \
          "0.1255, 0.1574, 0.3143");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.7664, 0.8032, 0.9253", \
          "0.7924, 0.8292, 0.9512", \
          "0.9195, 0.9562, 1.0781");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1116, 0.1369, 0.2247", \
          "0.1118, 0.1369, 0.2247", \
          "0.1118, 0.1370, 0.2247");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00112, -0.00112, -0.00112", \
          "-0.00133, -0.00133, -0.00133", \
          "-0.00108, -0.00108, -0.00108");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01445, 0.01445, 0.01445", \
          "0.01425, 0.01425, 0.01425", \
          "0.01469, 0.01469, 0.01469");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.42132, 0.40291, 0.37078", \
          "0.41693, 0.39859, 0.36675", \
          "0.41970, 0.40160, 0.37027");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.40834, 0.39191, 0.35524", \
          "0.40449, 0.38804, 0.35132", \
          "0.40306, 0.38658, 0.34978");
        }
      }
    }
  }
}
