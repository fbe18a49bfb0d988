library (erla_stdcell_typ_1p20V_27C) {
  comment : "ERLA standard cells; characterized by erla.char (Magic extraction, kit buf_1-shaped input waveforms, ngspice with the kit models)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (erla_stdcell_typ_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : erla_stdcell_typ_1p20V_27C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (erla_inv_1) {
    area : 5.4432;
    cell_leakage_power : 64.186;
    leakage_power () {
      value : 42.927;
      when : "!A&Y";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 85.446;
      when : "A&!Y";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022754, 0.086709, 0.12984, 0.20103, 0.32013, 0.51856, 0.84923", \
            "0.042901, 0.12771, 0.17259, 0.24421, 0.36348, 0.56202, 0.89277", \
            "0.053698, 0.16157, 0.21134, 0.28633, 0.40653, 0.60518, 0.93599", \
            "0.067556, 0.21424, 0.27604, 0.3619, 0.49004, 0.6918, 1.0228", \
            "0.08416, 0.28849, 0.37271, 0.48329, 0.63523, 0.85535, 1.196", \
            "0.10207, 0.38543, 0.50453, 0.65833, 0.85998, 1.1302, 1.5123", \
            "0.1176, 0.50586, 0.67327, 0.89147, 1.1757, 1.5432, 2.028" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014345, 0.1022, 0.16463, 0.26787, 0.44076, 0.7289, 1.2091", \
            "0.030725, 0.11131, 0.1694, 0.26958, 0.44093, 0.7289, 1.2091", \
            "0.043178, 0.12866, 0.18356, 0.27839, 0.4448, 0.72953, 1.2091", \
            "0.06277, 0.1658, 0.21986, 0.30942, 0.46565, 0.73958, 1.2115", \
            "0.093732, 0.23198, 0.29305, 0.38397, 0.53261, 0.78887, 1.2379", \
            "0.14388, 0.33752, 0.41776, 0.52571, 0.68262, 0.93024, 1.3507", \
            "0.22893, 0.49952, 0.61269, 0.75934, 0.95449, 1.2275, 1.6442" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02163, 0.073556, 0.10788, 0.16454, 0.25936, 0.41735, 0.68065", \
            "0.042146, 0.1184, 0.15631, 0.2149, 0.31, 0.46803, 0.73135", \
            "0.054005, 0.15243, 0.19656, 0.26057, 0.35957, 0.51843, 0.78173", \
            "0.070294, 0.20483, 0.26117, 0.33807, 0.44891, 0.61667, 0.88304", \
            "0.091886, 0.28046, 0.35764, 0.45875, 0.59601, 0.78906, 1.0756", \
            "0.11977, 0.38417, 0.49351, 0.6345, 0.81919, 1.0648, 1.4041", \
            "0.15515, 0.52219, 0.67733, 0.87812, 1.1388, 1.4756, 1.9181" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011574, 0.075944, 0.12221, 0.19892, 0.32738, 0.54146, 0.89826", \
            "0.026592, 0.09015, 0.13239, 0.20431, 0.32926, 0.54159, 0.89825", \
            "0.038227, 0.10911, 0.15058, 0.21972, 0.33895, 0.54585, 0.89881", \
            "0.057076, 0.14496, 0.1888, 0.2575, 0.37221, 0.56857, 0.90977", \
            "0.087392, 0.20649, 0.25835, 0.33329, 0.44957, 0.63959, 0.96332", \
            "0.13697, 0.30573, 0.37438, 0.46647, 0.59761, 0.7952, 1.1118", \
            "0.22107, 0.46213, 0.55919, 0.68454, 0.85136, 1.0819, 1.4208" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.001953, 0.0024004, 0.0024414, 0.0024685, 0.0024859, 0.0024967, 0.0025036", \
            "0.0018781, 0.0021533, 0.0022491, 0.0023312, 0.0023936, 0.0024375, 0.0024656", \
            "0.0020482, 0.0020903, 0.0021692, 0.0022553, 0.002333, 0.002394, 0.0024365", \
            "0.0025146, 0.00218, 0.0021835, 0.0022227, 0.0022835, 0.0023476, 0.0024007", \
            "0.0036263, 0.0026907, 0.0025366, 0.0024316, 0.002383, 0.002381, 0.0024043", \
            "0.0060895, 0.0042033, 0.0037636, 0.0033631, 0.0030314, 0.002793, 0.002647", \
            "0.01131, 0.008016, 0.0070734, 0.006124, 0.0052144, 0.0044141, 0.003773" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0018908, 0.0023348, 0.0023669, 0.0023877, 0.002401, 0.0024086, 0.0024141", \
            "0.0017146, 0.0021119, 0.0022058, 0.0022789, 0.0023302, 0.0023646, 0.0023864", \
            "0.0018542, 0.0020261, 0.0021238, 0.0022125, 0.0022826, 0.002332, 0.0023655", \
            "0.0022894, 0.0020604, 0.0021041, 0.0021703, 0.0022399, 0.0022986, 0.0023419", \
            "0.0033656, 0.0024909, 0.0023803, 0.0023242, 0.0023149, 0.0023326, 0.0023569", \
            "0.0057799, 0.0038983, 0.0034897, 0.0031399, 0.0028719, 0.0026923, 0.0025833", \
            "0.010923, 0.0075699, 0.006628, 0.0057087, 0.0048638, 0.0041531, 0.0036029" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0031372;
      rise_capacitance : 0.0031882;
      rise_capacitance_range (0.0028364, 0.0035543);
      fall_capacitance : 0.0030862;
      fall_capacitance_range (0.002827, 0.0035366);
    }
  }
}
