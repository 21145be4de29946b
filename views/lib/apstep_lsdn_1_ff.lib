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
    cell_leakage_power : 74.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 96.7;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 52.2;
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
      capacitance : 0.00368;
      rise_capacitance : 0.00368;
      fall_capacitance : 0.00368;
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
          "0.0533, 0.0766, 0.1754", \
          "0.0555, 0.0815, 0.1820", \
          "-0.0468, -0.0171, 0.0874");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0199, 0.0473, 0.1874", \
          "0.0239, 0.0512, 0.1877", \
          "0.0344, 0.0594, 0.1943");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.2761, 0.3145, 0.4248", \
          "0.2993, 0.3375, 0.4474", \
          "0.5702, 0.6084, 0.7183");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0533, 0.0789, 0.1868", \
          "0.0533, 0.0789, 0.1868", \
          "0.0532, 0.0789, 0.1868");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00045, 0.00081, 0.00096", \
          "0.00022, 0.00045, 0.00074", \
          "0.00004, 0.00006, 0.00029");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01674, 0.01637, 0.01657", \
          "0.01553, 0.01515, 0.01531", \
          "0.01497, 0.01460, 0.01472");
        }
      }
    }
  }
}
