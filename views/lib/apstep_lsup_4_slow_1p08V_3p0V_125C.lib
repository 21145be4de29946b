/* apstep_lsup_4_slow_1p08V_3p0V_125C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   slow_1p08V_3p0V_125C (125 C, VDD 1.08 V, IOVDD 3.00 V; kit PSP models mos_ss). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_slow_1p08V_125C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_slow_1p08V_3p0V_125C) {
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
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (apstep_lsup_4) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 543.6;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 77.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 420.9;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 252.1;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 337.1;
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
      capacitance : 0.01890;
      rise_capacitance : 0.01890;
      fall_capacitance : 0.01891;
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
          "1.0812, 1.1594, 1.2056, 1.2777, 1.3963, 1.5928, 1.9194", \
          "1.1198, 1.1982, 1.2443, 1.3165, 1.4348, 1.6313, 1.9581", \
          "1.1605, 1.2389, 1.2848, 1.3570, 1.4755, 1.6720, 1.9987", \
          "1.2523, 1.3306, 1.3766, 1.4490, 1.5674, 1.7638, 2.0905", \
          "1.4574, 1.5358, 1.5821, 1.6542, 1.7726, 1.9691, 2.2957", \
          "1.8882, 1.9665, 2.0127, 2.0848, 2.2034, 2.4001, 2.7264", \
          "2.7594, 2.8378, 2.8839, 2.9562, 3.0747, 3.2710, 3.5978");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0746, 0.1574, 0.2129, 0.3078, 0.4713, 0.7504, 1.2196", \
          "0.0743, 0.1572, 0.2125, 0.3069, 0.4713, 0.7503, 1.2213", \
          "0.0743, 0.1571, 0.2120, 0.3075, 0.4713, 0.7502, 1.2227", \
          "0.0746, 0.1574, 0.2120, 0.3075, 0.4712, 0.7502, 1.2208", \
          "0.0746, 0.1571, 0.2129, 0.3075, 0.4708, 0.7504, 1.2206", \
          "0.0743, 0.1566, 0.2122, 0.3075, 0.4712, 0.7504, 1.2238", \
          "0.0746, 0.1575, 0.2126, 0.3078, 0.4712, 0.7491, 1.2231");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "1.1550, 1.2141, 1.2444, 1.2870, 1.3484, 1.4383, 1.5770", \
          "1.1829, 1.2420, 1.2723, 1.3149, 1.3762, 1.4661, 1.6049", \
          "1.2130, 1.2722, 1.3024, 1.3448, 1.4061, 1.4962, 1.6351", \
          "1.2774, 1.3363, 1.3667, 1.4093, 1.4707, 1.5606, 1.6994", \
          "1.4022, 1.4610, 1.4914, 1.5339, 1.5952, 1.6850, 1.8237", \
          "1.6096, 1.6683, 1.6988, 1.7412, 1.8026, 1.8923, 2.0312", \
          "1.9127, 1.9713, 2.0019, 2.0445, 2.1056, 2.1957, 2.3346");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0804, 0.1202, 0.1419, 0.1769, 0.2337, 0.3298, 0.4975", \
          "0.0799, 0.1199, 0.1423, 0.1763, 0.2339, 0.3298, 0.4971", \
          "0.0792, 0.1198, 0.1417, 0.1765, 0.2332, 0.3297, 0.4980", \
          "0.0793, 0.1193, 0.1420, 0.1764, 0.2331, 0.3296, 0.4981", \
          "0.0791, 0.1189, 0.1418, 0.1762, 0.2331, 0.3295, 0.4980", \
          "0.0786, 0.1189, 0.1418, 0.1758, 0.2328, 0.3293, 0.4979", \
          "0.0788, 0.1185, 0.1417, 0.1759, 0.2332, 0.3293, 0.4991");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00139, -0.00139, -0.00138, -0.00139, -0.00139, -0.00139, -0.00138", \
          "-0.00150, -0.00151, -0.00151, -0.00152, -0.00147, -0.00153, -0.00147", \
          "-0.00156, -0.00155, -0.00156, -0.00156, -0.00158, -0.00158, -0.00156", \
          "-0.00160, -0.00160, -0.00160, -0.00161, -0.00161, -0.00161, -0.00160", \
          "-0.00157, -0.00157, -0.00156, -0.00157, -0.00157, -0.00157, -0.00156", \
          "-0.00132, -0.00132, -0.00131, -0.00131, -0.00131, -0.00131, -0.00131", \
          "-0.00056, -0.00056, -0.00056, -0.00056, -0.00056, -0.00056, -0.00056");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02072, 0.02073, 0.02073, 0.02072, 0.02073, 0.02072, 0.02072", \
          "0.02056, 0.02056, 0.02056, 0.02056, 0.02056, 0.02056, 0.02057", \
          "0.02050, 0.02050, 0.02050, 0.02052, 0.02051, 0.02050, 0.02048", \
          "0.02048, 0.02048, 0.02048, 0.02049, 0.02048, 0.02049, 0.02048", \
          "0.02056, 0.02058, 0.02056, 0.02057, 0.02057, 0.02057, 0.02056", \
          "0.02087, 0.02087, 0.02087, 0.02087, 0.02087, 0.02087, 0.02087", \
          "0.02167, 0.02167, 0.02167, 0.02167, 0.02167, 0.02167, 0.02167");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.37849, 0.36778, 0.36568, 0.36422, 0.36395, 0.36502, 0.36705", \
          "0.37706, 0.36641, 0.36428, 0.36248, 0.36269, 0.36370, 0.36396", \
          "0.37631, 0.36584, 0.36347, 0.36203, 0.36183, 0.36288, 0.36483", \
          "0.37789, 0.36719, 0.36540, 0.36366, 0.36340, 0.36440, 0.36423", \
          "0.38767, 0.37704, 0.37489, 0.37350, 0.37320, 0.37429, 0.37632", \
          "0.41395, 0.40301, 0.40117, 0.39970, 0.39932, 0.40058, 0.40248", \
          "0.47049, 0.45980, 0.45769, 0.45628, 0.45591, 0.45712, 0.45906");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.47979, 0.45839, 0.45185, 0.44630, 0.44233, 0.43963, 0.43783", \
          "0.47676, 0.45538, 0.44886, 0.44341, 0.43942, 0.43674, 0.43504", \
          "0.47412, 0.45283, 0.44635, 0.44081, 0.43686, 0.43427, 0.43245", \
          "0.47076, 0.44950, 0.44304, 0.43765, 0.43372, 0.43110, 0.42927", \
          "0.46828, 0.44699, 0.44054, 0.43521, 0.43131, 0.42869, 0.42699", \
          "0.46899, 0.44789, 0.44156, 0.43620, 0.43239, 0.42975, 0.42807", \
          "0.47172, 0.45069, 0.44442, 0.43911, 0.43529, 0.43275, 0.43108");
        }
      }
    }
  }
}
