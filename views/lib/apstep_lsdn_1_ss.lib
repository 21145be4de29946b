/* apstep_lsdn_1_ss: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_1_ss) {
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
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
  cell (apstep_lsdn_1) {
    area : 30.8448;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 201.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 299.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 103.0;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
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
      input_signal_level : IOVDD;
      level_shifter_data_pin : true;
      capacitance : 0.00450;
      rise_capacitance : 0.00450;
      fall_capacitance : 0.00450;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.1292, 0.1923, 0.4690", \
          "0.1517, 0.2140, 0.4919", \
          "0.1542, 0.2265, 0.5208");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0518, 0.1269, 0.5157", \
          "0.0520, 0.1270, 0.5157", \
          "0.0682, 0.1445, 0.5271");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5527, 0.6266, 0.8433", \
          "0.5443, 0.6179, 0.8341", \
          "0.7823, 0.8557, 1.0715");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0945, 0.1412, 0.3617", \
          "0.0945, 0.1411, 0.3618", \
          "0.0945, 0.1411, 0.3619");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00160, -0.00132, -0.00123", \
          "-0.00174, -0.00154, -0.00135", \
          "-0.00209, -0.00195, -0.00173");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01381, 0.01390, 0.01419", \
          "0.01287, 0.01296, 0.01322", \
          "0.01214, 0.01222, 0.01245");
        }
      }
    }
  }
}
