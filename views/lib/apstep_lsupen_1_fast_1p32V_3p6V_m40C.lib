/* apstep_lsupen_1_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsupen_1 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsupen_1_fast_1p32V_3p6V_m40C) {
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
    index_2 ("0.001, 0.02021, 0.03359, 0.05571, 0.09276, 0.1545, 0.2574");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.02021, 0.03359, 0.05571, 0.09276, 0.1545, 0.2574");
  }
  cell (apstep_lsupen_1) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    is_isolation_cell : true;
    cell_leakage_power : 88.9;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 6.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 100.3;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 2.1;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : VDD;
      value : 100.3;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : IOVDD;
      value : 8.3;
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
      capacitance : 0.01528;
      rise_capacitance : 0.01529;
      fall_capacitance : 0.01527;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      input_signal_level : IOVDD;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.00645;
      rise_capacitance : 0.00645;
      fall_capacitance : 0.00645;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A & !ISO";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!IOVDD + VSS";
      max_capacitance : 0.2574;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2208, 0.3613, 0.4526, 0.6032, 0.8557, 1.2789, 1.9797", \
          "0.2562, 0.3967, 0.4879, 0.6385, 0.8910, 1.3141, 2.0174", \
          "0.2950, 0.4354, 0.5266, 0.6772, 0.9296, 1.3527, 2.0561", \
          "0.3789, 0.5189, 0.6097, 0.7600, 1.0122, 1.4350, 2.1389", \
          "0.5562, 0.6934, 0.7829, 0.9315, 1.1823, 1.6041, 2.3065", \
          "0.8842, 1.0255, 1.1125, 1.2581, 1.5055, 1.9239, 2.6249", \
          "1.4741, 1.6247, 1.7094, 1.8513, 2.0942, 2.5069, 3.2032");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0635, 0.2290, 0.3519, 0.5603, 0.9220, 1.5030, 2.4807", \
          "0.0633, 0.2289, 0.3519, 0.5597, 0.9207, 1.5053, 2.4839", \
          "0.0633, 0.2289, 0.3519, 0.5596, 0.9232, 1.5109, 2.4838", \
          "0.0630, 0.2289, 0.3519, 0.5596, 0.9206, 1.5049, 2.4797", \
          "0.0654, 0.2294, 0.3520, 0.5593, 0.9178, 1.5098, 2.4839", \
          "0.0828, 0.2358, 0.3543, 0.5600, 0.9234, 1.5201, 2.4882", \
          "0.1065, 0.2493, 0.3615, 0.5615, 0.9166, 1.5029, 2.4866");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4277, 0.5440, 0.6025, 0.6882, 0.8223, 1.0409, 1.4048", \
          "0.4480, 0.5641, 0.6225, 0.7082, 0.8423, 1.0610, 1.4249", \
          "0.4678, 0.5840, 0.6423, 0.7281, 0.8622, 1.0808, 1.4448", \
          "0.4968, 0.6130, 0.6713, 0.7570, 0.8912, 1.1098, 1.4736", \
          "0.5337, 0.6498, 0.7081, 0.7939, 0.9279, 1.1464, 1.5100", \
          "0.5805, 0.6969, 0.7554, 0.8413, 0.9757, 1.1945, 1.5584", \
          "0.6418, 0.7583, 0.8166, 0.9025, 1.0367, 1.2555, 1.6196");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0719, 0.1599, 0.2133, 0.3031, 0.4618, 0.7388, 1.2161", \
          "0.0719, 0.1600, 0.2130, 0.3034, 0.4618, 0.7393, 1.2152", \
          "0.0720, 0.1600, 0.2132, 0.3034, 0.4620, 0.7392, 1.2141", \
          "0.0717, 0.1603, 0.2133, 0.3032, 0.4618, 0.7391, 1.2179", \
          "0.0725, 0.1598, 0.2134, 0.3032, 0.4621, 0.7395, 1.2177", \
          "0.0725, 0.1606, 0.2138, 0.3039, 0.4622, 0.7405, 1.2180", \
          "0.0724, 0.1609, 0.2143, 0.3039, 0.4624, 0.7396, 1.2138");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00208, -0.00207, -0.00209, -0.00209, -0.00207, -0.00208, -0.00205", \
          "-0.00237, -0.00233, -0.00225, -0.00234, -0.00233, -0.00224, -0.00234", \
          "-0.00207, -0.00213, -0.00221, -0.00213, -0.00213, -0.00220, -0.00213", \
          "-0.00136, -0.00136, -0.00136, -0.00138, -0.00139, -0.00138, -0.00142", \
          "0.00072, 0.00073, 0.00072, 0.00071, 0.00072, 0.00072, 0.00072", \
          "0.00572, 0.00572, 0.00571, 0.00572, 0.00572, 0.00571, 0.00572", \
          "0.01687, 0.01686, 0.01686, 0.01686, 0.01686, 0.01689, 0.01686");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02620, 0.02619, 0.02620, 0.02619, 0.02619, 0.02620, 0.02618", \
          "0.02604, 0.02612, 0.02628, 0.02614, 0.02614, 0.02622, 0.02616", \
          "0.02655, 0.02655, 0.02654, 0.02655, 0.02648, 0.02655, 0.02644", \
          "0.02763, 0.02758, 0.02758, 0.02749, 0.02758, 0.02754, 0.02749", \
          "0.03006, 0.03003, 0.03003, 0.03004, 0.03007, 0.03001, 0.03007", \
          "0.03547, 0.03545, 0.03545, 0.03546, 0.03546, 0.03546, 0.03546", \
          "0.04701, 0.04700, 0.04700, 0.04700, 0.04700, 0.04700, 0.04700");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.29962, 0.29009, 0.28879, 0.28808, 0.28770, 0.29011, 0.28656", \
          "0.30134, 0.29172, 0.28992, 0.28963, 0.28935, 0.29142, 0.28901", \
          "0.30650, 0.29678, 0.29481, 0.29460, 0.29430, 0.29581, 0.29405", \
          "0.32415, 0.31422, 0.31248, 0.31130, 0.31079, 0.31316, 0.31000", \
          "0.37736, 0.36426, 0.36153, 0.35870, 0.35689, 0.35816, 0.35554", \
          "0.48976, 0.46954, 0.46415, 0.45844, 0.45324, 0.45226, 0.44654", \
          "0.68827, 0.65852, 0.65039, 0.64099, 0.63125, 0.62208, 0.61690");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.33919, 0.32240, 0.31885, 0.31654, 0.31369, 0.31173, 0.31037", \
          "0.32971, 0.31232, 0.30912, 0.30620, 0.30370, 0.30194, 0.30038", \
          "0.32789, 0.31068, 0.30737, 0.30451, 0.30195, 0.30016, 0.29837", \
          "0.32713, 0.30988, 0.30657, 0.30398, 0.30133, 0.29941, 0.29830", \
          "0.32600, 0.30854, 0.30519, 0.30230, 0.30000, 0.29767, 0.29643", \
          "0.32880, 0.31121, 0.30780, 0.30488, 0.30241, 0.30040, 0.29892", \
          "0.34057, 0.32297, 0.31954, 0.31661, 0.31413, 0.31215, 0.31065");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.3985, 0.5381, 0.6281, 0.7774, 1.0287, 1.4495, 2.1526", \
          "0.4174, 0.5570, 0.6470, 0.7963, 1.0475, 1.4686, 2.1700", \
          "0.4433, 0.5829, 0.6729, 0.8222, 1.0734, 1.4944, 2.1970", \
          "0.4964, 0.6359, 0.7258, 0.8752, 1.1264, 1.5470, 2.2504", \
          "0.5925, 0.7323, 0.8221, 0.9712, 1.2223, 1.6430, 2.3466", \
          "0.7599, 0.8998, 0.9893, 1.1381, 1.3891, 1.8093, 2.5107", \
          "1.0522, 1.1933, 1.2825, 1.4306, 1.6809, 2.1005, 2.8025");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0672, 0.2297, 0.3519, 0.5592, 0.9185, 1.5137, 2.4769", \
          "0.0671, 0.2297, 0.3520, 0.5592, 0.9125, 1.5123, 2.4805", \
          "0.0672, 0.2297, 0.3520, 0.5599, 0.9117, 1.5116, 2.4778", \
          "0.0675, 0.2298, 0.3520, 0.5598, 0.9129, 1.5145, 2.4779", \
          "0.0683, 0.2301, 0.3520, 0.5593, 0.9155, 1.5163, 2.4810", \
          "0.0694, 0.2304, 0.3519, 0.5595, 0.9120, 1.5178, 2.4855", \
          "0.0729, 0.2321, 0.3524, 0.5590, 0.9088, 1.5019, 2.4853");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5310, 0.6486, 0.7074, 0.7930, 0.9268, 1.1449, 1.5083", \
          "0.5513, 0.6691, 0.7277, 0.8134, 0.9472, 1.1653, 1.5284", \
          "0.5768, 0.6944, 0.7532, 0.8389, 0.9726, 1.1906, 1.5540", \
          "0.6301, 0.7478, 0.8065, 0.8922, 1.0260, 1.2440, 1.6074", \
          "0.7227, 0.8405, 0.8992, 0.9850, 1.1189, 1.3369, 1.7001", \
          "0.8731, 0.9908, 1.0495, 1.1353, 1.2692, 1.4873, 1.8504", \
          "1.1015, 1.2190, 1.2777, 1.3636, 1.4976, 1.7157, 2.0785");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0775, 0.1653, 0.2180, 0.3076, 0.4658, 0.7436, 1.2199", \
          "0.0777, 0.1657, 0.2182, 0.3077, 0.4658, 0.7431, 1.2206", \
          "0.0776, 0.1650, 0.2179, 0.3076, 0.4656, 0.7426, 1.2195", \
          "0.0776, 0.1655, 0.2181, 0.3076, 0.4654, 0.7448, 1.2198", \
          "0.0777, 0.1651, 0.2179, 0.3074, 0.4650, 0.7424, 1.2170", \
          "0.0783, 0.1654, 0.2180, 0.3078, 0.4656, 0.7447, 1.2204", \
          "0.0801, 0.1667, 0.2191, 0.3081, 0.4652, 0.7411, 1.2179");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00247, -0.00246, -0.00246, -0.00246, -0.00246, -0.00246, -0.00246", \
          "-0.00247, -0.00244, -0.00246, -0.00244, -0.00246, -0.00245, -0.00246", \
          "-0.00246, -0.00246, -0.00248, -0.00245, -0.00245, -0.00246, -0.00246", \
          "-0.00246, -0.00245, -0.00248, -0.00247, -0.00245, -0.00245, -0.00246", \
          "-0.00246, -0.00243, -0.00248, -0.00244, -0.00245, -0.00245, -0.00245", \
          "-0.00246, -0.00246, -0.00245, -0.00246, -0.00246, -0.00246, -0.00246", \
          "-0.00246, -0.00246, -0.00246, -0.00246, -0.00246, -0.00246, -0.00246");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00246, 0.00246, 0.00245, 0.00246, 0.00245, 0.00246, 0.00246", \
          "0.00247, 0.00246, 0.00247, 0.00245, 0.00246, 0.00246, 0.00246", \
          "0.00246, 0.00246, 0.00246, 0.00246, 0.00244, 0.00246, 0.00246", \
          "0.00246, 0.00246, 0.00246, 0.00246, 0.00246, 0.00246, 0.00246", \
          "0.00246, 0.00246, 0.00246, 0.00246, 0.00246, 0.00246, 0.00246", \
          "0.00246, 0.00246, 0.00246, 0.00246, 0.00246, 0.00246, 0.00246", \
          "0.00246, 0.00246, 0.00246, 0.00245, 0.00246, 0.00246, 0.00246");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.49087, 0.47831, 0.47580, 0.47377, 0.47242, 0.47190, 0.46933", \
          "0.49073, 0.47793, 0.47524, 0.47351, 0.47165, 0.47079, 0.46922", \
          "0.49314, 0.48038, 0.47753, 0.47630, 0.47469, 0.47319, 0.47214", \
          "0.50275, 0.49006, 0.48696, 0.48507, 0.48407, 0.48126, 0.48143", \
          "0.52801, 0.51528, 0.51167, 0.51028, 0.50852, 0.50572, 0.50569", \
          "0.58064, 0.56641, 0.56358, 0.56113, 0.55931, 0.55809, 0.55811", \
          "0.69818, 0.68244, 0.67899, 0.67604, 0.67373, 0.67229, 0.67010");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.42167, 0.40009, 0.39534, 0.39116, 0.38692, 0.38334, 0.38054", \
          "0.42729, 0.40572, 0.40136, 0.39686, 0.39266, 0.38907, 0.38621", \
          "0.43995, 0.41836, 0.41384, 0.40945, 0.40534, 0.40176, 0.39887", \
          "0.47263, 0.45111, 0.44664, 0.44236, 0.43819, 0.43467, 0.43174", \
          "0.53996, 0.51837, 0.51394, 0.50976, 0.50595, 0.50231, 0.49933", \
          "0.67089, 0.64903, 0.64466, 0.64066, 0.63690, 0.63336, 0.63023", \
          "0.91810, 0.89517, 0.89055, 0.88644, 0.88286, 0.87948, 0.87627");
        }
      }
    }
  }
}
