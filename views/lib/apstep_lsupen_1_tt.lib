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
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 31.3;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 23.6;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 23.6;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 0.6;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 36.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.4;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 36.0;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 0.7;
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
      capacitance : 0.00952;
      rise_capacitance : 0.00952;
      fall_capacitance : 0.00952;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01081;
      rise_capacitance : 0.01081;
      fall_capacitance : 0.01081;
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
          "0.5732, 0.6833, 1.1965", \
          "0.6111, 0.7210, 1.2345", \
          "0.8358, 0.9453, 1.4589");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.2041, 0.3298, 1.0500", \
          "0.2032, 0.3291, 1.0499", \
          "0.2015, 0.3276, 1.0499");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.8473, 0.9086, 1.1041", \
          "0.8701, 0.9313, 1.1269", \
          "0.9933, 1.0543, 1.2496");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.1397, 0.1779, 0.3338", \
          "0.1397, 0.1780, 0.3339", \
          "0.1396, 0.1780, 0.3339");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00065, -0.00065, -0.00065", \
          "-0.00086, -0.00086, -0.00086", \
          "-0.00062, -0.00062, -0.00062");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.01412, 0.01412, 0.01411", \
          "0.01392, 0.01392, 0.01392", \
          "0.01435, 0.01435, 0.01435");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.26975, 0.26381, 0.25591", \
          "0.26693, 0.26108, 0.25336", \
          "0.27178, 0.26615, 0.25854");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.28982, 0.28226, 0.27104", \
          "0.28566, 0.27808, 0.26683", \
          "0.28351, 0.27580, 0.26439");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.1537, 0.2666, 0.8050", \
          "0.1612, 0.2723, 0.8143", \
          "0.2608, 0.3712, 0.8874");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.1516, 0.3014, 1.0501", \
          "0.1511, 0.3013, 1.0501", \
          "0.1921, 0.3255, 1.0500");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.0436, 0.0709, 0.2007", \
          "0.0607, 0.0905, 0.2197", \
          "0.0551, 0.1180, 0.3135");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0393, 0.0736, 0.2435", \
          "0.0548, 0.0806, 0.2434", \
          "0.1410, 0.1792, 0.3130");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.00023, 0.00023, 0.00023", \
          "0.00020, 0.00020, 0.00019", \
          "0.00020, 0.00019, 0.00016");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.00023, -0.00023, -0.00023", \
          "-0.00020, -0.00020, -0.00019", \
          "-0.00020, -0.00019, -0.00016");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.12447, 0.12681, 0.12914", \
          "0.12293, 0.12467, 0.12862", \
          "0.15004, 0.14658, 0.13976");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "-0.03198, -0.03166, -0.03156", \
          "-0.03339, -0.03384, -0.03433", \
          "-0.00620, -0.01253, -0.02401");
        }
      }
    }
  }
}
