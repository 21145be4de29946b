/* apstep_lsupen_1_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsupen_1_slow_1p08V_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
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
  voltage_map (VDD, 1.08);
  voltage_map (IOVDD, 3.00);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_3p0V_125C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00863, 0.01395, 0.02274, 0.03747, 0.062, 0.1029");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00863, 0.01395, 0.02274, 0.03747, 0.062, 0.1029");
  }
  cell (apstep_lsupen_1) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 411.1;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 173.8;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 79.6;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 139.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 423.9;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 170.3;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 423.9;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 154.3;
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
      isolation_cell_data_pin : true;
      capacitance : 0.01416;
      rise_capacitance : 0.01425;
      fall_capacitance : 0.01408;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00623;
      rise_capacitance : 0.00623;
      fall_capacitance : 0.00623;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.1029;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "1.1129, 1.3071, 1.4106, 1.5557, 1.7737, 2.1373, 2.7524", \
          "1.1514, 1.3463, 1.4495, 1.5943, 1.8124, 2.1760, 2.7912", \
          "1.1923, 1.3865, 1.4903, 1.6352, 1.8533, 2.2164, 2.8318", \
          "1.2774, 1.4717, 1.5757, 1.7204, 1.9385, 2.3019, 2.9172", \
          "1.4617, 1.6562, 1.7593, 1.9045, 2.1224, 2.4857, 3.1012", \
          "1.8602, 2.0547, 2.1585, 2.3034, 2.5209, 2.8842, 3.4994", \
          "2.7158, 2.9103, 3.0136, 3.1590, 3.3765, 3.7387, 4.3524");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2935, 0.4447, 0.5300, 0.6763, 0.9488, 1.4542, 2.3752", \
          "0.2921, 0.4419, 0.5303, 0.6763, 0.9489, 1.4548, 2.3664", \
          "0.2934, 0.4429, 0.5304, 0.6763, 0.9489, 1.4541, 2.3648", \
          "0.2915, 0.4447, 0.5303, 0.6744, 0.9486, 1.4528, 2.3649", \
          "0.2932, 0.4427, 0.5283, 0.6744, 0.9489, 1.4538, 2.3544", \
          "0.2914, 0.4436, 0.5296, 0.6743, 0.9490, 1.4544, 2.3752", \
          "0.2906, 0.4442, 0.5286, 0.6754, 0.9491, 1.4533, 2.3730");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.3707, 1.4903, 1.5530, 1.6419, 1.7699, 1.9561, 2.2397", \
          "1.3900, 1.5094, 1.5726, 1.6614, 1.7894, 1.9755, 2.2592", \
          "1.4146, 1.5340, 1.5972, 1.6858, 1.8139, 1.9999, 2.2836", \
          "1.4659, 1.5850, 1.6481, 1.7370, 1.8649, 2.0508, 2.3346", \
          "1.5549, 1.6739, 1.7370, 1.8256, 1.9535, 2.1396, 2.4233", \
          "1.6887, 1.8074, 1.8706, 1.9593, 2.0872, 2.2731, 2.5569", \
          "1.8671, 1.9861, 2.0494, 2.1385, 2.2664, 2.4527, 2.7365");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1520, 0.2356, 0.2833, 0.3566, 0.4751, 0.6725, 1.0057", \
          "0.1507, 0.2346, 0.2831, 0.3567, 0.4751, 0.6726, 1.0046", \
          "0.1515, 0.2357, 0.2824, 0.3575, 0.4752, 0.6727, 1.0058", \
          "0.1515, 0.2347, 0.2832, 0.3574, 0.4753, 0.6723, 1.0063", \
          "0.1519, 0.2352, 0.2829, 0.3569, 0.4758, 0.6710, 1.0044", \
          "0.1517, 0.2346, 0.2829, 0.3578, 0.4747, 0.6726, 1.0057", \
          "0.1521, 0.2350, 0.2848, 0.3585, 0.4772, 0.6731, 1.0066");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00100, -0.00091, -0.00100, -0.00100, -0.00099, -0.00099, -0.00101", \
          "-0.00123, -0.00140, -0.00124, -0.00124, -0.00124, -0.00112, -0.00109", \
          "-0.00131, -0.00120, -0.00132, -0.00132, -0.00131, -0.00132, -0.00123", \
          "-0.00135, -0.00135, -0.00135, -0.00135, -0.00133, -0.00137, -0.00132", \
          "-0.00123, -0.00123, -0.00123, -0.00120, -0.00123, -0.00126, -0.00123", \
          "-0.00078, -0.00078, -0.00078, -0.00078, -0.00078, -0.00078, -0.00078", \
          "0.00039, 0.00039, 0.00039, 0.00039, 0.00039, 0.00039, 0.00039");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01636, 0.01643, 0.01638, 0.01638, 0.01633, 0.01640, 0.01641", \
          "0.01622, 0.01623, 0.01622, 0.01622, 0.01621, 0.01640, 0.01640", \
          "0.01618, 0.01618, 0.01617, 0.01617, 0.01617, 0.01618, 0.01631", \
          "0.01619, 0.01618, 0.01619, 0.01619, 0.01619, 0.01618, 0.01619", \
          "0.01635, 0.01637, 0.01635, 0.01635, 0.01635, 0.01635, 0.01638", \
          "0.01685, 0.01683, 0.01684, 0.01682, 0.01682, 0.01683, 0.01684", \
          "0.01805, 0.01805, 0.01806, 0.01805, 0.01805, 0.01805, 0.01806");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.30577, 0.29180, 0.28760, 0.28306, 0.27845, 0.27418, 0.27043", \
          "0.30541, 0.29146, 0.28728, 0.28268, 0.27808, 0.27386, 0.27028", \
          "0.30533, 0.29141, 0.28718, 0.28269, 0.27807, 0.27364, 0.27011", \
          "0.30578, 0.29188, 0.28765, 0.28308, 0.27856, 0.27409, 0.27059", \
          "0.30902, 0.29518, 0.29088, 0.28631, 0.28170, 0.27740, 0.27369", \
          "0.32116, 0.30727, 0.30305, 0.29853, 0.29373, 0.28939, 0.28569", \
          "0.35723, 0.34337, 0.33897, 0.33455, 0.32975, 0.32516, 0.32092");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.25803, 0.25280, 0.25106, 0.24960, 0.24825, 0.24736, 0.24643", \
          "0.25441, 0.24910, 0.24744, 0.24597, 0.24469, 0.24365, 0.24266", \
          "0.25187, 0.24651, 0.24486, 0.24337, 0.24211, 0.24106, 0.24014", \
          "0.24901, 0.24360, 0.24194, 0.24043, 0.23917, 0.23808, 0.23715", \
          "0.24730, 0.24195, 0.24021, 0.23872, 0.23742, 0.23634, 0.23544", \
          "0.24734, 0.24195, 0.24031, 0.23872, 0.23745, 0.23634, 0.23544", \
          "0.24872, 0.24322, 0.24149, 0.23991, 0.23857, 0.23745, 0.23649");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "1.6356, 1.8291, 1.9327, 2.0767, 2.2936, 2.6544, 3.2667", \
          "1.6525, 1.8463, 1.9501, 2.0942, 2.3108, 2.6718, 3.2838", \
          "1.6746, 1.8686, 1.9725, 2.1166, 2.3332, 2.6942, 3.3064", \
          "1.7260, 1.9200, 2.0233, 2.1680, 2.3848, 2.7455, 3.3574", \
          "1.8369, 2.0307, 2.1344, 2.2786, 2.4948, 2.8559, 3.4682", \
          "2.0431, 2.2367, 2.3396, 2.4841, 2.7004, 3.0607, 3.6726", \
          "2.3945, 2.5905, 2.6933, 2.8375, 3.0530, 3.4125, 4.0235");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2963, 0.4479, 0.5330, 0.6785, 0.9508, 1.4537, 2.3491", \
          "0.2958, 0.4478, 0.5330, 0.6790, 0.9506, 1.4541, 2.3619", \
          "0.2955, 0.4484, 0.5329, 0.6782, 0.9509, 1.4561, 2.3513", \
          "0.2963, 0.4482, 0.5330, 0.6788, 0.9512, 1.4540, 2.3683", \
          "0.2961, 0.4478, 0.5329, 0.6771, 0.9509, 1.4550, 2.3625", \
          "0.2971, 0.4461, 0.5333, 0.6783, 0.9509, 1.4546, 2.3677", \
          "0.3017, 0.4499, 0.5373, 0.6809, 0.9526, 1.4543, 2.3546");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.1116, 1.2329, 1.2971, 1.3871, 1.5156, 1.7023, 1.9864", \
          "1.1345, 1.2563, 1.3200, 1.4100, 1.5387, 1.7254, 2.0093", \
          "1.1611, 1.2827, 1.3466, 1.4365, 1.5649, 1.7516, 2.0358", \
          "1.2195, 1.3408, 1.4051, 1.4951, 1.6236, 1.8103, 2.0944", \
          "1.3381, 1.4596, 1.5232, 1.6130, 1.7418, 1.9285, 2.2126", \
          "1.5528, 1.6743, 1.7382, 1.8280, 1.9567, 2.1435, 2.4277", \
          "1.9246, 2.0456, 2.1096, 2.1995, 2.3281, 2.5153, 2.7995");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1592, 0.2445, 0.2916, 0.3657, 0.4847, 0.6816, 1.0152", \
          "0.1591, 0.2433, 0.2917, 0.3661, 0.4847, 0.6816, 1.0159", \
          "0.1586, 0.2429, 0.2922, 0.3661, 0.4844, 0.6803, 1.0140", \
          "0.1592, 0.2445, 0.2911, 0.3661, 0.4849, 0.6820, 1.0142", \
          "0.1584, 0.2445, 0.2913, 0.3654, 0.4832, 0.6800, 1.0138", \
          "0.1582, 0.2441, 0.2921, 0.3658, 0.4842, 0.6812, 1.0136", \
          "0.1595, 0.2447, 0.2913, 0.3664, 0.4836, 0.6790, 1.0151");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00169, -0.00170, -0.00171, -0.00170, -0.00172, -0.00170, -0.00170", \
          "-0.00168, -0.00168, -0.00168, -0.00170, -0.00168, -0.00171, -0.00171", \
          "-0.00168, -0.00168, -0.00168, -0.00168, -0.00169, -0.00168, -0.00166", \
          "-0.00168, -0.00168, -0.00168, -0.00166, -0.00168, -0.00167, -0.00168", \
          "-0.00168, -0.00168, -0.00168, -0.00168, -0.00168, -0.00168, -0.00168", \
          "-0.00168, -0.00168, -0.00168, -0.00168, -0.00168, -0.00168, -0.00168", \
          "-0.00168, -0.00168, -0.00168, -0.00168, -0.00168, -0.00168, -0.00168");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00168, 0.00169, 0.00169, 0.00168, 0.00165, 0.00170, 0.00168", \
          "0.00168, 0.00168, 0.00169, 0.00168, 0.00168, 0.00169, 0.00168", \
          "0.00168, 0.00168, 0.00168, 0.00168, 0.00168, 0.00167, 0.00168", \
          "0.00170, 0.00168, 0.00168, 0.00168, 0.00165, 0.00168, 0.00168", \
          "0.00167, 0.00168, 0.00167, 0.00168, 0.00168, 0.00167, 0.00168", \
          "0.00168, 0.00168, 0.00168, 0.00168, 0.00168, 0.00168, 0.00168", \
          "0.00168, 0.00168, 0.00168, 0.00168, 0.00168, 0.00168, 0.00168");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.43779, 0.42368, 0.41910, 0.41434, 0.40912, 0.40404, 0.39933", \
          "0.43708, 0.42283, 0.41843, 0.41356, 0.40853, 0.40337, 0.39848", \
          "0.43682, 0.42259, 0.41823, 0.41342, 0.40825, 0.40318, 0.39862", \
          "0.43721, 0.42296, 0.41855, 0.41377, 0.40869, 0.40372, 0.39879", \
          "0.44006, 0.42585, 0.42148, 0.41661, 0.41144, 0.40640, 0.40170", \
          "0.45073, 0.43651, 0.43188, 0.42725, 0.42203, 0.41679, 0.41199", \
          "0.47722, 0.46298, 0.45836, 0.45338, 0.44786, 0.44232, 0.43733");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.26271, 0.25655, 0.25464, 0.25254, 0.25010, 0.24883, 0.24654", \
          "0.26276, 0.25653, 0.25447, 0.25262, 0.25060, 0.24876, 0.24657", \
          "0.26428, 0.25799, 0.25599, 0.25400, 0.25214, 0.25020, 0.24810", \
          "0.27005, 0.26377, 0.26179, 0.25987, 0.25771, 0.25582, 0.25387", \
          "0.28518, 0.27907, 0.27694, 0.27506, 0.27316, 0.27113, 0.26916", \
          "0.31871, 0.31244, 0.31045, 0.30855, 0.30670, 0.30478, 0.30292", \
          "0.38554, 0.37912, 0.37708, 0.37520, 0.37346, 0.37177, 0.36991");
        }
      }
    }
  }
}
