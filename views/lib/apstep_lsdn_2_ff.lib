/* apstep_lsdn_2_ff: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsdn_2_ff) {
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
  cell (apstep_lsdn_2) {
    area : 34.4736;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 148.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 193.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 103.8;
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
          "0.0599, 0.0753, 0.1296", \
          "0.0670, 0.0837, 0.1395", \
          "-0.0160, 0.0042, 0.0663");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0203, 0.0347, 0.1029", \
          "0.0241, 0.0382, 0.1039", \
          "0.0377, 0.0515, 0.1144");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3696, 0.3970, 0.4791", \
          "0.3897, 0.4169, 0.4987", \
          "0.6557, 0.6829, 0.7646");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0797, 0.0943, 0.1516", \
          "0.0797, 0.0943, 0.1516", \
          "0.0794, 0.0943, 0.1516");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00501, 0.00544, 0.00606", \
          "0.00500, 0.00514, 0.00571", \
          "0.00557, 0.00520, 0.00524");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02617, 0.02375, 0.02202", \
          "0.02486, 0.02244, 0.02069", \
          "0.02413, 0.02171, 0.01995");
        }
      }
    }
  }
}
