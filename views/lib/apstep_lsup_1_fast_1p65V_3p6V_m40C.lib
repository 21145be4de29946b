/* apstep_lsup_1_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_fast_1p65V_3p6V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.65;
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
  voltage_map (VDD, 1.65);
  voltage_map (IOVDD, 3.60);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_fast_1p65V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.65;
  }
  default_operating_conditions : sg13g2_io_fast_1p65V_3p6V_m40C;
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
    cell_leakage_power : 272.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 104.3;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 8.3;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 430.8;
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
      capacitance : 0.00994;
      rise_capacitance : 0.00994;
      fall_capacitance : 0.00993;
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
          "0.1175, 0.2313, 0.3071, 0.4318, 0.6407, 0.9897, 1.5652", \
          "0.1510, 0.2644, 0.3401, 0.4647, 0.6731, 1.0228, 1.5989", \
          "0.1880, 0.3002, 0.3755, 0.4998, 0.7086, 1.0564, 1.6341", \
          "0.2607, 0.3705, 0.4446, 0.5680, 0.7759, 1.1225, 1.7007", \
          "0.3794, 0.4896, 0.5621, 0.6838, 0.8901, 1.2374, 1.8136", \
          "0.5675, 0.6791, 0.7500, 0.8697, 1.0735, 1.4179, 1.9942", \
          "0.8610, 0.9745, 1.0441, 1.1623, 1.3643, 1.7066, 2.2778");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0357, 0.1786, 0.2824, 0.4591, 0.7540, 1.2392, 2.0454", \
          "0.0356, 0.1785, 0.2824, 0.4573, 0.7574, 1.2417, 2.0442", \
          "0.0355, 0.1784, 0.2821, 0.4593, 0.7529, 1.2429, 2.0417", \
          "0.0390, 0.1782, 0.2820, 0.4585, 0.7511, 1.2421, 2.0471", \
          "0.0464, 0.1796, 0.2823, 0.4597, 0.7530, 1.2425, 2.0471", \
          "0.0540, 0.1820, 0.2831, 0.4556, 0.7541, 1.2442, 2.0492", \
          "0.0598, 0.1848, 0.2843, 0.4626, 0.7548, 1.2346, 2.0524");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2991, 0.3962, 0.4439, 0.5134, 0.6225, 0.8010, 1.0986", \
          "0.3170, 0.4137, 0.4613, 0.5309, 0.6400, 0.8186, 1.1160", \
          "0.3333, 0.4301, 0.4776, 0.5471, 0.6562, 0.8348, 1.1323", \
          "0.3571, 0.4539, 0.5016, 0.5711, 0.6802, 0.8588, 1.1563", \
          "0.3933, 0.4908, 0.5384, 0.6081, 0.7172, 0.8958, 1.1933", \
          "0.4543, 0.5515, 0.5991, 0.6688, 0.7780, 0.9568, 1.2544", \
          "0.5588, 0.6569, 0.7050, 0.7751, 0.8847, 1.0635, 1.3614");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0541, 0.1275, 0.1698, 0.2431, 0.3727, 0.6011, 0.9886", \
          "0.0540, 0.1271, 0.1697, 0.2432, 0.3730, 0.6009, 0.9900", \
          "0.0540, 0.1275, 0.1697, 0.2429, 0.3728, 0.6012, 0.9900", \
          "0.0542, 0.1269, 0.1697, 0.2433, 0.3732, 0.6012, 0.9882", \
          "0.0547, 0.1273, 0.1708, 0.2440, 0.3734, 0.6017, 0.9878", \
          "0.0546, 0.1281, 0.1706, 0.2437, 0.3743, 0.6010, 0.9911", \
          "0.0554, 0.1299, 0.1727, 0.2456, 0.3752, 0.6011, 0.9895");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00220, -0.00220, -0.00221, -0.00221, -0.00216, -0.00220, -0.00216", \
          "-0.00156, -0.00161, -0.00166, -0.00161, -0.00156, -0.00161, -0.00169", \
          "-0.00010, -0.00015, -0.00014, -0.00012, -0.00014, -0.00018, -0.00017", \
          "0.00362, 0.00362, 0.00361, 0.00362, 0.00361, 0.00359, 0.00362", \
          "0.01223, 0.01223, 0.01223, 0.01224, 0.01223, 0.01223, 0.01223", \
          "0.03071, 0.03071, 0.03070, 0.03071, 0.03070, 0.03070, 0.03071", \
          "0.06902, 0.06901, 0.06901, 0.06901, 0.06902, 0.06905, 0.06902");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02780, 0.02781, 0.02781, 0.02781, 0.02782, 0.02781, 0.02780", \
          "0.02898, 0.02897, 0.02898, 0.02898, 0.02898, 0.02898, 0.02897", \
          "0.03081, 0.03083, 0.03079, 0.03081, 0.03081, 0.03082, 0.03079", \
          "0.03493, 0.03493, 0.03495, 0.03495, 0.03495, 0.03495, 0.03496", \
          "0.04390, 0.04390, 0.04389, 0.04390, 0.04390, 0.04391, 0.04390", \
          "0.06260, 0.06260, 0.06261, 0.06260, 0.06260, 0.06261, 0.06260", \
          "0.10105, 0.10105, 0.10106, 0.10105, 0.10106, 0.10107, 0.10107");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.20501, 0.20193, 0.20228, 0.20336, 0.20389, 0.20538, 0.20419", \
          "0.20942, 0.20578, 0.20661, 0.20700, 0.20787, 0.20940, 0.20790", \
          "0.22011, 0.21546, 0.21536, 0.21586, 0.21649, 0.21753, 0.21679", \
          "0.24811, 0.23898, 0.23742, 0.23632, 0.23619, 0.23739, 0.23587", \
          "0.29674, 0.28243, 0.27874, 0.27561, 0.27315, 0.27301, 0.27036", \
          "0.37263, 0.35390, 0.34822, 0.34234, 0.33708, 0.33441, 0.32987", \
          "0.48736, 0.46538, 0.45822, 0.45038, 0.44236, 0.43516, 0.42836");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.25960, 0.23759, 0.23386, 0.23066, 0.22785, 0.22593, 0.22442", \
          "0.25255, 0.23029, 0.22644, 0.22326, 0.22063, 0.21857, 0.21696", \
          "0.25198, 0.22966, 0.22593, 0.22266, 0.22002, 0.21790, 0.21665", \
          "0.25098, 0.22856, 0.22462, 0.22140, 0.21879, 0.21677, 0.21532", \
          "0.25142, 0.22874, 0.22475, 0.22149, 0.21877, 0.21668, 0.21520", \
          "0.25694, 0.23420, 0.23025, 0.22694, 0.22427, 0.22218, 0.22071", \
          "0.27834, 0.25487, 0.25061, 0.24715, 0.24433, 0.24216, 0.24051");
        }
      }
    }
  }
}
