/* apstep_ls_bodybias_ss: NLDM timing and power of the apstep level shifter apstep_ls_bodybias at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_bodybias_ss) {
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
  cell (apstep_ls_bodybias) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 29665.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 28228.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 392.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 29586.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 1124.7;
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
      capacitance : 0.02755;
      rise_capacitance : 0.02755;
      fall_capacitance : 0.02756;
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
          "0.6066, 0.6842, 0.9731", \
          "0.6490, 0.7264, 1.0146", \
          "0.8771, 0.9540, 1.2403");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.2230, 0.2824, 0.5596", \
          "0.2230, 0.2821, 0.5588", \
          "0.2234, 0.2820, 0.5573");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.8623, 2.0126, 2.5770", \
          "1.8859, 2.0361, 2.6008", \
          "2.0084, 2.1584, 2.7230");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.5997, 0.7197, 1.2170", \
          "0.6001, 0.7202, 1.2174", \
          "0.6010, 0.7211, 1.2183");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00111, -0.00111, -0.00111", \
          "-0.00141, -0.00140, -0.00140", \
          "-0.00114, -0.00114, -0.00114");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02167, 0.02167, 0.02167", \
          "0.02136, 0.02136, 0.02136", \
          "0.02187, 0.02187, 0.02186");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.47197, 0.48104, 0.51481", \
          "0.46871, 0.47770, 0.51138", \
          "0.46277, 0.47147, 0.50412");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.63352, 0.67738, 0.84095", \
          "0.62921, 0.67303, 0.83662", \
          "0.62147, 0.66516, 0.82856");
        }
      }
    }
  }
}
