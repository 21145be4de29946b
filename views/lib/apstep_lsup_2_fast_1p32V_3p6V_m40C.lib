/* apstep_lsup_2_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_fast_1p32V_3p6V_m40C) {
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
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.32);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsup_2) {
    area : 108.864;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 90.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 11.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 100.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 4.0;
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
      capacitance : 0.02398;
      rise_capacitance : 0.02398;
      fall_capacitance : 0.02399;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1309, 0.2105, 0.2642, 0.3523, 0.5004, 0.7472, 1.1577", \
          "0.1680, 0.2475, 0.3011, 0.3891, 0.5371, 0.7839, 1.1955", \
          "0.2081, 0.2872, 0.3406, 0.4282, 0.5760, 0.8228, 1.2339", \
          "0.2923, 0.3697, 0.4222, 0.5087, 0.6555, 0.9016, 1.3124", \
          "0.4451, 0.5239, 0.5744, 0.6593, 0.8040, 1.0483, 1.4576", \
          "0.7125, 0.7959, 0.8449, 0.9276, 1.0695, 1.3106, 1.7174", \
          "1.1951, 1.2849, 1.3332, 1.4134, 1.5519, 1.7888, 2.1899");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0368, 0.1347, 0.2055, 0.3272, 0.5322, 0.8766, 1.4494", \
          "0.0368, 0.1349, 0.2055, 0.3272, 0.5322, 0.8787, 1.4487", \
          "0.0366, 0.1340, 0.2055, 0.3272, 0.5331, 0.8804, 1.4478", \
          "0.0374, 0.1340, 0.2054, 0.3272, 0.5327, 0.8834, 1.4502", \
          "0.0460, 0.1364, 0.2061, 0.3273, 0.5327, 0.8770, 1.4488", \
          "0.0584, 0.1444, 0.2104, 0.3285, 0.5330, 0.8829, 1.4511", \
          "0.0756, 0.1564, 0.2188, 0.3317, 0.5339, 0.8753, 1.4561");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3349, 0.4007, 0.4328, 0.4783, 0.5452, 0.6481, 0.8142", \
          "0.3557, 0.4213, 0.4534, 0.4988, 0.5657, 0.6686, 0.8347", \
          "0.3767, 0.4422, 0.4744, 0.5197, 0.5866, 0.6895, 0.8556", \
          "0.4076, 0.4731, 0.5050, 0.5506, 0.6174, 0.7202, 0.8864", \
          "0.4472, 0.5132, 0.5456, 0.5910, 0.6579, 0.7608, 0.9270", \
          "0.4980, 0.5640, 0.5960, 0.6417, 0.7088, 0.8119, 0.9784", \
          "0.5616, 0.6274, 0.6595, 0.7051, 0.7722, 0.8752, 1.0415");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0518, 0.0981, 0.1238, 0.1645, 0.2330, 0.3530, 0.5628", \
          "0.0522, 0.0979, 0.1239, 0.1646, 0.2336, 0.3525, 0.5627", \
          "0.0525, 0.0983, 0.1238, 0.1642, 0.2334, 0.3529, 0.5622", \
          "0.0519, 0.0984, 0.1238, 0.1642, 0.2337, 0.3527, 0.5615", \
          "0.0528, 0.0987, 0.1244, 0.1648, 0.2340, 0.3523, 0.5626", \
          "0.0529, 0.0990, 0.1248, 0.1650, 0.2344, 0.3534, 0.5623", \
          "0.0527, 0.0985, 0.1248, 0.1652, 0.2336, 0.3533, 0.5615");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00305, -0.00305, -0.00305, -0.00305, -0.00305, -0.00305, -0.00305", \
          "-0.00328, -0.00334, -0.00334, -0.00329, -0.00339, -0.00334, -0.00334", \
          "-0.00310, -0.00310, -0.00314, -0.00314, -0.00312, -0.00310, -0.00311", \
          "-0.00238, -0.00240, -0.00239, -0.00238, -0.00238, -0.00243, -0.00238", \
          "-0.00032, -0.00032, -0.00032, -0.00031, -0.00032, -0.00032, -0.00034", \
          "0.00466, 0.00465, 0.00466, 0.00466, 0.00466, 0.00466, 0.00465", \
          "0.01578, 0.01578, 0.01578, 0.01578, 0.01578, 0.01577, 0.01577");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02741, 0.02742, 0.02742, 0.02742, 0.02742, 0.02746, 0.02741", \
          "0.02736, 0.02736, 0.02736, 0.02736, 0.02737, 0.02736, 0.02737", \
          "0.02772, 0.02772, 0.02772, 0.02774, 0.02772, 0.02774, 0.02774", \
          "0.02874, 0.02874, 0.02874, 0.02875, 0.02874, 0.02874, 0.02872", \
          "0.03118, 0.03117, 0.03118, 0.03118, 0.03118, 0.03118, 0.03118", \
          "0.03659, 0.03659, 0.03659, 0.03659, 0.03659, 0.03659, 0.03659", \
          "0.04811, 0.04811, 0.04811, 0.04812, 0.04811, 0.04811, 0.04812");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.34557, 0.34710, 0.35002, 0.35370, 0.35730, 0.35927, 0.36133", \
          "0.35010, 0.35135, 0.35408, 0.35721, 0.36074, 0.36262, 0.36536", \
          "0.36294, 0.36378, 0.36572, 0.36843, 0.37137, 0.37224, 0.37534", \
          "0.40684, 0.40359, 0.40383, 0.40436, 0.40544, 0.40516, 0.40709", \
          "0.50549, 0.49406, 0.49076, 0.48768, 0.48459, 0.48275, 0.48118", \
          "0.68508, 0.66274, 0.65571, 0.64810, 0.63956, 0.63144, 0.62539", \
          "1.00218, 0.96678, 0.95602, 0.94345, 0.92823, 0.91195, 0.89636");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.44379, 0.41542, 0.40785, 0.40148, 0.39539, 0.39005, 0.38615", \
          "0.43193, 0.40293, 0.39541, 0.38863, 0.38280, 0.37764, 0.37338", \
          "0.43039, 0.40136, 0.39375, 0.38718, 0.38106, 0.37603, 0.37187", \
          "0.43051, 0.40133, 0.39380, 0.38690, 0.38103, 0.37592, 0.37183", \
          "0.43317, 0.40356, 0.39571, 0.38880, 0.38267, 0.37754, 0.37345", \
          "0.43770, 0.40816, 0.40036, 0.39348, 0.38739, 0.38228, 0.37824", \
          "0.45087, 0.42096, 0.41319, 0.40620, 0.40026, 0.39516, 0.39111");
        }
      }
    }
  }
}
