library (erla_stdcell_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (erla_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : erla_stdcell_slow_1p08V_125C;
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
    cell_leakage_power : 304.16;
    leakage_power () {
      value : 132.96;
      when : "!A&Y";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 475.37;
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
            "0.031802, 0.13053, 0.19795, 0.30931, 0.49568, 0.80622, 1.3238", \
            "0.060379, 0.17496, 0.24276, 0.35435, 0.54087, 0.85152, 1.3691", \
            "0.07775, 0.21592, 0.28681, 0.39914, 0.58578, 0.89651, 1.4142", \
            "0.10096, 0.2856, 0.36682, 0.48661, 0.676, 0.9869, 1.5046", \
            "0.1297, 0.39205, 0.49763, 0.64041, 0.8476, 1.1677, 1.686", \
            "0.16289, 0.54058, 0.69036, 0.88259, 1.1394, 1.5, 2.0437", \
            "0.19723, 0.73377, 0.95262, 1.2299, 1.5855, 2.049, 2.6834" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020646, 0.15829, 0.25464, 0.41399, 0.68082, 1.1255, 1.8667", \
            "0.037353, 0.16236, 0.25603, 0.41409, 0.68083, 1.1255, 1.8667", \
            "0.053008, 0.17578, 0.2642, 0.41762, 0.68133, 1.1255, 1.8667", \
            "0.078882, 0.21169, 0.29443, 0.43765, 0.69085, 1.1277, 1.8667", \
            "0.11936, 0.2864, 0.36918, 0.5041, 0.73922, 1.1532, 1.8748", \
            "0.18272, 0.41776, 0.51506, 0.65584, 0.88072, 1.2653, 1.9409", \
            "0.2859, 0.62866, 0.76251, 0.93721, 1.1833, 1.5606, 2.1914" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030648, 0.11486, 0.17213, 0.26674, 0.42508, 0.68894, 1.1287", \
            "0.059045, 0.16453, 0.22335, 0.31811, 0.47653, 0.74044, 1.1802", \
            "0.07682, 0.20698, 0.27076, 0.36889, 0.52773, 0.79164, 1.2314", \
            "0.10188, 0.27633, 0.35256, 0.46173, 0.62866, 0.89467, 1.3343", \
            "0.13536, 0.38165, 0.48205, 0.61701, 0.80829, 1.0932, 1.5412", \
            "0.17868, 0.53239, 0.67368, 0.85621, 1.1, 1.4365, 1.9269", \
            "0.23363, 0.73838, 0.9432, 1.204, 1.5408, 1.9814, 2.5785" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017069, 0.12597, 0.20277, 0.32979, 0.54246, 0.89692, 1.4877", \
            "0.033541, 0.13467, 0.20713, 0.33117, 0.54249, 0.89691, 1.4877", \
            "0.048092, 0.15233, 0.22154, 0.33976, 0.54598, 0.89717, 1.4877", \
            "0.072565, 0.19105, 0.25892, 0.3718, 0.56678, 0.90668, 1.4893", \
            "0.11187, 0.26363, 0.33654, 0.44946, 0.63658, 0.95693, 1.5149", \
            "0.1743, 0.38781, 0.47639, 0.60218, 0.79433, 1.1048, 1.6323", \
            "0.27609, 0.5894, 0.71061, 0.86972, 1.0918, 1.4204, 1.9396" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0017103, 0.0019939, 0.0020134, 0.002026, 0.0020337, 0.0020391, 0.0020425", \
            "0.0015251, 0.0018437, 0.0019072, 0.001955, 0.0019881, 0.0020101, 0.0020247", \
            "0.0015426, 0.001763, 0.0018376, 0.0019018, 0.0019513, 0.0019858, 0.0020091", \
            "0.0016692, 0.0017064, 0.0017668, 0.0018347, 0.0018973, 0.0019473, 0.0019833", \
            "0.0020341, 0.0017771, 0.0017775, 0.001806, 0.0018535, 0.0019059, 0.0019506", \
            "0.0029208, 0.0021813, 0.0020595, 0.0019746, 0.001933, 0.0019302, 0.0019503", \
            "0.0049191, 0.0033801, 0.0030333, 0.0027174, 0.0024537, 0.0022624, 0.0021449" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0016868, 0.0019584, 0.0019748, 0.0019852, 0.0019919, 0.0019969, 0.0020005", \
            "0.0014462, 0.001825, 0.0018845, 0.0019265, 0.0019552, 0.0019739, 0.0019868", \
            "0.0014498, 0.0017445, 0.001821, 0.0018813, 0.0019246, 0.0019547, 0.0019744", \
            "0.0015732, 0.0016756, 0.00175, 0.0018219, 0.0018813, 0.0019249, 0.0019553", \
            "0.0019474, 0.00173, 0.00175, 0.0017942, 0.0018478, 0.0018967, 0.0019353", \
            "0.0028512, 0.0021427, 0.0020312, 0.0019619, 0.0019352, 0.0019387, 0.0019549", \
            "0.0048621, 0.0034021, 0.0030539, 0.0027393, 0.0024826, 0.0023008, 0.0021855" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0029966;
      rise_capacitance : 0.0030533;
      rise_capacitance_range (0.0026907, 0.0033336);
      fall_capacitance : 0.0029398;
      fall_capacitance_range (0.0026593, 0.0032669);
    }
  }
}
