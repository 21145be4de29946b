/* apstep_lsdn_2_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 46 table points. */
library (apstep_lsdn_2_typ_1p5V_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.50;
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
  voltage_map (VDD, 1.50);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p5V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.50;
  }
  default_operating_conditions : sg13g2_io_typ_1p5V_3p3V_25C;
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
    cell_leakage_power : 245.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 361.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 128.5;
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
      capacitance : 0.00726;
      rise_capacitance : 0.00726;
      fall_capacitance : 0.00726;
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
          "0.0943, 0.1400, 0.1642, 0.2015, 0.2613, 0.3598, 0.5230", \
          "0.1108, 0.1562, 0.1803, 0.2175, 0.2775, 0.3760, 0.5396", \
          "0.1190, 0.1674, 0.1919, 0.2293, 0.2893, 0.3876, 0.5510", \
          "0.1121, 0.1639, 0.1902, 0.2295, 0.2919, 0.3910, 0.5543", \
          "0.0675, 0.1239, 0.1517, 0.1920, 0.2545, 0.3556, 0.5220", \
          "-0.0710, -0.0080, 0.0227, 0.0656, 0.1294, 0.2301, 0.3954", \
          "-0.4243, -0.3538, -0.3187, -0.2703, -0.2024, -0.1007, 0.0635");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0235, 0.0688, 0.0981, 0.1490, 0.2343, 0.3803, 0.6200", \
          "0.0235, 0.0691, 0.0989, 0.1481, 0.2336, 0.3785, 0.6186", \
          "0.0284, 0.0726, 0.1010, 0.1495, 0.2350, 0.3786, 0.6199", \
          "0.0344, 0.0804, 0.1093, 0.1576, 0.2407, 0.3850, 0.6199", \
          "0.0446, 0.0904, 0.1183, 0.1651, 0.2480, 0.3887, 0.6298", \
          "0.0614, 0.1082, 0.1358, 0.1787, 0.2562, 0.3944, 0.6340", \
          "0.0893, 0.1351, 0.1635, 0.2073, 0.2771, 0.4077, 0.6451");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1496, 0.1905, 0.2103, 0.2391, 0.2836, 0.3553, 0.4738", \
          "0.1899, 0.2306, 0.2504, 0.2791, 0.3236, 0.3953, 0.5138", \
          "0.2377, 0.2784, 0.2982, 0.3269, 0.3714, 0.4431, 0.5616", \
          "0.3391, 0.3798, 0.3995, 0.4283, 0.4728, 0.5445, 0.6632", \
          "0.5466, 0.5869, 0.6065, 0.6352, 0.6797, 0.7514, 0.8698", \
          "0.9325, 0.9789, 1.0005, 1.0310, 1.0764, 1.1481, 1.2664", \
          "1.6393, 1.6938, 1.7192, 1.7531, 1.8009, 1.8738, 1.9926");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0278, 0.0580, 0.0763, 0.1073, 0.1614, 0.2561, 0.4146", \
          "0.0280, 0.0583, 0.0764, 0.1073, 0.1612, 0.2545, 0.4140", \
          "0.0280, 0.0582, 0.0768, 0.1075, 0.1614, 0.2548, 0.4147", \
          "0.0280, 0.0584, 0.0764, 0.1073, 0.1615, 0.2553, 0.4155", \
          "0.0295, 0.0588, 0.0773, 0.1078, 0.1617, 0.2552, 0.4160", \
          "0.0437, 0.0724, 0.0896, 0.1169, 0.1673, 0.2578, 0.4175", \
          "0.0662, 0.0959, 0.1118, 0.1373, 0.1827, 0.2689, 0.4211");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.02064, 0.02023, 0.02041, 0.02076, 0.02095, 0.02092, 0.02087", \
          "0.01930, 0.01872, 0.01893, 0.01918, 0.01939, 0.01929, 0.01941", \
          "0.01906, 0.01816, 0.01830, 0.01850, 0.01869, 0.01865, 0.01874", \
          "0.01910, 0.01769, 0.01772, 0.01787, 0.01801, 0.01795, 0.01800", \
          "0.02005, 0.01765, 0.01749, 0.01746, 0.01751, 0.01762, 0.01729", \
          "0.00333, 0.01868, 0.01813, 0.01774, 0.01754, 0.01746, 0.01714", \
          "0.00995, 0.00136, 0.02022, 0.01923, 0.01852, 0.01805, 0.01716");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02064, 0.02023, 0.02041, 0.02076, 0.02095, 0.02092, 0.02087", \
          "0.01930, 0.01872, 0.01893, 0.01918, 0.01939, 0.01929, 0.01941", \
          "0.01906, 0.01816, 0.01830, 0.01850, 0.01869, 0.01865, 0.01874", \
          "0.01910, 0.01769, 0.01772, 0.01787, 0.01801, 0.01795, 0.01800", \
          "0.02005, 0.01765, 0.01749, 0.01746, 0.01751, 0.01762, 0.01729", \
          "0.04304, 0.01868, 0.01813, 0.01774, 0.01754, 0.01746, 0.01714", \
          "0.04816, 0.04166, 0.02022, 0.01923, 0.01852, 0.01805, 0.01716");
        }
      }
    }
  }
}
