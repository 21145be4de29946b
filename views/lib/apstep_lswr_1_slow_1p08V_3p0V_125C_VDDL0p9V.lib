/* apstep_lswr_1_slow_1p08V_3p0V_125C_VDDL0p9V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V, VDDL 0.90 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_1_slow_1p08V_3p0V_125C_VDDL0p9V) {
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
  voltage_map (VDDL, 0.90);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_slow_1p08V_3p0V_125C_VDDL0p9V) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_3p0V_125C_VDDL0p9V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00855, 0.01381, 0.02251, 0.03707, 0.06135, 0.1018");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00855, 0.01381, 0.02251, 0.03707, 0.06135, 0.1018");
  }
  cell (apstep_lswr_1) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 3457.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 3842.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 320.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 2648.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 104.2;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.00721;
      rise_capacitance : 0.00710;
      fall_capacitance : 0.00732;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.1018;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2142, 0.3455, 0.4344, 0.5805, 0.8238, 1.2279, 1.8997", \
          "0.2463, 0.3783, 0.4676, 0.6140, 0.8575, 1.2617, 1.9337", \
          "0.2766, 0.4089, 0.4984, 0.6451, 0.8888, 1.2932, 1.9654", \
          "0.3239, 0.4558, 0.5454, 0.6923, 0.9362, 1.3410, 2.0132", \
          "0.3797, 0.5139, 0.6040, 0.7506, 0.9947, 1.3996, 2.0720", \
          "0.4229, 0.5613, 0.6532, 0.8028, 1.0494, 1.4546, 2.1275", \
          "0.3891, 0.5433, 0.6394, 0.7931, 1.0453, 1.4589, 2.1381");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.1381, 0.3112, 0.4321, 0.6314, 0.9653, 1.5220, 2.4477", \
          "0.1381, 0.3110, 0.4320, 0.6319, 0.9652, 1.5223, 2.4470", \
          "0.1382, 0.3111, 0.4321, 0.6318, 0.9656, 1.5209, 2.4468", \
          "0.1403, 0.3112, 0.4320, 0.6314, 0.9650, 1.5218, 2.4475", \
          "0.1495, 0.3168, 0.4355, 0.6331, 0.9647, 1.5207, 2.4470", \
          "0.1716, 0.3307, 0.4481, 0.6441, 0.9736, 1.5251, 2.4470", \
          "0.2321, 0.3699, 0.4786, 0.6675, 0.9941, 1.5447, 2.4611");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.6921, 0.7749, 0.8259, 0.9077, 1.0433, 1.2692, 1.6468", \
          "0.7061, 0.7885, 0.8392, 0.9206, 1.0561, 1.2821, 1.6598", \
          "0.7362, 0.8184, 0.8690, 0.9504, 1.0857, 1.3118, 1.6896", \
          "0.8064, 0.8883, 0.9389, 1.0203, 1.1555, 1.3818, 1.7597", \
          "0.9449, 1.0268, 1.0773, 1.1587, 1.2941, 1.5203, 1.8982", \
          "1.1603, 1.2424, 1.2931, 1.3745, 1.5099, 1.7364, 2.1143", \
          "1.4790, 1.5618, 1.6129, 1.6947, 1.8307, 2.0580, 2.4362");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1106, 0.1973, 0.2600, 0.3677, 0.5517, 0.8601, 1.3775", \
          "0.1108, 0.1974, 0.2601, 0.3679, 0.5516, 0.8600, 1.3771", \
          "0.1110, 0.1975, 0.2604, 0.3680, 0.5515, 0.8600, 1.3769", \
          "0.1110, 0.1978, 0.2605, 0.3679, 0.5515, 0.8601, 1.3776", \
          "0.1111, 0.1980, 0.2605, 0.3680, 0.5517, 0.8601, 1.3770", \
          "0.1122, 0.1986, 0.2607, 0.3682, 0.5517, 0.8601, 1.3774", \
          "0.1144, 0.2002, 0.2625, 0.3700, 0.5540, 0.8619, 1.3783");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01308, 0.01360, 0.01386, 0.01437, 0.01518, 0.01652, 0.01879", \
          "0.01300, 0.01353, 0.01383, 0.01432, 0.01515, 0.01651, 0.01878", \
          "0.01293, 0.01347, 0.01380, 0.01430, 0.01512, 0.01649, 0.01877", \
          "0.01285, 0.01335, 0.01369, 0.01420, 0.01504, 0.01642, 0.01871", \
          "0.01282, 0.01326, 0.01360, 0.01412, 0.01497, 0.01637, 0.01866", \
          "0.01293, 0.01330, 0.01359, 0.01411, 0.01496, 0.01636, 0.01866", \
          "0.01378, 0.01358, 0.01379, 0.01424, 0.01507, 0.01647, 0.01877");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01530, 0.01632, 0.01686, 0.01770, 0.01906, 0.02134, 0.02525", \
          "0.01478, 0.01576, 0.01629, 0.01713, 0.01847, 0.02077, 0.02465", \
          "0.01462, 0.01556, 0.01609, 0.01692, 0.01828, 0.02058, 0.02446", \
          "0.01446, 0.01542, 0.01594, 0.01677, 0.01812, 0.02038, 0.02433", \
          "0.01436, 0.01531, 0.01581, 0.01663, 0.01800, 0.02031, 0.02422", \
          "0.01424, 0.01517, 0.01571, 0.01651, 0.01787, 0.02020, 0.02411", \
          "0.01410, 0.01505, 0.01558, 0.01641, 0.01778, 0.02010, 0.02401");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00037, -0.00014, -0.00066, -0.00007, -0.00007, -0.00038, -0.00038", \
          "-0.00048, -0.00044, -0.00048, -0.00045, -0.00048, -0.00048, -0.00048", \
          "-0.00053, -0.00052, -0.00052, -0.00054, -0.00053, -0.00053, -0.00053", \
          "-0.00058, -0.00057, -0.00056, -0.00057, -0.00058, -0.00058, -0.00058", \
          "-0.00058, -0.00058, -0.00058, -0.00058, -0.00058, -0.00058, -0.00058", \
          "-0.00049, -0.00049, -0.00049, -0.00049, -0.00049, -0.00049, -0.00049", \
          "-0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00343, 0.00344, 0.00343, 0.00344, 0.00344, 0.00344, 0.00345", \
          "0.00318, 0.00338, 0.00318, 0.00317, 0.00328, 0.00328, 0.00338", \
          "0.00323, 0.00329, 0.00323, 0.00323, 0.00323, 0.00323, 0.00320", \
          "0.00323, 0.00320, 0.00320, 0.00318, 0.00320, 0.00317, 0.00320", \
          "0.00322, 0.00321, 0.00322, 0.00322, 0.00322, 0.00322, 0.00323", \
          "0.00331, 0.00331, 0.00331, 0.00331, 0.00331, 0.00331, 0.00331", \
          "0.00357, 0.00357, 0.00357, 0.00357, 0.00357, 0.00357, 0.00357");
        }
      }
    }
  }
}
