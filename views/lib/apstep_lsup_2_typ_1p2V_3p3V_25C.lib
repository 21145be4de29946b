/* apstep_lsup_2_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_typ_1p2V_3p3V_25C) {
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
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C;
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
    cell_leakage_power : 51.1;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 30.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 4.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 64.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.7;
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
      capacitance : 0.02274;
      rise_capacitance : 0.02275;
      fall_capacitance : 0.02273;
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
          "0.2392, 0.3603, 0.4363, 0.5614, 0.7724, 1.1250, 1.7128", \
          "0.2792, 0.4003, 0.4762, 0.6013, 0.8123, 1.1649, 1.7524", \
          "0.3214, 0.4424, 0.5183, 0.6433, 0.8543, 1.2068, 1.7947", \
          "0.4113, 0.5321, 0.6076, 0.7325, 0.9432, 1.2957, 1.8830", \
          "0.6029, 0.7222, 0.7970, 0.9206, 1.1302, 1.4818, 2.0696", \
          "0.9844, 1.1046, 1.1770, 1.2980, 1.5045, 1.8532, 2.4386", \
          "1.6889, 1.8188, 1.8896, 2.0073, 2.2096, 2.5534, 3.1337");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0654, 0.2029, 0.3035, 0.4794, 0.7787, 1.2857, 2.1186", \
          "0.0653, 0.2028, 0.3032, 0.4794, 0.7784, 1.2880, 2.1189", \
          "0.0654, 0.2028, 0.3035, 0.4794, 0.7787, 1.2857, 2.1182", \
          "0.0649, 0.2026, 0.3032, 0.4794, 0.7785, 1.2882, 2.1119", \
          "0.0648, 0.2024, 0.3035, 0.4793, 0.7785, 1.2858, 2.1203", \
          "0.0761, 0.2061, 0.3051, 0.4795, 0.7786, 1.2871, 2.1177", \
          "0.0973, 0.2222, 0.3152, 0.4825, 0.7796, 1.2784, 2.1207");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5600, 0.6511, 0.6949, 0.7565, 0.8460, 0.9814, 1.1970", \
          "0.5801, 0.6709, 0.7147, 0.7762, 0.8656, 1.0011, 1.2167", \
          "0.6066, 0.6972, 0.7410, 0.8025, 0.8919, 1.0275, 1.2430", \
          "0.6528, 0.7432, 0.7871, 0.8486, 0.9379, 1.0735, 1.2892", \
          "0.7205, 0.8109, 0.8546, 0.9161, 1.0056, 1.1410, 1.3566", \
          "0.8088, 0.8998, 0.9437, 1.0055, 1.0952, 1.2308, 1.4469", \
          "0.9268, 1.0176, 1.0616, 1.1233, 1.2129, 1.3487, 1.5646");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0707, 0.1341, 0.1689, 0.2233, 0.3148, 0.4698, 0.7414", \
          "0.0706, 0.1342, 0.1688, 0.2235, 0.3150, 0.4689, 0.7415", \
          "0.0711, 0.1336, 0.1691, 0.2234, 0.3151, 0.4697, 0.7414", \
          "0.0705, 0.1336, 0.1689, 0.2236, 0.3151, 0.4687, 0.7415", \
          "0.0708, 0.1344, 0.1692, 0.2236, 0.3151, 0.4691, 0.7413", \
          "0.0718, 0.1347, 0.1704, 0.2246, 0.3147, 0.4708, 0.7414", \
          "0.0716, 0.1351, 0.1699, 0.2245, 0.3160, 0.4702, 0.7427");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00228, -0.00229, -0.00229, -0.00228, -0.00228, -0.00228, -0.00228", \
          "-0.00255, -0.00261, -0.00254, -0.00261, -0.00255, -0.00248, -0.00261", \
          "-0.00263, -0.00267, -0.00267, -0.00272, -0.00264, -0.00267, -0.00267", \
          "-0.00254, -0.00259, -0.00256, -0.00258, -0.00258, -0.00256, -0.00254", \
          "-0.00208, -0.00208, -0.00208, -0.00208, -0.00208, -0.00207, -0.00208", \
          "-0.00073, -0.00073, -0.00073, -0.00073, -0.00073, -0.00073, -0.00074", \
          "0.00253, 0.00253, 0.00253, 0.00254, 0.00253, 0.00253, 0.00253");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02186, 0.02186, 0.02186, 0.02186, 0.02185, 0.02186, 0.02184", \
          "0.02161, 0.02161, 0.02161, 0.02162, 0.02161, 0.02161, 0.02162", \
          "0.02163, 0.02163, 0.02163, 0.02163, 0.02163, 0.02163, 0.02161", \
          "0.02183, 0.02183, 0.02183, 0.02183, 0.02181, 0.02183, 0.02183", \
          "0.02245, 0.02245, 0.02243, 0.02246, 0.02245, 0.02245, 0.02245", \
          "0.02399, 0.02398, 0.02398, 0.02399, 0.02399, 0.02399, 0.02399", \
          "0.02750, 0.02750, 0.02751, 0.02750, 0.02750, 0.02750, 0.02750");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.31024, 0.30648, 0.30724, 0.30890, 0.31072, 0.31278, 0.31264", \
          "0.30984, 0.30606, 0.30675, 0.30838, 0.31031, 0.30935, 0.31208", \
          "0.31185, 0.30822, 0.30902, 0.31038, 0.31224, 0.31420, 0.31419", \
          "0.32259, 0.31862, 0.31943, 0.32052, 0.32195, 0.32384, 0.32386", \
          "0.36261, 0.35773, 0.35724, 0.35690, 0.35705, 0.35820, 0.35643", \
          "0.46737, 0.45594, 0.45272, 0.44923, 0.44586, 0.44339, 0.43986", \
          "0.66282, 0.64177, 0.63536, 0.62800, 0.61976, 0.61172, 0.60337");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.37096, 0.35144, 0.34687, 0.34280, 0.33868, 0.33575, 0.33309", \
          "0.36144, 0.34170, 0.33685, 0.33274, 0.32890, 0.32567, 0.32297", \
          "0.35839, 0.33844, 0.33368, 0.32951, 0.32573, 0.32245, 0.31961", \
          "0.35697, 0.33695, 0.33213, 0.32794, 0.32414, 0.32088, 0.31824", \
          "0.35727, 0.33712, 0.33229, 0.32811, 0.32429, 0.32103, 0.31841", \
          "0.36008, 0.33962, 0.33463, 0.33026, 0.32644, 0.32311, 0.32054", \
          "0.36666, 0.34609, 0.34112, 0.33681, 0.33298, 0.32973, 0.32709");
        }
      }
    }
  }
}
