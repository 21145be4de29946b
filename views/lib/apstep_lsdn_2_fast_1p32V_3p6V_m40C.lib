/* apstep_lsdn_2_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 49 table points. */
library (apstep_lsdn_2_fast_1p32V_3p6V_m40C) {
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
  cell (apstep_lsdn_2) {
    area : 38.1024;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 172.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 236.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 107.4;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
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
      level_shifter_data_pin : true;
      capacitance : 0.00748;
      rise_capacitance : 0.00748;
      fall_capacitance : 0.00748;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.0714, 0.1108, 0.1319, 0.1646, 0.2179, 0.3058, 0.4524", \
          "0.0829, 0.1228, 0.1439, 0.1768, 0.2302, 0.3185, 0.4646", \
          "0.0762, 0.1203, 0.1434, 0.1777, 0.2315, 0.3195, 0.4659", \
          "0.0481, 0.0950, 0.1181, 0.1532, 0.2095, 0.3009, 0.4474", \
          "-0.0339, 0.0177, 0.0421, 0.0778, 0.1336, 0.2241, 0.3739", \
          "-0.2387, -0.1797, -0.1530, -0.1154, -0.0590, 0.0311, 0.1794", \
          "-0.7115, -0.6435, -0.6119, -0.5704, -0.5110, -0.4207, -0.2735");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0187, 0.0579, 0.0848, 0.1288, 0.2072, 0.3362, 0.5469", \
          "0.0214, 0.0589, 0.0850, 0.1300, 0.2068, 0.3329, 0.5476", \
          "0.0244, 0.0650, 0.0906, 0.1335, 0.2085, 0.3353, 0.5479", \
          "0.0294, 0.0691, 0.0951, 0.1397, 0.2142, 0.3403, 0.5489", \
          "0.0376, 0.0771, 0.1016, 0.1432, 0.2183, 0.3457, 0.5564", \
          "0.0513, 0.0922, 0.1153, 0.1533, 0.2228, 0.3472, 0.5573", \
          "0.0736, 0.1162, 0.1400, 0.1760, 0.2394, 0.3547, 0.5689");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1636, 0.2042, 0.2230, 0.2500, 0.2914, 0.3578, 0.4677", \
          "0.2014, 0.2419, 0.2607, 0.2876, 0.3290, 0.3955, 0.5053", \
          "0.2519, 0.2923, 0.3110, 0.3379, 0.3794, 0.4459, 0.5558", \
          "0.3594, 0.3999, 0.4186, 0.4455, 0.4868, 0.5534, 0.6633", \
          "0.5801, 0.6204, 0.6391, 0.6660, 0.7073, 0.7739, 0.8838", \
          "1.0152, 1.0588, 1.0779, 1.1051, 1.1465, 1.2129, 1.3228", \
          "1.8309, 1.8833, 1.9059, 1.9361, 1.9797, 2.0473, 2.1573");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0284, 0.0574, 0.0750, 0.1040, 0.1552, 0.2436, 0.3974", \
          "0.0287, 0.0575, 0.0748, 0.1039, 0.1552, 0.2433, 0.3964", \
          "0.0285, 0.0573, 0.0749, 0.1039, 0.1554, 0.2446, 0.3974", \
          "0.0284, 0.0573, 0.0749, 0.1040, 0.1545, 0.2433, 0.3983", \
          "0.0286, 0.0574, 0.0751, 0.1042, 0.1549, 0.2433, 0.3985", \
          "0.0367, 0.0628, 0.0792, 0.1064, 0.1564, 0.2452, 0.3995", \
          "0.0554, 0.0835, 0.0985, 0.1234, 0.1683, 0.2518, 0.4009");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01592, 0.01620, 0.01648, 0.01673, 0.01692, 0.01675, 0.01666", \
          "0.01466, 0.01468, 0.01494, 0.01518, 0.01538, 0.01540, 0.01533", \
          "0.01430, 0.01418, 0.01436, 0.01460, 0.01481, 0.01478, 0.01484", \
          "0.01408, 0.01370, 0.01385, 0.01405, 0.01424, 0.01438, 0.01426", \
          "0.01418, 0.01339, 0.01345, 0.01358, 0.01373, 0.01388, 0.01377", \
          "0.01531, 0.01347, 0.01337, 0.01334, 0.01341, 0.01352, 0.01332", \
          "0.01792, 0.01433, 0.01390, 0.01362, 0.01348, 0.01342, 0.01344");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01592, 0.01620, 0.01648, 0.01673, 0.01692, 0.01675, 0.01666", \
          "0.01466, 0.01468, 0.01494, 0.01518, 0.01538, 0.01540, 0.01533", \
          "0.01430, 0.01418, 0.01436, 0.01460, 0.01481, 0.01478, 0.01484", \
          "0.01408, 0.01370, 0.01385, 0.01405, 0.01424, 0.01438, 0.01426", \
          "0.01418, 0.01339, 0.01345, 0.01358, 0.01373, 0.01388, 0.01377", \
          "0.01531, 0.01347, 0.01337, 0.01334, 0.01341, 0.01352, 0.01332", \
          "0.01792, 0.01433, 0.01390, 0.01362, 0.01348, 0.01342, 0.01344");
        }
      }
    }
  }
}
