/* apstep_lswr_1_fast_1p32V_3p6V_m40C_VDDL0p6V: NLDM timing and power of the apstep level shifter apstep_lswr_1 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V, VDDL 0.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lswr_1_fast_1p32V_3p6V_m40C_VDDL0p6V) {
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
  voltage_map (VDDL, 0.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p32V_3p6V_m40C_VDDL0p6V) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_3p6V_m40C_VDDL0p6V;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.021, 0.03492, 0.05795, 0.09651, 0.16078, 0.2679");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.021, 0.03492, 0.05795, 0.09651, 0.16078, 0.2679");
  }
  cell (apstep_lswr_1) {
    area : 56.2464;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.60, 0.90);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 294.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 473.1;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 5.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 102.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 7.3;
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
      capacitance : 0.00756;
      rise_capacitance : 0.00752;
      fall_capacitance : 0.00760;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      max_capacitance : 0.2679;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1936, 0.3394, 0.4329, 0.5859, 0.8400, 1.2619, 1.9637", \
          "0.2351, 0.3807, 0.4745, 0.6273, 0.8815, 1.3034, 2.0046", \
          "0.2764, 0.4219, 0.5155, 0.6685, 0.9228, 1.3447, 2.0462", \
          "0.3599, 0.5047, 0.5982, 0.7513, 1.0057, 1.4279, 2.1294", \
          "0.5191, 0.6657, 0.7589, 0.9118, 1.1662, 1.5883, 2.2896", \
          "0.7686, 0.9474, 1.0416, 1.1941, 1.4479, 1.8697, 2.5711", \
          "1.1403, 1.3931, 1.5072, 1.6714, 1.9325, 2.3577, 3.0600");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0801, 0.2500, 0.3751, 0.5839, 0.9337, 1.5174, 2.4899", \
          "0.0801, 0.2499, 0.3752, 0.5839, 0.9334, 1.5176, 2.4892", \
          "0.0801, 0.2500, 0.3751, 0.5837, 0.9340, 1.5175, 2.4893", \
          "0.0806, 0.2500, 0.3752, 0.5838, 0.9333, 1.5168, 2.4895", \
          "0.0960, 0.2513, 0.3755, 0.5836, 0.9336, 1.5173, 2.4890", \
          "0.1416, 0.2782, 0.3890, 0.5880, 0.9342, 1.5171, 2.4901", \
          "0.2164, 0.3658, 0.4605, 0.6352, 0.9568, 1.5261, 2.4901");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.8327, 0.9362, 0.9892, 1.0728, 1.2113, 1.4422, 1.8276", \
          "0.8517, 0.9551, 1.0081, 1.0915, 1.2303, 1.4612, 1.8464", \
          "0.8864, 0.9898, 1.0427, 1.1264, 1.2648, 1.4957, 1.8811", \
          "0.9683, 1.0717, 1.1245, 1.2080, 1.3466, 1.5776, 1.9630", \
          "1.1438, 1.2474, 1.3003, 1.3836, 1.5223, 1.7534, 2.1386", \
          "1.5032, 1.6068, 1.6596, 1.7433, 1.8818, 2.1128, 2.4981", \
          "2.1625, 2.2675, 2.3206, 2.4040, 2.5428, 2.7737, 3.1590");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0797, 0.1621, 0.2228, 0.3310, 0.5220, 0.8469, 1.3899", \
          "0.0799, 0.1623, 0.2231, 0.3313, 0.5224, 0.8470, 1.3882", \
          "0.0800, 0.1622, 0.2230, 0.3311, 0.5222, 0.8467, 1.3897", \
          "0.0800, 0.1625, 0.2230, 0.3311, 0.5224, 0.8466, 1.3894", \
          "0.0800, 0.1625, 0.2231, 0.3311, 0.5219, 0.8477, 1.3893", \
          "0.0801, 0.1626, 0.2229, 0.3312, 0.5225, 0.8459, 1.3898", \
          "0.0828, 0.1641, 0.2239, 0.3316, 0.5223, 0.8472, 1.3901");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.01843, 0.02087, 0.02220, 0.02439, 0.02799, 0.03396, 0.04366", \
          "0.01842, 0.02081, 0.02219, 0.02438, 0.02799, 0.03396, 0.04368", \
          "0.01840, 0.02077, 0.02214, 0.02434, 0.02797, 0.03395, 0.04365", \
          "0.01843, 0.02065, 0.02203, 0.02424, 0.02788, 0.03388, 0.04366", \
          "0.01854, 0.02064, 0.02199, 0.02419, 0.02785, 0.03386, 0.04364", \
          "0.01912, 0.02102, 0.02231, 0.02446, 0.02808, 0.03409, 0.04404", \
          "0.02077, 0.02222, 0.02342, 0.02547, 0.02898, 0.03491, 0.04482");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01934, 0.02145, 0.02266, 0.02434, 0.02724, 0.03213, 0.04036", \
          "0.01900, 0.02110, 0.02229, 0.02399, 0.02688, 0.03177, 0.04001", \
          "0.01889, 0.02103, 0.02218, 0.02388, 0.02675, 0.03164, 0.03989", \
          "0.01879, 0.02098, 0.02201, 0.02371, 0.02664, 0.03153, 0.03978", \
          "0.01872, 0.02077, 0.02194, 0.02366, 0.02659, 0.03146, 0.03970", \
          "0.01868, 0.02076, 0.02189, 0.02362, 0.02648, 0.03141, 0.03967", \
          "0.01858, 0.02076, 0.02181, 0.02351, 0.02637, 0.03131, 0.03961");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00016, -0.00009, -0.00015, -0.00015, -0.00016, -0.00016, -0.00023", \
          "-0.00018, -0.00018, -0.00018, -0.00018, -0.00018, -0.00018, -0.00017", \
          "-0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00020, -0.00020", \
          "-0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022, -0.00022", \
          "-0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00025, -0.00025", \
          "-0.00027, -0.00027, -0.00027, -0.00027, -0.00027, -0.00027, -0.00027", \
          "-0.00028, -0.00028, -0.00028, -0.00028, -0.00028, -0.00028, -0.00028");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00158, 0.00153, 0.00152, 0.00155, 0.00155, 0.00155, 0.00155", \
          "0.00150, 0.00152, 0.00148, 0.00150, 0.00150, 0.00152, 0.00150", \
          "0.00147, 0.00147, 0.00149, 0.00148, 0.00147, 0.00147, 0.00147", \
          "0.00145, 0.00145, 0.00145, 0.00146, 0.00145, 0.00145, 0.00145", \
          "0.00143, 0.00143, 0.00143, 0.00143, 0.00144, 0.00143, 0.00143", \
          "0.00142, 0.00142, 0.00142, 0.00142, 0.00142, 0.00142, 0.00142", \
          "0.00141, 0.00141, 0.00141, 0.00141, 0.00141, 0.00141, 0.00141");
        }
      }
    }
  }
}
