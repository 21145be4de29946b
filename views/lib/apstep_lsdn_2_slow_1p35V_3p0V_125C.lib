/* apstep_lsdn_2_slow_1p35V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at the kit's corner
   slow_1p35V_3p0V_125C (125 C, VDD 1.35 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p35V_125C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 48 table points. */
library (apstep_lsdn_2_slow_1p35V_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.35;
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
  voltage_map (VDD, 1.35);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p35V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.35;
  }
  default_operating_conditions : sg13g2_io_slow_1p35V_3p0V_125C;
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
  cell (apstep_lsdn_2) {
    area : 38.1024;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 699.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1086.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 312.6;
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
      capacitance : 0.00702;
      rise_capacitance : 0.00702;
      fall_capacitance : 0.00702;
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
          "0.1374, 0.2069, 0.2433, 0.2988, 0.3880, 0.5342, 0.7767", \
          "0.1576, 0.2269, 0.2632, 0.3188, 0.4080, 0.5545, 0.7970", \
          "0.1776, 0.2465, 0.2828, 0.3382, 0.4276, 0.5741, 0.8173", \
          "0.1943, 0.2709, 0.3091, 0.3655, 0.4550, 0.6017, 0.8451", \
          "0.1856, 0.2689, 0.3097, 0.3694, 0.4631, 0.6133, 0.8562", \
          "0.1065, 0.2001, 0.2444, 0.3070, 0.4018, 0.5525, 0.8005", \
          "-0.1482, -0.0416, 0.0088, 0.0776, 0.1768, 0.3285, 0.5748");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0360, 0.1034, 0.1473, 0.2202, 0.3488, 0.5595, 0.9123", \
          "0.0360, 0.1031, 0.1466, 0.2202, 0.3479, 0.5573, 0.9119", \
          "0.0364, 0.1039, 0.1477, 0.2201, 0.3476, 0.5597, 0.9109", \
          "0.0459, 0.1131, 0.1544, 0.2254, 0.3480, 0.5571, 0.9124", \
          "0.0575, 0.1264, 0.1682, 0.2403, 0.3603, 0.5685, 0.9187", \
          "0.0775, 0.1462, 0.1877, 0.2556, 0.3724, 0.5823, 0.9289", \
          "0.1104, 0.1820, 0.2213, 0.2873, 0.3959, 0.5942, 0.9386");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2332, 0.2989, 0.3305, 0.3764, 0.4476, 0.5625, 0.7529", \
          "0.2703, 0.3359, 0.3673, 0.4132, 0.4843, 0.5994, 0.7900", \
          "0.3150, 0.3806, 0.4119, 0.4579, 0.5291, 0.6441, 0.8346", \
          "0.4132, 0.4786, 0.5101, 0.5560, 0.6271, 0.7422, 0.9327", \
          "0.6188, 0.6842, 0.7156, 0.7614, 0.8327, 0.9478, 1.1383", \
          "1.0298, 1.0971, 1.1286, 1.1745, 1.2457, 1.3607, 1.5513", \
          "1.7811, 1.8610, 1.8971, 1.9469, 2.0206, 2.1369, 2.3268");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0441, 0.0922, 0.1206, 0.1701, 0.2560, 0.4059, 0.6572", \
          "0.0442, 0.0915, 0.1215, 0.1698, 0.2551, 0.4065, 0.6584", \
          "0.0444, 0.0918, 0.1207, 0.1699, 0.2557, 0.4041, 0.6581", \
          "0.0442, 0.0923, 0.1210, 0.1697, 0.2555, 0.4057, 0.6568", \
          "0.0444, 0.0920, 0.1210, 0.1703, 0.2559, 0.4059, 0.6585", \
          "0.0528, 0.0964, 0.1240, 0.1716, 0.2568, 0.4057, 0.6628", \
          "0.0786, 0.1247, 0.1511, 0.1929, 0.2711, 0.4129, 0.6641");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01622, 0.01619, 0.01647, 0.01672, 0.01692, 0.01675, 0.01681", \
          "0.01533, 0.01531, 0.01554, 0.01577, 0.01592, 0.01591, 0.01593", \
          "0.01497, 0.01479, 0.01498, 0.01519, 0.01536, 0.01542, 0.01542", \
          "0.01473, 0.01429, 0.01443, 0.01459, 0.01477, 0.01476, 0.01486", \
          "0.01476, 0.01391, 0.01396, 0.01407, 0.01420, 0.01413, 0.01422", \
          "0.01571, 0.01393, 0.01381, 0.01377, 0.01383, 0.01392, 0.01371", \
          "0.00265, 0.01483, 0.01437, 0.01407, 0.01391, 0.01384, 0.01363");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01622, 0.01619, 0.01647, 0.01672, 0.01692, 0.01675, 0.01681", \
          "0.01533, 0.01531, 0.01554, 0.01577, 0.01592, 0.01591, 0.01593", \
          "0.01497, 0.01479, 0.01498, 0.01519, 0.01536, 0.01542, 0.01542", \
          "0.01473, 0.01429, 0.01443, 0.01459, 0.01477, 0.01476, 0.01486", \
          "0.01476, 0.01391, 0.01396, 0.01407, 0.01420, 0.01413, 0.01422", \
          "0.01571, 0.01393, 0.01381, 0.01377, 0.01383, 0.01392, 0.01371", \
          "0.03409, 0.01483, 0.01437, 0.01407, 0.01391, 0.01384, 0.01363");
        }
      }
    }
  }
}
