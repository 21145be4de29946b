/* apstep_ls_iso_ss: NLDM timing and power of the apstep level shifter apstep_ls_iso at corner ss
   (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply. */
library (apstep_ls_iso_ss) {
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
  cell (apstep_ls_iso) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 710.8;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 187.8;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 145.9;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 825.8;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 203.5;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 825.8;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 250.1;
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
      capacitance : 0.02666;
      rise_capacitance : 0.02665;
      fall_capacitance : 0.02666;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01308;
      rise_capacitance : 0.01308;
      fall_capacitance : 0.01308;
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
          "0.6061, 0.8199, 1.8575", \
          "0.6462, 0.8591, 1.8988", \
          "0.8817, 1.0919, 2.1348");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.4017, 0.6808, 2.0777", \
          "0.4017, 0.6807, 2.0777", \
          "0.4017, 0.6808, 2.0777");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.3139, 0.4307, 1.0040", \
          "0.3472, 0.4637, 1.0357", \
          "0.4950, 0.6089, 1.1750");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.3389, 0.5084, 1.2397", \
          "0.3340, 0.5025, 1.2323", \
          "0.3316, 0.4940, 1.2139");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00110, -0.00109, -0.00107", \
          "-0.00159, -0.00158, -0.00157", \
          "-0.00163, -0.00164, -0.00164");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.03026, 0.03027, 0.03027", \
          "0.02981, 0.02982, 0.02981", \
          "0.02999, 0.02998, 0.02998");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.17151, 0.19569, 0.30770", \
          "0.16980, 0.19367, 0.30650", \
          "0.17723, 0.20023, 0.31442");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.17905, 0.20076, 0.28271", \
          "0.17506, 0.19686, 0.27896", \
          "0.16923, 0.18999, 0.26971");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.3485, 0.5575, 1.5935", \
          "0.3575, 0.5684, 1.6079", \
          "0.3704, 0.5749, 1.6033");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.4016, 0.6807, 2.0777", \
          "0.4016, 0.6807, 2.0777", \
          "0.4196, 0.6896, 2.0777");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.1627, 0.2461, 0.6268", \
          "0.1765, 0.2582, 0.6375", \
          "0.2950, 0.3844, 0.7546");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1795, 0.2815, 0.7729", \
          "0.1745, 0.2775, 0.7720", \
          "0.2627, 0.3289, 0.7729");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00007, 0.00008, 0.00008", \
          "0.00008, 0.00008, 0.00008", \
          "0.00008, 0.00008, 0.00008");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.00008, -0.00008, -0.00008", \
          "-0.00008, -0.00008, -0.00008", \
          "-0.00008, -0.00008, -0.00008");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.19644, 0.21953, 0.33218", \
          "0.19352, 0.21731, 0.33120", \
          "0.20128, 0.22237, 0.33275");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.02870, -0.02861, -0.02858", \
          "-0.03566, -0.03555, -0.03539", \
          "-0.02759, -0.03058, -0.03501");
        }
      }
    }
  }
}
