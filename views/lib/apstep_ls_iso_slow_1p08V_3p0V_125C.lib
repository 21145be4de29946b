/* apstep_ls_iso_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_ls_iso at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 39 table points. */
library (apstep_ls_iso_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.00503, 0.00784, 0.01248, 0.02025, 0.03321, 0.0548");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00503, 0.00784, 0.01248, 0.02025, 0.03321, 0.0548");
  }
  cell (apstep_ls_iso) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 714.3;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 187.8;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 202.2;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 145.9;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 832.7;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 203.5;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 832.7;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 250.1;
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
      isolation_cell_data_pin : true;
      capacitance : 0.02663;
      rise_capacitance : 0.02662;
      fall_capacitance : 0.02665;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01305;
      rise_capacitance : 0.01301;
      fall_capacitance : 0.01309;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.0548;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.5789, 0.6895, 0.7635, 0.8858, 1.0911, 1.4305, 1.9891", \
          "0.6183, 0.7279, 0.8018, 0.9239, 1.1280, 1.4659, 2.0315", \
          "0.6588, 0.7673, 0.8419, 0.9657, 1.1695, 1.5081, 2.0757", \
          "0.7494, 0.8562, 0.9320, 1.0528, 1.2599, 1.5991, 2.1605", \
          "0.9470, 1.0528, 1.1270, 1.2490, 1.4548, 1.7956, 2.3542", \
          "1.3502, 1.4545, 1.5275, 1.6486, 1.8534, 2.1886, 2.7526", \
          "2.1297, 2.2323, 2.3048, 2.4241, 2.6278, 2.9624, 3.5263");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.3682, 0.5099, 0.6074, 0.7704, 1.0432, 1.5005, 2.2574", \
          "0.3683, 0.5095, 0.6076, 0.7701, 1.0442, 1.4985, 2.2593", \
          "0.3685, 0.5095, 0.6083, 0.7718, 1.0427, 1.4983, 2.2608", \
          "0.3685, 0.5092, 0.6086, 0.7702, 1.0455, 1.5006, 2.2554", \
          "0.3681, 0.5093, 0.6078, 0.7717, 1.0457, 1.5000, 2.2541", \
          "0.3681, 0.5094, 0.6077, 0.7702, 1.0451, 1.4993, 2.2542", \
          "0.3700, 0.5102, 0.6075, 0.7696, 1.0444, 1.4962, 2.2595");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2986, 0.3576, 0.3987, 0.4660, 0.5782, 0.7642, 1.0711", \
          "0.3309, 0.3899, 0.4308, 0.4980, 0.6100, 0.7956, 1.1016", \
          "0.3642, 0.4232, 0.4640, 0.5310, 0.6428, 0.8277, 1.1331", \
          "0.4249, 0.4833, 0.5239, 0.5906, 0.7019, 0.8862, 1.1905", \
          "0.5199, 0.5773, 0.6168, 0.6822, 0.7921, 0.9746, 1.2767", \
          "0.6497, 0.7049, 0.7438, 0.8080, 0.9167, 1.0980, 1.3978", \
          "0.8255, 0.8786, 0.9161, 0.9777, 1.0823, 1.2580, 1.5528");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.3169, 0.4040, 0.4633, 0.5580, 0.7095, 0.9479, 1.3181", \
          "0.3123, 0.3988, 0.4575, 0.5517, 0.7037, 0.9408, 1.3107", \
          "0.3094, 0.3952, 0.4537, 0.5474, 0.6982, 0.9349, 1.3039", \
          "0.3071, 0.3919, 0.4499, 0.5429, 0.6923, 0.9285, 1.2954", \
          "0.3151, 0.3961, 0.4521, 0.5425, 0.6901, 0.9234, 1.2878", \
          "0.3343, 0.4098, 0.4633, 0.5513, 0.6943, 0.9243, 1.2868", \
          "0.3733, 0.4399, 0.4875, 0.5674, 0.7023, 0.9247, 1.2820");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00106, -0.00104, -0.00100, -0.00101, -0.00106, -0.00090, -0.00103", \
          "-0.00157, -0.00156, -0.00180, -0.00172, -0.00151, -0.00154, -0.00155", \
          "-0.00173, -0.00173, -0.00142, -0.00173, -0.00171, -0.00205, -0.00172", \
          "-0.00177, -0.00177, -0.00159, -0.00177, -0.00178, -0.00190, -0.00163", \
          "-0.00137, -0.00149, -0.00149, -0.00145, -0.00145, -0.00146, -0.00149", \
          "-0.00036, -0.00036, -0.00036, -0.00035, -0.00036, -0.00036, -0.00036", \
          "0.00245, 0.00245, 0.00245, 0.00245, 0.00245, 0.00245, 0.00244");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03026, 0.03024, 0.03027, 0.03028, 0.03024, 0.03027, 0.03029", \
          "0.02982, 0.02983, 0.02984, 0.02984, 0.02984, 0.02983, 0.02985", \
          "0.02973, 0.02973, 0.02974, 0.02974, 0.02974, 0.02974, 0.02975", \
          "0.02978, 0.02979, 0.02979, 0.02978, 0.02978, 0.02979, 0.02979", \
          "0.03020, 0.03020, 0.03020, 0.03020, 0.03020, 0.03020, 0.03020", \
          "0.03139, 0.03138, 0.03138, 0.03138, 0.03138, 0.03134, 0.03133", \
          "0.03427, 0.03429, 0.03433, 0.03429, 0.03432, 0.03429, 0.03427");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.16844, 0.18142, 0.18981, 0.20354, 0.22572, 0.26261, 0.32312", \
          "0.16685, 0.17960, 0.18798, 0.20162, 0.22414, 0.26104, 0.32222", \
          "0.16609, 0.17847, 0.18680, 0.20048, 0.22308, 0.26020, 0.32244", \
          "0.16855, 0.18059, 0.18889, 0.20247, 0.22527, 0.26264, 0.32471", \
          "0.18074, 0.19235, 0.20049, 0.21395, 0.23657, 0.27422, 0.33621", \
          "0.21089, 0.22202, 0.22984, 0.24313, 0.26552, 0.30280, 0.36476", \
          "0.26935, 0.28038, 0.28816, 0.30132, 0.32349, 0.36075, 0.42294");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.17610, 0.18747, 0.19501, 0.20672, 0.22472, 0.25150, 0.29036", \
          "0.17215, 0.18365, 0.19118, 0.20290, 0.22102, 0.24779, 0.28659", \
          "0.16951, 0.18092, 0.18836, 0.20000, 0.21794, 0.24459, 0.28323", \
          "0.16701, 0.17816, 0.18548, 0.19690, 0.21453, 0.24083, 0.27885", \
          "0.16627, 0.17689, 0.18388, 0.19494, 0.21220, 0.23792, 0.27522", \
          "0.16562, 0.17563, 0.18244, 0.19335, 0.21042, 0.23580, 0.27299", \
          "0.16812, 0.17634, 0.18211, 0.19142, 0.20660, 0.23048, 0.26689");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.3221, 0.4294, 0.5020, 0.6235, 0.8258, 1.1645, 1.7265", \
          "0.3313, 0.4387, 0.5136, 0.6356, 0.8404, 1.1807, 1.7403", \
          "0.3358, 0.4426, 0.5159, 0.6379, 0.8436, 1.1821, 1.7472", \
          "0.3415, 0.4458, 0.5192, 0.6390, 0.8433, 1.1782, 1.7417", \
          "0.3481, 0.4524, 0.5255, 0.6423, 0.8408, 1.1749, 1.7294", \
          "0.3630, 0.4706, 0.5423, 0.6588, 0.8532, 1.1773, 1.7221", \
          "0.3608, 0.4896, 0.5731, 0.7022, 0.9048, 1.2251, 1.7549");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.3683, 0.5104, 0.6086, 0.7704, 1.0440, 1.5004, 2.2609", \
          "0.3680, 0.5091, 0.6085, 0.7704, 1.0453, 1.5014, 2.2578", \
          "0.3680, 0.5094, 0.6073, 0.7700, 1.0434, 1.4998, 2.2615", \
          "0.3765, 0.5128, 0.6097, 0.7699, 1.0435, 1.4970, 2.2575", \
          "0.4012, 0.5314, 0.6249, 0.7829, 1.0507, 1.4998, 2.2537", \
          "0.4778, 0.5961, 0.6841, 0.8313, 1.0822, 1.5185, 2.2605", \
          "0.6756, 0.7934, 0.8696, 0.9988, 1.2240, 1.6234, 2.3194");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1516, 0.1950, 0.2242, 0.2710, 0.3473, 0.4706, 0.6717", \
          "0.1651, 0.2072, 0.2359, 0.2822, 0.3575, 0.4805, 0.6819", \
          "0.1877, 0.2287, 0.2568, 0.3025, 0.3778, 0.5006, 0.7015", \
          "0.2379, 0.2798, 0.3067, 0.3510, 0.4248, 0.5464, 0.7465", \
          "0.3137, 0.3671, 0.4011, 0.4522, 0.5291, 0.6472, 0.8440", \
          "0.4309, 0.4982, 0.5406, 0.6058, 0.7032, 0.8468, 1.0540", \
          "0.6213, 0.7087, 0.7630, 0.8451, 0.9682, 1.1487, 1.4100");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1668, 0.2192, 0.2556, 0.3137, 0.4092, 0.5678, 0.8340", \
          "0.1614, 0.2148, 0.2516, 0.3095, 0.4061, 0.5670, 0.8330", \
          "0.1663, 0.2154, 0.2500, 0.3086, 0.4055, 0.5663, 0.8343", \
          "0.2027, 0.2409, 0.2702, 0.3201, 0.4090, 0.5656, 0.8334", \
          "0.2969, 0.3301, 0.3510, 0.3883, 0.4595, 0.5943, 0.8404", \
          "0.4678, 0.5064, 0.5312, 0.5683, 0.6306, 0.7322, 0.9325", \
          "0.7860, 0.8335, 0.8642, 0.9096, 0.9794, 1.0828, 1.2585");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00000, -0.00000, 0.00000, 0.00000, 0.00000, 0.00000, -0.00000", \
          "0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000", \
          "0.00000, 0.00000, 0.00000, -0.00000, 0.00000, 0.00000, 0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, 0.00000, -0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, 0.00000", \
          "0.00007, 0.00007, 0.00007, 0.00000, -0.00000, 0.00000, 0.00000", \
          "0.00007, 0.00007, 0.00007, 0.00007, 0.00007, 0.00007, 0.00007");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "-0.00000, -0.00000, 0.00000, 0.00000, 0.00000, 0.00000, -0.00000", \
          "0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000", \
          "0.00000, 0.00000, 0.00000, -0.00000, 0.00000, 0.00000, 0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, 0.00000, -0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, 0.00000", \
          "-0.00007, -0.00007, -0.00007, 0.00000, -0.00000, 0.00000, 0.00000", \
          "-0.00007, -0.00007, -0.00007, -0.00007, -0.00007, -0.00007, -0.00007");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.08304, 0.08921, 0.09339, 0.09981, 0.11137, 0.13010, 0.15977", \
          "0.07845, 0.08456, 0.08846, 0.09577, 0.10700, 0.12567, 0.15635", \
          "0.07796, 0.08336, 0.08797, 0.09444, 0.10586, 0.12459, 0.15560", \
          "0.07976, 0.08534, 0.08871, 0.09554, 0.10686, 0.12437, 0.15525", \
          "0.09248, 0.09593, 0.09878, 0.10378, 0.11336, 0.12999, 0.15915", \
          "0.23966, 0.24831, 0.25348, 0.13171, 0.13805, 0.15096, 0.17650", \
          "0.31969, 0.32589, 0.33074, 0.33910, 0.35398, 0.38038, 0.42840");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.08304, 0.08921, 0.09339, 0.09981, 0.11137, 0.13010, 0.15977", \
          "0.07845, 0.08456, 0.08846, 0.09577, 0.10700, 0.12567, 0.15635", \
          "0.07796, 0.08336, 0.08797, 0.09444, 0.10586, 0.12459, 0.15560", \
          "0.07976, 0.08534, 0.08871, 0.09554, 0.10686, 0.12437, 0.15525", \
          "0.09248, 0.09593, 0.09878, 0.10378, 0.11336, 0.12999, 0.15915", \
          "0.01180, 0.00654, 0.00355, 0.13171, 0.13805, 0.15096, 0.17650", \
          "0.08504, 0.07662, 0.07159, 0.06424, 0.05456, 0.04194, 0.02788");
        }
      }
    }
  }
}
