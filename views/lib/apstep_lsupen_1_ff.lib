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
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 52.4;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 6.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 27.3;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 27.3;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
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
      capacitance : 0.01531;
      rise_capacitance : 0.01531;
      fall_capacitance : 0.01532;
      max_transition : 0.5;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00645;
      rise_capacitance : 0.00645;
      fall_capacitance : 0.00645;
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
          "0.2303, 0.2913, 0.5649", \
          "0.2668, 0.3278, 0.6013", \
          "0.4847, 0.5448, 0.8153");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0719, 0.1388, 0.5052", \
          "0.0719, 0.1388, 0.5052", \
          "0.0718, 0.1387, 0.5053");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.4370, 0.4917, 0.6668", \
          "0.4580, 0.5126, 0.6877", \
          "0.5281, 0.5826, 0.7576");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0776, 0.1165, 0.2786", \
          "0.0777, 0.1165, 0.2786", \
          "0.0777, 0.1165, 0.2788");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00210, -0.00210, -0.00210", \
          "-0.00234, -0.00234, -0.00234", \
          "-0.00028, -0.00029, -0.00029");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.02619, 0.02618, 0.02618", \
          "0.02619, 0.02618, 0.02618", \
          "0.02889, 0.02888, 0.02889");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.29811, 0.29248, 0.28814", \
          "0.29998, 0.29433, 0.28994", \
          "0.34988, 0.34373, 0.33636");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.33682, 0.32700, 0.31637", \
          "0.32742, 0.31752, 0.30674", \
          "0.32405, 0.31407, 0.30312");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_3x3) {
          values ( \
          "0.4077, 0.4687, 0.7389", \
          "0.4276, 0.4886, 0.7587", \
          "0.5599, 0.6209, 0.8907");
        }
        rise_transition (apstep_delay_3x3) {
          values ( \
          "0.0753, 0.1409, 0.5051", \
          "0.0753, 0.1410, 0.5051", \
          "0.0759, 0.1413, 0.5051");
        }
        cell_fall (apstep_delay_3x3) {
          values ( \
          "0.5404, 0.5958, 0.7717", \
          "0.5616, 0.6169, 0.7929", \
          "0.6919, 0.7472, 0.9233");
        }
        fall_transition (apstep_delay_3x3) {
          values ( \
          "0.0839, 0.1225, 0.2830", \
          "0.0838, 0.1225, 0.2830", \
          "0.0837, 0.1226, 0.2828");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "-0.00246, -0.00246, -0.00246", \
          "-0.00246, -0.00246, -0.00246", \
          "-0.00246, -0.00246, -0.00246");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.00246, 0.00246, 0.00246", \
          "0.00246, 0.00246, 0.00246", \
          "0.00246, 0.00246, 0.00246");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_3x3) {
          values ( \
          "0.48911, 0.48201, 0.47424", \
          "0.48866, 0.48155, 0.47379", \
          "0.51417, 0.50683, 0.49863");
        }
        fall_power (apstep_power_3x3) {
          values ( \
          "0.41890, 0.40662, 0.39170", \
          "0.42501, 0.41274, 0.39786", \
          "0.50647, 0.49423, 0.47971");
        }
      }
    }
  }
}
