/* apstep_lsup_1_fast_1p32V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   fast_1p32V_3p6V_m40C (-40 C, VDD 1.32 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p32V_m40C), loads capped at max_capacitance.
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
    index_2 ("0.001, 0.02022, 0.0336, 0.05573, 0.09279, 0.15456, 0.2575");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.02022, 0.0336, 0.05573, 0.09279, 0.15456, 0.2575");
  }
  cell (apstep_lsup_1) {
    area : 94.3488;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 86.9;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 64.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 6.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 100.3;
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
      capacitance : 0.01422;
      rise_capacitance : 0.01422;
      fall_capacitance : 0.01422;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.2575;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1314, 0.2694, 0.3615, 0.5129, 0.7663, 1.1886, 1.8927", \
          "0.1693, 0.3070, 0.3991, 0.5505, 0.8042, 1.2304, 1.9311", \
          "0.2108, 0.3477, 0.4396, 0.5909, 0.8441, 1.2686, 1.9703", \
          "0.2983, 0.4324, 0.5232, 0.6738, 0.9273, 1.3521, 2.0514", \
          "0.4603, 0.5934, 0.6824, 0.8312, 1.0827, 1.5048, 2.2088", \
          "0.7400, 0.8749, 0.9621, 1.1087, 1.3581, 1.7771, 2.4806", \
          "1.2215, 1.3588, 1.4442, 1.5885, 1.8349, 2.2510, 2.9535");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0423, 0.2153, 0.3409, 0.5553, 0.9140, 1.5057, 2.4680", \
          "0.0423, 0.2154, 0.3408, 0.5534, 0.9139, 1.5046, 2.4706", \
          "0.0421, 0.2153, 0.3410, 0.5498, 0.9143, 1.5071, 2.4712", \
          "0.0428, 0.2152, 0.3410, 0.5535, 0.9061, 1.5080, 2.4751", \
          "0.0512, 0.2156, 0.3404, 0.5506, 0.9148, 1.5054, 2.4684", \
          "0.0603, 0.2180, 0.3414, 0.5549, 0.9110, 1.4931, 2.4706", \
          "0.0679, 0.2208, 0.3421, 0.5538, 0.9020, 1.4908, 2.4834");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3361, 0.4446, 0.4987, 0.5805, 0.7124, 0.9308, 1.2955", \
          "0.3589, 0.4671, 0.5213, 0.6031, 0.7349, 0.9532, 1.3183", \
          "0.3800, 0.4882, 0.5423, 0.6241, 0.7560, 0.9744, 1.3387", \
          "0.4092, 0.5174, 0.5716, 0.6534, 0.7853, 1.0036, 1.3682", \
          "0.4460, 0.5548, 0.6091, 0.6910, 0.8228, 1.0411, 1.4058", \
          "0.4946, 0.6031, 0.6574, 0.7393, 0.8714, 1.0900, 1.4544", \
          "0.5554, 0.6637, 0.7180, 0.7999, 0.9319, 1.1504, 1.5153");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0535, 0.1381, 0.1923, 0.2847, 0.4485, 0.7327, 1.2100", \
          "0.0534, 0.1385, 0.1922, 0.2850, 0.4493, 0.7332, 1.2112", \
          "0.0533, 0.1385, 0.1921, 0.2844, 0.4486, 0.7322, 1.2103", \
          "0.0534, 0.1383, 0.1923, 0.2848, 0.4483, 0.7334, 1.2095", \
          "0.0546, 0.1390, 0.1925, 0.2852, 0.4493, 0.7319, 1.2118", \
          "0.0541, 0.1388, 0.1925, 0.2855, 0.4491, 0.7334, 1.2093", \
          "0.0538, 0.1388, 0.1925, 0.2851, 0.4500, 0.7322, 1.2086");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00194, -0.00194, -0.00192, -0.00194, -0.00193, -0.00194, -0.00191", \
          "-0.00220, -0.00220, -0.00220, -0.00219, -0.00220, -0.00208, -0.00219", \
          "-0.00198, -0.00199, -0.00199, -0.00199, -0.00199, -0.00199, -0.00209", \
          "-0.00125, -0.00122, -0.00129, -0.00122, -0.00122, -0.00118, -0.00122", \
          "0.00087, 0.00087, 0.00087, 0.00087, 0.00087, 0.00087, 0.00085", \
          "0.00588, 0.00588, 0.00589, 0.00589, 0.00589, 0.00588, 0.00588", \
          "0.01704, 0.01706, 0.01704, 0.01706, 0.01704, 0.01706, 0.01704");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02578, 0.02576, 0.02577, 0.02574, 0.02576, 0.02578, 0.02576", \
          "0.02574, 0.02574, 0.02574, 0.02574, 0.02574, 0.02573, 0.02574", \
          "0.02612, 0.02611, 0.02612, 0.02617, 0.02612, 0.02612, 0.02612", \
          "0.02715, 0.02715, 0.02719, 0.02719, 0.02715, 0.02711, 0.02715", \
          "0.02958, 0.02961, 0.02961, 0.02961, 0.02961, 0.02961, 0.02958", \
          "0.03503, 0.03502, 0.03502, 0.03503, 0.03503, 0.03503, 0.03504", \
          "0.04657, 0.04658, 0.04657, 0.04656, 0.04655, 0.04657, 0.04657");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.21722, 0.21417, 0.21441, 0.21477, 0.21513, 0.21898, 0.21525", \
          "0.22081, 0.21756, 0.21774, 0.21815, 0.21851, 0.22073, 0.21924", \
          "0.22946, 0.22560, 0.22555, 0.22583, 0.22619, 0.22716, 0.22630", \
          "0.25398, 0.24732, 0.24610, 0.24594, 0.24591, 0.25061, 0.24607", \
          "0.30201, 0.29110, 0.28853, 0.28656, 0.28509, 0.28836, 0.28361", \
          "0.38070, 0.36601, 0.36167, 0.35744, 0.35362, 0.35482, 0.34967", \
          "0.50317, 0.48589, 0.47996, 0.47359, 0.46719, 0.46182, 0.45904");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.25372, 0.24086, 0.23891, 0.23709, 0.23558, 0.23455, 0.23354", \
          "0.24678, 0.23365, 0.23152, 0.22981, 0.22833, 0.22728, 0.22632", \
          "0.24631, 0.23321, 0.23113, 0.22959, 0.22789, 0.22676, 0.22591", \
          "0.24599, 0.23287, 0.23081, 0.22902, 0.22752, 0.22644, 0.22555", \
          "0.24650, 0.23297, 0.23083, 0.22900, 0.22749, 0.22631, 0.22545", \
          "0.25114, 0.23774, 0.23553, 0.23369, 0.23221, 0.23101, 0.23019", \
          "0.26417, 0.25068, 0.24847, 0.24659, 0.24512, 0.24395, 0.24310");
        }
      }
    }
  }
}
