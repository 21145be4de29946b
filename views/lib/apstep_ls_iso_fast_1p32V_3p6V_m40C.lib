/* apstep_ls_iso_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_ls_iso at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 31 table points. */
library (apstep_ls_iso_fast_1p32V_3p6V_m40C) {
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
    index_2 ("0.001, 0.01188, 0.01945, 0.03198, 0.05296, 0.08793, 0.1462");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01188, 0.01945, 0.03198, 0.05296, 0.08793, 0.1462");
  }
  cell (apstep_ls_iso) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 184.2;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 3.3;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 137.0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 0.1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 226.8;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 3.4;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 226.8;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 2.2;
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
      capacitance : 0.02915;
      rise_capacitance : 0.02915;
      fall_capacitance : 0.02915;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01403;
      rise_capacitance : 0.01403;
      fall_capacitance : 0.01403;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.1462;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1968, 0.3264, 0.4139, 0.5560, 0.7925, 1.1823, 1.8307", \
          "0.2324, 0.3595, 0.4462, 0.5889, 0.8248, 1.2156, 1.8644", \
          "0.2663, 0.3923, 0.4789, 0.6206, 0.8564, 1.2486, 1.8983", \
          "0.3278, 0.4522, 0.5383, 0.6796, 0.9153, 1.3063, 1.9569", \
          "0.4385, 0.5618, 0.6470, 0.7878, 1.0228, 1.4140, 2.0623", \
          "0.6376, 0.7614, 0.8469, 0.9880, 1.2225, 1.6134, 2.2615", \
          "0.9936, 1.1230, 1.2114, 1.3557, 1.5942, 1.9885, 2.6404");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1515, 0.3119, 0.4232, 0.6082, 0.9176, 1.4330, 2.2935", \
          "0.1514, 0.3118, 0.4235, 0.6084, 0.9178, 1.4337, 2.2936", \
          "0.1515, 0.3117, 0.4236, 0.6081, 0.9176, 1.4340, 2.2932", \
          "0.1516, 0.3117, 0.4231, 0.6081, 0.9180, 1.4330, 2.2931", \
          "0.1524, 0.3118, 0.4234, 0.6082, 0.9178, 1.4327, 2.2938", \
          "0.1547, 0.3131, 0.4244, 0.6086, 0.9175, 1.4327, 2.2924", \
          "0.1656, 0.3158, 0.4262, 0.6114, 0.9194, 1.4338, 2.2927");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0839, 0.1163, 0.1382, 0.1742, 0.2342, 0.3338, 0.4989", \
          "0.1128, 0.1449, 0.1668, 0.2027, 0.2625, 0.3619, 0.5266", \
          "0.1341, 0.1662, 0.1879, 0.2235, 0.2830, 0.3821, 0.5463", \
          "0.1630, 0.1951, 0.2167, 0.2522, 0.3115, 0.4099, 0.5735", \
          "0.2009, 0.2334, 0.2547, 0.2895, 0.3478, 0.4456, 0.6090", \
          "0.2476, 0.2820, 0.3037, 0.3384, 0.3960, 0.4922, 0.6531", \
          "0.2996, 0.3383, 0.3618, 0.3981, 0.4566, 0.5537, 0.7143");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0566, 0.0983, 0.1275, 0.1754, 0.2538, 0.3795, 0.5788", \
          "0.0570, 0.0980, 0.1270, 0.1745, 0.2525, 0.3778, 0.5768", \
          "0.0609, 0.0997, 0.1280, 0.1746, 0.2519, 0.3767, 0.5753", \
          "0.0678, 0.1039, 0.1310, 0.1765, 0.2528, 0.3765, 0.5740", \
          "0.0808, 0.1124, 0.1372, 0.1800, 0.2540, 0.3764, 0.5737", \
          "0.1041, 0.1311, 0.1527, 0.1916, 0.2603, 0.3776, 0.5715", \
          "0.1428, 0.1670, 0.1859, 0.2201, 0.2832, 0.3938, 0.5803");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00275, -0.00288, -0.00291, -0.00276, -0.00267, -0.00264, -0.00263", \
          "-0.00336, -0.00338, -0.00336, -0.00318, -0.00337, -0.00338, -0.00337", \
          "-0.00290, -0.00291, -0.00292, -0.00273, -0.00311, -0.00275, -0.00294", \
          "-0.00134, -0.00125, -0.00125, -0.00115, -0.00117, -0.00118, -0.00128", \
          "0.00318, 0.00322, 0.00321, 0.00321, 0.00317, 0.00325, 0.00318", \
          "0.01390, 0.01389, 0.01390, 0.01388, 0.01389, 0.01386, 0.01385", \
          "0.03754, 0.03750, 0.03748, 0.03749, 0.03746, 0.03751, 0.03746");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04854, 0.04851, 0.04864, 0.04851, 0.04863, 0.04856, 0.04864", \
          "0.04860, 0.04861, 0.04860, 0.04861, 0.04860, 0.04871, 0.04861", \
          "0.04947, 0.04946, 0.04946, 0.04946, 0.04946, 0.04945, 0.04946", \
          "0.05175, 0.05174, 0.05174, 0.05174, 0.05173, 0.05173, 0.05173", \
          "0.05708, 0.05708, 0.05701, 0.05708, 0.05701, 0.05715, 0.05708", \
          "0.06869, 0.06869, 0.06873, 0.06871, 0.06876, 0.06877, 0.06878", \
          "0.09317, 0.09325, 0.09328, 0.09331, 0.09335, 0.09340, 0.09343");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.20784, 0.26465, 0.30083, 0.35802, 0.45132, 0.60285, 0.85449", \
          "0.21416, 0.26736, 0.30294, 0.36036, 0.45404, 0.60731, 0.85959", \
          "0.22568, 0.27758, 0.31274, 0.36948, 0.46305, 0.61721, 0.86961", \
          "0.24960, 0.30011, 0.33459, 0.39092, 0.48426, 0.63717, 0.89068", \
          "0.29495, 0.34414, 0.37809, 0.43395, 0.52656, 0.67934, 0.93273", \
          "0.37570, 0.42532, 0.45930, 0.51474, 0.60738, 0.76032, 1.01322", \
          "0.51483, 0.56880, 0.60481, 0.66290, 0.75764, 0.91192, 1.16738");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.21151, 0.23259, 0.24644, 0.26763, 0.30006, 0.34700, 0.41418", \
          "0.20687, 0.22767, 0.24123, 0.26223, 0.29418, 0.34078, 0.40716", \
          "0.20646, 0.22675, 0.23991, 0.26034, 0.29163, 0.33713, 0.40262", \
          "0.20469, 0.22431, 0.23745, 0.25800, 0.28918, 0.33423, 0.39861", \
          "0.20561, 0.22197, 0.23345, 0.25218, 0.28214, 0.32781, 0.39330", \
          "0.21428, 0.22758, 0.23701, 0.25261, 0.27830, 0.31821, 0.37929", \
          "0.23456, 0.24522, 0.25288, 0.26576, 0.28736, 0.32195, 0.37565");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1359, 0.2590, 0.3434, 0.4829, 0.7158, 1.1034, 1.7511", \
          "0.1433, 0.2644, 0.3490, 0.4884, 0.7215, 1.1091, 1.7550", \
          "0.1509, 0.2682, 0.3510, 0.4886, 0.7207, 1.1071, 1.7533", \
          "0.1656, 0.2812, 0.3606, 0.4948, 0.7216, 1.1046, 1.7460", \
          "0.1907, 0.3141, 0.3920, 0.5216, 0.7406, 1.1123, 1.7437", \
          "0.2147, 0.3697, 0.4598, 0.5946, 0.8074, 1.1637, 1.7742", \
          "0.2197, 0.4223, 0.5379, 0.7069, 0.9525, 1.3163, 1.9003");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1513, 0.3116, 0.4235, 0.6084, 0.9174, 1.4334, 2.2915", \
          "0.1518, 0.3119, 0.4232, 0.6081, 0.9176, 1.4332, 2.2942", \
          "0.1571, 0.3129, 0.4231, 0.6081, 0.9169, 1.4336, 2.2947", \
          "0.1773, 0.3213, 0.4283, 0.6094, 0.9175, 1.4334, 2.2943", \
          "0.2364, 0.3629, 0.4592, 0.6268, 0.9254, 1.4341, 2.2922", \
          "0.3574, 0.4876, 0.5696, 0.7156, 0.9811, 1.4578, 2.2968", \
          "0.5620, 0.7284, 0.8227, 0.9683, 1.1919, 1.6124, 2.3739");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.0833, 0.1432, 0.1824, 0.2459, 0.3502, 0.5226, 0.8086", \
          "0.0973, 0.1546, 0.1934, 0.2562, 0.3601, 0.5323, 0.8182", \
          "0.1177, 0.1746, 0.2121, 0.2739, 0.3769, 0.5481, 0.8331", \
          "0.1490, 0.2166, 0.2560, 0.3160, 0.4161, 0.5846, 0.8674", \
          "0.1975, 0.2824, 0.3299, 0.4003, 0.5051, 0.6684, 0.9444", \
          "0.2736, 0.3852, 0.4466, 0.5333, 0.6584, 0.8434, 1.1195", \
          "0.3952, 0.5391, 0.6219, 0.7425, 0.9043, 1.1278, 1.4504");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0832, 0.1546, 0.2032, 0.2832, 0.4182, 0.6425, 1.0169", \
          "0.0885, 0.1546, 0.2031, 0.2834, 0.4182, 0.6427, 1.0174", \
          "0.1114, 0.1651, 0.2081, 0.2845, 0.4183, 0.6427, 1.0167", \
          "0.1632, 0.2076, 0.2409, 0.3045, 0.4252, 0.6434, 1.0163", \
          "0.2607, 0.3096, 0.3395, 0.3877, 0.4817, 0.6701, 1.0210", \
          "0.4409, 0.5056, 0.5399, 0.5898, 0.6697, 0.8111, 1.1011", \
          "0.7659, 0.8698, 0.9195, 0.9847, 1.0712, 1.2051, 1.4312");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00000, 0.00000, 0.00000, -0.00000, 0.00000, 0.00000, -0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000", \
          "-0.00000, -0.00000, -0.00000, 0.00000, -0.00000, -0.00000, -0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000", \
          "0.00010, 0.00010, 0.00010, 0.00010, -0.00000, -0.00000, -0.00000", \
          "0.00010, 0.00010, 0.00010, 0.00010, 0.00010, 0.00010, 0.00010", \
          "0.00010, 0.00010, 0.00010, 0.00010, 0.00010, 0.00010, 0.00010");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00000, 0.00000, 0.00000, -0.00000, 0.00000, 0.00000, -0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, 0.00000, 0.00000, -0.00000", \
          "-0.00000, -0.00000, -0.00000, 0.00000, -0.00000, -0.00000, -0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000", \
          "-0.00010, -0.00010, -0.00010, -0.00010, -0.00000, -0.00000, -0.00000", \
          "-0.00010, -0.00010, -0.00010, -0.00010, -0.00010, -0.00010, -0.00010", \
          "-0.00010, -0.00010, -0.00010, -0.00010, -0.00010, -0.00010, -0.00010");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.11626, 0.14082, 0.15796, 0.18415, 0.23033, 0.30473, 0.42890", \
          "0.11459, 0.13726, 0.15336, 0.18017, 0.22522, 0.30000, 0.42487", \
          "0.12622, 0.14502, 0.15952, 0.18477, 0.22801, 0.30188, 0.42604", \
          "0.15992, 0.17195, 0.18335, 0.20470, 0.24380, 0.31324, 0.43359", \
          "0.42317, 0.45518, 0.47883, 0.52098, 0.29547, 0.35477, 0.46470", \
          "0.60655, 0.63656, 0.65775, 0.69336, 0.75761, 0.87409, 1.08568", \
          "0.97651, 1.00805, 1.02895, 1.06214, 1.11962, 1.21918, 1.40017");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.11626, 0.14082, 0.15796, 0.18415, 0.23033, 0.30473, 0.42890", \
          "0.11459, 0.13726, 0.15336, 0.18017, 0.22522, 0.30000, 0.42487", \
          "0.12622, 0.14502, 0.15952, 0.18477, 0.22801, 0.30188, 0.42604", \
          "0.15992, 0.17195, 0.18335, 0.20470, 0.24380, 0.31324, 0.43359", \
          "0.05693, 0.03323, 0.02200, 0.00881, 0.29547, 0.35477, 0.46470", \
          "0.21806, 0.18102, 0.16206, 0.13735, 0.10742, 0.07447, 0.04189", \
          "0.55760, 0.50321, 0.47410, 0.43495, 0.38393, 0.32143, 0.25214");
        }
      }
    }
  }
}
