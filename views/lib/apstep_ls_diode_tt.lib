/* apstep_ls_diode_tt: NLDM timing and power of the apstep level shifter apstep_ls_diode at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_diode_tt) {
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
  cell (apstep_ls_diode) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 88.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 71.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 5.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 96.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 4.3;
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
      capacitance : 0.02711;
      rise_capacitance : 0.02711;
      fall_capacitance : 0.02711;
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
          "0.1800, 0.2387, 0.5192", \
          "0.2220, 0.2806, 0.5611", \
          "0.4408, 0.4976, 0.7728");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0789, 0.1504, 0.5412", \
          "0.0789, 0.1504, 0.5412", \
          "0.0837, 0.1525, 0.5413");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.7323, 0.8025, 1.0470", \
          "0.7468, 0.8169, 1.0612", \
          "0.8414, 0.9114, 1.1557");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1360, 0.1896, 0.4169", \
          "0.1360, 0.1896, 0.4170", \
          "0.1359, 0.1896, 0.4170");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00201, -0.00201, -0.00201", \
          "-0.00255, -0.00255, -0.00255", \
          "-0.00164, -0.00165, -0.00164");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03406, 0.03406, 0.03406", \
          "0.03371, 0.03371, 0.03371", \
          "0.03521, 0.03521, 0.03521");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.22253, 0.22198, 0.22302", \
          "0.22291, 0.22229, 0.22331", \
          "0.24660, 0.24395, 0.24078");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.34384, 0.33528, 0.31991", \
          "0.33329, 0.32468, 0.30914", \
          "0.32670, 0.31807, 0.30242");
        }
      }
    }
  }
}
