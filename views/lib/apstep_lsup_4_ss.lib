/* apstep_lsup_4_ss: NLDM timing and power of the apstep level shifter apstep_lsup_4 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_4_ss) {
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
  cell (apstep_lsup_4) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 431.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 346.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 249.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 189.6;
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
      capacitance : 0.00913;
      rise_capacitance : 0.00913;
      fall_capacitance : 0.00913;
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
          "2.4468, 2.4888, 2.6488", \
          "2.4771, 2.5191, 2.6791", \
          "2.6539, 2.6959, 2.8559");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.2919, 0.3176, 0.4485", \
          "0.2918, 0.3175, 0.4484", \
          "0.2912, 0.3170, 0.4480");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "2.1145, 2.1519, 2.2901", \
          "2.1416, 2.1790, 2.3174", \
          "2.2870, 2.3243, 2.4624");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.2831, 0.3070, 0.3989", \
          "0.2831, 0.3070, 0.3989", \
          "0.2831, 0.3070, 0.3989");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00081, -0.00081, -0.00081", \
          "-0.00096, -0.00096, -0.00096", \
          "-0.00101, -0.00101, -0.00101");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01156, 0.01156, 0.01156", \
          "0.01137, 0.01137, 0.01137", \
          "0.01140, 0.01140, 0.01140");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.86236, 0.83295, 0.74574", \
          "0.85832, 0.82893, 0.74172", \
          "0.84415, 0.81476, 0.72768");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.74021, 0.71984, 0.64874", \
          "0.73883, 0.71847, 0.64739", \
          "0.73546, 0.71507, 0.64394");
        }
      }
    }
  }
}
