/* apstep_lsdn_2_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsdn_2 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 49 table points. */
library (apstep_lsdn_2_typ_1p2V_3p3V_25C) {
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
  cell (apstep_lsdn_2) {
    area : 38.1024;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 90.2;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 121.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 59.1;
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
      capacitance : 0.00716;
      rise_capacitance : 0.00716;
      fall_capacitance : 0.00716;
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
          "0.0984, 0.1583, 0.1910, 0.2422, 0.3258, 0.4652, 0.6952", \
          "0.1164, 0.1758, 0.2084, 0.2598, 0.3439, 0.4829, 0.7134", \
          "0.1237, 0.1879, 0.2209, 0.2725, 0.3566, 0.4959, 0.7261", \
          "0.1142, 0.1835, 0.2192, 0.2744, 0.3604, 0.4994, 0.7298", \
          "0.0645, 0.1400, 0.1766, 0.2318, 0.3198, 0.4641, 0.6973", \
          "-0.0843, 0.0015, 0.0406, 0.0971, 0.1853, 0.3280, 0.5644", \
          "-0.4597, -0.3588, -0.3147, -0.2539, -0.1641, -0.0218, 0.2122");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0275, 0.0887, 0.1305, 0.2018, 0.3207, 0.5221, 0.8524", \
          "0.0276, 0.0892, 0.1310, 0.2004, 0.3230, 0.5220, 0.8526", \
          "0.0335, 0.0922, 0.1317, 0.2023, 0.3232, 0.5223, 0.8535", \
          "0.0385, 0.1018, 0.1430, 0.2107, 0.3270, 0.5256, 0.8524", \
          "0.0479, 0.1093, 0.1493, 0.2178, 0.3357, 0.5326, 0.8614", \
          "0.0630, 0.1236, 0.1619, 0.2273, 0.3419, 0.5444, 0.8711", \
          "0.0882, 0.1526, 0.1881, 0.2472, 0.3539, 0.5431, 0.8766");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2705, 0.3346, 0.3632, 0.4042, 0.4667, 0.5669, 0.7322", \
          "0.2999, 0.3637, 0.3923, 0.4331, 0.4957, 0.5957, 0.7611", \
          "0.3462, 0.4099, 0.4385, 0.4794, 0.5419, 0.6419, 0.8073", \
          "0.4509, 0.5146, 0.5432, 0.5841, 0.6465, 0.7465, 0.9121", \
          "0.6715, 0.7351, 0.7637, 0.8046, 0.8670, 0.9671, 1.1325", \
          "1.1198, 1.1833, 1.2118, 1.2525, 1.3150, 1.4152, 1.5805", \
          "2.0004, 2.0713, 2.1014, 2.1429, 2.2058, 2.3057, 2.4708");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0464, 0.0882, 0.1138, 0.1562, 0.2295, 0.3591, 0.5835", \
          "0.0465, 0.0879, 0.1135, 0.1560, 0.2304, 0.3590, 0.5842", \
          "0.0464, 0.0882, 0.1133, 0.1557, 0.2297, 0.3593, 0.5843", \
          "0.0467, 0.0882, 0.1138, 0.1560, 0.2294, 0.3596, 0.5849", \
          "0.0467, 0.0882, 0.1142, 0.1565, 0.2304, 0.3594, 0.5859", \
          "0.0465, 0.0882, 0.1144, 0.1557, 0.2306, 0.3605, 0.5856", \
          "0.0628, 0.0999, 0.1227, 0.1620, 0.2333, 0.3606, 0.5854");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01270, 0.01320, 0.01333, 0.01367, 0.01374, 0.01363, 0.01381", \
          "0.01180, 0.01215, 0.01237, 0.01261, 0.01275, 0.01283, 0.01277", \
          "0.01145, 0.01175, 0.01193, 0.01213, 0.01233, 0.01253, 0.01237", \
          "0.01112, 0.01130, 0.01148, 0.01169, 0.01186, 0.01195, 0.01196", \
          "0.01089, 0.01091, 0.01107, 0.01123, 0.01140, 0.01153, 0.01143", \
          "0.01085, 0.01065, 0.01071, 0.01084, 0.01099, 0.01112, 0.01135", \
          "0.01145, 0.01055, 0.01057, 0.01060, 0.01068, 0.01081, 0.01078");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01270, 0.01320, 0.01333, 0.01367, 0.01374, 0.01363, 0.01381", \
          "0.01180, 0.01215, 0.01237, 0.01261, 0.01275, 0.01283, 0.01277", \
          "0.01145, 0.01175, 0.01193, 0.01213, 0.01233, 0.01253, 0.01237", \
          "0.01112, 0.01130, 0.01148, 0.01169, 0.01186, 0.01195, 0.01196", \
          "0.01089, 0.01091, 0.01107, 0.01123, 0.01140, 0.01153, 0.01143", \
          "0.01085, 0.01065, 0.01071, 0.01084, 0.01099, 0.01112, 0.01135", \
          "0.01145, 0.01055, 0.01057, 0.01060, 0.01068, 0.01081, 0.01078");
        }
      }
    }
  }
}
