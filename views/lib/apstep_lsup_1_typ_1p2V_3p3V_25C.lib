/* apstep_lsup_1_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.01398, 0.02302, 0.03798, 0.06302, 0.10475, 0.1743");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01398, 0.02302, 0.03798, 0.06302, 0.10475, 0.1743");
  }
  cell (apstep_lsup_1) {
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 49.8;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 30.5;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 2.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 64.8;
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
      capacitance : 0.01348;
      rise_capacitance : 0.01353;
      fall_capacitance : 0.01344;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.1743;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.2522, 0.3982, 0.4871, 0.6331, 0.8772, 1.2854, 1.9683", \
          "0.2928, 0.4388, 0.5277, 0.6736, 0.9178, 1.3256, 2.0057", \
          "0.3362, 0.4819, 0.5708, 0.7167, 0.9609, 1.3683, 2.0491", \
          "0.4297, 0.5750, 0.6636, 0.8094, 1.0534, 1.4612, 2.1458", \
          "0.6291, 0.7723, 0.8601, 1.0050, 1.2483, 1.6553, 2.3361", \
          "1.0320, 1.1710, 1.2564, 1.3990, 1.6399, 2.0451, 2.7258", \
          "1.7680, 1.9117, 1.9950, 2.1349, 2.3727, 2.7749, 3.4526");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0785, 0.2391, 0.3568, 0.5592, 0.9117, 1.5064, 2.4708", \
          "0.0785, 0.2390, 0.3566, 0.5593, 0.9121, 1.5037, 2.4735", \
          "0.0788, 0.2390, 0.3567, 0.5592, 0.9135, 1.5106, 2.4736", \
          "0.0789, 0.2390, 0.3567, 0.5599, 0.9109, 1.5104, 2.4717", \
          "0.0778, 0.2384, 0.3563, 0.5589, 0.9118, 1.5106, 2.4741", \
          "0.0831, 0.2381, 0.3557, 0.5595, 0.9140, 1.5089, 2.4684", \
          "0.0971, 0.2458, 0.3589, 0.5596, 0.9049, 1.5069, 2.4747");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.5408, 0.6509, 0.7056, 0.7849, 0.9058, 1.0989, 1.4171", \
          "0.5627, 0.6725, 0.7275, 0.8067, 0.9277, 1.1208, 1.4390", \
          "0.5893, 0.6993, 0.7542, 0.8334, 0.9544, 1.1473, 1.4656", \
          "0.6359, 0.7458, 0.8009, 0.8801, 1.0010, 1.1940, 1.5124", \
          "0.7040, 0.8136, 0.8686, 0.9478, 1.0687, 1.2618, 1.5800", \
          "0.7914, 0.9017, 0.9566, 1.0361, 1.1574, 1.3505, 1.6687", \
          "0.9079, 1.0181, 1.0729, 1.1524, 1.2736, 1.4668, 1.7857");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0715, 0.1544, 0.2031, 0.2834, 0.4218, 0.6650, 1.0849", \
          "0.0719, 0.1541, 0.2031, 0.2836, 0.4223, 0.6650, 1.0810", \
          "0.0719, 0.1546, 0.2026, 0.2831, 0.4222, 0.6659, 1.0813", \
          "0.0720, 0.1547, 0.2025, 0.2836, 0.4222, 0.6662, 1.0808", \
          "0.0715, 0.1549, 0.2030, 0.2830, 0.4220, 0.6657, 1.0824", \
          "0.0723, 0.1553, 0.2033, 0.2838, 0.4231, 0.6661, 1.0840", \
          "0.0722, 0.1552, 0.2032, 0.2848, 0.4235, 0.6670, 1.0817");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00133, -0.00132, -0.00133, -0.00136, -0.00133, -0.00137, -0.00134", \
          "-0.00167, -0.00167, -0.00167, -0.00153, -0.00166, -0.00166, -0.00168", \
          "-0.00172, -0.00165, -0.00172, -0.00163, -0.00171, -0.00171, -0.00172", \
          "-0.00165, -0.00162, -0.00161, -0.00161, -0.00161, -0.00160, -0.00161", \
          "-0.00111, -0.00111, -0.00111, -0.00111, -0.00111, -0.00110, -0.00109", \
          "0.00025, 0.00025, 0.00025, 0.00025, 0.00025, 0.00025, 0.00025", \
          "0.00355, 0.00355, 0.00354, 0.00354, 0.00354, 0.00354, 0.00354");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02047, 0.02048, 0.02047, 0.02046, 0.02047, 0.02047, 0.02048", \
          "0.02025, 0.02019, 0.02033, 0.02025, 0.02031, 0.02026, 0.02025", \
          "0.02036, 0.02028, 0.02028, 0.02028, 0.02035, 0.02029, 0.02028", \
          "0.02050, 0.02050, 0.02050, 0.02050, 0.02055, 0.02046, 0.02050", \
          "0.02113, 0.02113, 0.02113, 0.02113, 0.02116, 0.02109, 0.02113", \
          "0.02268, 0.02268, 0.02268, 0.02268, 0.02268, 0.02268, 0.02268", \
          "0.02621, 0.02621, 0.02621, 0.02621, 0.02621, 0.02621, 0.02620");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.20439, 0.19894, 0.19828, 0.19765, 0.19750, 0.19743, 0.19949", \
          "0.20467, 0.19919, 0.19840, 0.19804, 0.19776, 0.19774, 0.19786", \
          "0.20639, 0.20090, 0.20006, 0.19980, 0.19941, 0.19940, 0.19971", \
          "0.21403, 0.20817, 0.20753, 0.20711, 0.20670, 0.20668, 0.20733", \
          "0.23680, 0.23078, 0.22942, 0.22834, 0.22763, 0.22740, 0.22978", \
          "0.28847, 0.28039, 0.27788, 0.27555, 0.27348, 0.27208, 0.27347", \
          "0.37660, 0.36616, 0.36258, 0.35877, 0.35491, 0.35143, 0.35197");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.21794, 0.21080, 0.20952, 0.20822, 0.20751, 0.20670, 0.20619", \
          "0.21132, 0.20414, 0.20262, 0.20170, 0.20071, 0.19988, 0.19930", \
          "0.20932, 0.20196, 0.20067, 0.19955, 0.19870, 0.19782, 0.19716", \
          "0.20891, 0.20163, 0.20032, 0.19921, 0.19834, 0.19743, 0.19682", \
          "0.20999, 0.20268, 0.20136, 0.20024, 0.19918, 0.19856, 0.19787", \
          "0.21246, 0.20499, 0.20364, 0.20248, 0.20149, 0.20070, 0.20006", \
          "0.21933, 0.21184, 0.21046, 0.20931, 0.20834, 0.20754, 0.20694");
        }
      }
    }
  }
}
