/* apstep_lsupen_1_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsupen_1_typ_1p5V_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.50;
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
  voltage_map (VDD, 1.50);
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p5V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.50;
  }
  default_operating_conditions : sg13g2_io_typ_1p5V_3p3V_25C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01388, 0.02285, 0.03768, 0.06252, 0.10391, 0.1729");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01388, 0.02285, 0.03768, 0.06252, 0.10391, 0.1729");
  }
  cell (apstep_lsupen_1) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 124.0;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 70.5;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 70.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 1.9;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 173.0;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.4;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 173.0;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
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
      capacitance : 0.01437;
      rise_capacitance : 0.01429;
      fall_capacitance : 0.01445;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00633;
      rise_capacitance : 0.00633;
      fall_capacitance : 0.00634;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.1729;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2174, 0.3560, 0.4473, 0.5941, 0.8382, 1.2434, 1.9215", \
          "0.2514, 0.3899, 0.4810, 0.6279, 0.8720, 1.2772, 1.9547", \
          "0.2881, 0.4263, 0.5172, 0.6640, 0.9081, 1.3134, 1.9908", \
          "0.3666, 0.5034, 0.5936, 0.7401, 0.9840, 1.3892, 2.0672", \
          "0.5237, 0.6583, 0.7469, 0.8917, 1.1343, 1.5388, 2.2158", \
          "0.7928, 0.9331, 1.0197, 1.1620, 1.4017, 1.8039, 2.4795", \
          "1.2604, 1.4113, 1.4963, 1.6353, 1.8711, 2.2688, 2.9396");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0762, 0.2452, 0.3664, 0.5684, 0.9110, 1.4891, 2.4538", \
          "0.0759, 0.2451, 0.3664, 0.5683, 0.9122, 1.4919, 2.4500", \
          "0.0758, 0.2446, 0.3662, 0.5685, 0.9118, 1.5036, 2.4518", \
          "0.0757, 0.2452, 0.3658, 0.5682, 0.9114, 1.5030, 2.4426", \
          "0.0826, 0.2455, 0.3662, 0.5683, 0.9103, 1.5003, 2.4467", \
          "0.1005, 0.2548, 0.3707, 0.5696, 0.9124, 1.4912, 2.4535", \
          "0.1267, 0.2733, 0.3819, 0.5739, 0.9143, 1.4904, 2.4532");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5525, 0.6694, 0.7289, 0.8139, 0.9401, 1.1358, 1.4528", \
          "0.5670, 0.6838, 0.7432, 0.8283, 0.9544, 1.1501, 1.4671", \
          "0.5826, 0.6996, 0.7590, 0.8440, 0.9702, 1.1659, 1.4828", \
          "0.6048, 0.7220, 0.7815, 0.8663, 0.9925, 1.1882, 1.5051", \
          "0.6340, 0.7510, 0.8102, 0.8952, 1.0213, 1.2171, 1.5339", \
          "0.6731, 0.7907, 0.8503, 0.9357, 1.0625, 1.2587, 1.5758", \
          "0.7318, 0.8493, 0.9088, 0.9941, 1.1206, 1.3169, 1.6346");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0959, 0.1814, 0.2304, 0.3106, 0.4467, 0.6793, 1.0880", \
          "0.0959, 0.1812, 0.2303, 0.3118, 0.4467, 0.6795, 1.0880", \
          "0.0955, 0.1814, 0.2306, 0.3105, 0.4458, 0.6802, 1.0877", \
          "0.0960, 0.1814, 0.2308, 0.3117, 0.4468, 0.6802, 1.0879", \
          "0.0955, 0.1813, 0.2306, 0.3120, 0.4468, 0.6802, 1.0875", \
          "0.0966, 0.1819, 0.2328, 0.3117, 0.4483, 0.6814, 1.0877", \
          "0.0969, 0.1827, 0.2318, 0.3132, 0.4482, 0.6811, 1.0876");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00224, -0.00222, -0.00223, -0.00229, -0.00221, -0.00225, -0.00227", \
          "-0.00263, -0.00227, -0.00244, -0.00243, -0.00243, -0.00264, -0.00223", \
          "-0.00185, -0.00196, -0.00196, -0.00204, -0.00196, -0.00203, -0.00184", \
          "-0.00048, -0.00043, -0.00042, -0.00047, -0.00044, -0.00035, -0.00042", \
          "0.00351, 0.00350, 0.00350, 0.00351, 0.00352, 0.00350, 0.00351", \
          "0.01263, 0.01261, 0.01261, 0.01262, 0.01262, 0.01262, 0.01262", \
          "0.03236, 0.03237, 0.03236, 0.03236, 0.03236, 0.03238, 0.03237");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03171, 0.03173, 0.03172, 0.03174, 0.03171, 0.03174, 0.03171", \
          "0.03191, 0.03191, 0.03191, 0.03191, 0.03191, 0.03191, 0.03191", \
          "0.03266, 0.03266, 0.03267, 0.03267, 0.03262, 0.03267, 0.03267", \
          "0.03459, 0.03458, 0.03459, 0.03459, 0.03464, 0.03465, 0.03458", \
          "0.03904, 0.03900, 0.03900, 0.03903, 0.03900, 0.03900, 0.03900", \
          "0.04855, 0.04855, 0.04859, 0.04860, 0.04858, 0.04858, 0.04859", \
          "0.06870, 0.06870, 0.06872, 0.06870, 0.06870, 0.06872, 0.06871");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.22442, 0.22299, 0.22359, 0.22410, 0.22490, 0.22522, 0.22630", \
          "0.22443, 0.22267, 0.22345, 0.22400, 0.22462, 0.22522, 0.22713", \
          "0.22617, 0.22478, 0.22505, 0.22554, 0.22621, 0.22702, 0.22889", \
          "0.23487, 0.23287, 0.23284, 0.23309, 0.23359, 0.23439, 0.23585", \
          "0.26247, 0.25806, 0.25711, 0.25645, 0.25614, 0.25630, 0.25803", \
          "0.31829, 0.31010, 0.30780, 0.30553, 0.30368, 0.30243, 0.30291", \
          "0.41992, 0.40649, 0.40257, 0.39826, 0.39387, 0.39011, 0.38456");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.26900, 0.25971, 0.25775, 0.25608, 0.25454, 0.25316, 0.25199", \
          "0.26061, 0.25126, 0.24921, 0.24745, 0.24587, 0.24451, 0.24342", \
          "0.25796, 0.24849, 0.24651, 0.24473, 0.24315, 0.24175, 0.24068", \
          "0.25466, 0.24525, 0.24322, 0.24140, 0.23982, 0.23847, 0.23738", \
          "0.25001, 0.24041, 0.23830, 0.23649, 0.23479, 0.23344, 0.23235", \
          "0.24839, 0.23872, 0.23659, 0.23464, 0.23303, 0.23168, 0.23059", \
          "0.25356, 0.24390, 0.24169, 0.23979, 0.23813, 0.23680, 0.23572");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.4752, 0.6125, 0.7020, 0.8476, 1.0905, 1.4947, 2.1680", \
          "0.4937, 0.6309, 0.7204, 0.8661, 1.1089, 1.5130, 2.1875", \
          "0.5182, 0.6555, 0.7449, 0.8906, 1.1335, 1.5376, 2.2124", \
          "0.5729, 0.7102, 0.7996, 0.9453, 1.1882, 1.5924, 2.2668", \
          "0.6771, 0.8143, 0.9037, 1.0492, 1.2920, 1.6962, 2.3708", \
          "0.8526, 0.9902, 1.0792, 1.2246, 1.4674, 1.8715, 2.5456", \
          "1.1533, 1.2920, 1.3809, 1.5255, 1.7677, 2.1716, 2.8455");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0806, 0.2453, 0.3660, 0.5677, 0.9114, 1.4918, 2.4513", \
          "0.0804, 0.2457, 0.3660, 0.5678, 0.9113, 1.4862, 2.4598", \
          "0.0805, 0.2456, 0.3657, 0.5679, 0.9112, 1.4870, 2.4620", \
          "0.0806, 0.2454, 0.3657, 0.5677, 0.9113, 1.4935, 2.4580", \
          "0.0814, 0.2459, 0.3656, 0.5679, 0.9114, 1.4893, 2.4623", \
          "0.0830, 0.2464, 0.3660, 0.5677, 0.9110, 1.4896, 2.4465", \
          "0.0858, 0.2492, 0.3664, 0.5673, 0.9085, 1.4840, 2.4637");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.7647, 0.8838, 0.9439, 1.0297, 1.1563, 1.3520, 1.6689", \
          "0.7864, 0.9056, 0.9658, 1.0514, 1.1780, 1.3737, 1.6905", \
          "0.8125, 0.9315, 0.9918, 1.0775, 1.2041, 1.3998, 1.7166", \
          "0.8707, 0.9900, 1.0502, 1.1358, 1.2624, 1.4581, 1.7748", \
          "0.9796, 1.0986, 1.1589, 1.2446, 1.3713, 1.5669, 1.8835", \
          "1.1697, 1.2887, 1.3489, 1.4348, 1.5614, 1.7573, 2.0740", \
          "1.4824, 1.6016, 1.6616, 1.7477, 1.8745, 2.0703, 2.3871");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1037, 0.1896, 0.2390, 0.3186, 0.4521, 0.6861, 1.0947", \
          "0.1041, 0.1896, 0.2390, 0.3186, 0.4531, 0.6856, 1.0904", \
          "0.1037, 0.1898, 0.2389, 0.3183, 0.4526, 0.6863, 1.0950", \
          "0.1035, 0.1895, 0.2391, 0.3180, 0.4521, 0.6857, 1.0950", \
          "0.1038, 0.1895, 0.2388, 0.3182, 0.4522, 0.6856, 1.0926", \
          "0.1041, 0.1889, 0.2386, 0.3183, 0.4527, 0.6863, 1.0947", \
          "0.1051, 0.1904, 0.2395, 0.3188, 0.4512, 0.6853, 1.0923");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00255, -0.00253, -0.00254, -0.00256, -0.00254, -0.00253, -0.00253", \
          "-0.00253, -0.00253, -0.00253, -0.00253, -0.00255, -0.00254, -0.00253", \
          "-0.00253, -0.00253, -0.00254, -0.00253, -0.00254, -0.00254, -0.00254", \
          "-0.00253, -0.00253, -0.00253, -0.00254, -0.00254, -0.00253, -0.00253", \
          "-0.00253, -0.00253, -0.00253, -0.00253, -0.00253, -0.00253, -0.00253", \
          "-0.00253, -0.00253, -0.00253, -0.00253, -0.00253, -0.00253, -0.00253", \
          "-0.00253, -0.00253, -0.00253, -0.00253, -0.00253, -0.00253, -0.00253");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00256, 0.00255, 0.00254, 0.00255, 0.00253, 0.00254, 0.00254", \
          "0.00252, 0.00254, 0.00254, 0.00252, 0.00251, 0.00253, 0.00253", \
          "0.00253, 0.00253, 0.00254, 0.00256, 0.00253, 0.00253, 0.00253", \
          "0.00253, 0.00254, 0.00254, 0.00253, 0.00253, 0.00254, 0.00252", \
          "0.00253, 0.00253, 0.00253, 0.00253, 0.00253, 0.00253, 0.00253", \
          "0.00253, 0.00253, 0.00253, 0.00253, 0.00253, 0.00253, 0.00254", \
          "0.00253, 0.00253, 0.00253, 0.00253, 0.00253, 0.00253, 0.00253");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.37341, 0.36986, 0.36957, 0.36935, 0.36937, 0.36939, 0.36817", \
          "0.37214, 0.36875, 0.36840, 0.36824, 0.36807, 0.36806, 0.36821", \
          "0.37258, 0.36917, 0.36880, 0.36865, 0.36853, 0.36843, 0.36842", \
          "0.37533, 0.37193, 0.37156, 0.37136, 0.37131, 0.37139, 0.37169", \
          "0.38573, 0.38208, 0.38179, 0.38142, 0.38120, 0.38142, 0.38152", \
          "0.41046, 0.40607, 0.40560, 0.40526, 0.40520, 0.40522, 0.40368", \
          "0.45922, 0.45440, 0.45345, 0.45285, 0.45268, 0.45259, 0.45012");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.35015, 0.33785, 0.33480, 0.33221, 0.32918, 0.32660, 0.32432", \
          "0.35145, 0.33939, 0.33648, 0.33377, 0.33081, 0.32811, 0.32589", \
          "0.35654, 0.34451, 0.34150, 0.33893, 0.33604, 0.33338, 0.33103", \
          "0.37238, 0.36038, 0.35745, 0.35474, 0.35195, 0.34930, 0.34680", \
          "0.40761, 0.39553, 0.39264, 0.39000, 0.38740, 0.38473, 0.38238", \
          "0.47910, 0.46689, 0.46404, 0.46148, 0.45899, 0.45658, 0.45411", \
          "0.61587, 0.60334, 0.60040, 0.59792, 0.59563, 0.59341, 0.59114");
        }
      }
    }
  }
}
