/* apstep_ls_iso_tt: NLDM timing and power of the apstep level shifter apstep_ls_iso at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_iso_tt) {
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
  cell (apstep_ls_iso) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 86.1;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 71.4;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 3.3;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 71.4;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 1.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 96.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 3.6;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 96.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 1.4;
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
      isolation_cell_data_pin : true;
      capacitance : 0.02776;
      rise_capacitance : 0.02775;
      fall_capacitance : 0.02776;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01352;
      rise_capacitance : 0.01352;
      fall_capacitance : 0.01352;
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
          "0.3303, 0.4675, 1.1219", \
          "0.3703, 0.5055, 1.1608", \
          "0.5924, 0.7238, 1.3763");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.2465, 0.4197, 1.2869", \
          "0.2465, 0.4197, 1.2869", \
          "0.2465, 0.4197, 1.2869");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.1543, 0.2013, 0.4312", \
          "0.1870, 0.2339, 0.4632", \
          "0.2983, 0.3442, 0.5699");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1279, 0.1931, 0.5011", \
          "0.1265, 0.1911, 0.4975", \
          "0.1389, 0.1979, 0.4937");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00186, -0.00184, -0.00182", \
          "-0.00249, -0.00248, -0.00249", \
          "-0.00167, -0.00167, -0.00168");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03851, 0.03853, 0.03855", \
          "0.03807, 0.03806, 0.03807", \
          "0.03945, 0.03945, 0.03944");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.18950, 0.22151, 0.36262", \
          "0.18915, 0.21972, 0.36165", \
          "0.22281, 0.25084, 0.39117");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.19421, 0.21248, 0.28685", \
          "0.18872, 0.20699, 0.28088", \
          "0.18579, 0.20261, 0.27271");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.2162, 0.3473, 0.9943", \
          "0.2241, 0.3554, 1.0043", \
          "0.2484, 0.3746, 1.0041");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.2465, 0.4197, 1.2869", \
          "0.2464, 0.4197, 1.2869", \
          "0.2787, 0.4362, 1.2869");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.1156, 0.1734, 0.4386", \
          "0.1293, 0.1856, 0.4497", \
          "0.2246, 0.2946, 0.5586");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1205, 0.1900, 0.5284", \
          "0.1196, 0.1886, 0.5282", \
          "0.2318, 0.2762, 0.5442");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00009, 0.00009, 0.00009", \
          "0.00009, 0.00009, 0.00009", \
          "0.00009, 0.00009, 0.00009");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.00009, -0.00009, -0.00009", \
          "-0.00009, -0.00009, -0.00009", \
          "-0.00009, -0.00009, -0.00009");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.23968, 0.26822, 0.40581", \
          "0.23659, 0.26533, 0.40429", \
          "0.26987, 0.29211, 0.41826");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.04099, -0.04076, -0.04053", \
          "-0.04761, -0.04785, -0.04806", \
          "-0.01729, -0.02467, -0.03776");
        }
      }
    }
  }
}
