/* apstep_lsup_4_fast_1p65V_3p6V_m40C: NLDM timing and power of the apstep level shifter apstep_lsup_4 at the kit's corner
   fast_1p65V_3p6V_m40C (-40 C, VDD 1.65 V, IOVDD 3.60 V; kit PSP models mos_ff). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_fast_1p65V_m40C).
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_4_fast_1p65V_3p6V_m40C) {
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
  cell (apstep_lsup_4) {
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 287.4;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 104.3;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 28.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 430.8;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 11.4;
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
      capacitance : 0.01986;
      rise_capacitance : 0.01986;
      fall_capacitance : 0.01986;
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
          "0.3773, 0.4107, 0.4305, 0.4618, 0.5134, 0.5996, 0.7439", \
          "0.4049, 0.4383, 0.4582, 0.4894, 0.5409, 0.6271, 0.7715", \
          "0.4268, 0.4602, 0.4801, 0.5113, 0.5628, 0.6491, 0.7932", \
          "0.4638, 0.4973, 0.5171, 0.5483, 0.5999, 0.6861, 0.8303", \
          "0.5257, 0.5591, 0.5790, 0.6103, 0.6619, 0.7480, 0.8923", \
          "0.6281, 0.6615, 0.6813, 0.7126, 0.7642, 0.8504, 0.9946", \
          "0.7931, 0.8267, 0.8464, 0.8778, 0.9293, 1.0156, 1.1598");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0353, 0.0694, 0.0927, 0.1328, 0.2030, 0.3227, 0.5257", \
          "0.0354, 0.0687, 0.0925, 0.1330, 0.2031, 0.3228, 0.5252", \
          "0.0352, 0.0694, 0.0923, 0.1333, 0.2031, 0.3230, 0.5260", \
          "0.0352, 0.0694, 0.0925, 0.1330, 0.2031, 0.3228, 0.5254", \
          "0.0351, 0.0694, 0.0927, 0.1332, 0.2031, 0.3233, 0.5266", \
          "0.0353, 0.0694, 0.0925, 0.1333, 0.2031, 0.3227, 0.5247", \
          "0.0354, 0.0694, 0.0927, 0.1334, 0.2031, 0.3229, 0.5263");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.2261, 0.2542, 0.2690, 0.2903, 0.3216, 0.3687, 0.4435", \
          "0.2534, 0.2815, 0.2963, 0.3176, 0.3489, 0.3960, 0.4708", \
          "0.2765, 0.3046, 0.3194, 0.3407, 0.3720, 0.4191, 0.4939", \
          "0.3114, 0.3396, 0.3544, 0.3757, 0.4070, 0.4541, 0.5288", \
          "0.3639, 0.3920, 0.4068, 0.4281, 0.4594, 0.5065, 0.5813", \
          "0.4435, 0.4716, 0.4864, 0.5077, 0.5390, 0.5861, 0.6609", \
          "0.5649, 0.5929, 0.6077, 0.6289, 0.6602, 0.7073, 0.7820");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0339, 0.0538, 0.0652, 0.0836, 0.1136, 0.1656, 0.2572", \
          "0.0337, 0.0539, 0.0651, 0.0835, 0.1135, 0.1656, 0.2572", \
          "0.0339, 0.0536, 0.0652, 0.0837, 0.1136, 0.1659, 0.2570", \
          "0.0336, 0.0536, 0.0654, 0.0838, 0.1136, 0.1656, 0.2572", \
          "0.0340, 0.0535, 0.0654, 0.0835, 0.1137, 0.1657, 0.2566", \
          "0.0339, 0.0539, 0.0653, 0.0837, 0.1138, 0.1656, 0.2573", \
          "0.0341, 0.0540, 0.0656, 0.0840, 0.1141, 0.1662, 0.2571");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00323, -0.00322, -0.00320, -0.00324, -0.00324, -0.00322, -0.00322", \
          "-0.00287, -0.00287, -0.00286, -0.00285, -0.00286, -0.00285, -0.00286", \
          "-0.00172, -0.00173, -0.00172, -0.00173, -0.00173, -0.00173, -0.00173", \
          "0.00143, 0.00142, 0.00143, 0.00143, 0.00141, 0.00142, 0.00143", \
          "0.00923, 0.00923, 0.00923, 0.00923, 0.00923, 0.00922, 0.00923", \
          "0.02675, 0.02675, 0.02675, 0.02675, 0.02675, 0.02675, 0.02676", \
          "0.06405, 0.06404, 0.06404, 0.06404, 0.06403, 0.06403, 0.06404");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.04957, 0.04958, 0.04958, 0.04957, 0.04957, 0.04957, 0.04957", \
          "0.05042, 0.05042, 0.05040, 0.05042, 0.05041, 0.05042, 0.05042", \
          "0.05205, 0.05206, 0.05205, 0.05205, 0.05206, 0.05205, 0.05206", \
          "0.05591, 0.05592, 0.05591, 0.05591, 0.05591, 0.05591, 0.05591", \
          "0.06443, 0.06444, 0.06443, 0.06443, 0.06443, 0.06443, 0.06444", \
          "0.08251, 0.08252, 0.08251, 0.08252, 0.08252, 0.08251, 0.08252", \
          "0.12014, 0.12014, 0.12014, 0.12014, 0.12014, 0.12013, 0.12013");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.54894, 0.51888, 0.51175, 0.50499, 0.49941, 0.49676, 0.49399", \
          "0.55701, 0.52686, 0.51992, 0.51300, 0.50779, 0.50483, 0.50152", \
          "0.56764, 0.53760, 0.53073, 0.52389, 0.51843, 0.51548, 0.51160", \
          "0.58933, 0.55922, 0.55215, 0.54551, 0.53982, 0.53686, 0.53298", \
          "0.62941, 0.59925, 0.59224, 0.58558, 0.58020, 0.57718, 0.57640", \
          "0.70071, 0.67060, 0.66361, 0.65693, 0.65148, 0.64841, 0.64796", \
          "0.82500, 0.79481, 0.78803, 0.78177, 0.77547, 0.77245, 0.77198");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.59403, 0.55917, 0.54860, 0.53988, 0.53358, 0.52879, 0.52521", \
          "0.59162, 0.55678, 0.54599, 0.53755, 0.53110, 0.52623, 0.52280", \
          "0.59194, 0.55695, 0.54617, 0.53783, 0.53134, 0.52660, 0.52304", \
          "0.59046, 0.55553, 0.54491, 0.53622, 0.52956, 0.52488, 0.52155", \
          "0.59207, 0.55706, 0.54637, 0.53766, 0.53124, 0.52640, 0.52283", \
          "0.60488, 0.56966, 0.55884, 0.54996, 0.54346, 0.53858, 0.53489", \
          "0.64487, 0.60887, 0.59788, 0.58868, 0.58141, 0.57657, 0.57283");
        }
      }
    }
  }
}
