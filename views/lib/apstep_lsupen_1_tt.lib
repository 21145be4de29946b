/* apstep_lsupen_1_tt: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at corner tt
   (27 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_lsupen_1_tt) {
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
  cell (apstep_lsupen_1) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 45.8;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 31.9;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.9;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 31.9;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 2.2;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 54.5;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.8;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 54.5;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 2.3;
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
      capacitance : 0.01463;
      rise_capacitance : 0.01463;
      fall_capacitance : 0.01463;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00634;
      rise_capacitance : 0.00634;
      fall_capacitance : 0.00634;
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
          "0.4525, 0.5526, 0.9446", \
          "0.4915, 0.5917, 0.9836", \
          "0.7178, 0.8180, 1.2095");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1329, 0.2292, 0.7427", \
          "0.1328, 0.2291, 0.7427", \
          "0.1327, 0.2289, 0.7427");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.7034, 0.7792, 1.0177", \
          "0.7252, 0.8010, 1.0394", \
          "0.8329, 0.9085, 1.1468");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1044, 0.1582, 0.3777", \
          "0.1043, 0.1582, 0.3778", \
          "0.1043, 0.1582, 0.3778");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00150, -0.00150, -0.00150", \
          "-0.00179, -0.00180, -0.00180", \
          "-0.00147, -0.00147, -0.00147");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02084, 0.02084, 0.02084", \
          "0.02062, 0.02061, 0.02062", \
          "0.02119, 0.02119, 0.02119");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.28196, 0.27435, 0.26671", \
          "0.28173, 0.27413, 0.26649", \
          "0.29433, 0.28674, 0.27890");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.28767, 0.28116, 0.27485", \
          "0.28055, 0.27399, 0.26762", \
          "0.27634, 0.26974, 0.26325");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.7370, 0.8373, 1.2254", \
          "0.7563, 0.8565, 1.2446", \
          "0.8925, 0.9928, 1.3807");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1377, 0.2327, 0.7430", \
          "0.1377, 0.2327, 0.7430", \
          "0.1378, 0.2330, 0.7431");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.7378, 0.8148, 1.0548", \
          "0.7604, 0.8374, 1.0774", \
          "0.9046, 0.9816, 1.2217");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1117, 0.1654, 0.3837", \
          "0.1118, 0.1654, 0.3837", \
          "0.1118, 0.1654, 0.3836");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00205, -0.00205, -0.00205", \
          "-0.00205, -0.00205, -0.00205", \
          "-0.00205, -0.00205, -0.00205");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00205, 0.00205, 0.00205", \
          "0.00205, 0.00205, 0.00205", \
          "0.00205, 0.00205, 0.00205");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.44197, 0.43343, 0.42313", \
          "0.44078, 0.43222, 0.42192", \
          "0.44920, 0.44061, 0.43021");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.32928, 0.32118, 0.31183", \
          "0.33111, 0.32301, 0.31369", \
          "0.37051, 0.36242, 0.35330");
        }
      }
    }
  }
}
