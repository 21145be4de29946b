/* apstep_ls_wilson_ss: NLDM timing and power of the apstep level shifter apstep_ls_wilson at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_wilson_ss) {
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
  cell (apstep_ls_wilson) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 1032.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 749.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 825.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 287.6;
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
      capacitance : 0.01933;
      rise_capacitance : 0.01933;
      fall_capacitance : 0.01933;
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
          "0.8717, 1.0196, 1.7368", \
          "0.9164, 1.0646, 1.7823", \
          "1.1338, 1.2826, 2.0021");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.9047, 1.0635, 1.8629", \
          "0.9048, 1.0634, 1.8629", \
          "0.9055, 1.0635, 1.8629");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3504, 0.4520, 0.9529", \
          "0.3853, 0.4870, 0.9879", \
          "0.5339, 0.6349, 1.1350");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.3433, 0.4858, 1.1716", \
          "0.3434, 0.4859, 1.1718", \
          "0.3462, 0.4870, 1.1719");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00152, 0.00153, 0.00154", \
          "0.00108, 0.00109, 0.00109", \
          "0.00106, 0.00106, 0.00106");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02611, 0.02610, 0.02609", \
          "0.02570, 0.02570, 0.02568", \
          "0.02588, 0.02587, 0.02586");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.35024, 0.36312, 0.40937", \
          "0.35013, 0.36308, 0.40945", \
          "0.34807, 0.36113, 0.40793");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.23876, 0.24994, 0.32198", \
          "0.23706, 0.24844, 0.32077", \
          "0.23534, 0.24690, 0.31964");
        }
      }
    }
  }
}
