/* apstep_lsup_4_tt: NLDM timing and power of the apstep level shifter apstep_lsup_4 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsup_4_tt) {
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
  cell (apstep_lsup_4) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 34.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 23.6;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 5.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 36.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.3;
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
      capacitance : 0.00951;
      rise_capacitance : 0.00951;
      fall_capacitance : 0.00951;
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
          "0.9512, 0.9759, 1.0676", \
          "0.9837, 1.0084, 1.1000", \
          "1.1915, 1.2162, 1.3077");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1544, 0.1689, 0.2459", \
          "0.1540, 0.1684, 0.2455", \
          "0.1528, 0.1676, 0.2448");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.9694, 0.9932, 1.0822", \
          "0.9985, 1.0224, 1.1114", \
          "1.1274, 1.1511, 1.2401");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1843, 0.2000, 0.2597", \
          "0.1843, 0.2001, 0.2598", \
          "0.1843, 0.2000, 0.2597");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00114, -0.00114, -0.00114", \
          "-0.00135, -0.00135, -0.00135", \
          "-0.00110, -0.00110, -0.00110");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01460, 0.01460, 0.01460", \
          "0.01440, 0.01441, 0.01441", \
          "0.01484, 0.01484, 0.01484");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.82076, 0.78723, 0.69977", \
          "0.81285, 0.77934, 0.69217", \
          "0.80603, 0.77264, 0.68595");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.88964, 0.86357, 0.77056", \
          "0.88724, 0.86114, 0.76813", \
          "0.88655, 0.86045, 0.76738");
        }
      }
    }
  }
}
