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
    area : 116.122;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 85.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 38.2;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 28.4;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 92.9;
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
      capacitance : 0.02035;
      rise_capacitance : 0.02036;
      fall_capacitance : 0.02035;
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
          "0.3979, 0.4314, 0.4512, 0.4825, 0.5340, 0.6202, 0.7645", \
          "0.4358, 0.4692, 0.4891, 0.5203, 0.5718, 0.6581, 0.8023", \
          "0.4751, 0.5085, 0.5284, 0.5596, 0.6112, 0.6974, 0.8416", \
          "0.5509, 0.5844, 0.6042, 0.6356, 0.6871, 0.7732, 0.9175", \
          "0.6908, 0.7243, 0.7442, 0.7754, 0.8269, 0.9131, 1.0573", \
          "0.9437, 0.9772, 0.9971, 1.0284, 1.0798, 1.1661, 1.3103", \
          "1.3982, 1.4316, 1.4515, 1.4830, 1.5344, 1.6207, 1.7649");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0353, 0.0695, 0.0926, 0.1330, 0.2030, 0.3227, 0.5256", \
          "0.0353, 0.0689, 0.0926, 0.1331, 0.2030, 0.3227, 0.5269", \
          "0.0353, 0.0695, 0.0925, 0.1329, 0.2030, 0.3233, 0.5248", \
          "0.0353, 0.0694, 0.0927, 0.1329, 0.2030, 0.3227, 0.5272", \
          "0.0350, 0.0693, 0.0924, 0.1334, 0.2031, 0.3231, 0.5283", \
          "0.0351, 0.0688, 0.0926, 0.1332, 0.2028, 0.3232, 0.5259", \
          "0.0355, 0.0694, 0.0927, 0.1333, 0.2029, 0.3226, 0.5264");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.3118, 0.3399, 0.3547, 0.3759, 0.4072, 0.4542, 0.5290", \
          "0.3425, 0.3705, 0.3853, 0.4065, 0.4378, 0.4848, 0.5596", \
          "0.3722, 0.4002, 0.4150, 0.4362, 0.4675, 0.5146, 0.5893", \
          "0.4227, 0.4508, 0.4655, 0.4867, 0.5180, 0.5651, 0.6398", \
          "0.4971, 0.5251, 0.5399, 0.5611, 0.5924, 0.6394, 0.7141", \
          "0.6034, 0.6314, 0.6461, 0.6674, 0.6986, 0.7457, 0.8204", \
          "0.7577, 0.7856, 0.8003, 0.8215, 0.8528, 0.8998, 0.9745");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0343, 0.0543, 0.0658, 0.0842, 0.1141, 0.1660, 0.2567", \
          "0.0345, 0.0542, 0.0658, 0.0842, 0.1139, 0.1661, 0.2571", \
          "0.0341, 0.0543, 0.0657, 0.0840, 0.1141, 0.1660, 0.2573", \
          "0.0344, 0.0542, 0.0659, 0.0842, 0.1141, 0.1659, 0.2572", \
          "0.0342, 0.0542, 0.0658, 0.0841, 0.1140, 0.1662, 0.2572", \
          "0.0344, 0.0543, 0.0659, 0.0841, 0.1142, 0.1664, 0.2570", \
          "0.0348, 0.0547, 0.0662, 0.0844, 0.1143, 0.1658, 0.2574");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00236, -0.00237, -0.00237, -0.00237, -0.00235, -0.00235, -0.00237", \
          "-0.00252, -0.00254, -0.00254, -0.00254, -0.00254, -0.00254, -0.00253", \
          "-0.00245, -0.00246, -0.00246, -0.00246, -0.00246, -0.00246, -0.00246", \
          "-0.00202, -0.00202, -0.00202, -0.00202, -0.00202, -0.00202, -0.00202", \
          "-0.00069, -0.00068, -0.00069, -0.00068, -0.00069, -0.00069, -0.00069", \
          "0.00275, 0.00274, 0.00275, 0.00275, 0.00274, 0.00274, 0.00275", \
          "0.01069, 0.01069, 0.01070, 0.01069, 0.01070, 0.01070, 0.01070");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03302, 0.03303, 0.03302, 0.03302, 0.03302, 0.03302, 0.03302", \
          "0.03289, 0.03290, 0.03290, 0.03290, 0.03291, 0.03291, 0.03290", \
          "0.03313, 0.03313, 0.03313, 0.03313, 0.03313, 0.03314, 0.03313", \
          "0.03382, 0.03381, 0.03381, 0.03381, 0.03381, 0.03382, 0.03381", \
          "0.03550, 0.03550, 0.03550, 0.03550, 0.03551, 0.03550, 0.03550", \
          "0.03934, 0.03934, 0.03934, 0.03934, 0.03934, 0.03934, 0.03934", \
          "0.04764, 0.04764, 0.04764, 0.04764, 0.04764, 0.04764, 0.04764");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.55724, 0.52723, 0.51998, 0.51363, 0.50839, 0.50499, 0.50368", \
          "0.56376, 0.53352, 0.52660, 0.51980, 0.51480, 0.51145, 0.51062", \
          "0.57584, 0.54572, 0.53873, 0.53200, 0.52656, 0.52353, 0.52214", \
          "0.60254, 0.57255, 0.56555, 0.55890, 0.55343, 0.55027, 0.54994", \
          "0.65298, 0.62302, 0.61580, 0.60924, 0.60375, 0.60080, 0.59548", \
          "0.74111, 0.71106, 0.70397, 0.69737, 0.69185, 0.68890, 0.68843", \
          "0.89173, 0.86150, 0.85446, 0.84787, 0.84230, 0.83925, 0.83880");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.63397, 0.59767, 0.58615, 0.57663, 0.56945, 0.56424, 0.55998", \
          "0.63006, 0.59383, 0.58238, 0.57290, 0.56550, 0.56016, 0.55661", \
          "0.62943, 0.59317, 0.58171, 0.57220, 0.56505, 0.55938, 0.55566", \
          "0.63213, 0.59588, 0.58436, 0.57496, 0.56776, 0.56240, 0.55840", \
          "0.63725, 0.60083, 0.58931, 0.57966, 0.57232, 0.56706, 0.56316", \
          "0.65013, 0.61349, 0.60183, 0.59208, 0.58472, 0.57923, 0.57516", \
          "0.67924, 0.64120, 0.62883, 0.61885, 0.61170, 0.60540, 0.60120");
        }
      }
    }
  }
}
