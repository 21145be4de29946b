/* apstep_lsup_1_typ_1p5V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_lsup_1 at the kit's corner
   typ_1p5V_3p3V_25C (25 C, VDD 1.50 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p50V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_lsup_1_typ_1p5V_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.50;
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
  voltage_map (VDD, 1.50);
  voltage_map (IOVDD, 3.30);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_io_typ_1p5V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.50;
  }
  default_operating_conditions : sg13g2_io_typ_1p5V_3p3V_25C;
  lu_table_template (apstep_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0195, 0.03238, 0.05368, 0.08936, 0.14881, 0.2479");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0195, 0.03238, 0.05368, 0.08936, 0.14881, 0.2479");
  }
  cell (apstep_lsup_1) {
    area : 87.0912;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.65);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 96.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 47.9;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 2.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 141.6;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 1.7;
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
      capacitance : 0.00948;
      rise_capacitance : 0.00948;
      fall_capacitance : 0.00948;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.2479;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1863, 0.3276, 0.4180, 0.5665, 0.8145, 1.2301, 1.9154", \
          "0.2225, 0.3636, 0.4539, 0.6024, 0.8505, 1.2654, 1.9543", \
          "0.2620, 0.4026, 0.4929, 0.6413, 0.8895, 1.3034, 1.9928", \
          "0.3468, 0.4859, 0.5756, 0.7235, 0.9714, 1.3841, 2.0759", \
          "0.5184, 0.6542, 0.7422, 0.8884, 1.1350, 1.5489, 2.2374", \
          "0.8169, 0.9557, 1.0416, 1.1853, 1.4291, 1.8409, 2.5294", \
          "1.3270, 1.4695, 1.5535, 1.6947, 1.9358, 2.3426, 3.0312");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0580, 0.2268, 0.3504, 0.5589, 0.9175, 1.5106, 2.4883", \
          "0.0579, 0.2266, 0.3503, 0.5598, 0.9198, 1.5010, 2.4834", \
          "0.0576, 0.2266, 0.3502, 0.5597, 0.9222, 1.5074, 2.4863", \
          "0.0577, 0.2262, 0.3502, 0.5599, 0.9255, 1.5174, 2.4830", \
          "0.0626, 0.2264, 0.3499, 0.5596, 0.9245, 1.5203, 2.4831", \
          "0.0747, 0.2306, 0.3511, 0.5599, 0.9189, 1.5226, 2.4932", \
          "0.0853, 0.2367, 0.3538, 0.5613, 0.9149, 1.5144, 2.4954");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.4425, 0.5575, 0.6135, 0.6934, 0.8145, 1.0066, 1.3226", \
          "0.4614, 0.5759, 0.6319, 0.7119, 0.8330, 1.0251, 1.3411", \
          "0.4830, 0.5977, 0.6535, 0.7334, 0.8545, 1.0466, 1.3626", \
          "0.5170, 0.6316, 0.6876, 0.7675, 0.8887, 1.0807, 1.3967", \
          "0.5680, 0.6825, 0.7382, 0.8182, 0.9393, 1.1313, 1.4473", \
          "0.6424, 0.7577, 0.8136, 0.8939, 1.0153, 1.2077, 1.5239", \
          "0.7638, 0.8789, 0.9349, 1.0151, 1.1364, 1.3288, 1.6452");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.0718, 0.1561, 0.2040, 0.2847, 0.4203, 0.6608, 1.0742", \
          "0.0714, 0.1560, 0.2044, 0.2848, 0.4212, 0.6608, 1.0755", \
          "0.0714, 0.1563, 0.2042, 0.2841, 0.4213, 0.6607, 1.0758", \
          "0.0716, 0.1565, 0.2044, 0.2848, 0.4203, 0.6611, 1.0749", \
          "0.0724, 0.1571, 0.2044, 0.2849, 0.4204, 0.6610, 1.0734", \
          "0.0724, 0.1569, 0.2049, 0.2853, 0.4221, 0.6618, 1.0769", \
          "0.0725, 0.1568, 0.2052, 0.2852, 0.4217, 0.6621, 1.0724");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00162, -0.00163, -0.00163, -0.00163, -0.00163, -0.00161, -0.00162", \
          "-0.00172, -0.00172, -0.00172, -0.00172, -0.00172, -0.00172, -0.00163", \
          "-0.00139, -0.00135, -0.00134, -0.00134, -0.00135, -0.00140, -0.00135", \
          "-0.00018, -0.00017, -0.00019, -0.00017, -0.00017, -0.00016, -0.00016", \
          "0.00285, 0.00285, 0.00284, 0.00286, 0.00285, 0.00286, 0.00285", \
          "0.00975, 0.00975, 0.00976, 0.00975, 0.00976, 0.00975, 0.00975", \
          "0.02460, 0.02459, 0.02460, 0.02459, 0.02459, 0.02459, 0.02459");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.02215, 0.02215, 0.02216, 0.02217, 0.02217, 0.02215, 0.02217", \
          "0.02228, 0.02228, 0.02226, 0.02230, 0.02228, 0.02224, 0.02228", \
          "0.02280, 0.02286, 0.02286, 0.02290, 0.02286, 0.02286, 0.02286", \
          "0.02425, 0.02429, 0.02431, 0.02429, 0.02432, 0.02425, 0.02429", \
          "0.02757, 0.02758, 0.02757, 0.02753, 0.02759, 0.02759, 0.02757", \
          "0.03468, 0.03469, 0.03468, 0.03469, 0.03468, 0.03469, 0.03469", \
          "0.04967, 0.04965, 0.04966, 0.04967, 0.04966, 0.04965, 0.04965");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.17926, 0.17561, 0.17578, 0.17606, 0.17686, 0.17653, 0.17713", \
          "0.17925, 0.17560, 0.17575, 0.17624, 0.17686, 0.17517, 0.17752", \
          "0.18220, 0.17845, 0.17847, 0.17890, 0.17951, 0.17721, 0.18001", \
          "0.19353, 0.18894, 0.18839, 0.18858, 0.18898, 0.18708, 0.18923", \
          "0.22364, 0.21595, 0.21422, 0.21289, 0.21233, 0.21002, 0.21191", \
          "0.27680, 0.26518, 0.26194, 0.25884, 0.25615, 0.25436, 0.25322", \
          "0.35961, 0.34506, 0.34040, 0.33532, 0.33033, 0.32611, 0.32342");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.20959, 0.19615, 0.19358, 0.19210, 0.19061, 0.18875, 0.18799", \
          "0.20342, 0.18981, 0.18755, 0.18546, 0.18387, 0.18259, 0.18158", \
          "0.20231, 0.18861, 0.18622, 0.18437, 0.18267, 0.18138, 0.18039", \
          "0.20209, 0.18842, 0.18597, 0.18403, 0.18244, 0.18121, 0.18014", \
          "0.20253, 0.18878, 0.18632, 0.18415, 0.18258, 0.18123, 0.18027", \
          "0.20418, 0.19031, 0.18788, 0.18583, 0.18420, 0.18291, 0.18189", \
          "0.21015, 0.19627, 0.19382, 0.19183, 0.19017, 0.18886, 0.18785");
        }
      }
    }
  }
}
