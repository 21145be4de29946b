/* apstep_ls_iso_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_ls_iso at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: ISO->X 36 table points. */
library (apstep_ls_iso_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.00803, 0.01292, 0.02101, 0.03457, 0.05715, 0.0948");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00803, 0.01292, 0.02101, 0.03457, 0.05715, 0.0948");
  }
  cell (apstep_ls_iso) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 98.2;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 68.0;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.9;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 68.0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 1.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 124.2;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 3.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 124.2;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 1.2;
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
      capacitance : 0.02769;
      rise_capacitance : 0.02775;
      fall_capacitance : 0.02763;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.01350;
      rise_capacitance : 0.01353;
      fall_capacitance : 0.01348;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.0948;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.3110, 0.4327, 0.5140, 0.6478, 0.8684, 1.2348, 1.8417", \
          "0.3503, 0.4697, 0.5514, 0.6842, 0.9064, 1.2733, 1.8812", \
          "0.3922, 0.5106, 0.5917, 0.7251, 0.9478, 1.3143, 1.9229", \
          "0.4805, 0.5973, 0.6780, 0.8107, 1.0325, 1.3991, 2.0089", \
          "0.6503, 0.7647, 0.8439, 0.9764, 1.1969, 1.5634, 2.1724", \
          "0.9640, 1.0762, 1.1546, 1.2861, 1.5054, 1.8718, 2.4811", \
          "1.5454, 1.6581, 1.7380, 1.8699, 2.0901, 2.4564, 3.0667");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2246, 0.3769, 0.4826, 0.6578, 0.9516, 1.4411, 2.2573", \
          "0.2246, 0.3767, 0.4827, 0.6579, 0.9515, 1.4414, 2.2577", \
          "0.2246, 0.3767, 0.4825, 0.6577, 0.9525, 1.4410, 2.2577", \
          "0.2246, 0.3767, 0.4827, 0.6578, 0.9520, 1.4412, 2.2555", \
          "0.2246, 0.3767, 0.4824, 0.6580, 0.9514, 1.4413, 2.2556", \
          "0.2258, 0.3770, 0.4825, 0.6580, 0.9509, 1.4410, 2.2569", \
          "0.2314, 0.3794, 0.4848, 0.6596, 0.9518, 1.4405, 2.2543");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1473, 0.1885, 0.2167, 0.2632, 0.3406, 0.4690, 0.6816", \
          "0.1792, 0.2203, 0.2485, 0.2949, 0.3721, 0.5001, 0.7122", \
          "0.2086, 0.2496, 0.2776, 0.3238, 0.4009, 0.5285, 0.7400", \
          "0.2549, 0.2956, 0.3233, 0.3688, 0.4452, 0.5720, 0.7827", \
          "0.3179, 0.3579, 0.3853, 0.4306, 0.5064, 0.6325, 0.8419", \
          "0.4020, 0.4414, 0.4681, 0.5121, 0.5861, 0.7101, 0.9180", \
          "0.5112, 0.5515, 0.5782, 0.6217, 0.6943, 0.8156, 1.0193");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1191, 0.1761, 0.2157, 0.2796, 0.3838, 0.5492, 0.8096", \
          "0.1178, 0.1743, 0.2136, 0.2770, 0.3807, 0.5455, 0.8054", \
          "0.1180, 0.1739, 0.2127, 0.2756, 0.3786, 0.5428, 0.8017", \
          "0.1243, 0.1771, 0.2143, 0.2761, 0.3776, 0.5404, 0.7984", \
          "0.1369, 0.1856, 0.2214, 0.2809, 0.3803, 0.5412, 0.7974", \
          "0.1598, 0.2025, 0.2344, 0.2896, 0.3843, 0.5420, 0.7968", \
          "0.2030, 0.2389, 0.2664, 0.3153, 0.4016, 0.5498, 0.7957");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00160, -0.00173, -0.00180, -0.00178, -0.00158, -0.00177, -0.00155", \
          "-0.00246, -0.00250, -0.00247, -0.00246, -0.00217, -0.00247, -0.00246", \
          "-0.00254, -0.00234, -0.00256, -0.00255, -0.00278, -0.00231, -0.00254", \
          "-0.00218, -0.00240, -0.00227, -0.00227, -0.00228, -0.00216, -0.00241", \
          "-0.00117, -0.00117, -0.00112, -0.00105, -0.00112, -0.00117, -0.00113", \
          "0.00196, 0.00198, 0.00198, 0.00198, 0.00198, 0.00197, 0.00197", \
          "0.00943, 0.00942, 0.00942, 0.00941, 0.00940, 0.00942, 0.00941");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03846, 0.03847, 0.03842, 0.03855, 0.03857, 0.03852, 0.03844", \
          "0.03805, 0.03803, 0.03804, 0.03806, 0.03805, 0.03806, 0.03802", \
          "0.03797, 0.03813, 0.03813, 0.03809, 0.03814, 0.03815, 0.03815", \
          "0.03865, 0.03851, 0.03877, 0.03865, 0.03865, 0.03865, 0.03876", \
          "0.04013, 0.04021, 0.04013, 0.04008, 0.04022, 0.04020, 0.04012", \
          "0.04364, 0.04368, 0.04368, 0.04371, 0.04368, 0.04363, 0.04368", \
          "0.05163, 0.05165, 0.05166, 0.05168, 0.05168, 0.05168, 0.05169");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.18543, 0.21445, 0.23288, 0.26259, 0.31040, 0.38867, 0.51881", \
          "0.18514, 0.21269, 0.23101, 0.26039, 0.30873, 0.38803, 0.51892", \
          "0.18906, 0.21574, 0.23382, 0.26322, 0.31201, 0.39136, 0.52273", \
          "0.20293, 0.22860, 0.24628, 0.27532, 0.32373, 0.40326, 0.53433", \
          "0.23295, 0.25727, 0.27437, 0.30297, 0.35079, 0.43019, 0.56116", \
          "0.28732, 0.31048, 0.32723, 0.35547, 0.40286, 0.48199, 0.61320", \
          "0.38251, 0.40627, 0.42349, 0.45205, 0.49976, 0.57952, 0.71114");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.19202, 0.20811, 0.21865, 0.23524, 0.26061, 0.29780, 0.35133", \
          "0.18647, 0.20264, 0.21326, 0.22972, 0.25477, 0.29184, 0.34514", \
          "0.18426, 0.20016, 0.21049, 0.22658, 0.25132, 0.28777, 0.34012", \
          "0.18390, 0.19899, 0.20900, 0.22460, 0.24857, 0.28412, 0.33568", \
          "0.18320, 0.19760, 0.20728, 0.22277, 0.24670, 0.28196, 0.33287", \
          "0.18571, 0.19743, 0.20571, 0.21932, 0.24137, 0.27558, 0.32729", \
          "0.19603, 0.20531, 0.21200, 0.22325, 0.24204, 0.27162, 0.31744");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1990, 0.3145, 0.3938, 0.5248, 0.7436, 1.1073, 1.7159", \
          "0.2069, 0.3226, 0.4025, 0.5339, 0.7544, 1.1182, 1.7257", \
          "0.2123, 0.3258, 0.4049, 0.5358, 0.7552, 1.1195, 1.7260", \
          "0.2218, 0.3332, 0.4101, 0.5386, 0.7554, 1.1185, 1.7228", \
          "0.2417, 0.3527, 0.4285, 0.5541, 0.7642, 1.1183, 1.7169", \
          "0.2667, 0.3955, 0.4760, 0.6014, 0.8063, 1.1494, 1.7313", \
          "0.2743, 0.4378, 0.5375, 0.6863, 0.9114, 1.2547, 1.8179");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.2246, 0.3768, 0.4826, 0.6580, 0.9513, 1.4413, 2.2569", \
          "0.2244, 0.3767, 0.4827, 0.6580, 0.9524, 1.4404, 2.2571", \
          "0.2276, 0.3765, 0.4825, 0.6578, 0.9519, 1.4412, 2.2557", \
          "0.2387, 0.3835, 0.4869, 0.6592, 0.9516, 1.4416, 2.2573", \
          "0.2777, 0.4118, 0.5075, 0.6723, 0.9584, 1.4415, 2.2563", \
          "0.3861, 0.5049, 0.5894, 0.7392, 1.0002, 1.4602, 2.2634", \
          "0.5827, 0.7236, 0.8101, 0.9444, 1.1720, 1.5868, 2.3239");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1077, 0.1592, 0.1932, 0.2480, 0.3374, 0.4837, 0.7254", \
          "0.1209, 0.1708, 0.2044, 0.2588, 0.3478, 0.4941, 0.7358", \
          "0.1437, 0.1914, 0.2242, 0.2779, 0.3664, 0.5122, 0.7534", \
          "0.1810, 0.2369, 0.2709, 0.3226, 0.4093, 0.5532, 0.7932", \
          "0.2380, 0.3071, 0.3488, 0.4111, 0.5037, 0.6445, 0.8801", \
          "0.3273, 0.4158, 0.4677, 0.5447, 0.6582, 0.8254, 1.0694", \
          "0.4692, 0.5856, 0.6550, 0.7552, 0.8981, 1.1030, 1.3997");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1113, 0.1733, 0.2149, 0.2829, 0.3969, 0.5879, 0.9065", \
          "0.1105, 0.1716, 0.2139, 0.2819, 0.3968, 0.5879, 0.9063", \
          "0.1262, 0.1775, 0.2163, 0.2819, 0.3969, 0.5877, 0.9061", \
          "0.1744, 0.2134, 0.2441, 0.2998, 0.4029, 0.5881, 0.9062", \
          "0.2668, 0.3080, 0.3346, 0.3772, 0.4589, 0.6181, 0.9125", \
          "0.4397, 0.4895, 0.5184, 0.5633, 0.6354, 0.7578, 1.0023", \
          "0.7563, 0.8286, 0.8667, 0.9223, 1.0009, 1.1202, 1.3248");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00000, -0.00001, 0.00000, 0.00000, -0.00000, -0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000", \
          "0.00000, -0.00000, 0.00000, -0.00000, 0.00000, -0.00000, -0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, 0.00000, -0.00000, 0.00000", \
          "0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, 0.00000", \
          "0.00009, 0.00009, 0.00009, 0.00009, 0.00009, 0.00009, -0.00000", \
          "0.00009, 0.00009, 0.00009, 0.00009, 0.00009, 0.00009, 0.00009");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00000, -0.00001, 0.00000, 0.00000, -0.00000, -0.00000, -0.00000", \
          "0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000", \
          "0.00000, -0.00000, 0.00000, -0.00000, 0.00000, -0.00000, -0.00000", \
          "-0.00000, -0.00000, -0.00000, -0.00000, 0.00000, -0.00000, 0.00000", \
          "0.00000, -0.00000, -0.00000, -0.00000, -0.00000, -0.00000, 0.00000", \
          "-0.00009, -0.00009, -0.00009, -0.00009, -0.00009, -0.00009, -0.00000", \
          "-0.00009, -0.00009, -0.00009, -0.00009, -0.00009, -0.00009, -0.00009");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.09841, 0.10998, 0.12100, 0.13396, 0.15752, 0.19564, 0.26146", \
          "0.09299, 0.10553, 0.11435, 0.12859, 0.15236, 0.19130, 0.25640", \
          "0.09582, 0.10701, 0.11544, 0.12912, 0.15268, 0.19123, 0.25591", \
          "0.10793, 0.11651, 0.12348, 0.13573, 0.15741, 0.19487, 0.25850", \
          "0.14254, 0.14688, 0.15136, 0.15985, 0.17796, 0.21110, 0.27065", \
          "0.36986, 0.38511, 0.39635, 0.41582, 0.45001, 0.51379, 0.31273", \
          "0.54926, 0.56320, 0.57227, 0.58926, 0.61881, 0.67159, 0.76900");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.09841, 0.10998, 0.12100, 0.13396, 0.15752, 0.19564, 0.26146", \
          "0.09299, 0.10553, 0.11435, 0.12859, 0.15236, 0.19130, 0.25640", \
          "0.09582, 0.10701, 0.11544, 0.12912, 0.15268, 0.19123, 0.25591", \
          "0.10793, 0.11651, 0.12348, 0.13573, 0.15741, 0.19487, 0.25850", \
          "0.14254, 0.14688, 0.15136, 0.15985, 0.17796, 0.21110, 0.27065", \
          "0.07571, 0.06016, 0.05179, 0.04086, 0.02739, 0.01242, 0.31273", \
          "0.23877, 0.21572, 0.20261, 0.18435, 0.15993, 0.13026, 0.09734");
        }
      }
    }
  }
}
