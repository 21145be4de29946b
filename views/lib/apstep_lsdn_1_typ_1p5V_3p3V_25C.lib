/* apstep_lsdn_1_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 48 table points. */
library (apstep_lsdn_1_typ_1p5V_3p3V_25C) {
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
    cell_leakage_power : 115.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 172.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 58.6;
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
      capacitance : 0.00473;
      rise_capacitance : 0.00473;
      fall_capacitance : 0.00472;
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
          "0.0714, 0.1495, 0.1983, 0.2788, 0.4136, 0.6346, 1.0046", \
          "0.0870, 0.1651, 0.2140, 0.2940, 0.4282, 0.6507, 1.0204", \
          "0.0850, 0.1690, 0.2181, 0.2985, 0.4323, 0.6559, 1.0249", \
          "0.0658, 0.1521, 0.2031, 0.2861, 0.4202, 0.6434, 1.0134", \
          "0.0010, 0.0923, 0.1429, 0.2251, 0.3616, 0.5871, 0.9588", \
          "-0.1700, -0.0694, -0.0183, 0.0631, 0.1987, 0.4248, 0.7981", \
          "-0.5759, -0.4612, -0.4071, -0.3254, -0.1913, 0.0328, 0.4069");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0219, 0.1209, 0.1927, 0.3094, 0.5114, 0.8393, 1.3878", \
          "0.0242, 0.1218, 0.1941, 0.3125, 0.5125, 0.8405, 1.3866", \
          "0.0273, 0.1250, 0.1956, 0.3133, 0.5095, 0.8395, 1.3880", \
          "0.0318, 0.1288, 0.1993, 0.3165, 0.5145, 0.8419, 1.3889", \
          "0.0397, 0.1326, 0.2030, 0.3184, 0.5167, 0.8483, 1.3931", \
          "0.0522, 0.1435, 0.2079, 0.3248, 0.5238, 0.8534, 1.4001", \
          "0.0725, 0.1646, 0.2231, 0.3305, 0.5202, 0.8487, 1.4042");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1768, 0.2459, 0.2802, 0.3328, 0.4186, 0.5607, 0.7972", \
          "0.2084, 0.2772, 0.3113, 0.3640, 0.4497, 0.5919, 0.8286", \
          "0.2551, 0.3240, 0.3581, 0.4107, 0.4965, 0.6386, 0.8754", \
          "0.3561, 0.4248, 0.4589, 0.5116, 0.5974, 0.7396, 0.9767", \
          "0.5635, 0.6319, 0.6660, 0.7187, 0.8046, 0.9468, 1.1842", \
          "0.9556, 1.0319, 1.0675, 1.1207, 1.2063, 1.3483, 1.5858", \
          "1.6715, 1.7613, 1.8010, 1.8569, 1.9439, 2.0869, 2.3232");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0321, 0.0886, 0.1260, 0.1912, 0.3042, 0.5010, 0.8165", \
          "0.0318, 0.0890, 0.1264, 0.1909, 0.3033, 0.5013, 0.8184", \
          "0.0321, 0.0890, 0.1263, 0.1914, 0.3038, 0.4997, 0.8161", \
          "0.0318, 0.0885, 0.1259, 0.1912, 0.3034, 0.4989, 0.8201", \
          "0.0323, 0.0893, 0.1260, 0.1915, 0.3045, 0.4982, 0.8213", \
          "0.0459, 0.0991, 0.1334, 0.1947, 0.3057, 0.4993, 0.8207", \
          "0.0681, 0.1221, 0.1540, 0.2101, 0.3151, 0.5009, 0.8265");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01148, 0.01183, 0.01191, 0.01189, 0.01192, 0.01182, 0.01158", \
          "0.01045, 0.01057, 0.01072, 0.01079, 0.01092, 0.01072, 0.01052", \
          "0.01014, 0.01018, 0.01029, 0.01038, 0.01049, 0.01034, 0.01021", \
          "0.00996, 0.00978, 0.00989, 0.00998, 0.00993, 0.00995, 0.00994", \
          "0.01006, 0.00952, 0.00958, 0.00964, 0.00971, 0.00952, 0.00966", \
          "0.01103, 0.00961, 0.00954, 0.00953, 0.00955, 0.00959, 0.00937", \
          "0.00165, 0.01029, 0.00999, 0.00981, 0.00971, 0.00930, 0.00958");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01148, 0.01183, 0.01191, 0.01189, 0.01192, 0.01182, 0.01158", \
          "0.01045, 0.01057, 0.01072, 0.01079, 0.01092, 0.01072, 0.01052", \
          "0.01014, 0.01018, 0.01029, 0.01038, 0.01049, 0.01034, 0.01021", \
          "0.00996, 0.00978, 0.00989, 0.00998, 0.00993, 0.00995, 0.00994", \
          "0.01006, 0.00952, 0.00958, 0.00964, 0.00971, 0.00952, 0.00966", \
          "0.01103, 0.00961, 0.00954, 0.00953, 0.00955, 0.00959, 0.00937", \
          "0.02476, 0.01029, 0.00999, 0.00981, 0.00971, 0.00930, 0.00958");
        }
      }
    }
  }
}
