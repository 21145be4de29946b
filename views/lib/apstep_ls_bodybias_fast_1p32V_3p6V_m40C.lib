/* apstep_ls_bodybias_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_ls_bodybias at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_ls_bodybias_fast_1p32V_3p6V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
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
  voltage_map (VDD, 1.32);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C;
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
  cell (apstep_ls_bodybias) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 274106.0;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 273690.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 13.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 274484.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 24.3;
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
      capacitance : 0.03007;
      rise_capacitance : 0.03007;
      fall_capacitance : 0.03007;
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
          "0.1595, 0.2191, 0.2589, 0.3239, 0.4321, 0.6112, 0.9087", \
          "0.1957, 0.2551, 0.2946, 0.3598, 0.4677, 0.6468, 0.9443", \
          "0.2338, 0.2929, 0.3323, 0.3973, 0.5052, 0.6843, 0.9818", \
          "0.3100, 0.3692, 0.4083, 0.4730, 0.5808, 0.7599, 1.0573", \
          "0.4391, 0.5078, 0.5475, 0.6123, 0.7201, 0.8994, 1.1971", \
          "0.6429, 0.7352, 0.7817, 0.8499, 0.9602, 1.1412, 1.4405", \
          "0.9737, 1.1073, 1.1717, 1.2563, 1.3763, 1.5651, 1.8709");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0618, 0.1297, 0.1819, 0.2692, 0.4172, 0.6654, 1.0719", \
          "0.0619, 0.1295, 0.1814, 0.2690, 0.4167, 0.6654, 1.0742", \
          "0.0622, 0.1295, 0.1821, 0.2689, 0.4162, 0.6660, 1.0746", \
          "0.0657, 0.1308, 0.1816, 0.2688, 0.4160, 0.6662, 1.0723", \
          "0.0833, 0.1408, 0.1877, 0.2702, 0.4163, 0.6647, 1.0743", \
          "0.1107, 0.1685, 0.2084, 0.2837, 0.4199, 0.6630, 1.0736", \
          "0.1526, 0.2191, 0.2544, 0.3182, 0.4418, 0.6712, 1.0745");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5506, 0.6684, 0.7374, 0.8412, 0.9993, 1.2393, 1.6064", \
          "0.5700, 0.6877, 0.7568, 0.8607, 1.0191, 1.2592, 1.6266", \
          "0.5874, 0.7052, 0.7743, 0.8784, 1.0367, 1.2770, 1.6445", \
          "0.6123, 0.7303, 0.7996, 0.9039, 1.0623, 1.3027, 1.6703", \
          "0.6476, 0.7664, 0.8361, 0.9407, 1.0993, 1.3400, 1.7078", \
          "0.6902, 0.8113, 0.8821, 0.9883, 1.1490, 1.3914, 1.7608", \
          "0.7451, 0.8677, 0.9388, 1.0450, 1.2054, 1.4486, 1.8205");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1945, 0.2964, 0.3609, 0.4612, 0.6190, 0.8670, 1.2607", \
          "0.1954, 0.2971, 0.3615, 0.4617, 0.6193, 0.8672, 1.2608", \
          "0.1959, 0.2974, 0.3618, 0.4619, 0.6193, 0.8671, 1.2610", \
          "0.1966, 0.2979, 0.3623, 0.4621, 0.6195, 0.8674, 1.2610", \
          "0.1988, 0.2994, 0.3634, 0.4630, 0.6201, 0.8679, 1.2614", \
          "0.2017, 0.3030, 0.3678, 0.4684, 0.6260, 0.8735, 1.2655", \
          "0.2032, 0.3031, 0.3670, 0.4671, 0.6254, 0.8760, 1.2739");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00223, -0.00223, -0.00223, -0.00223, -0.00223, -0.00222, -0.00222", \
          "-0.00225, -0.00227, -0.00227, -0.00227, -0.00231, -0.00227, -0.00227", \
          "-0.00148, -0.00148, -0.00148, -0.00150, -0.00146, -0.00148, -0.00148", \
          "0.00092, 0.00093, 0.00093, 0.00092, 0.00091, 0.00091, 0.00092", \
          "0.00684, 0.00683, 0.00682, 0.00682, 0.00683, 0.00683, 0.00684", \
          "0.01967, 0.01968, 0.01968, 0.01968, 0.01968, 0.01968, 0.01969", \
          "0.04605, 0.04608, 0.04607, 0.04608, 0.04609, 0.04608, 0.04611");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03452, 0.03455, 0.03455, 0.03455, 0.03455, 0.03454, 0.03453", \
          "0.03496, 0.03495, 0.03495, 0.03495, 0.03495, 0.03494, 0.03493", \
          "0.03606, 0.03605, 0.03606, 0.03605, 0.03605, 0.03604, 0.03603", \
          "0.03868, 0.03868, 0.03868, 0.03867, 0.03868, 0.03867, 0.03865", \
          "0.04450, 0.04450, 0.04451, 0.04450, 0.04450, 0.04450, 0.04448", \
          "0.05680, 0.05681, 0.05680, 0.05682, 0.05682, 0.05681, 0.05679", \
          "0.08227, 0.08228, 0.08229, 0.08229, 0.08230, 0.08229, 0.08228");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.63761, 0.66450, 0.68071, 0.70510, 0.74225, 0.80050, 0.89276", \
          "0.63201, 0.65759, 0.67345, 0.69769, 0.73486, 0.79314, 0.88564", \
          "0.63490, 0.65883, 0.67424, 0.69822, 0.73537, 0.79393, 0.88668", \
          "0.64923, 0.67125, 0.68581, 0.70888, 0.74570, 0.80447, 0.89834", \
          "0.67690, 0.70068, 0.71523, 0.73808, 0.77467, 0.83335, 0.92804", \
          "0.72101, 0.75198, 0.76872, 0.79358, 0.83165, 0.89141, 0.98802", \
          "0.79315, 0.83843, 0.86105, 0.89201, 0.93579, 1.00019, 1.09865");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.98031, 1.14650, 1.24499, 1.39517, 1.62810, 1.98885, 2.55130", \
          "0.96271, 1.12859, 1.22707, 1.37749, 1.61087, 1.97222, 2.53516", \
          "0.95727, 1.12311, 1.22167, 1.37221, 1.60581, 1.96740, 2.53068", \
          "0.95140, 1.11757, 1.21632, 1.36696, 1.60098, 1.96296, 2.52679", \
          "0.94659, 1.11367, 1.21301, 1.36460, 1.59908, 1.96192, 2.52610", \
          "0.93440, 1.10480, 1.20603, 1.36047, 1.59749, 1.96239, 2.52866", \
          "0.91625, 1.08829, 1.19026, 1.34486, 1.58311, 1.95069, 2.52289");
        }
      }
    }
  }
}
