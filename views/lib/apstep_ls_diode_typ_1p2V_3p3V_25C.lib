/* apstep_ls_diode_typ_1p2V_3p3V_25C: NLDM timing and power of the apstep level shifter apstep_ls_diode at the kit's corner
   typ_1p2V_3p3V_25C (25 C, VDD 1.20 V, IOVDD 3.30 V; kit PSP models mos_tt). Characterized with ngspice on the
   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with
   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin's own supply;
   table indices the kit's (sg13g2_stdcell_typ_1p20V_25C), loads capped at max_capacitance.
   Internal energy per edge; every edge as measured. */
library (apstep_ls_diode_typ_1p2V_3p3V_25C) {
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
    index_2 ("0.001, 0.01944, 0.03229, 0.05353, 0.08911, 0.14839, 0.2472");
  }
  power_lut_template (apstep_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01944, 0.03229, 0.05353, 0.08911, 0.14839, 0.2472");
  }
  cell (apstep_ls_diode) {
    area : 1440;
    dont_touch : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.00, 3.60);
    cell_leakage_power : 100.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 68.0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 5.0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 124.2;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 3.8;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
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
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.02713;
      rise_capacitance : 0.02713;
      fall_capacitance : 0.02714;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !IOVDD + VSS";
      max_capacitance : 0.2472;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (apstep_delay_7x7) {
          values ( \
          "0.1715, 0.3049, 0.3950, 0.5423, 0.7894, 1.2012, 1.8859", \
          "0.2125, 0.3457, 0.4358, 0.5831, 0.8304, 1.2418, 1.9279", \
          "0.2540, 0.3868, 0.4769, 0.6242, 0.8714, 1.2827, 1.9686", \
          "0.3401, 0.4708, 0.5603, 0.7071, 0.9540, 1.3656, 2.0514", \
          "0.5046, 0.6347, 0.7223, 0.8674, 1.1129, 1.5234, 2.2084", \
          "0.7898, 0.9295, 1.0145, 1.1564, 1.3983, 1.8054, 2.4884", \
          "1.3036, 1.4619, 1.5459, 1.6835, 1.9193, 2.3196, 2.9953");
        }
        rise_transition (apstep_delay_7x7) {
          values ( \
          "0.0703, 0.2402, 0.3656, 0.5745, 0.9295, 1.5164, 2.4905", \
          "0.0704, 0.2400, 0.3656, 0.5744, 0.9286, 1.5190, 2.4982", \
          "0.0702, 0.2401, 0.3655, 0.5744, 0.9288, 1.5211, 2.4944", \
          "0.0703, 0.2401, 0.3657, 0.5745, 0.9294, 1.5165, 2.4996", \
          "0.0810, 0.2420, 0.3656, 0.5746, 0.9288, 1.5183, 2.4999", \
          "0.1042, 0.2547, 0.3711, 0.5757, 0.9293, 1.5204, 2.5024", \
          "0.1407, 0.2841, 0.3911, 0.5828, 0.9283, 1.5177, 2.4920");
        }
        cell_fall (apstep_delay_7x7) {
          values ( \
          "0.7195, 0.8676, 0.9467, 1.0641, 1.2445, 1.5269, 1.9773", \
          "0.7333, 0.8809, 0.9601, 1.0774, 1.2578, 1.5402, 1.9903", \
          "0.7566, 0.9036, 0.9826, 1.0998, 1.2803, 1.5625, 2.0129", \
          "0.7958, 0.9435, 1.0224, 1.1398, 1.3202, 1.6025, 2.0526", \
          "0.8515, 0.9992, 1.0781, 1.1956, 1.3760, 1.6583, 2.1088", \
          "0.9215, 1.0709, 1.1502, 1.2678, 1.4485, 1.7310, 2.1817", \
          "1.0134, 1.1614, 1.2408, 1.3590, 1.5406, 1.8249, 2.2782");
        }
        fall_transition (apstep_delay_7x7) {
          values ( \
          "0.1287, 0.2475, 0.3199, 0.4375, 0.6352, 0.9667, 1.5125", \
          "0.1286, 0.2471, 0.3198, 0.4388, 0.6361, 0.9662, 1.5127", \
          "0.1288, 0.2477, 0.3199, 0.4389, 0.6353, 0.9664, 1.5139", \
          "0.1287, 0.2469, 0.3207, 0.4371, 0.6367, 0.9663, 1.5141", \
          "0.1290, 0.2468, 0.3204, 0.4390, 0.6355, 0.9655, 1.5149", \
          "0.1312, 0.2499, 0.3220, 0.4402, 0.6360, 0.9653, 1.5157", \
          "0.1303, 0.2503, 0.3232, 0.4411, 0.6405, 0.9685, 1.5160");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "-0.00199, -0.00198, -0.00196, -0.00198, -0.00199, -0.00197, -0.00197", \
          "-0.00253, -0.00253, -0.00259, -0.00254, -0.00262, -0.00253, -0.00253", \
          "-0.00248, -0.00258, -0.00269, -0.00258, -0.00269, -0.00258, -0.00258", \
          "-0.00221, -0.00226, -0.00221, -0.00221, -0.00223, -0.00226, -0.00231", \
          "-0.00108, -0.00104, -0.00108, -0.00106, -0.00107, -0.00108, -0.00108", \
          "0.00208, 0.00207, 0.00206, 0.00207, 0.00207, 0.00206, 0.00207", \
          "0.00957, 0.00957, 0.00956, 0.00957, 0.00956, 0.00956, 0.00957");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.03409, 0.03409, 0.03411, 0.03409, 0.03409, 0.03409, 0.03410", \
          "0.03372, 0.03373, 0.03372, 0.03373, 0.03372, 0.03374, 0.03374", \
          "0.03389, 0.03386, 0.03385, 0.03386, 0.03388, 0.03386, 0.03387", \
          "0.03441, 0.03436, 0.03442, 0.03442, 0.03442, 0.03443, 0.03443", \
          "0.03595, 0.03598, 0.03588, 0.03593, 0.03593, 0.03593, 0.03594", \
          "0.03952, 0.03952, 0.03952, 0.03950, 0.03949, 0.03951, 0.03953", \
          "0.04753, 0.04754, 0.04752, 0.04752, 0.04752, 0.04752, 0.04754");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (apstep_power_7x7) {
          values ( \
          "0.22381, 0.22336, 0.22377, 0.22426, 0.22466, 0.22494, 0.22309", \
          "0.22418, 0.22362, 0.22393, 0.22453, 0.22466, 0.22528, 0.22358", \
          "0.22528, 0.22450, 0.22475, 0.22533, 0.22549, 0.22611, 0.22423", \
          "0.23345, 0.23103, 0.23068, 0.23090, 0.23094, 0.23148, 0.22949", \
          "0.26020, 0.25419, 0.25247, 0.25126, 0.25023, 0.24978, 0.24762", \
          "0.31487, 0.30317, 0.29931, 0.29516, 0.29136, 0.28836, 0.28369", \
          "0.41811, 0.39892, 0.39209, 0.38407, 0.37524, 0.36655, 0.35607");
        }
        fall_power (apstep_power_7x7) {
          values ( \
          "0.34780, 0.33172, 0.32669, 0.32156, 0.31620, 0.31091, 0.30595", \
          "0.33718, 0.32126, 0.31595, 0.31084, 0.30539, 0.30011, 0.29510", \
          "0.33385, 0.31769, 0.31270, 0.30727, 0.30196, 0.29658, 0.29160", \
          "0.33214, 0.31584, 0.31081, 0.30547, 0.30003, 0.29472, 0.28975", \
          "0.32939, 0.31322, 0.30812, 0.30285, 0.29742, 0.29215, 0.28723", \
          "0.32802, 0.31136, 0.30613, 0.30064, 0.29506, 0.28970, 0.28471", \
          "0.32943, 0.31298, 0.30780, 0.30238, 0.29686, 0.29152, 0.28656");
        }
      }
    }
  }
}
