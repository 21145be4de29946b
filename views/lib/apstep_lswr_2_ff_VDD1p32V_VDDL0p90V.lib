/* apstep_lswr_2_ff_VDD1p32V_VDDL0p90V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at corner ff_VDD1p32V_VDDL0p90V
   (-40 C, VDD 1.32 V, VDDL 0.90 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lswr_2_ff_VDD1p32V_VDDL0p90V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (ff_VDD1p32V_VDDL0p90V) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_VDD1p32V_VDDL0p90V;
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
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.40, 1.32);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 746.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1336.4;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 30.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 126.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 0.5;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.00791;
      rise_capacitance : 0.00790;
      fall_capacitance : 0.00791;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.0840, 0.1129, 0.2480", \
          "0.1189, 0.1475, 0.2828", \
          "0.2125, 0.2438, 0.3800");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0423, 0.0795, 0.2687", \
          "0.0425, 0.0796, 0.2687", \
          "0.0620, 0.0913, 0.2717");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3293, 0.3508, 0.4293", \
          "0.3567, 0.3781, 0.4564", \
          "0.5325, 0.5539, 0.6323");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0416, 0.0590, 0.1523", \
          "0.0417, 0.0592, 0.1523", \
          "0.0420, 0.0594, 0.1524");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.01890, 0.01945, 0.02132", \
          "0.01868, 0.01917, 0.02115", \
          "0.01867, 0.01893, 0.02076");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02580, 0.02697, 0.03058", \
          "0.02508, 0.02622, 0.02977", \
          "0.02464, 0.02575, 0.02929");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00049, -0.00049, -0.00049", \
          "-0.00062, -0.00062, -0.00062", \
          "-0.00069, -0.00069, -0.00069");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00359, 0.00359, 0.00359", \
          "0.00342, 0.00342, 0.00342", \
          "0.00342, 0.00342, 0.00342");
        }
      }
    }
  }
}
