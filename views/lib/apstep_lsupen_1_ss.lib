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
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 409.6;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 173.8;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 139.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 421.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 170.3;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 421.0;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 154.3;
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
      capacitance : 0.01409;
      rise_capacitance : 0.01409;
      fall_capacitance : 0.01409;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00625;
      rise_capacitance : 0.00625;
      fall_capacitance : 0.00625;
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
          "1.1472, 1.3390, 1.9616", \
          "1.1870, 1.3787, 2.0014", \
          "1.4107, 1.6024, 2.2251");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.3123, 0.4627, 1.1994", \
          "0.3123, 0.4627, 1.1994", \
          "0.3124, 0.4626, 1.1994");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.3918, 1.5087, 1.8683", \
          "1.4119, 1.5287, 1.8884", \
          "1.5373, 1.6540, 2.0134");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1621, 0.2452, 0.5722", \
          "0.1621, 0.2452, 0.5722", \
          "0.1621, 0.2453, 0.5723");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00103, -0.00103, -0.00103", \
          "-0.00125, -0.00125, -0.00125", \
          "-0.00131, -0.00131, -0.00131");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01641, 0.01642, 0.01641", \
          "0.01622, 0.01621, 0.01621", \
          "0.01626, 0.01626, 0.01626");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.30321, 0.29118, 0.27651", \
          "0.30283, 0.29082, 0.27614", \
          "0.30473, 0.29271, 0.27803");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.25726, 0.25246, 0.24794", \
          "0.25345, 0.24865, 0.24413", \
          "0.24676, 0.24191, 0.23731");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "1.6670, 1.8584, 2.4774", \
          "1.6851, 1.8765, 2.4955", \
          "1.8186, 2.0101, 2.6290");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.3163, 0.4658, 1.2009", \
          "0.3163, 0.4658, 1.2009", \
          "0.3162, 0.4658, 1.2009");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "1.1321, 1.2512, 1.6137", \
          "1.1559, 1.2750, 1.6374", \
          "1.3058, 1.4249, 1.7872");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1710, 0.2541, 0.5811", \
          "0.1708, 0.2541, 0.5812", \
          "0.1710, 0.2540, 0.5810");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00168, -0.00168, -0.00168", \
          "-0.00168, -0.00168, -0.00168", \
          "-0.00168, -0.00168, -0.00168");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00168, 0.00168, 0.00168", \
          "0.00168, 0.00168, 0.00168", \
          "0.00168, 0.00168, 0.00168");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.43537, 0.42307, 0.40706", \
          "0.43440, 0.42210, 0.40609", \
          "0.43587, 0.42356, 0.40755");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.26044, 0.25486, 0.24828", \
          "0.26056, 0.25496, 0.24839", \
          "0.27583, 0.27023, 0.26372");
        }
      }
    }
  }
}
