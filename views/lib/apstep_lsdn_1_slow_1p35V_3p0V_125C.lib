/* apstep_lsdn_1_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 45 table points. */
library (apstep_lsdn_1_slow_1p35V_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.35;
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
  voltage_map (VDD, 1.35);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p35V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.35;
  }
  default_operating_conditions : sg13g2_io_slow_1p35V_3p0V_125C;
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
  cell (apstep_lsdn_1) {
    area : 30.8448;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 316.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 477.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 154.9;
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
      capacitance : 0.00458;
      rise_capacitance : 0.00458;
      fall_capacitance : 0.00457;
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
          "0.1052, 0.2220, 0.2945, 0.4141, 0.6129, 0.9440, 1.4940", \
          "0.1267, 0.2429, 0.3157, 0.4349, 0.6352, 0.9654, 1.5156", \
          "0.1408, 0.2597, 0.3325, 0.4516, 0.6526, 0.9838, 1.5316", \
          "0.1414, 0.2700, 0.3446, 0.4640, 0.6642, 0.9960, 1.5457", \
          "0.1097, 0.2439, 0.3201, 0.4438, 0.6457, 0.9776, 1.5278", \
          "-0.0072, 0.1387, 0.2153, 0.3377, 0.5412, 0.8798, 1.4308", \
          "-0.3243, -0.1585, -0.0793, 0.0430, 0.2446, 0.5813, 1.1376");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0333, 0.1798, 0.2825, 0.4598, 0.7537, 1.2323, 2.0422", \
          "0.0333, 0.1800, 0.2869, 0.4573, 0.7536, 1.2327, 2.0403", \
          "0.0385, 0.1803, 0.2863, 0.4620, 0.7583, 1.2382, 2.0413", \
          "0.0442, 0.1880, 0.2902, 0.4656, 0.7537, 1.2391, 2.0434", \
          "0.0537, 0.1946, 0.2980, 0.4689, 0.7626, 1.2431, 2.0438", \
          "0.0688, 0.2060, 0.3046, 0.4798, 0.7665, 1.2564, 2.0552", \
          "0.0937, 0.2289, 0.3188, 0.4839, 0.7770, 1.2599, 2.0604");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2840, 0.3949, 0.4496, 0.5340, 0.6718, 0.9002, 1.2805", \
          "0.3058, 0.4163, 0.4710, 0.5553, 0.6930, 0.9217, 1.3020", \
          "0.3473, 0.4578, 0.5124, 0.5968, 0.7344, 0.9630, 1.3433", \
          "0.4437, 0.5541, 0.6088, 0.6931, 0.8309, 1.0594, 1.4407", \
          "0.6484, 0.7587, 0.8133, 0.8977, 1.0355, 1.2641, 1.6458", \
          "1.0630, 1.1734, 1.2281, 1.3124, 1.4503, 1.6788, 2.0608", \
          "1.8263, 1.9563, 2.0146, 2.1014, 2.2395, 2.4674, 2.8481");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0513, 0.1411, 0.2005, 0.3026, 0.4814, 0.7904, 1.2948", \
          "0.0514, 0.1399, 0.1997, 0.3033, 0.4834, 0.7879, 1.2996", \
          "0.0513, 0.1412, 0.1995, 0.3031, 0.4836, 0.7920, 1.2951", \
          "0.0514, 0.1407, 0.1994, 0.3026, 0.4827, 0.7907, 1.3005", \
          "0.0516, 0.1412, 0.2000, 0.3025, 0.4839, 0.7904, 1.3019", \
          "0.0564, 0.1428, 0.2014, 0.3027, 0.4842, 0.7871, 1.3009", \
          "0.0826, 0.1655, 0.2195, 0.3149, 0.4889, 0.7929, 1.3075");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00931, 0.00006, 0.00967, 0.00013, 0.00007, 0.00037, 0.00964", \
          "0.00857, 0.00884, 0.00895, 0.00900, 0.00898, 0.00902, 0.00889", \
          "0.00826, 0.00848, 0.00860, 0.00867, 0.00867, 0.00865, 0.00859", \
          "0.00802, 0.00813, 0.00822, 0.00829, 0.00836, 0.00832, 0.00828", \
          "0.00786, 0.00780, 0.00789, 0.00796, 0.00802, 0.00799, 0.00800", \
          "0.00802, 0.00762, 0.00765, 0.00771, 0.00777, 0.00762, 0.00772", \
          "0.00886, 0.00773, 0.00766, 0.00765, 0.00767, 0.00743, 0.00762");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00931, 0.01928, 0.00967, 0.01946, 0.01943, 0.01943, 0.00964", \
          "0.00857, 0.00884, 0.00895, 0.00900, 0.00898, 0.00902, 0.00889", \
          "0.00826, 0.00848, 0.00860, 0.00867, 0.00867, 0.00865, 0.00859", \
          "0.00802, 0.00813, 0.00822, 0.00829, 0.00836, 0.00832, 0.00828", \
          "0.00786, 0.00780, 0.00789, 0.00796, 0.00802, 0.00799, 0.00800", \
          "0.00802, 0.00762, 0.00765, 0.00771, 0.00777, 0.00762, 0.00772", \
          "0.00886, 0.00773, 0.00766, 0.00765, 0.00767, 0.00743, 0.00762");
        }
      }
    }
  }
}
