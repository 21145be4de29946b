/* apstep_lsdn_1_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 49 table points. */
library (apstep_lsdn_1_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.01948, 0.03235, 0.05364, 0.08928, 0.14869, 0.2477");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01948, 0.03235, 0.05364, 0.08928, 0.14869, 0.2477");
  }
  cell (apstep_lsdn_1) {
    area : 30.8448;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 201.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 299.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 103.0;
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
      capacitance : 0.00450;
      rise_capacitance : 0.00450;
      fall_capacitance : 0.00450;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.2477;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1193, 0.2591, 0.3480, 0.4952, 0.7393, 1.1458, 1.8248", \
          "0.1414, 0.2806, 0.3701, 0.5181, 0.7615, 1.1715, 1.8479", \
          "0.1579, 0.2989, 0.3886, 0.5366, 0.7828, 1.1892, 1.8671", \
          "0.1571, 0.3128, 0.4030, 0.5499, 0.7983, 1.2052, 1.8805", \
          "0.1236, 0.2831, 0.3784, 0.5330, 0.7791, 1.1896, 1.8651", \
          "0.0029, 0.1713, 0.2658, 0.4185, 0.6722, 1.0885, 1.7696", \
          "-0.3262, -0.1384, -0.0427, 0.1092, 0.3602, 0.7764, 1.4666");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0423, 0.2214, 0.3488, 0.5615, 0.9143, 1.4931, 2.4569", \
          "0.0423, 0.2210, 0.3486, 0.5600, 0.9127, 1.4865, 2.4557", \
          "0.0479, 0.2211, 0.3455, 0.5611, 0.9060, 1.4926, 2.4566", \
          "0.0542, 0.2297, 0.3525, 0.5567, 0.9119, 1.4947, 2.4572", \
          "0.0629, 0.2401, 0.3653, 0.5691, 0.9150, 1.4971, 2.4515", \
          "0.0780, 0.2461, 0.3703, 0.5806, 0.9278, 1.5148, 2.4700", \
          "0.1025, 0.2627, 0.3799, 0.5807, 0.9306, 1.5252, 2.4928");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5398, 0.6889, 0.7582, 0.8622, 1.0293, 1.3044, 1.7625", \
          "0.5296, 0.6780, 0.7473, 0.8512, 1.0181, 1.2930, 1.7516", \
          "0.5615, 0.7096, 0.7788, 0.8827, 1.0496, 1.3245, 1.7828", \
          "0.6538, 0.8022, 0.8714, 0.9754, 1.1420, 1.4171, 1.8755", \
          "0.8651, 1.0131, 1.0823, 1.1861, 1.3528, 1.6278, 2.0867", \
          "1.3059, 1.4540, 1.5228, 1.6267, 1.7936, 2.0683, 2.5270", \
          "2.2020, 2.3495, 2.4184, 2.5223, 2.6891, 2.9639, 3.4214");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0878, 0.1939, 0.2632, 0.3840, 0.5998, 0.9671, 1.5798", \
          "0.0879, 0.1949, 0.2639, 0.3842, 0.6002, 0.9698, 1.5804", \
          "0.0881, 0.1945, 0.2630, 0.3841, 0.6000, 0.9716, 1.5783", \
          "0.0878, 0.1936, 0.2647, 0.3845, 0.5971, 0.9645, 1.5792", \
          "0.0879, 0.1948, 0.2639, 0.3847, 0.5993, 0.9632, 1.5811", \
          "0.0878, 0.1951, 0.2641, 0.3843, 0.5999, 0.9670, 1.5841", \
          "0.0887, 0.1944, 0.2650, 0.3844, 0.5983, 0.9682, 1.5799");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00608, 0.00644, 0.00648, 0.00650, 0.00648, 0.00654, 0.00644", \
          "0.00556, 0.00584, 0.00588, 0.00596, 0.00596, 0.00602, 0.00591", \
          "0.00535, 0.00560, 0.00566, 0.00574, 0.00576, 0.00580, 0.00571", \
          "0.00513, 0.00537, 0.00546, 0.00551, 0.00554, 0.00556, 0.00551", \
          "0.00495, 0.00515, 0.00522, 0.00530, 0.00534, 0.00539, 0.00532", \
          "0.00481, 0.00496, 0.00502, 0.00508, 0.00513, 0.00506, 0.00512", \
          "0.00470, 0.00477, 0.00484, 0.00490, 0.00495, 0.00500, 0.00497");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00608, 0.00644, 0.00648, 0.00650, 0.00648, 0.00654, 0.00644", \
          "0.00556, 0.00584, 0.00588, 0.00596, 0.00596, 0.00602, 0.00591", \
          "0.00535, 0.00560, 0.00566, 0.00574, 0.00576, 0.00580, 0.00571", \
          "0.00513, 0.00537, 0.00546, 0.00551, 0.00554, 0.00556, 0.00551", \
          "0.00495, 0.00515, 0.00522, 0.00530, 0.00534, 0.00539, 0.00532", \
          "0.00481, 0.00496, 0.00502, 0.00508, 0.00513, 0.00506, 0.00512", \
          "0.00470, 0.00477, 0.00484, 0.00490, 0.00495, 0.00500, 0.00497");
        }
      }
    }
  }
}
