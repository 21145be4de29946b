/* apstep_lsdn_1_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsdn_1 at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C).
   Internal energy per edge; where one edge returned energy (the input's swing coupled into the supply), both edges
   carry the cycle's mean per pg pin: A->X 49 table points. */
library (apstep_lsdn_1_typ_1p2V_3p3V_25C) {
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
  cell (apstep_lsdn_1) {
    area : 30.8448;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.00, 3.60);
    output_voltage_range (1.08, 1.65);
    cell_leakage_power : 41.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 56.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 27.5;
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
      capacitance : 0.00464;
      rise_capacitance : 0.00464;
      fall_capacitance : 0.00465;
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
          "0.0786, 0.1857, 0.2548, 0.3673, 0.5588, 0.8727, 1.3962", \
          "0.0953, 0.2023, 0.2718, 0.3857, 0.5761, 0.8906, 1.4138", \
          "0.0927, 0.2077, 0.2769, 0.3911, 0.5829, 0.8952, 1.4197", \
          "0.0721, 0.1908, 0.2643, 0.3792, 0.5698, 0.8856, 1.4087", \
          "0.0048, 0.1269, 0.1991, 0.3169, 0.5122, 0.8288, 1.3535", \
          "-0.1725, -0.0415, 0.0301, 0.1467, 0.3411, 0.6615, 1.1909", \
          "-0.5945, -0.4462, -0.3737, -0.2579, -0.0663, 0.2546, 0.7836");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0266, 0.1675, 0.2642, 0.4287, 0.7071, 1.1561, 1.9143", \
          "0.0289, 0.1653, 0.2673, 0.4276, 0.7052, 1.1558, 1.9143", \
          "0.0331, 0.1688, 0.2666, 0.4315, 0.7106, 1.1611, 1.9160", \
          "0.0372, 0.1769, 0.2740, 0.4372, 0.7102, 1.1575, 1.9165", \
          "0.0442, 0.1791, 0.2798, 0.4415, 0.7114, 1.1683, 1.9180", \
          "0.0566, 0.1844, 0.2798, 0.4476, 0.7199, 1.1737, 1.9266", \
          "0.0775, 0.1982, 0.2880, 0.4458, 0.7263, 1.1861, 1.9406");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3260, 0.4304, 0.4792, 0.5530, 0.6729, 0.8709, 1.2004", \
          "0.3373, 0.4412, 0.4898, 0.5636, 0.6834, 0.8816, 1.2105", \
          "0.3812, 0.4851, 0.5337, 0.6076, 0.7271, 0.9255, 1.2553", \
          "0.4845, 0.5885, 0.6370, 0.7108, 0.8305, 1.0287, 1.3581", \
          "0.7039, 0.8078, 0.8562, 0.9300, 1.0498, 1.2482, 1.5776", \
          "1.1514, 1.2550, 1.3035, 1.3774, 1.4972, 1.6957, 2.0252", \
          "2.0391, 2.1493, 2.1982, 2.2721, 2.3918, 2.5899, 2.9201");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0532, 0.1307, 0.1820, 0.2709, 0.4279, 0.7026, 1.1458", \
          "0.0533, 0.1309, 0.1821, 0.2708, 0.4292, 0.7029, 1.1457", \
          "0.0533, 0.1310, 0.1824, 0.2719, 0.4298, 0.6986, 1.1417", \
          "0.0533, 0.1310, 0.1823, 0.2717, 0.4302, 0.6998, 1.1444", \
          "0.0529, 0.1308, 0.1821, 0.2710, 0.4300, 0.7002, 1.1434", \
          "0.0532, 0.1311, 0.1823, 0.2718, 0.4298, 0.6987, 1.1491", \
          "0.0657, 0.1365, 0.1849, 0.2727, 0.4306, 0.6963, 1.1455");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.00740, 0.00784, 0.00784, 0.00793, 0.00803, 0.00778, 0.00777", \
          "0.00665, 0.00702, 0.00711, 0.00713, 0.00721, 0.00711, 0.00704", \
          "0.00641, 0.00672, 0.00684, 0.00691, 0.00710, 0.00688, 0.00682", \
          "0.00618, 0.00647, 0.00657, 0.00664, 0.00672, 0.00663, 0.00661", \
          "0.00601, 0.00622, 0.00631, 0.00638, 0.00644, 0.00642, 0.00642", \
          "0.00590, 0.00600, 0.00607, 0.00615, 0.00621, 0.00614, 0.00616", \
          "0.00597, 0.00584, 0.00588, 0.00595, 0.00602, 0.00626, 0.00608");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.00740, 0.00784, 0.00784, 0.00793, 0.00803, 0.00778, 0.00777", \
          "0.00665, 0.00702, 0.00711, 0.00713, 0.00721, 0.00711, 0.00704", \
          "0.00641, 0.00672, 0.00684, 0.00691, 0.00710, 0.00688, 0.00682", \
          "0.00618, 0.00647, 0.00657, 0.00664, 0.00672, 0.00663, 0.00661", \
          "0.00601, 0.00622, 0.00631, 0.00638, 0.00644, 0.00642, 0.00642", \
          "0.00590, 0.00600, 0.00607, 0.00615, 0.00621, 0.00614, 0.00616", \
          "0.00597, 0.00584, 0.00588, 0.00595, 0.00602, 0.00626, 0.00608");
        }
      }
    }
  }
}
