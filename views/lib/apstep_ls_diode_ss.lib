/* apstep_ls_diode_ss: NLDM timing and power of the apstep level shifter apstep_ls_diode at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_diode_ss) {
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
  cell (apstep_ls_diode) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 793.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 312.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 825.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 245.3;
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
      capacitance : 0.02603;
      rise_capacitance : 0.02603;
      fall_capacitance : 0.02603;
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
          "0.3663, 0.4680, 0.9052", \
          "0.4106, 0.5124, 0.9496", \
          "0.6389, 0.7400, 1.1758");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1504, 0.2586, 0.8584", \
          "0.1504, 0.2585, 0.8584", \
          "0.1496, 0.2581, 0.8583");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.2636, 1.3724, 1.7486", \
          "1.2742, 1.3830, 1.7591", \
          "1.3914, 1.5000, 1.8757");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.2083, 0.2924, 0.6455", \
          "0.2084, 0.2924, 0.6455", \
          "0.2084, 0.2924, 0.6456");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00125, -0.00125, -0.00125", \
          "-0.00166, -0.00167, -0.00166", \
          "-0.00164, -0.00164, -0.00164");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02665, 0.02665, 0.02665", \
          "0.02626, 0.02626, 0.02627", \
          "0.02652, 0.02652, 0.02653");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.20188, 0.19979, 0.19854", \
          "0.20188, 0.19978, 0.19856", \
          "0.20379, 0.20161, 0.19990");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.28484, 0.27858, 0.26748", \
          "0.27801, 0.27174, 0.26057", \
          "0.27006, 0.26375, 0.25245");
        }
      }
    }
  }
}
