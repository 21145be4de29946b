/* apstep_lsup_4_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_fast_1p32V_3p6V_m40C) {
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
  voltage_map (IOVDD, 3.60);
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
  cell (apstep_lsup_4) {
    area : 130.637;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 95.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 20.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 100.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 6.6;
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
      capacitance : 0.03622;
      rise_capacitance : 0.03622;
      fall_capacitance : 0.03622;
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
          "0.1332, 0.1770, 0.2040, 0.2489, 0.3237, 0.4476, 0.6545", \
          "0.1703, 0.2141, 0.2411, 0.2860, 0.3607, 0.4844, 0.6913", \
          "0.2106, 0.2542, 0.2812, 0.3258, 0.4003, 0.5238, 0.7306", \
          "0.2962, 0.3391, 0.3656, 0.4094, 0.4829, 0.6056, 0.8117", \
          "0.4567, 0.5020, 0.5279, 0.5704, 0.6422, 0.7629, 0.9670", \
          "0.7391, 0.7891, 0.8162, 0.8576, 0.9274, 1.0456, 1.2468", \
          "1.2514, 1.3071, 1.3357, 1.3773, 1.4452, 1.5606, 1.7579");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0321, 0.0804, 0.1162, 0.1760, 0.2790, 0.4526, 0.7439", \
          "0.0322, 0.0805, 0.1163, 0.1760, 0.2790, 0.4526, 0.7451", \
          "0.0320, 0.0801, 0.1155, 0.1761, 0.2790, 0.4526, 0.7445", \
          "0.0321, 0.0801, 0.1164, 0.1757, 0.2789, 0.4524, 0.7461", \
          "0.0404, 0.0856, 0.1192, 0.1769, 0.2789, 0.4522, 0.7465", \
          "0.0529, 0.0972, 0.1278, 0.1823, 0.2809, 0.4528, 0.7466", \
          "0.0689, 0.1125, 0.1406, 0.1917, 0.2856, 0.4539, 0.7432");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3218, 0.3624, 0.3829, 0.4113, 0.4516, 0.5100, 0.5978", \
          "0.3436, 0.3840, 0.4044, 0.4329, 0.4732, 0.5315, 0.6193", \
          "0.3661, 0.4065, 0.4269, 0.4552, 0.4955, 0.5539, 0.6417", \
          "0.3986, 0.4391, 0.4594, 0.4878, 0.5281, 0.5864, 0.6742", \
          "0.4402, 0.4808, 0.5015, 0.5299, 0.5704, 0.6287, 0.7166", \
          "0.4936, 0.5340, 0.5545, 0.5829, 0.6235, 0.6819, 0.7699", \
          "0.5594, 0.5999, 0.6203, 0.6488, 0.6891, 0.7477, 0.8357");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0454, 0.0735, 0.0880, 0.1096, 0.1442, 0.2013, 0.2999", \
          "0.0454, 0.0737, 0.0882, 0.1099, 0.1445, 0.2018, 0.2999", \
          "0.0454, 0.0737, 0.0880, 0.1099, 0.1445, 0.2016, 0.2998", \
          "0.0455, 0.0739, 0.0878, 0.1098, 0.1444, 0.2020, 0.3000", \
          "0.0458, 0.0743, 0.0887, 0.1106, 0.1451, 0.2020, 0.3003", \
          "0.0460, 0.0740, 0.0886, 0.1104, 0.1453, 0.2026, 0.3008", \
          "0.0458, 0.0741, 0.0885, 0.1107, 0.1451, 0.2024, 0.3007");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00185, -0.00184, -0.00186, -0.00183, -0.00184, -0.00185, -0.00185", \
          "-0.00252, -0.00252, -0.00251, -0.00252, -0.00252, -0.00252, -0.00253", \
          "-0.00243, -0.00241, -0.00241, -0.00244, -0.00244, -0.00243, -0.00244", \
          "-0.00176, -0.00177, -0.00177, -0.00177, -0.00177, -0.00177, -0.00177", \
          "0.00022, 0.00021, 0.00022, 0.00022, 0.00021, 0.00021, 0.00021", \
          "0.00510, 0.00510, 0.00510, 0.00510, 0.00510, 0.00510, 0.00510", \
          "0.01611, 0.01611, 0.01611, 0.01611, 0.01612, 0.01611, 0.01611");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02804, 0.02804, 0.02805, 0.02805, 0.02804, 0.02805, 0.02805", \
          "0.02766, 0.02766, 0.02766, 0.02766, 0.02766, 0.02766, 0.02766", \
          "0.02795, 0.02795, 0.02794, 0.02795, 0.02796, 0.02795, 0.02794", \
          "0.02890, 0.02890, 0.02889, 0.02889, 0.02888, 0.02890, 0.02888", \
          "0.03126, 0.03126, 0.03127, 0.03126, 0.03126, 0.03126, 0.03126", \
          "0.03660, 0.03661, 0.03660, 0.03660, 0.03661, 0.03660, 0.03660", \
          "0.04805, 0.04805, 0.04806, 0.04805, 0.04805, 0.04805, 0.04805");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.54018, 0.53153, 0.53276, 0.53596, 0.54015, 0.54559, 0.54666", \
          "0.54756, 0.53896, 0.54027, 0.54270, 0.54694, 0.55169, 0.55256", \
          "0.56738, 0.55884, 0.55965, 0.56165, 0.56479, 0.56860, 0.56992", \
          "0.63771, 0.62695, 0.62588, 0.62480, 0.62450, 0.62451, 0.62222", \
          "0.81004, 0.78825, 0.78304, 0.77669, 0.76958, 0.76181, 0.75226", \
          "1.12284, 1.08604, 1.07617, 1.06338, 1.04774, 1.03017, 1.01261", \
          "1.67040, 1.61776, 1.60249, 1.58224, 1.55882, 1.53011, 1.49738");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.64984, 0.61154, 0.59793, 0.58441, 0.57228, 0.56170, 0.55251", \
          "0.63515, 0.59634, 0.58254, 0.56865, 0.55639, 0.54555, 0.53674", \
          "0.63305, 0.59416, 0.58010, 0.56636, 0.55399, 0.54318, 0.53420", \
          "0.63267, 0.59372, 0.57974, 0.56588, 0.55357, 0.54251, 0.53383", \
          "0.63601, 0.59685, 0.58265, 0.56823, 0.55550, 0.54459, 0.53538", \
          "0.64037, 0.60116, 0.58693, 0.57263, 0.55998, 0.54908, 0.53993", \
          "0.65367, 0.61416, 0.59970, 0.58523, 0.57255, 0.56165, 0.55255");
        }
      }
    }
  }
}
