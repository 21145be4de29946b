/* apstep_lsup_1_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_typ_1p5V_3p3V_25C) {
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
    index_2 ("0.001, 0.01401, 0.02308, 0.03806, 0.06316, 0.10499, 0.1747");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01401, 0.02308, 0.03806, 0.06316, 0.10499, 0.1747");
  }
  cell (apstep_lsup_1) {
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 123.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 70.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 2.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 173.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2.0;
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
      capacitance : 0.01340;
      rise_capacitance : 0.01339;
      fall_capacitance : 0.01340;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1747;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1321, 0.2697, 0.3605, 0.5084, 0.7544, 1.1644, 1.8458", \
          "0.1688, 0.3059, 0.3967, 0.5446, 0.7907, 1.2008, 1.8831", \
          "0.2080, 0.3438, 0.4345, 0.5824, 0.8285, 1.2385, 1.9201", \
          "0.2868, 0.4197, 0.5095, 0.6569, 0.9027, 1.3129, 1.9939", \
          "0.4231, 0.5563, 0.6447, 0.7905, 1.0353, 1.4448, 2.1274", \
          "0.6548, 0.7917, 0.8781, 1.0218, 1.2643, 1.6720, 2.3592", \
          "1.0500, 1.1921, 1.2762, 1.4173, 1.6566, 2.0608, 2.7405");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0520, 0.2288, 0.3531, 0.5594, 0.9159, 1.4904, 2.4743", \
          "0.0520, 0.2288, 0.3531, 0.5592, 0.9081, 1.4977, 2.4756", \
          "0.0524, 0.2288, 0.3531, 0.5592, 0.9107, 1.5068, 2.4754", \
          "0.0556, 0.2288, 0.3531, 0.5592, 0.9159, 1.4899, 2.4760", \
          "0.0661, 0.2302, 0.3533, 0.5594, 0.9166, 1.4952, 2.4771", \
          "0.0785, 0.2354, 0.3550, 0.5600, 0.9145, 1.5003, 2.4722", \
          "0.0920, 0.2434, 0.3581, 0.5604, 0.9062, 1.5060, 2.4720");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4321, 0.5420, 0.5970, 0.6763, 0.7975, 0.9910, 1.3100", \
          "0.4493, 0.5591, 0.6142, 0.6934, 0.8146, 1.0081, 1.3271", \
          "0.4672, 0.5768, 0.6318, 0.7110, 0.8322, 1.0256, 1.3447", \
          "0.4901, 0.5996, 0.6546, 0.7338, 0.8550, 1.0485, 1.3675", \
          "0.5200, 0.6304, 0.6855, 0.7647, 0.8860, 1.0794, 1.3983", \
          "0.5613, 0.6715, 0.7267, 0.8063, 0.9280, 1.1222, 1.4413", \
          "0.6200, 0.7305, 0.7855, 0.8650, 0.9867, 1.1805, 1.5002");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0715, 0.1536, 0.2026, 0.2834, 0.4229, 0.6664, 1.0889", \
          "0.0715, 0.1536, 0.2026, 0.2834, 0.4229, 0.6662, 1.0852", \
          "0.0708, 0.1537, 0.2026, 0.2838, 0.4225, 0.6670, 1.0871", \
          "0.0707, 0.1543, 0.2030, 0.2832, 0.4229, 0.6668, 1.0831", \
          "0.0726, 0.1543, 0.2033, 0.2838, 0.4235, 0.6671, 1.0852", \
          "0.0715, 0.1552, 0.2040, 0.2858, 0.4245, 0.6680, 1.0881", \
          "0.0723, 0.1557, 0.2037, 0.2855, 0.4246, 0.6682, 1.0855");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00209, -0.00207, -0.00209, -0.00209, -0.00208, -0.00209, -0.00207", \
          "-0.00224, -0.00224, -0.00238, -0.00224, -0.00224, -0.00224, -0.00224", \
          "-0.00175, -0.00181, -0.00175, -0.00175, -0.00175, -0.00175, -0.00175", \
          "-0.00022, -0.00018, -0.00022, -0.00025, -0.00025, -0.00022, -0.00022", \
          "0.00373, 0.00375, 0.00372, 0.00373, 0.00372, 0.00371, 0.00375", \
          "0.01285, 0.01285, 0.01286, 0.01286, 0.01286, 0.01285, 0.01285", \
          "0.03262, 0.03262, 0.03262, 0.03262, 0.03264, 0.03262, 0.03262");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03123, 0.03118, 0.03123, 0.03121, 0.03117, 0.03121, 0.03120", \
          "0.03143, 0.03137, 0.03140, 0.03138, 0.03138, 0.03139, 0.03139", \
          "0.03225, 0.03203, 0.03204, 0.03215, 0.03227, 0.03215, 0.03203", \
          "0.03406, 0.03414, 0.03407, 0.03407, 0.03398, 0.03407, 0.03407", \
          "0.03848, 0.03848, 0.03848, 0.03848, 0.03848, 0.03848, 0.03848", \
          "0.04805, 0.04806, 0.04805, 0.04805, 0.04805, 0.04806, 0.04805", \
          "0.06818, 0.06818, 0.06819, 0.06818, 0.06818, 0.06818, 0.06817");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.16958, 0.17079, 0.17144, 0.17203, 0.17252, 0.17285, 0.17344", \
          "0.17131, 0.17224, 0.17316, 0.17353, 0.17407, 0.17447, 0.17495", \
          "0.17624, 0.17684, 0.17706, 0.17767, 0.17823, 0.17872, 0.17934", \
          "0.19032, 0.18883, 0.18881, 0.18905, 0.18955, 0.19001, 0.19068", \
          "0.21677, 0.21238, 0.21155, 0.21100, 0.21086, 0.21085, 0.21156", \
          "0.26164, 0.25449, 0.25249, 0.25058, 0.24910, 0.24813, 0.24855", \
          "0.33492, 0.32522, 0.32195, 0.31863, 0.31534, 0.31261, 0.30784");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.20149, 0.19405, 0.19332, 0.19200, 0.19096, 0.19024, 0.18962", \
          "0.19477, 0.18731, 0.18627, 0.18512, 0.18419, 0.18343, 0.18280", \
          "0.19331, 0.18593, 0.18470, 0.18375, 0.18280, 0.18200, 0.18132", \
          "0.19041, 0.18307, 0.18197, 0.18085, 0.17992, 0.17917, 0.17856", \
          "0.18765, 0.18025, 0.17890, 0.17775, 0.17678, 0.17598, 0.17534", \
          "0.18779, 0.18043, 0.17906, 0.17786, 0.17690, 0.17611, 0.17551", \
          "0.19454, 0.18715, 0.18575, 0.18458, 0.18361, 0.18279, 0.18217");
        }
      }
    }
  }
}
