/* apstep_lsup_1_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_fast_1p32V_3p6V_m40C) {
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
  cell (apstep_lsup_1) {
    area : 87.0912;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 70.8;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 92.9;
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
      capacitance : 0.01003;
      rise_capacitance : 0.01003;
      fall_capacitance : 0.01003;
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
          "0.2135, 0.3295, 0.4024, 0.5247, 0.7316, 1.0801, 1.6539", \
          "0.2502, 0.3661, 0.4391, 0.5613, 0.7679, 1.1156, 1.6924", \
          "0.2917, 0.4073, 0.4802, 0.6025, 0.8092, 1.1549, 1.7325", \
          "0.3813, 0.4966, 0.5694, 0.6913, 0.8978, 1.2457, 1.8204", \
          "0.5693, 0.6820, 0.7541, 0.8750, 1.0806, 1.4287, 2.0013", \
          "0.9200, 1.0324, 1.1028, 1.2219, 1.4254, 1.7682, 2.3445", \
          "1.5256, 1.6401, 1.7093, 1.8269, 2.0289, 2.3690, 2.9441");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0532, 0.1830, 0.2838, 0.4588, 0.7573, 1.2396, 2.0458", \
          "0.0527, 0.1828, 0.2837, 0.4587, 0.7571, 1.2438, 2.0481", \
          "0.0527, 0.1827, 0.2833, 0.4597, 0.7568, 1.2458, 2.0467", \
          "0.0518, 0.1824, 0.2833, 0.4593, 0.7569, 1.2416, 2.0437", \
          "0.0498, 0.1817, 0.2832, 0.4591, 0.7556, 1.2465, 2.0466", \
          "0.0564, 0.1829, 0.2835, 0.4602, 0.7526, 1.2400, 2.0476", \
          "0.0618, 0.1859, 0.2850, 0.4560, 0.7545, 1.2370, 2.0559");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3595, 0.4568, 0.5044, 0.5739, 0.6831, 0.8616, 1.1592", \
          "0.3837, 0.4805, 0.5281, 0.5977, 0.7068, 0.8854, 1.1829", \
          "0.4083, 0.5053, 0.5529, 0.6225, 0.7316, 0.9101, 1.2075", \
          "0.4470, 0.5436, 0.5914, 0.6609, 0.7700, 0.9485, 1.2462", \
          "0.5017, 0.5989, 0.6464, 0.7160, 0.8250, 1.0035, 1.3011", \
          "0.5805, 0.6775, 0.7251, 0.7949, 0.9040, 1.0827, 1.3803", \
          "0.6992, 0.7963, 0.8441, 0.9137, 1.0229, 1.2015, 1.4993");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0545, 0.1273, 0.1703, 0.2436, 0.3730, 0.6015, 0.9886", \
          "0.0543, 0.1270, 0.1702, 0.2436, 0.3734, 0.6007, 0.9891", \
          "0.0542, 0.1271, 0.1702, 0.2435, 0.3736, 0.6003, 0.9945", \
          "0.0542, 0.1275, 0.1700, 0.2434, 0.3731, 0.6007, 0.9880", \
          "0.0550, 0.1272, 0.1705, 0.2437, 0.3733, 0.6019, 0.9893", \
          "0.0547, 0.1280, 0.1706, 0.2442, 0.3732, 0.6009, 0.9884", \
          "0.0546, 0.1281, 0.1706, 0.2437, 0.3736, 0.6026, 0.9916");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00150, -0.00150, -0.00151, -0.00150, -0.00150, -0.00159, -0.00154", \
          "-0.00168, -0.00168, -0.00163, -0.00168, -0.00167, -0.00165, -0.00167", \
          "-0.00150, -0.00152, -0.00152, -0.00152, -0.00151, -0.00154, -0.00152", \
          "-0.00091, -0.00092, -0.00092, -0.00093, -0.00092, -0.00092, -0.00091", \
          "0.00071, 0.00071, 0.00073, 0.00072, 0.00071, 0.00071, 0.00070", \
          "0.00458, 0.00458, 0.00458, 0.00458, 0.00458, 0.00458, 0.00458", \
          "0.01308, 0.01308, 0.01308, 0.01309, 0.01308, 0.01307, 0.01309");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.01823, 0.01823, 0.01824, 0.01824, 0.01823, 0.01823, 0.01823", \
          "0.01820, 0.01820, 0.01820, 0.01820, 0.01820, 0.01820, 0.01820", \
          "0.01849, 0.01849, 0.01852, 0.01849, 0.01849, 0.01849, 0.01849", \
          "0.01928, 0.01930, 0.01930, 0.01928, 0.01928, 0.01928, 0.01928", \
          "0.02113, 0.02113, 0.02112, 0.02113, 0.02113, 0.02111, 0.02111", \
          "0.02521, 0.02520, 0.02520, 0.02520, 0.02520, 0.02520, 0.02520", \
          "0.03388, 0.03387, 0.03389, 0.03388, 0.03388, 0.03388, 0.03388");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.25539, 0.23918, 0.23606, 0.23385, 0.23245, 0.23273, 0.23018", \
          "0.25569, 0.23962, 0.23647, 0.23433, 0.23296, 0.23481, 0.23105", \
          "0.26077, 0.24489, 0.24178, 0.23951, 0.23805, 0.23793, 0.23630", \
          "0.27832, 0.26252, 0.25920, 0.25641, 0.25473, 0.25664, 0.25247", \
          "0.32370, 0.30735, 0.30357, 0.29893, 0.29564, 0.29447, 0.29120", \
          "0.41227, 0.39227, 0.38605, 0.37947, 0.37320, 0.37192, 0.36418", \
          "0.54758, 0.52492, 0.51733, 0.50895, 0.50019, 0.49199, 0.48661");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.27359, 0.25110, 0.24739, 0.24419, 0.24124, 0.23937, 0.23782", \
          "0.26717, 0.24459, 0.24070, 0.23749, 0.23485, 0.23274, 0.23121", \
          "0.26697, 0.24433, 0.24050, 0.23723, 0.23455, 0.23247, 0.23095", \
          "0.26861, 0.24614, 0.24214, 0.23880, 0.23620, 0.23410, 0.23257", \
          "0.27242, 0.24950, 0.24548, 0.24225, 0.23951, 0.23742, 0.23586", \
          "0.27851, 0.25560, 0.25158, 0.24833, 0.24561, 0.24349, 0.24196", \
          "0.29124, 0.26817, 0.26418, 0.26087, 0.25817, 0.25606, 0.25460");
        }
      }
    }
  }
}
