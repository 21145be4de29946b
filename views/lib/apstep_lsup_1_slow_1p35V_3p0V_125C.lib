/* apstep_lsup_1_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_slow_1p35V_3p0V_125C) {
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
  voltage_map (IOVDD, 3.00);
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
    index_2 ("0.001, 0.00899, 0.01456, 0.02377, 0.03918, 0.06488, 0.1077");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00899, 0.01456, 0.02377, 0.03918, 0.06488, 0.1077");
  }
  cell (apstep_lsup_1) {
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 541.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 122.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 160.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 669.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 129.6;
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
      capacitance : 0.01285;
      rise_capacitance : 0.01284;
      fall_capacitance : 0.01285;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1077;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2383, 0.3771, 0.4679, 0.6130, 0.8520, 1.2479, 1.9073", \
          "0.2767, 0.4155, 0.5063, 0.6513, 0.8904, 1.2862, 1.9456", \
          "0.3170, 0.4555, 0.5457, 0.6912, 0.9303, 1.3261, 1.9858", \
          "0.4027, 0.5400, 0.6299, 0.7750, 1.0139, 1.4100, 2.0697", \
          "0.5812, 0.7154, 0.8040, 0.9475, 1.1856, 1.5811, 2.2407", \
          "0.9095, 1.0488, 1.1348, 1.2757, 1.5110, 1.9044, 2.5627", \
          "1.4895, 1.6399, 1.7247, 1.8623, 2.0940, 2.4833, 3.1379");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0931, 0.2628, 0.3812, 0.5816, 0.9196, 1.4845, 2.4589", \
          "0.0935, 0.2631, 0.3812, 0.5815, 0.9195, 1.4932, 2.4714", \
          "0.0932, 0.2626, 0.3814, 0.5815, 0.9194, 1.4941, 2.4641", \
          "0.0935, 0.2630, 0.3812, 0.5815, 0.9183, 1.4944, 2.4594", \
          "0.0965, 0.2633, 0.3811, 0.5815, 0.9194, 1.4941, 2.4618", \
          "0.1173, 0.2709, 0.3845, 0.5815, 0.9192, 1.4864, 2.4485", \
          "0.1403, 0.2899, 0.3972, 0.5866, 0.9201, 1.4853, 2.4398");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.7222, 0.8378, 0.8970, 0.9806, 1.1016, 1.2837, 1.5700", \
          "0.7385, 0.8537, 0.9128, 0.9967, 1.1176, 1.2997, 1.5861", \
          "0.7594, 0.8747, 0.9340, 1.0178, 1.1387, 1.3208, 1.6072", \
          "0.7952, 0.9110, 0.9704, 1.0539, 1.1749, 1.3570, 1.6434", \
          "0.8445, 0.9598, 1.0186, 1.1024, 1.2235, 1.4055, 1.6920", \
          "0.9069, 1.0238, 1.0832, 1.1670, 1.2885, 1.4709, 1.7573", \
          "0.9934, 1.1093, 1.1689, 1.2528, 1.3743, 1.5574, 1.8449");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1104, 0.1946, 0.2427, 0.3164, 0.4386, 0.6477, 1.0082", \
          "0.1100, 0.1946, 0.2428, 0.3171, 0.4396, 0.6483, 1.0082", \
          "0.1105, 0.1945, 0.2433, 0.3168, 0.4392, 0.6473, 1.0077", \
          "0.1110, 0.1946, 0.2424, 0.3157, 0.4389, 0.6483, 1.0096", \
          "0.1099, 0.1946, 0.2428, 0.3161, 0.4386, 0.6480, 1.0073", \
          "0.1125, 0.1960, 0.2441, 0.3180, 0.4420, 0.6495, 1.0090", \
          "0.1113, 0.1961, 0.2445, 0.3187, 0.4414, 0.6502, 1.0130");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00132, -0.00137, -0.00139, -0.00137, -0.00127, -0.00141, -0.00140", \
          "-0.00170, -0.00170, -0.00143, -0.00171, -0.00171, -0.00171, -0.00171", \
          "-0.00164, -0.00163, -0.00148, -0.00164, -0.00148, -0.00164, -0.00164", \
          "-0.00117, -0.00125, -0.00127, -0.00117, -0.00125, -0.00117, -0.00117", \
          "0.00025, 0.00022, 0.00021, 0.00022, 0.00019, 0.00022, 0.00022", \
          "0.00367, 0.00366, 0.00367, 0.00366, 0.00367, 0.00366, 0.00367", \
          "0.01153, 0.01153, 0.01153, 0.01152, 0.01153, 0.01153, 0.01152");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02455, 0.02454, 0.02455, 0.02455, 0.02454, 0.02453, 0.02450", \
          "0.02438, 0.02434, 0.02434, 0.02433, 0.02434, 0.02435, 0.02435", \
          "0.02444, 0.02462, 0.02453, 0.02463, 0.02462, 0.02453, 0.02458", \
          "0.02503, 0.02514, 0.02493, 0.02514, 0.02514, 0.02507, 0.02503", \
          "0.02680, 0.02668, 0.02668, 0.02680, 0.02669, 0.02677, 0.02674", \
          "0.03044, 0.03049, 0.03044, 0.03044, 0.03046, 0.03044, 0.03047", \
          "0.03853, 0.03854, 0.03853, 0.03854, 0.03853, 0.03854, 0.03854");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.14622, 0.14601, 0.14630, 0.14685, 0.14703, 0.14742, 0.14765", \
          "0.14622, 0.14601, 0.14626, 0.14667, 0.14712, 0.14746, 0.14770", \
          "0.14690, 0.14664, 0.14687, 0.14726, 0.14775, 0.14806, 0.14834", \
          "0.15091, 0.15027, 0.15047, 0.15076, 0.15107, 0.15157, 0.15189", \
          "0.16426, 0.16262, 0.16236, 0.16225, 0.16227, 0.16260, 0.16290", \
          "0.19188, 0.18850, 0.18752, 0.18659, 0.18594, 0.18553, 0.18547", \
          "0.23865, 0.23353, 0.23171, 0.22976, 0.22793, 0.22632, 0.22518");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.16627, 0.16218, 0.16114, 0.16047, 0.15977, 0.15898, 0.15845", \
          "0.16141, 0.15732, 0.15644, 0.15558, 0.15487, 0.15424, 0.15372", \
          "0.15941, 0.15530, 0.15439, 0.15359, 0.15288, 0.15220, 0.15173", \
          "0.15799, 0.15397, 0.15320, 0.15219, 0.15147, 0.15094, 0.15033", \
          "0.15613, 0.15199, 0.15106, 0.15025, 0.14947, 0.14889, 0.14833", \
          "0.15471, 0.15052, 0.14943, 0.14854, 0.14783, 0.14715, 0.14660", \
          "0.15605, 0.15183, 0.15082, 0.14993, 0.14916, 0.14852, 0.14800");
        }
      }
    }
  }
}
