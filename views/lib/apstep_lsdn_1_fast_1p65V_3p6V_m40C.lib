/* apstep_lsdn_1_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 45 table points. */
library (apstep_lsdn_1_fast_1p65V_3p6V_m40C) {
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
  cell (apstep_lsdn_1) {
    area : 30.8448;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 337.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 547.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 126.6;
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
      capacitance : 0.00491;
      rise_capacitance : 0.00491;
      fall_capacitance : 0.00491;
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
          "0.0523, 0.1045, 0.1369, 0.1902, 0.2784, 0.4266, 0.6712", \
          "0.0572, 0.1119, 0.1443, 0.1976, 0.2863, 0.4345, 0.6792", \
          "0.0458, 0.1022, 0.1361, 0.1902, 0.2788, 0.4272, 0.6721", \
          "0.0100, 0.0684, 0.1018, 0.1562, 0.2470, 0.3952, 0.6414", \
          "-0.0827, -0.0202, 0.0132, 0.0670, 0.1568, 0.3058, 0.5539", \
          "-0.3000, -0.2308, -0.1964, -0.1429, -0.0541, 0.0951, 0.3423", \
          "-0.7797, -0.7018, -0.6648, -0.6103, -0.5224, -0.3752, -0.1284");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0149, 0.0812, 0.1286, 0.2068, 0.3389, 0.5593, 0.9269", \
          "0.0179, 0.0823, 0.1283, 0.2093, 0.3415, 0.5620, 0.9251", \
          "0.0203, 0.0856, 0.1321, 0.2116, 0.3446, 0.5609, 0.9264", \
          "0.0246, 0.0877, 0.1339, 0.2121, 0.3444, 0.5642, 0.9264", \
          "0.0313, 0.0922, 0.1358, 0.2154, 0.3449, 0.5653, 0.9311", \
          "0.0422, 0.1026, 0.1430, 0.2169, 0.3471, 0.5660, 0.9369", \
          "0.0580, 0.1199, 0.1576, 0.2253, 0.3512, 0.5764, 0.9402");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1130, 0.1593, 0.1829, 0.2195, 0.2792, 0.3784, 0.5438", \
          "0.1516, 0.1977, 0.2213, 0.2578, 0.3176, 0.4168, 0.5816", \
          "0.2003, 0.2464, 0.2699, 0.3065, 0.3662, 0.4654, 0.6312", \
          "0.3016, 0.3475, 0.3711, 0.4076, 0.4674, 0.5667, 0.7321", \
          "0.4975, 0.5466, 0.5704, 0.6070, 0.6667, 0.7658, 0.9309", \
          "0.8538, 0.9095, 0.9355, 0.9736, 1.0341, 1.1333, 1.2983", \
          "1.5170, 1.5818, 1.6109, 1.6514, 1.7124, 1.8114, 1.9772");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0212, 0.0621, 0.0893, 0.1366, 0.2186, 0.3612, 0.5889", \
          "0.0211, 0.0620, 0.0891, 0.1368, 0.2186, 0.3599, 0.5904", \
          "0.0212, 0.0621, 0.0892, 0.1366, 0.2188, 0.3606, 0.5909", \
          "0.0214, 0.0621, 0.0895, 0.1367, 0.2192, 0.3587, 0.5912", \
          "0.0280, 0.0663, 0.0921, 0.1378, 0.2198, 0.3594, 0.5931", \
          "0.0401, 0.0785, 0.1028, 0.1454, 0.2230, 0.3613, 0.5946", \
          "0.0579, 0.0966, 0.1201, 0.1589, 0.2319, 0.3671, 0.5939");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01413, 0.01425, 0.01436, 0.01437, 0.01423, 0.01425, 0.01407", \
          "0.01292, 0.01263, 0.01274, 0.01284, 0.01284, 0.01274, 0.01268", \
          "0.01273, 0.01218, 0.01228, 0.01237, 0.01237, 0.01231, 0.01227", \
          "0.01288, 0.01190, 0.01193, 0.01200, 0.01205, 0.01185, 0.01194", \
          "0.01426, 0.01212, 0.01199, 0.01194, 0.01194, 0.01195, 0.01168", \
          "0.00265, 0.01316, 0.01274, 0.01248, 0.01233, 0.01224, 0.01213", \
          "0.00753, 0.00138, 0.00047, 0.01410, 0.01361, 0.01330, 0.01288");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01413, 0.01425, 0.01436, 0.01437, 0.01423, 0.01425, 0.01407", \
          "0.01292, 0.01263, 0.01274, 0.01284, 0.01284, 0.01274, 0.01268", \
          "0.01273, 0.01218, 0.01228, 0.01237, 0.01237, 0.01231, 0.01227", \
          "0.01288, 0.01190, 0.01193, 0.01200, 0.01205, 0.01185, 0.01194", \
          "0.01426, 0.01212, 0.01199, 0.01194, 0.01194, 0.01195, 0.01168", \
          "0.03161, 0.01316, 0.01274, 0.01248, 0.01233, 0.01224, 0.01213", \
          "0.03663, 0.02990, 0.02905, 0.01410, 0.01361, 0.01330, 0.01288");
        }
      }
    }
  }
}
