/* apstep_lsup_4_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_fast_1p65V_3p6V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.65;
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
  voltage_map (VDD, 1.65);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p65V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.65;
  }
  default_operating_conditions : sg13g2_io_fast_1p65V_3p6V_m40C;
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
  cell (apstep_lsup_4) {
    area : 130.637;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 325.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 175.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 20.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 449.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 6.6;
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
      capacitance : 0.03567;
      rise_capacitance : 0.03566;
      fall_capacitance : 0.03567;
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
          "0.0835, 0.1251, 0.1534, 0.1997, 0.2757, 0.4003, 0.6075", \
          "0.1164, 0.1576, 0.1855, 0.2315, 0.3072, 0.4316, 0.6390", \
          "0.1500, 0.1902, 0.2174, 0.2625, 0.3376, 0.4616, 0.6688", \
          "0.2036, 0.2449, 0.2713, 0.3152, 0.3891, 0.5122, 0.7186", \
          "0.2869, 0.3310, 0.3569, 0.3998, 0.4721, 0.5936, 0.7985", \
          "0.4188, 0.4672, 0.4939, 0.5356, 0.6061, 0.7252, 0.9275", \
          "0.6343, 0.6880, 0.7164, 0.7578, 0.8263, 0.9426, 1.1413");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0239, 0.0757, 0.1142, 0.1747, 0.2782, 0.4520, 0.7426", \
          "0.0239, 0.0758, 0.1139, 0.1747, 0.2782, 0.4521, 0.7440", \
          "0.0252, 0.0757, 0.1140, 0.1746, 0.2780, 0.4519, 0.7436", \
          "0.0301, 0.0775, 0.1135, 0.1745, 0.2779, 0.4520, 0.7446", \
          "0.0372, 0.0834, 0.1175, 0.1761, 0.2789, 0.4525, 0.7424", \
          "0.0484, 0.0931, 0.1250, 0.1803, 0.2801, 0.4527, 0.7428", \
          "0.0635, 0.1071, 0.1362, 0.1884, 0.2837, 0.4537, 0.7458");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2670, 0.3075, 0.3280, 0.3565, 0.3969, 0.4551, 0.5430", \
          "0.2814, 0.3217, 0.3422, 0.3705, 0.4108, 0.4692, 0.5570", \
          "0.2943, 0.3345, 0.3550, 0.3833, 0.4236, 0.4820, 0.5698", \
          "0.3118, 0.3522, 0.3724, 0.4007, 0.4410, 0.4993, 0.5871", \
          "0.3325, 0.3733, 0.3937, 0.4224, 0.4628, 0.5216, 0.6097", \
          "0.3662, 0.4069, 0.4274, 0.4559, 0.4964, 0.5551, 0.6432", \
          "0.4146, 0.4571, 0.4785, 0.5083, 0.5503, 0.6110, 0.7010");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0453, 0.0736, 0.0877, 0.1099, 0.1442, 0.2015, 0.2998", \
          "0.0452, 0.0737, 0.0875, 0.1100, 0.1441, 0.2017, 0.3000", \
          "0.0452, 0.0736, 0.0879, 0.1100, 0.1444, 0.2018, 0.3000", \
          "0.0450, 0.0731, 0.0878, 0.1103, 0.1442, 0.2018, 0.2998", \
          "0.0458, 0.0745, 0.0889, 0.1113, 0.1456, 0.2027, 0.3005", \
          "0.0459, 0.0745, 0.0891, 0.1109, 0.1458, 0.2031, 0.3011", \
          "0.0500, 0.0802, 0.0951, 0.1175, 0.1528, 0.2097, 0.3073");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00313, -0.00313, -0.00315, -0.00312, -0.00313, -0.00314, -0.00317", \
          "-0.00305, -0.00306, -0.00306, -0.00305, -0.00305, -0.00305, -0.00313", \
          "-0.00134, -0.00134, -0.00134, -0.00134, -0.00132, -0.00134, -0.00134", \
          "0.00336, 0.00333, 0.00332, 0.00334, 0.00334, 0.00333, 0.00334", \
          "0.01444, 0.01444, 0.01445, 0.01444, 0.01444, 0.01443, 0.01443", \
          "0.03865, 0.03866, 0.03865, 0.03865, 0.03865, 0.03865, 0.03864", \
          "0.08925, 0.08929, 0.08925, 0.08928, 0.08925, 0.08928, 0.08929");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04305, 0.04306, 0.04305, 0.04305, 0.04305, 0.04305, 0.04305", \
          "0.04400, 0.04399, 0.04400, 0.04400, 0.04400, 0.04400, 0.04400", \
          "0.04626, 0.04626, 0.04627, 0.04627, 0.04627, 0.04626, 0.04626", \
          "0.05161, 0.05162, 0.05161, 0.05162, 0.05161, 0.05161, 0.05161", \
          "0.06338, 0.06337, 0.06338, 0.06336, 0.06337, 0.06337, 0.06338", \
          "0.08815, 0.08815, 0.08815, 0.08814, 0.08814, 0.08814, 0.08815", \
          "0.13920, 0.13923, 0.13920, 0.13920, 0.13921, 0.13922, 0.13920");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.47568, 0.48354, 0.49144, 0.50184, 0.51221, 0.52058, 0.52387", \
          "0.49149, 0.49757, 0.50406, 0.51249, 0.52155, 0.52962, 0.53352", \
          "0.52610, 0.52676, 0.53053, 0.53596, 0.54212, 0.54853, 0.55138", \
          "0.60131, 0.59436, 0.59444, 0.59516, 0.59665, 0.59902, 0.59897", \
          "0.74596, 0.72831, 0.72459, 0.72001, 0.71528, 0.71038, 0.70358", \
          "1.00752, 0.97570, 0.96763, 0.95717, 0.94465, 0.93019, 0.91400", \
          "1.46587, 1.41789, 1.40437, 1.38675, 1.36604, 1.34111, 1.31353");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.64014, 0.60222, 0.58879, 0.57524, 0.56321, 0.55253, 0.54362", \
          "0.62267, 0.58413, 0.57047, 0.55678, 0.54398, 0.53363, 0.52478", \
          "0.61981, 0.58130, 0.56759, 0.55372, 0.54125, 0.53063, 0.52166", \
          "0.61762, 0.57897, 0.56483, 0.55070, 0.53820, 0.52710, 0.51827", \
          "0.61762, 0.57855, 0.56435, 0.54995, 0.53703, 0.52606, 0.51695", \
          "0.63323, 0.59396, 0.57961, 0.56511, 0.55218, 0.54110, 0.53184", \
          "0.72535, 0.68337, 0.66788, 0.65143, 0.63651, 0.62376, 0.61296");
        }
      }
    }
  }
}
