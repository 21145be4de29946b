/* apstep_lsupen_1_ss: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsupen_1_ss) {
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
  cell (apstep_lsupen_1) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 294.1;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 150.0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 103.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 249.4;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 137.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 249.4;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 133.3;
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
      capacitance : 0.00914;
      rise_capacitance : 0.00914;
      fall_capacitance : 0.00914;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01050;
      rise_capacitance : 0.01050;
      fall_capacitance : 0.01050;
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
          "1.5581, 1.7411, 2.5218", \
          "1.5937, 1.7766, 2.5576", \
          "1.7916, 1.9742, 2.7570");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.4085, 0.5951, 1.6832", \
          "0.4075, 0.5943, 1.6831", \
          "0.4028, 0.5903, 1.6827");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.7556, 1.8506, 2.1482", \
          "1.7739, 1.8691, 2.1669", \
          "1.9081, 2.0028, 2.3003");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.2183, 0.2776, 0.5132", \
          "0.2182, 0.2777, 0.5133", \
          "0.2183, 0.2776, 0.5133");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00041, -0.00041, -0.00041", \
          "-0.00056, -0.00056, -0.00056", \
          "-0.00061, -0.00061, -0.00061");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01116, 0.01116, 0.01116", \
          "0.01097, 0.01097, 0.01097", \
          "0.01100, 0.01100, 0.01100");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.29769, 0.28920, 0.27379", \
          "0.29579, 0.28734, 0.27204", \
          "0.28956, 0.28135, 0.26653");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.26344, 0.25811, 0.25059", \
          "0.26084, 0.25555, 0.24805", \
          "0.25609, 0.25070, 0.24314");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.2435, 0.4215, 1.2748", \
          "0.2465, 0.4260, 1.2871", \
          "0.3233, 0.4953, 1.3369");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.2452, 0.4848, 1.6795", \
          "0.2447, 0.4848, 1.6795", \
          "0.2777, 0.4988, 1.6795");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.0606, 0.0992, 0.2833", \
          "0.0837, 0.1217, 0.3059", \
          "0.1191, 0.1951, 0.4268");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0571, 0.1066, 0.3533", \
          "0.0647, 0.1082, 0.3534", \
          "0.1580, 0.2052, 0.3911");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00019, 0.00019, 0.00019", \
          "0.00017, 0.00017, 0.00017", \
          "0.00016, 0.00015, 0.00013");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.00019, -0.00019, -0.00019", \
          "-0.00017, -0.00017, -0.00017", \
          "-0.00016, -0.00015, -0.00013");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.10196, 0.10341, 0.10464", \
          "0.09985, 0.10165, 0.10452", \
          "0.10837, 0.10737, 0.10649");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.02404, -0.02388, -0.02389", \
          "-0.02648, -0.02634, -0.02620", \
          "-0.01752, -0.02042, -0.02466");
        }
      }
    }
  }
}
