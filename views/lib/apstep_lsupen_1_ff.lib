/* apstep_lsupen_1_ff: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsupen_1_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 3.60;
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
    voltage : 3.60;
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
  cell (apstep_lsupen_1) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : -3817.2;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : -3761.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : -11599.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 21.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 21.0;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 0.6;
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
      isolation_cell_data_pin : true;
      capacitance : 0.01000;
      rise_capacitance : 0.01000;
      fall_capacitance : 0.01000;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01117;
      rise_capacitance : 0.01117;
      fall_capacitance : 0.01117;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.2893, 0.3592, 0.7093", \
          "0.3257, 0.3955, 0.7457", \
          "0.5452, 0.6145, 0.9612");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1161, 0.2051, 0.6950", \
          "0.1157, 0.2048, 0.6950", \
          "0.1148, 0.2043, 0.6950");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5097, 0.5538, 0.6965", \
          "0.5322, 0.5761, 0.7188", \
          "0.6227, 0.6666, 0.8090");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1021, 0.1297, 0.2432", \
          "0.1021, 0.1299, 0.2433", \
          "0.1022, 0.1299, 0.2433");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00098, -0.00098, -0.00098", \
          "-0.00114, -0.00114, -0.00114", \
          "0.00046, 0.00046, 0.00047");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01769, 0.01769, 0.01770", \
          "0.01767, 0.01767, 0.01767", \
          "0.01972, 0.01972, 0.01972");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.27688, 0.27294, 0.26964", \
          "0.27531, 0.27142, 0.26819", \
          "0.31135, 0.30731, 0.30154");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.34465, 0.33320, 0.31515", \
          "0.33861, 0.32702, 0.30884", \
          "0.33987, 0.32818, 0.30986");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.1034, 0.1792, 0.5394", \
          "0.1156, 0.1876, 0.5470", \
          "0.2341, 0.3080, 0.6448");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0995, 0.1988, 0.6954", \
          "0.1011, 0.1987, 0.6954", \
          "0.1447, 0.2312, 0.6997");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.0345, 0.0556, 0.1564", \
          "0.0447, 0.0713, 0.1719", \
          "0.0105, 0.0643, 0.2342");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0300, 0.0565, 0.1863", \
          "0.0502, 0.0689, 0.1862", \
          "0.1361, 0.1689, 0.2798");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00027, 0.00027, 0.00027", \
          "0.00024, 0.00023, 0.00022", \
          "0.00025, 0.00024, 0.00020");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.00027, -0.00027, -0.00027", \
          "-0.00024, -0.00023, -0.00022", \
          "-0.00025, -0.00024, -0.00020");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.15052, 0.15380, 0.15773", \
          "0.15247, 0.15335, 0.15702", \
          "0.22113, 0.21373, 0.19664");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.04161, -0.04121, -0.04105", \
          "-0.03871, -0.04074, -0.04321", \
          "0.02780, 0.01633, -0.00925");
        }
      }
    }
  }
}
