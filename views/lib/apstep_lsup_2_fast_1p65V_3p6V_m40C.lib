/* apstep_lsup_2_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_fast_1p65V_3p6V_m40C) {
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
  cell (apstep_lsup_2) {
    area : 108.864;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 319.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 175.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 11.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 449.1;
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
      capacitance : 0.02362;
      rise_capacitance : 0.02362;
      fall_capacitance : 0.02363;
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
          "0.0861, 0.1672, 0.2220, 0.3110, 0.4592, 0.7061, 1.1167", \
          "0.1188, 0.1986, 0.2531, 0.3417, 0.4901, 0.7371, 1.1484", \
          "0.1511, 0.2287, 0.2823, 0.3704, 0.5185, 0.7655, 1.1762", \
          "0.2015, 0.2783, 0.3307, 0.4178, 0.5650, 0.8114, 1.2224", \
          "0.2786, 0.3565, 0.4079, 0.4932, 0.6387, 0.8836, 1.2940", \
          "0.3986, 0.4803, 0.5299, 0.6133, 0.7562, 0.9986, 1.4061", \
          "0.5907, 0.6785, 0.7269, 0.8080, 0.9476, 1.1860, 1.5894");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0287, 0.1321, 0.2045, 0.3265, 0.5317, 0.8756, 1.4485", \
          "0.0287, 0.1321, 0.2045, 0.3265, 0.5319, 0.8806, 1.4489", \
          "0.0303, 0.1329, 0.2045, 0.3265, 0.5326, 0.8795, 1.4481", \
          "0.0355, 0.1322, 0.2046, 0.3265, 0.5325, 0.8801, 1.4488", \
          "0.0428, 0.1358, 0.2058, 0.3272, 0.5323, 0.8821, 1.4497", \
          "0.0540, 0.1416, 0.2087, 0.3280, 0.5327, 0.8792, 1.4485", \
          "0.0693, 0.1516, 0.2154, 0.3303, 0.5336, 0.8764, 1.4470");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2824, 0.3482, 0.3803, 0.4258, 0.4926, 0.5955, 0.7616", \
          "0.2953, 0.3609, 0.3929, 0.4383, 0.5051, 0.6080, 0.7741", \
          "0.3072, 0.3727, 0.4047, 0.4502, 0.5170, 0.6198, 0.7860", \
          "0.3233, 0.3888, 0.4207, 0.4663, 0.5330, 0.6359, 0.8020", \
          "0.3429, 0.4090, 0.4411, 0.4869, 0.5542, 0.6573, 0.8235", \
          "0.3760, 0.4422, 0.4744, 0.5201, 0.5873, 0.6904, 0.8570", \
          "0.4268, 0.4960, 0.5297, 0.5770, 0.6464, 0.7514, 0.9189");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0521, 0.0980, 0.1235, 0.1643, 0.2334, 0.3531, 0.5621", \
          "0.0519, 0.0981, 0.1244, 0.1644, 0.2336, 0.3531, 0.5620", \
          "0.0521, 0.0977, 0.1247, 0.1645, 0.2328, 0.3530, 0.5624", \
          "0.0517, 0.0980, 0.1246, 0.1646, 0.2331, 0.3531, 0.5625", \
          "0.0529, 0.0993, 0.1259, 0.1656, 0.2349, 0.3530, 0.5608", \
          "0.0531, 0.0992, 0.1257, 0.1656, 0.2344, 0.3539, 0.5619", \
          "0.0580, 0.1063, 0.1328, 0.1731, 0.2418, 0.3593, 0.5656");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00429, -0.00431, -0.00433, -0.00429, -0.00433, -0.00431, -0.00427", \
          "-0.00364, -0.00365, -0.00365, -0.00365, -0.00365, -0.00361, -0.00365", \
          "-0.00178, -0.00181, -0.00178, -0.00177, -0.00178, -0.00178, -0.00173", \
          "0.00305, 0.00305, 0.00305, 0.00305, 0.00305, 0.00305, 0.00305", \
          "0.01430, 0.01430, 0.01431, 0.01430, 0.01429, 0.01429, 0.01430", \
          "0.03864, 0.03863, 0.03863, 0.03863, 0.03863, 0.03862, 0.03864", \
          "0.08938, 0.08940, 0.08938, 0.08940, 0.08937, 0.08941, 0.08940");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04157, 0.04158, 0.04158, 0.04157, 0.04159, 0.04158, 0.04157", \
          "0.04299, 0.04299, 0.04299, 0.04299, 0.04299, 0.04299, 0.04299", \
          "0.04537, 0.04537, 0.04537, 0.04537, 0.04537, 0.04537, 0.04538", \
          "0.05084, 0.05084, 0.05083, 0.05084, 0.05084, 0.05084, 0.05084", \
          "0.06269, 0.06270, 0.06271, 0.06271, 0.06269, 0.06272, 0.06271", \
          "0.08759, 0.08759, 0.08760, 0.08759, 0.08760, 0.08760, 0.08761", \
          "0.13875, 0.13875, 0.13877, 0.13875, 0.13876, 0.13875, 0.13876");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.31764, 0.33103, 0.33692, 0.34339, 0.34693, 0.34839, 0.35172", \
          "0.32622, 0.33695, 0.34215, 0.34736, 0.35188, 0.35339, 0.35665", \
          "0.34577, 0.35147, 0.35513, 0.35897, 0.36292, 0.36620, 0.36767", \
          "0.38826, 0.38745, 0.38863, 0.39019, 0.39222, 0.39232, 0.39568", \
          "0.47039, 0.46193, 0.46013, 0.45812, 0.45656, 0.45599, 0.45475", \
          "0.62036, 0.60176, 0.59627, 0.59008, 0.58337, 0.57762, 0.57229", \
          "0.88553, 0.85446, 0.84503, 0.83416, 0.82117, 0.80781, 0.79560");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.43330, 0.40508, 0.39784, 0.39127, 0.38532, 0.38035, 0.37607", \
          "0.41984, 0.39110, 0.38352, 0.37679, 0.37058, 0.36565, 0.36170", \
          "0.41746, 0.38857, 0.38100, 0.37428, 0.36828, 0.36317, 0.35929", \
          "0.41464, 0.38561, 0.37787, 0.37101, 0.36491, 0.35983, 0.35595", \
          "0.41491, 0.38542, 0.37749, 0.37045, 0.36431, 0.35917, 0.35523", \
          "0.42849, 0.39877, 0.39082, 0.38376, 0.37756, 0.37240, 0.36837", \
          "0.49663, 0.46450, 0.45532, 0.44711, 0.43997, 0.43398, 0.42915");
        }
      }
    }
  }
}
