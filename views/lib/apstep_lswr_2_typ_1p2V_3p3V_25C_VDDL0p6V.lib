/* apstep_lswr_2_typ_1p2V_3p3V_25C_VDDL0p6V: NLDM timing and power of the apstep level shifter apstep_lswr_2 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V, VDDL 0.60 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_2_typ_1p2V_3p3V_25C_VDDL0p6V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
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
  voltage_map (VDD, 1.20);
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C_VDDL0p6V) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C_VDDL0p6V;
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
  cell (apstep_lswr_2) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 723.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1127.7;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 15.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 299.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 4.5;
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
      capacitance : 0.00704;
      rise_capacitance : 0.00705;
      fall_capacitance : 0.00704;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2488, 0.3911, 0.4782, 0.6200, 0.8550, 1.2440, 1.8898", \
          "0.2901, 0.4323, 0.5194, 0.6613, 0.8961, 1.2852, 1.9311", \
          "0.3312, 0.4731, 0.5603, 0.7021, 0.9370, 1.3260, 1.9721", \
          "0.4142, 0.5556, 0.6427, 0.7844, 1.0195, 1.4086, 2.0548", \
          "0.5796, 0.7207, 0.8075, 0.9491, 1.1842, 1.5734, 2.2190", \
          "0.8583, 1.0236, 1.1104, 1.2510, 1.4853, 1.8742, 2.5200", \
          "1.2651, 1.4970, 1.6014, 1.7515, 1.9906, 2.3808, 3.0274");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0927, 0.2426, 0.3562, 0.5476, 0.8698, 1.4074, 2.3057", \
          "0.0927, 0.2425, 0.3561, 0.5473, 0.8699, 1.4079, 2.3057", \
          "0.0928, 0.2425, 0.3560, 0.5477, 0.8699, 1.4079, 2.3059", \
          "0.0927, 0.2425, 0.3561, 0.5475, 0.8698, 1.4077, 2.3056", \
          "0.0981, 0.2431, 0.3560, 0.5474, 0.8697, 1.4072, 2.3045", \
          "0.1428, 0.2646, 0.3664, 0.5499, 0.8696, 1.4077, 2.3041", \
          "0.2211, 0.3501, 0.4340, 0.5936, 0.8903, 1.4144, 2.3048");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.2244, 1.3423, 1.3965, 1.4746, 1.5973, 1.7977, 2.1305", \
          "1.2399, 1.3576, 1.4117, 1.4901, 1.6125, 1.8130, 2.1457", \
          "1.2707, 1.3884, 1.4425, 1.5206, 1.6432, 1.8435, 2.1762", \
          "1.3478, 1.4655, 1.5197, 1.5978, 1.7203, 1.9206, 2.2533", \
          "1.5199, 1.6376, 1.6918, 1.7699, 1.8923, 2.0926, 2.4254", \
          "1.8801, 1.9979, 2.0515, 2.1300, 2.2523, 2.4525, 2.7850", \
          "2.5985, 2.7159, 2.7699, 2.8482, 2.9705, 3.1707, 3.5028");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1003, 0.1729, 0.2188, 0.3007, 0.4489, 0.7105, 1.1587", \
          "0.1004, 0.1724, 0.2196, 0.3002, 0.4490, 0.7106, 1.1566", \
          "0.1000, 0.1729, 0.2188, 0.3005, 0.4491, 0.7106, 1.1583", \
          "0.1003, 0.1725, 0.2193, 0.3007, 0.4491, 0.7106, 1.1582", \
          "0.1005, 0.1724, 0.2198, 0.3007, 0.4491, 0.7106, 1.1570", \
          "0.1007, 0.1726, 0.2188, 0.3004, 0.4491, 0.7106, 1.1570", \
          "0.1010, 0.1728, 0.2197, 0.3010, 0.4491, 0.7105, 1.1573");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01482, 0.01610, 0.01674, 0.01776, 0.01942, 0.02218, 0.02652", \
          "0.01481, 0.01608, 0.01673, 0.01775, 0.01941, 0.02217, 0.02651", \
          "0.01479, 0.01605, 0.01670, 0.01772, 0.01939, 0.02215, 0.02650", \
          "0.01477, 0.01597, 0.01661, 0.01763, 0.01931, 0.02210, 0.02642", \
          "0.01477, 0.01584, 0.01646, 0.01747, 0.01917, 0.02197, 0.02634", \
          "0.01499, 0.01588, 0.01646, 0.01744, 0.01912, 0.02192, 0.02640", \
          "0.01579, 0.01630, 0.01683, 0.01775, 0.01935, 0.02212, 0.02673");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01808, 0.01945, 0.02008, 0.02097, 0.02231, 0.02449, 0.02816", \
          "0.01786, 0.01921, 0.01984, 0.02072, 0.02206, 0.02424, 0.02791", \
          "0.01775, 0.01910, 0.01973, 0.02060, 0.02193, 0.02412, 0.02778", \
          "0.01765, 0.01899, 0.01961, 0.02049, 0.02182, 0.02401, 0.02768", \
          "0.01758, 0.01893, 0.01954, 0.02041, 0.02174, 0.02394, 0.02759", \
          "0.01756, 0.01889, 0.01954, 0.02037, 0.02169, 0.02387, 0.02754", \
          "0.01760, 0.01892, 0.01952, 0.02038, 0.02170, 0.02387, 0.02752");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00009, -0.00009, -0.00014, -0.00014, -0.00014, -0.00009, -0.00019", \
          "-0.00017, -0.00016, -0.00016, -0.00016, -0.00016, -0.00016, -0.00015", \
          "-0.00017, -0.00017, -0.00017, -0.00017, -0.00017, -0.00017, -0.00017", \
          "-0.00019, -0.00019, -0.00019, -0.00019, -0.00019, -0.00019, -0.00019", \
          "-0.00021, -0.00021, -0.00021, -0.00021, -0.00021, -0.00021, -0.00021", \
          "-0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023, -0.00023", \
          "-0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00025");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00149, 0.00148, 0.00149, 0.00150, 0.00149, 0.00149, 0.00149", \
          "0.00144, 0.00144, 0.00143, 0.00144, 0.00144, 0.00144, 0.00142", \
          "0.00141, 0.00142, 0.00143, 0.00142, 0.00143, 0.00142, 0.00141", \
          "0.00139, 0.00140, 0.00139, 0.00140, 0.00139, 0.00140, 0.00140", \
          "0.00137, 0.00138, 0.00138, 0.00138, 0.00138, 0.00138, 0.00137", \
          "0.00136, 0.00136, 0.00136, 0.00136, 0.00136, 0.00136, 0.00136", \
          "0.00135, 0.00135, 0.00135, 0.00135, 0.00135, 0.00135, 0.00135");
        }
      }
    }
  }
}
