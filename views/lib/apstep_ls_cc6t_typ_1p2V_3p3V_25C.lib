/* apstep_ls_cc6t_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_ls_cc6t at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_cc6t_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.01, 0.01628, 0.02665, 0.04401, 0.07296, 0.1212");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01, 0.01628, 0.02665, 0.04401, 0.07296, 0.1212");
  }
  cell (apstep_ls_cc6t) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 99.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 68.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 2.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 124.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.9;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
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
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.02775;
      rise_capacitance : 0.02784;
      fall_capacitance : 0.02766;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1212;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2561, 0.3899, 0.4797, 0.6263, 0.8690, 1.2734, 1.9457", \
          "0.2965, 0.4279, 0.5181, 0.6653, 0.9085, 1.3128, 1.9891", \
          "0.3400, 0.4699, 0.5598, 0.7068, 0.9517, 1.3567, 2.0315", \
          "0.4301, 0.5592, 0.6485, 0.7938, 1.0385, 1.4437, 2.1175", \
          "0.6046, 0.7313, 0.8193, 0.9652, 1.2074, 1.6114, 2.2877", \
          "0.9263, 1.0512, 1.1388, 1.2848, 1.5284, 1.9308, 2.6026", \
          "1.5171, 1.6487, 1.7396, 1.8884, 2.1341, 2.5422, 3.2194");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1770, 0.3505, 0.4712, 0.6712, 1.0056, 1.5635, 2.4956", \
          "0.1769, 0.3499, 0.4708, 0.6715, 1.0058, 1.5640, 2.4932", \
          "0.1771, 0.3500, 0.4714, 0.6714, 1.0063, 1.5632, 2.4950", \
          "0.1771, 0.3503, 0.4714, 0.6713, 1.0055, 1.5637, 2.4948", \
          "0.1771, 0.3505, 0.4714, 0.6713, 1.0060, 1.5641, 2.4920", \
          "0.1808, 0.3504, 0.4708, 0.6709, 1.0052, 1.5640, 2.4941", \
          "0.1945, 0.3560, 0.4745, 0.6728, 1.0063, 1.5629, 2.4936");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1433, 0.1979, 0.2354, 0.2968, 0.3988, 0.5669, 0.8425", \
          "0.1750, 0.2296, 0.2669, 0.3281, 0.4297, 0.5972, 0.8719", \
          "0.2046, 0.2588, 0.2959, 0.3568, 0.4580, 0.6250, 0.8988", \
          "0.2513, 0.3049, 0.3414, 0.4016, 0.5019, 0.6678, 0.9408", \
          "0.3149, 0.3673, 0.4034, 0.4631, 0.5629, 0.7277, 0.9989", \
          "0.4000, 0.4512, 0.4862, 0.5439, 0.6411, 0.8038, 1.0748", \
          "0.5107, 0.5628, 0.5973, 0.6538, 0.7487, 0.9076, 1.1721");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1168, 0.1914, 0.2420, 0.3227, 0.4508, 0.6517, 0.9694", \
          "0.1152, 0.1890, 0.2392, 0.3194, 0.4470, 0.6473, 0.9649", \
          "0.1153, 0.1880, 0.2378, 0.3176, 0.4444, 0.6441, 0.9614", \
          "0.1220, 0.1907, 0.2390, 0.3172, 0.4425, 0.6413, 0.9578", \
          "0.1345, 0.1983, 0.2446, 0.3206, 0.4444, 0.6413, 0.9557", \
          "0.1581, 0.2134, 0.2555, 0.3263, 0.4458, 0.6404, 0.9551", \
          "0.2006, 0.2476, 0.2842, 0.3477, 0.4583, 0.6441, 0.9518");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00187, -0.00179, -0.00195, -0.00181, -0.00182, -0.00177, -0.00179", \
          "-0.00249, -0.00275, -0.00250, -0.00250, -0.00248, -0.00251, -0.00251", \
          "-0.00258, -0.00240, -0.00259, -0.00260, -0.00260, -0.00260, -0.00260", \
          "-0.00230, -0.00230, -0.00230, -0.00231, -0.00231, -0.00231, -0.00239", \
          "-0.00112, -0.00121, -0.00115, -0.00118, -0.00116, -0.00116, -0.00114", \
          "0.00196, 0.00195, 0.00196, 0.00195, 0.00194, 0.00192, 0.00191", \
          "0.00939, 0.00939, 0.00939, 0.00937, 0.00936, 0.00936, 0.00935");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03849, 0.03855, 0.03848, 0.03846, 0.03854, 0.03858, 0.03855", \
          "0.03808, 0.03808, 0.03808, 0.03807, 0.03809, 0.03810, 0.03810", \
          "0.03817, 0.03817, 0.03817, 0.03805, 0.03818, 0.03819, 0.03818", \
          "0.03869, 0.03867, 0.03868, 0.03864, 0.03855, 0.03868, 0.03868", \
          "0.04016, 0.04008, 0.04021, 0.04015, 0.04015, 0.04015, 0.04015", \
          "0.04375, 0.04375, 0.04374, 0.04368, 0.04371, 0.04370, 0.04370", \
          "0.05165, 0.05167, 0.05167, 0.05169, 0.05169, 0.05169, 0.05172");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.17616, 0.21671, 0.24291, 0.28401, 0.35138, 0.46154, 0.64685", \
          "0.17692, 0.21566, 0.24129, 0.28282, 0.35053, 0.46206, 0.64687", \
          "0.18194, 0.21968, 0.24517, 0.28649, 0.35469, 0.46641, 0.65208", \
          "0.19782, 0.23409, 0.25915, 0.30013, 0.36811, 0.48014, 0.66677", \
          "0.23102, 0.26584, 0.29025, 0.33075, 0.39834, 0.51018, 0.69569", \
          "0.28898, 0.32328, 0.34784, 0.38847, 0.45579, 0.56821, 0.75339", \
          "0.38809, 0.42580, 0.45169, 0.49354, 0.56235, 0.67658, 0.86357");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.18405, 0.20514, 0.21854, 0.23869, 0.26853, 0.31122, 0.37157", \
          "0.17826, 0.19945, 0.21272, 0.23280, 0.26217, 0.30459, 0.36485", \
          "0.17621, 0.19673, 0.20976, 0.22950, 0.25816, 0.30012, 0.35960", \
          "0.17606, 0.19601, 0.20818, 0.22724, 0.25517, 0.29618, 0.35473", \
          "0.17600, 0.19416, 0.20633, 0.22540, 0.25343, 0.29393, 0.35131", \
          "0.17978, 0.19452, 0.20490, 0.22152, 0.24775, 0.28738, 0.34637", \
          "0.19135, 0.20304, 0.21136, 0.22526, 0.24762, 0.28239, 0.33560");
        }
      }
    }
  }
}
