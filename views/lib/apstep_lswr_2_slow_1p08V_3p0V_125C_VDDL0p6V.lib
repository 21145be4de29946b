/* apstep_lswr_2_slow_1p08V_3p0V_125C_VDDL0p6V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V, VDDL 0.60 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_2_slow_1p08V_3p0V_125C_VDDL0p6V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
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
  voltage_map (VDD, 1.08);
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p08V_3p0V_125C_VDDL0p6V) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_3p0V_125C_VDDL0p6V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01617, 0.02674, 0.04421, 0.07347, 0.12223, 0.2035");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01617, 0.02674, 0.04421, 0.07347, 0.12223, 0.2035");
  }
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 4614.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 6292.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 174.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 2707.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 53.8;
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
      capacitance : 0.00676;
      rise_capacitance : 0.00676;
      fall_capacitance : 0.00677;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.2035;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.3306, 0.4786, 0.5724, 0.7244, 0.9757, 1.3912, 2.0796", \
          "0.3689, 0.5168, 0.6106, 0.7627, 1.0141, 1.4295, 2.1179", \
          "0.4070, 0.5548, 0.6486, 0.8006, 1.0521, 1.4672, 2.1560", \
          "0.4841, 0.6313, 0.7250, 0.8771, 1.1287, 1.5442, 2.2328", \
          "0.6387, 0.7853, 0.8787, 1.0306, 1.2821, 1.6978, 2.3866", \
          "0.9056, 1.0649, 1.1579, 1.3086, 1.5593, 1.9745, 2.6631", \
          "1.2604, 1.4767, 1.5828, 1.7413, 1.9959, 2.4117, 3.1001");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1246, 0.2871, 0.4073, 0.6091, 0.9482, 1.5147, 2.4585", \
          "0.1246, 0.2869, 0.4072, 0.6086, 0.9487, 1.5144, 2.4584", \
          "0.1245, 0.2870, 0.4071, 0.6091, 0.9479, 1.5144, 2.4585", \
          "0.1243, 0.2870, 0.4073, 0.6087, 0.9480, 1.5151, 2.4570", \
          "0.1268, 0.2874, 0.4071, 0.6085, 0.9480, 1.5148, 2.4571", \
          "0.1706, 0.3049, 0.4157, 0.6109, 0.9476, 1.5134, 2.4577", \
          "0.2663, 0.3898, 0.4820, 0.6549, 0.9702, 1.5219, 2.4582");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.5739, 1.7047, 1.7685, 1.8594, 2.0003, 2.2279, 2.6055", \
          "1.5861, 1.7169, 1.7805, 1.8717, 2.0125, 2.2400, 2.6175", \
          "1.6117, 1.7423, 1.8059, 1.8972, 2.0378, 2.2655, 2.6430", \
          "1.6790, 1.8097, 1.8733, 1.9645, 2.1052, 2.3327, 2.7101", \
          "1.8362, 1.9670, 2.0302, 2.1214, 2.2622, 2.4898, 2.8673", \
          "2.1738, 2.3042, 2.3678, 2.4591, 2.5993, 2.8271, 3.2046", \
          "2.8466, 2.9775, 3.0409, 3.1320, 3.2724, 3.5000, 3.8773");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1440, 0.2245, 0.2774, 0.3676, 0.5330, 0.8235, 1.3244", \
          "0.1443, 0.2251, 0.2772, 0.3678, 0.5328, 0.8235, 1.3243", \
          "0.1443, 0.2246, 0.2765, 0.3679, 0.5327, 0.8236, 1.3245", \
          "0.1444, 0.2241, 0.2777, 0.3680, 0.5330, 0.8235, 1.3249", \
          "0.1445, 0.2248, 0.2770, 0.3680, 0.5330, 0.8234, 1.3247", \
          "0.1446, 0.2251, 0.2770, 0.3680, 0.5331, 0.8235, 1.3244", \
          "0.1448, 0.2245, 0.2775, 0.3680, 0.5325, 0.8234, 1.3245");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01206, 0.01278, 0.01315, 0.01371, 0.01460, 0.01601, 0.01839", \
          "0.01205, 0.01277, 0.01315, 0.01371, 0.01458, 0.01601, 0.01838", \
          "0.01205, 0.01276, 0.01312, 0.01369, 0.01457, 0.01599, 0.01838", \
          "0.01202, 0.01270, 0.01306, 0.01362, 0.01453, 0.01597, 0.01834", \
          "0.01197, 0.01259, 0.01296, 0.01351, 0.01441, 0.01587, 0.01827", \
          "0.01198, 0.01253, 0.01287, 0.01342, 0.01432, 0.01579, 0.01821", \
          "0.01221, 0.01264, 0.01296, 0.01349, 0.01437, 0.01583, 0.01825");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01484, 0.01575, 0.01619, 0.01678, 0.01764, 0.01900, 0.02123", \
          "0.01466, 0.01557, 0.01601, 0.01659, 0.01745, 0.01880, 0.02106", \
          "0.01457, 0.01547, 0.01590, 0.01649, 0.01734, 0.01869, 0.02093", \
          "0.01446, 0.01536, 0.01580, 0.01638, 0.01723, 0.01857, 0.02081", \
          "0.01439, 0.01528, 0.01570, 0.01628, 0.01713, 0.01848, 0.02072", \
          "0.01435, 0.01524, 0.01566, 0.01623, 0.01710, 0.01842, 0.02066", \
          "0.01435, 0.01524, 0.01565, 0.01622, 0.01706, 0.01840, 0.02063");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00013, -0.00013, -0.00013, -0.00013, -0.00003, -0.00021, -0.00012", \
          "-0.00014, -0.00014, -0.00014, -0.00014, -0.00015, -0.00013, -0.00014", \
          "-0.00016, -0.00016, -0.00016, -0.00016, -0.00016, -0.00016, -0.00016", \
          "-0.00017, -0.00017, -0.00017, -0.00017, -0.00017, -0.00018, -0.00017", \
          "-0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00020", \
          "-0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022", \
          "-0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00142, 0.00146, 0.00146, 0.00146, 0.00146, 0.00146, 0.00146", \
          "0.00145, 0.00142, 0.00142, 0.00142, 0.00142, 0.00142, 0.00145", \
          "0.00140, 0.00140, 0.00140, 0.00138, 0.00140, 0.00140, 0.00139", \
          "0.00137, 0.00137, 0.00138, 0.00138, 0.00138, 0.00138, 0.00137", \
          "0.00135, 0.00136, 0.00135, 0.00135, 0.00135, 0.00136, 0.00136", \
          "0.00134, 0.00134, 0.00134, 0.00134, 0.00134, 0.00134, 0.00134", \
          "0.00134, 0.00134, 0.00134, 0.00134, 0.00134, 0.00134, 0.00134");
        }
      }
    }
  }
}
