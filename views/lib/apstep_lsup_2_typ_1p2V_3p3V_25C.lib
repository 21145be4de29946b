/* apstep_lsup_2_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_2 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_2_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsup_2) {
    area : 101.606;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 38.8;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 22.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 4.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.7;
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
      capacitance : 0.01743;
      rise_capacitance : 0.01742;
      fall_capacitance : 0.01744;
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
          "0.5242, 0.6131, 0.6682, 0.7583, 0.9090, 1.1601, 1.5781", \
          "0.5657, 0.6545, 0.7096, 0.7998, 0.9505, 1.2013, 1.6189", \
          "0.6108, 0.6996, 0.7547, 0.8449, 0.9956, 1.2464, 1.6650", \
          "0.7074, 0.7962, 0.8514, 0.9416, 1.0922, 1.3429, 1.7615", \
          "0.9026, 0.9915, 1.0466, 1.1368, 1.2875, 1.5382, 1.9572", \
          "1.2728, 1.3617, 1.4167, 1.5070, 1.6577, 1.9083, 2.3259", \
          "1.9581, 2.0470, 2.1019, 2.1922, 2.3430, 2.5940, 3.0118");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0519, 0.1540, 0.2275, 0.3530, 0.5680, 0.9247, 1.5196", \
          "0.0520, 0.1539, 0.2275, 0.3530, 0.5686, 0.9211, 1.5183", \
          "0.0518, 0.1540, 0.2274, 0.3528, 0.5686, 0.9281, 1.5166", \
          "0.0520, 0.1539, 0.2275, 0.3531, 0.5672, 0.9242, 1.5191", \
          "0.0518, 0.1539, 0.2275, 0.3531, 0.5671, 0.9280, 1.5213", \
          "0.0517, 0.1541, 0.2270, 0.3530, 0.5674, 0.9206, 1.5161", \
          "0.0521, 0.1539, 0.2273, 0.3523, 0.5680, 0.9279, 1.5268");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5168, 0.5806, 0.6135, 0.6612, 0.7342, 0.8507, 1.0424", \
          "0.5469, 0.6109, 0.6437, 0.6915, 0.7645, 0.8809, 1.0725", \
          "0.5793, 0.6431, 0.6760, 0.7236, 0.7967, 0.9131, 1.1048", \
          "0.6420, 0.7059, 0.7387, 0.7864, 0.8594, 0.9758, 1.1675", \
          "0.7485, 0.8124, 0.8453, 0.8929, 0.9660, 1.0825, 1.2741", \
          "0.9046, 0.9684, 1.0013, 1.0489, 1.1220, 1.2385, 1.4302", \
          "1.1256, 1.1896, 1.2225, 1.2702, 1.3432, 1.4597, 1.6513");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0499, 0.0980, 0.1273, 0.1757, 0.2603, 0.4066, 0.6583", \
          "0.0493, 0.0976, 0.1271, 0.1758, 0.2601, 0.4066, 0.6580", \
          "0.0498, 0.0976, 0.1273, 0.1759, 0.2604, 0.4066, 0.6584", \
          "0.0498, 0.0977, 0.1272, 0.1758, 0.2601, 0.4066, 0.6581", \
          "0.0495, 0.0978, 0.1271, 0.1760, 0.2600, 0.4056, 0.6592", \
          "0.0493, 0.0980, 0.1269, 0.1758, 0.2600, 0.4066, 0.6581", \
          "0.0497, 0.0978, 0.1273, 0.1762, 0.2600, 0.4067, 0.6594");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00033, 0.00035, 0.00033, 0.00033, 0.00033, 0.00033, 0.00034", \
          "0.00015, 0.00016, 0.00015, 0.00018, 0.00012, 0.00015, 0.00019", \
          "0.00009, 0.00010, 0.00010, 0.00010, 0.00009, 0.00008, 0.00008", \
          "0.00012, 0.00013, 0.00013, 0.00013, 0.00013, 0.00013, 0.00013", \
          "0.00039, 0.00039, 0.00039, 0.00041, 0.00039, 0.00040, 0.00040", \
          "0.00125, 0.00125, 0.00125, 0.00125, 0.00125, 0.00125, 0.00124", \
          "0.00347, 0.00347, 0.00347, 0.00347, 0.00346, 0.00347, 0.00347");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02412, 0.02413, 0.02412, 0.02414, 0.02413, 0.02413, 0.02413", \
          "0.02389, 0.02390, 0.02390, 0.02390, 0.02392, 0.02388, 0.02391", \
          "0.02389, 0.02389, 0.02389, 0.02389, 0.02389, 0.02389, 0.02389", \
          "0.02401, 0.02401, 0.02401, 0.02401, 0.02401, 0.02401, 0.02401", \
          "0.02441, 0.02441, 0.02442, 0.02442, 0.02441, 0.02441, 0.02442", \
          "0.02545, 0.02544, 0.02544, 0.02544, 0.02544, 0.02544, 0.02544", \
          "0.02786, 0.02786, 0.02786, 0.02786, 0.02786, 0.02786, 0.02786");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.31255, 0.30625, 0.30546, 0.30574, 0.30715, 0.30601, 0.30924", \
          "0.31360, 0.30641, 0.30650, 0.30672, 0.30819, 0.30733, 0.30931", \
          "0.31795, 0.31177, 0.31082, 0.31124, 0.31245, 0.31113, 0.31390", \
          "0.33188, 0.32523, 0.32478, 0.32522, 0.32649, 0.32571, 0.32868", \
          "0.36351, 0.35687, 0.35642, 0.35716, 0.35814, 0.35613, 0.36006", \
          "0.42126, 0.41464, 0.41398, 0.41456, 0.41584, 0.41743, 0.41860", \
          "0.52039, 0.51370, 0.51321, 0.51360, 0.51487, 0.51646, 0.52206");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.35934, 0.34471, 0.34253, 0.34109, 0.34002, 0.33941, 0.33893", \
          "0.35520, 0.34062, 0.33858, 0.33714, 0.33608, 0.33551, 0.33496", \
          "0.35250, 0.33836, 0.33624, 0.33481, 0.33387, 0.33317, 0.33279", \
          "0.35149, 0.33717, 0.33503, 0.33364, 0.33269, 0.33201, 0.33151", \
          "0.35460, 0.34034, 0.33824, 0.33679, 0.33591, 0.33523, 0.33472", \
          "0.36074, 0.34635, 0.34419, 0.34278, 0.34183, 0.34115, 0.34069", \
          "0.37449, 0.35989, 0.35768, 0.35620, 0.35522, 0.35453, 0.35406");
        }
      }
    }
  }
}
