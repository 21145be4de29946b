/* apstep_lswr_1_fast_1p32V_3p6V_m40C_VDDL0p9V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V, VDDL 0.90 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_1_fast_1p32V_3p6V_m40C_VDDL0p9V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C_VDDL0p9V) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C_VDDL0p9V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.02129, 0.03542, 0.05878, 0.09791, 0.16312, 0.2718");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.02129, 0.03542, 0.05878, 0.09791, 0.16312, 0.2718");
  }
  cell (apstep_lswr_1) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 343.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 473.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 30.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 102.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 80.9;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.00791;
      rise_capacitance : 0.00791;
      fall_capacitance : 0.00791;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.2718;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.0971, 0.2313, 0.3220, 0.4708, 0.7195, 1.1334, 1.8225", \
          "0.1302, 0.2646, 0.3556, 0.5047, 0.7536, 1.1676, 1.8570", \
          "0.1567, 0.2908, 0.3818, 0.5310, 0.7800, 1.1941, 1.8834", \
          "0.1931, 0.3278, 0.4187, 0.5680, 0.8170, 1.2311, 1.9206", \
          "0.2352, 0.3732, 0.4650, 0.6147, 0.8639, 1.2780, 1.9672", \
          "0.2608, 0.4142, 0.5075, 0.6596, 0.9114, 1.3267, 2.0169", \
          "0.2132, 0.4132, 0.5130, 0.6700, 0.9276, 1.3506, 2.0466");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0570, 0.2392, 0.3661, 0.5757, 0.9268, 1.5124, 2.4886", \
          "0.0571, 0.2391, 0.3660, 0.5757, 0.9272, 1.5124, 2.4882", \
          "0.0585, 0.2391, 0.3659, 0.5756, 0.9268, 1.5124, 2.4885", \
          "0.0639, 0.2402, 0.3664, 0.5757, 0.9268, 1.5120, 2.4880", \
          "0.0786, 0.2450, 0.3700, 0.5780, 0.9280, 1.5125, 2.4883", \
          "0.1114, 0.2586, 0.3791, 0.5856, 0.9337, 1.5156, 2.4889", \
          "0.1681, 0.3073, 0.4127, 0.6060, 0.9490, 1.5296, 2.4986");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3241, 0.4034, 0.4540, 0.5376, 0.6779, 0.9122, 1.3033", \
          "0.3503, 0.4293, 0.4799, 0.5635, 0.7039, 0.9382, 1.3294", \
          "0.3860, 0.4649, 0.5155, 0.5992, 0.7396, 0.9739, 1.3651", \
          "0.4584, 0.5373, 0.5879, 0.6716, 0.8119, 1.0463, 1.4375", \
          "0.5768, 0.6561, 0.7067, 0.7905, 0.9309, 1.1652, 1.5564", \
          "0.7526, 0.8328, 0.8836, 0.9674, 1.1080, 1.3424, 1.7336", \
          "1.0298, 1.1112, 1.1621, 1.2460, 1.3865, 1.6211, 2.0127");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0474, 0.1419, 0.2120, 0.3289, 0.5268, 0.8580, 1.4070", \
          "0.0476, 0.1420, 0.2120, 0.3288, 0.5266, 0.8580, 1.4087", \
          "0.0477, 0.1420, 0.2120, 0.3289, 0.5268, 0.8579, 1.4080", \
          "0.0477, 0.1420, 0.2120, 0.3289, 0.5268, 0.8580, 1.4092", \
          "0.0485, 0.1423, 0.2121, 0.3289, 0.5267, 0.8581, 1.4069", \
          "0.0499, 0.1429, 0.2126, 0.3294, 0.5271, 0.8580, 1.4057", \
          "0.0523, 0.1434, 0.2126, 0.3295, 0.5272, 0.8571, 1.4063");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01906, 0.02109, 0.02237, 0.02449, 0.02804, 0.03397, 0.04366", \
          "0.01886, 0.02096, 0.02228, 0.02443, 0.02800, 0.03395, 0.04369", \
          "0.01875, 0.02080, 0.02217, 0.02434, 0.02793, 0.03389, 0.04363", \
          "0.01871, 0.02073, 0.02208, 0.02426, 0.02788, 0.03385, 0.04360", \
          "0.01882, 0.02071, 0.02206, 0.02425, 0.02790, 0.03387, 0.04361", \
          "0.01932, 0.02093, 0.02224, 0.02442, 0.02805, 0.03406, 0.04379", \
          "0.02113, 0.02174, 0.02294, 0.02503, 0.02862, 0.03463, 0.04459");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02284, 0.02659, 0.02882, 0.03251, 0.03879, 0.04939, 0.06714", \
          "0.02212, 0.02579, 0.02801, 0.03172, 0.03802, 0.04862, 0.06639", \
          "0.02195, 0.02560, 0.02782, 0.03154, 0.03784, 0.04843, 0.06624", \
          "0.02181, 0.02545, 0.02765, 0.03139, 0.03770, 0.04832, 0.06610", \
          "0.02156, 0.02528, 0.02746, 0.03118, 0.03751, 0.04811, 0.06591", \
          "0.02124, 0.02492, 0.02715, 0.03086, 0.03715, 0.04775, 0.06553", \
          "0.02089, 0.02458, 0.02681, 0.03051, 0.03678, 0.04736, 0.06512");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00049, -0.00048, -0.00049, -0.00048, -0.00049, -0.00049, -0.00035", \
          "-0.00062, -0.00062, -0.00062, -0.00062, -0.00062, -0.00062, -0.00062", \
          "-0.00067, -0.00067, -0.00067, -0.00067, -0.00067, -0.00067, -0.00067", \
          "-0.00070, -0.00070, -0.00070, -0.00070, -0.00070, -0.00070, -0.00070", \
          "-0.00067, -0.00067, -0.00067, -0.00067, -0.00067, -0.00067, -0.00067", \
          "-0.00052, -0.00052, -0.00052, -0.00052, -0.00052, -0.00052, -0.00052", \
          "-0.00012, -0.00012, -0.00012, -0.00012, -0.00012, -0.00012, -0.00012");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00360, 0.00360, 0.00360, 0.00360, 0.00360, 0.00360, 0.00360", \
          "0.00345, 0.00343, 0.00343, 0.00343, 0.00343, 0.00343, 0.00340", \
          "0.00340, 0.00340, 0.00338, 0.00340, 0.00340, 0.00343, 0.00338", \
          "0.00340, 0.00340, 0.00341, 0.00340, 0.00340, 0.00340, 0.00340", \
          "0.00346, 0.00345, 0.00346, 0.00346, 0.00345, 0.00346, 0.00345", \
          "0.00362, 0.00362, 0.00362, 0.00361, 0.00362, 0.00362, 0.00362", \
          "0.00400, 0.00400, 0.00400, 0.00400, 0.00400, 0.00400, 0.00400");
        }
      }
    }
  }
}
