/* apstep_lsup_1_ss: NLDM timing and power of the apstep level shifter apstep_lsup_1 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_1_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3.00;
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
    voltage : 3.00;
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
  cell (apstep_lsup_1) {
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 395.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 160.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 421.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 129.6;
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
      capacitance : 0.01300;
      rise_capacitance : 0.01300;
      fall_capacitance : 0.01300;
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
          "0.6734, 0.8409, 1.4504", \
          "0.7160, 0.8834, 1.4929", \
          "0.9515, 1.1185, 1.7277");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.2035, 0.3503, 1.1584", \
          "0.2035, 0.3502, 1.1584", \
          "0.2019, 0.3489, 1.1583");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.0886, 1.1970, 1.5283", \
          "1.1066, 1.2150, 1.5463", \
          "1.2385, 1.3468, 1.6779");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1237, 0.2028, 0.5251", \
          "0.1238, 0.2028, 0.5251", \
          "0.1237, 0.2028, 0.5251");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00094, -0.00094, -0.00094", \
          "-0.00116, -0.00116, -0.00116", \
          "-0.00121, -0.00121, -0.00121");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01613, 0.01612, 0.01613", \
          "0.01592, 0.01592, 0.01592", \
          "0.01597, 0.01597, 0.01597");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.20268, 0.19666, 0.18996", \
          "0.20233, 0.19631, 0.18963", \
          "0.20481, 0.19888, 0.19222");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.19460, 0.19100, 0.18831", \
          "0.19029, 0.18668, 0.18398", \
          "0.18511, 0.18146, 0.17869");
        }
      }
    }
  }
}
