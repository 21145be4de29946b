/* apstep_ls_iso_ff: NLDM timing and power of the apstep level shifter apstep_ls_iso at corner ff
   (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_iso_ff) {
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
  cell (apstep_ls_iso) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 91.8;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 3.3;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 0.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 42.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 3.4;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 42.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 2.2;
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
      capacitance : 0.02915;
      rise_capacitance : 0.02915;
      fall_capacitance : 0.02915;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01404;
      rise_capacitance : 0.01404;
      fall_capacitance : 0.01404;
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
          "0.2095, 0.3047, 0.7585", \
          "0.2456, 0.3388, 0.7917", \
          "0.4012, 0.4921, 0.9410");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1657, 0.2831, 0.8708", \
          "0.1657, 0.2831, 0.8708", \
          "0.1663, 0.2835, 0.8708");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.0875, 0.1113, 0.2263", \
          "0.1169, 0.1406, 0.2552", \
          "0.1890, 0.2126, 0.3248");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0604, 0.0910, 0.2429", \
          "0.0608, 0.0908, 0.2416", \
          "0.0778, 0.1022, 0.2430");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00286, -0.00285, -0.00283", \
          "-0.00335, -0.00336, -0.00337", \
          "0.00108, 0.00107, 0.00106");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.04858, 0.04860, 0.04863", \
          "0.04864, 0.04863, 0.04864", \
          "0.05458, 0.05458, 0.05460");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.21308, 0.25459, 0.43653", \
          "0.21946, 0.25837, 0.43948", \
          "0.27925, 0.31557, 0.49269");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.21337, 0.22904, 0.29587", \
          "0.20875, 0.22411, 0.28998", \
          "0.20609, 0.21926, 0.28152");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.1474, 0.2377, 0.6821", \
          "0.1546, 0.2433, 0.6870", \
          "0.1926, 0.2782, 0.6969");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1657, 0.2831, 0.8708", \
          "0.1660, 0.2831, 0.8708", \
          "0.2183, 0.3164, 0.8743");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.0891, 0.1331, 0.3354", \
          "0.1036, 0.1456, 0.3460", \
          "0.1860, 0.2427, 0.4503");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0899, 0.1422, 0.3982", \
          "0.0948, 0.1427, 0.3983", \
          "0.2221, 0.2559, 0.4342");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00010, 0.00010, 0.00010", \
          "0.00011, 0.00011, 0.00011", \
          "0.00011, 0.00011, 0.00011");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.00011, -0.00010, -0.00011", \
          "-0.00011, -0.00011, -0.00011", \
          "-0.00011, -0.00011, -0.00011");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.29104, 0.32705, 0.49902", \
          "0.29218, 0.32646, 0.49791", \
          "0.38626, 0.41059, 0.55304");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.05644, -0.05605, -0.05570", \
          "-0.05883, -0.06042, -0.06228", \
          "0.01998, 0.00538, -0.02545");
        }
      }
    }
  }
}
