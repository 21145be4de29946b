/* apstep_lsdn_1_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 49 table points. */
library (apstep_lsdn_1_fast_1p32V_3p6V_m40C) {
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
    cell_leakage_power : 81.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 116.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.0;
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
      capacitance : 0.00483;
      rise_capacitance : 0.00483;
      fall_capacitance : 0.00483;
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
          "0.0559, 0.1246, 0.1681, 0.2399, 0.3619, 0.5591, 0.8916", \
          "0.0606, 0.1331, 0.1770, 0.2489, 0.3694, 0.5683, 0.9005", \
          "0.0479, 0.1238, 0.1699, 0.2419, 0.3629, 0.5624, 0.8943", \
          "0.0099, 0.0868, 0.1326, 0.2079, 0.3303, 0.5311, 0.8630", \
          "-0.0882, -0.0073, 0.0381, 0.1121, 0.2346, 0.4388, 0.7731", \
          "-0.3186, -0.2294, -0.1839, -0.1108, 0.0113, 0.2146, 0.5500", \
          "-0.8328, -0.7295, -0.6823, -0.6094, -0.4887, -0.2865, 0.0497");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0176, 0.1067, 0.1711, 0.2735, 0.4550, 0.7422, 1.2255", \
          "0.0215, 0.1074, 0.1688, 0.2731, 0.4491, 0.7406, 1.2243", \
          "0.0234, 0.1123, 0.1749, 0.2786, 0.4556, 0.7424, 1.2258", \
          "0.0272, 0.1139, 0.1778, 0.2813, 0.4579, 0.7439, 1.2241", \
          "0.0338, 0.1159, 0.1780, 0.2845, 0.4607, 0.7533, 1.2299", \
          "0.0445, 0.1234, 0.1813, 0.2845, 0.4621, 0.7565, 1.2361", \
          "0.0614, 0.1398, 0.1921, 0.2893, 0.4615, 0.7556, 1.2435");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.1909, 0.2580, 0.2900, 0.3389, 0.4185, 0.5502, 0.7696", \
          "0.2201, 0.2869, 0.3189, 0.3678, 0.4472, 0.5788, 0.7985", \
          "0.2699, 0.3366, 0.3685, 0.4174, 0.4968, 0.6287, 0.8488", \
          "0.3769, 0.4435, 0.4754, 0.5243, 0.6038, 0.7357, 0.9549", \
          "0.5971, 0.6636, 0.6955, 0.7445, 0.8240, 0.9558, 1.1762", \
          "1.0354, 1.1043, 1.1363, 1.1853, 1.2648, 1.3965, 1.6170", \
          "1.8581, 1.9411, 1.9763, 2.0273, 2.1080, 2.2393, 2.4588");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0324, 0.0863, 0.1213, 0.1826, 0.2896, 0.4767, 0.7806", \
          "0.0325, 0.0864, 0.1211, 0.1826, 0.2910, 0.4785, 0.7807", \
          "0.0326, 0.0858, 0.1217, 0.1828, 0.2915, 0.4737, 0.7808", \
          "0.0324, 0.0863, 0.1213, 0.1827, 0.2912, 0.4762, 0.7781", \
          "0.0326, 0.0865, 0.1221, 0.1828, 0.2912, 0.4782, 0.7775", \
          "0.0389, 0.0885, 0.1230, 0.1840, 0.2921, 0.4751, 0.7789", \
          "0.0571, 0.1077, 0.1388, 0.1944, 0.2964, 0.4790, 0.7883");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00897, 0.00942, 0.00951, 0.00949, 0.00943, 0.00950, 0.00937", \
          "0.00801, 0.00833, 0.00843, 0.00847, 0.00861, 0.00844, 0.00841", \
          "0.00777, 0.00800, 0.00809, 0.00817, 0.00833, 0.00815, 0.00813", \
          "0.00753, 0.00769, 0.00778, 0.00787, 0.00792, 0.00791, 0.00787", \
          "0.00742, 0.00740, 0.00749, 0.00758, 0.00764, 0.00752, 0.00757", \
          "0.00764, 0.00725, 0.00729, 0.00735, 0.00741, 0.00734, 0.00733", \
          "0.00850, 0.00735, 0.00730, 0.00728, 0.00731, 0.00735, 0.00739");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00897, 0.00942, 0.00951, 0.00949, 0.00943, 0.00950, 0.00937", \
          "0.00801, 0.00833, 0.00843, 0.00847, 0.00861, 0.00844, 0.00841", \
          "0.00777, 0.00800, 0.00809, 0.00817, 0.00833, 0.00815, 0.00813", \
          "0.00753, 0.00769, 0.00778, 0.00787, 0.00792, 0.00791, 0.00787", \
          "0.00742, 0.00740, 0.00749, 0.00758, 0.00764, 0.00752, 0.00757", \
          "0.00764, 0.00725, 0.00729, 0.00735, 0.00741, 0.00734, 0.00733", \
          "0.00850, 0.00735, 0.00730, 0.00728, 0.00731, 0.00735, 0.00739");
        }
      }
    }
  }
}
