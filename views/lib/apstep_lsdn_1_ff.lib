/* apstep_lsdn_1_ff: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_1_ff) {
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
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff;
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
    cell_leakage_power : 81.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 116.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.0;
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
      capacitance : 0.00484;
      rise_capacitance : 0.00483;
      fall_capacitance : 0.00484;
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
          "0.0602, 0.0864, 0.1989", \
          "0.0648, 0.0939, 0.2074", \
          "-0.0358, -0.0040, 0.1146");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0215, 0.0526, 0.2126", \
          "0.0258, 0.0563, 0.2127", \
          "0.0348, 0.0639, 0.2208");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.1960, 0.2248, 0.3108", \
          "0.2275, 0.2561, 0.3419", \
          "0.5025, 0.5311, 0.6168");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0359, 0.0557, 0.1468", \
          "0.0356, 0.0557, 0.1469", \
          "0.0357, 0.0559, 0.1468");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00316, -0.00273, -0.00248", \
          "-0.00357, -0.00334, -0.00295", \
          "-0.00403, -0.00400, -0.00375");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02103, 0.02104, 0.02142", \
          "0.01951, 0.01952, 0.01983", \
          "0.01881, 0.01879, 0.01904");
        }
      }
    }
  }
}
