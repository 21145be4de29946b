/* apstep_lsup_1_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.01951, 0.0324, 0.05373, 0.08943, 0.14893, 0.2481");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01951, 0.0324, 0.05373, 0.08943, 0.14893, 0.2481");
  }
  cell (apstep_lsup_1) {
    area : 87.0912;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 36.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 22.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 2.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 1.7;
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
      capacitance : 0.00956;
      rise_capacitance : 0.00955;
      fall_capacitance : 0.00958;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.2481;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.4621, 0.6132, 0.6975, 0.8396, 1.0816, 1.4934, 2.1795", \
          "0.4993, 0.6501, 0.7344, 0.8763, 1.1186, 1.5302, 2.2144", \
          "0.5394, 0.6902, 0.7745, 0.9167, 1.1592, 1.5704, 2.2559", \
          "0.6301, 0.7807, 0.8653, 1.0074, 1.2499, 1.6590, 2.3477", \
          "0.8284, 0.9785, 1.0633, 1.2053, 1.4476, 1.8578, 2.5467", \
          "1.2453, 1.3948, 1.4794, 1.6214, 1.8633, 2.2738, 2.9570", \
          "2.0878, 2.2321, 2.3157, 2.4564, 2.6968, 3.1055, 3.7919");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0989, 0.2465, 0.3590, 0.5608, 0.9229, 1.5230, 2.4919", \
          "0.0985, 0.2467, 0.3587, 0.5614, 0.9255, 1.5234, 2.4900", \
          "0.0977, 0.2465, 0.3586, 0.5619, 0.9243, 1.5216, 2.4856", \
          "0.0972, 0.2454, 0.3586, 0.5618, 0.9125, 1.5083, 2.4840", \
          "0.0966, 0.2453, 0.3583, 0.5624, 0.9229, 1.5177, 2.4951", \
          "0.0940, 0.2438, 0.3576, 0.5623, 0.9143, 1.5274, 2.4842", \
          "0.0874, 0.2395, 0.3554, 0.5623, 0.9206, 1.5234, 2.4876");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.6209, 0.7361, 0.7923, 0.8725, 0.9937, 1.1859, 1.5022", \
          "0.6436, 0.7583, 0.8145, 0.8947, 1.0159, 1.2082, 1.5245", \
          "0.6717, 0.7868, 0.8426, 0.9229, 1.0441, 1.2362, 1.5526", \
          "0.7249, 0.8399, 0.8957, 0.9761, 1.0972, 1.2895, 1.6057", \
          "0.8081, 0.9230, 0.9789, 1.0592, 1.1804, 1.3726, 1.6888", \
          "0.9245, 1.0396, 1.0957, 1.1759, 1.2972, 1.4895, 1.8056", \
          "1.0937, 1.2085, 1.2647, 1.3450, 1.4664, 1.6588, 1.9755");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0729, 0.1572, 0.2050, 0.2845, 0.4213, 0.6615, 1.0761", \
          "0.0724, 0.1577, 0.2054, 0.2846, 0.4214, 0.6616, 1.0758", \
          "0.0723, 0.1569, 0.2054, 0.2846, 0.4215, 0.6609, 1.0759", \
          "0.0724, 0.1565, 0.2054, 0.2848, 0.4210, 0.6615, 1.0724", \
          "0.0725, 0.1575, 0.2055, 0.2854, 0.4213, 0.6617, 1.0776", \
          "0.0726, 0.1575, 0.2056, 0.2858, 0.4218, 0.6617, 1.0767", \
          "0.0725, 0.1580, 0.2060, 0.2850, 0.4215, 0.6624, 1.0745");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00123, -0.00110, -0.00109, -0.00109, -0.00109, -0.00109, -0.00115", \
          "-0.00136, -0.00131, -0.00131, -0.00131, -0.00131, -0.00130, -0.00124", \
          "-0.00136, -0.00134, -0.00136, -0.00134, -0.00134, -0.00134, -0.00134", \
          "-0.00124, -0.00126, -0.00127, -0.00126, -0.00126, -0.00128, -0.00126", \
          "-0.00088, -0.00088, -0.00088, -0.00088, -0.00089, -0.00088, -0.00088", \
          "0.00016, 0.00017, 0.00015, 0.00016, 0.00016, 0.00016, 0.00016", \
          "0.00267, 0.00267, 0.00267, 0.00267, 0.00267, 0.00267, 0.00267");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01458, 0.01455, 0.01455, 0.01456, 0.01457, 0.01456, 0.01455", \
          "0.01436, 0.01439, 0.01439, 0.01437, 0.01435, 0.01440, 0.01437", \
          "0.01436, 0.01436, 0.01441, 0.01438, 0.01435, 0.01442, 0.01438", \
          "0.01457, 0.01454, 0.01456, 0.01454, 0.01452, 0.01457, 0.01454", \
          "0.01501, 0.01501, 0.01500, 0.01501, 0.01500, 0.01500, 0.01501", \
          "0.01616, 0.01616, 0.01616, 0.01616, 0.01616, 0.01616, 0.01615", \
          "0.01876, 0.01877, 0.01876, 0.01876, 0.01876, 0.01877, 0.01877");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.25811, 0.24063, 0.23589, 0.23146, 0.22751, 0.22430, 0.22279", \
          "0.25581, 0.23863, 0.23387, 0.22936, 0.22558, 0.22237, 0.22066", \
          "0.25505, 0.23802, 0.23360, 0.22895, 0.22525, 0.22279, 0.22025", \
          "0.25856, 0.24161, 0.23768, 0.23272, 0.22896, 0.22597, 0.22397", \
          "0.27336, 0.25644, 0.25202, 0.24799, 0.24365, 0.24153, 0.23851", \
          "0.31218, 0.29620, 0.29114, 0.28717, 0.28293, 0.28149, 0.27896", \
          "0.39769, 0.38230, 0.37697, 0.37174, 0.36613, 0.36097, 0.35711");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.23778, 0.22336, 0.22103, 0.21885, 0.21741, 0.21599, 0.21495", \
          "0.23238, 0.21824, 0.21576, 0.21386, 0.21231, 0.21083, 0.20982", \
          "0.23039, 0.21621, 0.21387, 0.21179, 0.21039, 0.20877, 0.20776", \
          "0.23001, 0.21585, 0.21349, 0.21137, 0.20956, 0.20841, 0.20734", \
          "0.23205, 0.21785, 0.21544, 0.21334, 0.21186, 0.21023, 0.20930", \
          "0.23603, 0.22164, 0.21907, 0.21702, 0.21534, 0.21399, 0.21296", \
          "0.24391, 0.22947, 0.22686, 0.22477, 0.22311, 0.22177, 0.22076");
        }
      }
    }
  }
}
