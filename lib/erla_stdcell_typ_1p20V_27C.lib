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
  cell (erla_inv_4) {
    area : 10.8864;
    cell_leakage_power : 256.74;
    leakage_power () {
      value : 171.71;
      when : "!A&Y";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 341.78;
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
      max_capacitance : 1.2;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.018272, 0.085371, 0.1285, 0.19969, 0.31879, 0.51722, 0.84789", \
            "0.033636, 0.1263, 0.17124, 0.24288, 0.36215, 0.56068, 0.89143", \
            "0.041264, 0.15996, 0.20991, 0.28498, 0.4052, 0.60385, 0.93466", \
            "0.050735, 0.2122, 0.27435, 0.36043, 0.48867, 0.69047, 1.0215", \
            "0.061444, 0.28571, 0.3705, 0.48149, 0.6337, 0.85396, 1.1947", \
            "0.071593, 0.38154, 0.50146, 0.65591, 0.85805, 1.1286, 1.5108", \
            "0.077318, 0.50049, 0.66899, 0.88809, 1.173, 1.5411, 2.0263" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.010183, 0.10047, 0.1629, 0.26614, 0.43903, 0.72717, 1.2074", \
            "0.024757, 0.10974, 0.16774, 0.26787, 0.4392, 0.72718, 1.2074", \
            "0.035077, 0.12723, 0.18204, 0.27678, 0.44312, 0.72781, 1.2074", \
            "0.051477, 0.16432, 0.2184, 0.30792, 0.46405, 0.73791, 1.2098", \
            "0.078021, 0.23017, 0.29148, 0.38251, 0.53114, 0.78732, 1.2362", \
            "0.12242, 0.33501, 0.41578, 0.52407, 0.68115, 0.92879, 1.3492", \
            "0.20065, 0.49596, 0.60992, 0.75716, 0.95275, 1.226, 1.6428" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.017534, 0.072471, 0.10679, 0.16346, 0.25827, 0.41627, 0.67956", \
            "0.03367, 0.11716, 0.15517, 0.21381, 0.30892, 0.46695, 0.73027", \
            "0.042559, 0.15097, 0.19529, 0.25942, 0.35847, 0.51735, 0.78065", \
            "0.054599, 0.20293, 0.25961, 0.33675, 0.44773, 0.61557, 0.88196", \
            "0.070369, 0.27787, 0.35559, 0.45709, 0.59461, 0.78785, 1.0744", \
            "0.09056, 0.38054, 0.49066, 0.63225, 0.8174, 1.0634, 1.4029", \
            "0.11606, 0.51712, 0.67332, 0.87497, 1.1363, 1.4737, 1.9166" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0083123, 0.074671, 0.12093, 0.19764, 0.32609, 0.54017, 0.89698", \
            "0.021474, 0.089041, 0.13123, 0.20308, 0.32799, 0.5403, 0.89697", \
            "0.031293, 0.10798, 0.14946, 0.21856, 0.33775, 0.5446, 0.89754", \
            "0.047269, 0.14375, 0.18767, 0.25642, 0.37108, 0.5674, 0.90853", \
            "0.07338, 0.20497, 0.25707, 0.33214, 0.44848, 0.63848, 0.96216", \
            "0.11714, 0.30365, 0.37274, 0.46512, 0.59643, 0.7941, 1.1107", \
            "0.19415, 0.45913, 0.55687, 0.68273, 0.84992, 1.0807, 1.4196" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0061173, 0.0083167, 0.0084807, 0.0085879, 0.0086575, 0.0087005, 0.0087283", \
            "0.0062895, 0.0073487, 0.0077271, 0.0080502, 0.0082967, 0.0084681, 0.0085795", \
            "0.0071515, 0.0071134, 0.0074206, 0.0077574, 0.008063, 0.0083007, 0.0084707", \
            "0.0092728, 0.0074964, 0.0074965, 0.0076425, 0.0078767, 0.0081223, 0.0083306", \
            "0.014075, 0.0095701, 0.0089341, 0.0084989, 0.0082908, 0.0082725, 0.0083545", \
            "0.024369, 0.015665, 0.013876, 0.01225, 0.010905, 0.0099377, 0.0093444", \
            "0.045756, 0.030988, 0.027166, 0.02333, 0.019667, 0.016446, 0.013867" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0056313, 0.0079523, 0.0080809, 0.0081642, 0.0082171, 0.0082505, 0.0082742", \
            "0.0054617, 0.007074, 0.007448, 0.0077377, 0.0079419, 0.0080773, 0.0081683", \
            "0.0062307, 0.0067455, 0.0071306, 0.0074802, 0.0077559, 0.0079524, 0.0080871", \
            "0.0082528, 0.0069071, 0.0070696, 0.0073249, 0.0075962, 0.0078252, 0.007995", \
            "0.012934, 0.0086644, 0.0082011, 0.0079611, 0.0079126, 0.0079725, 0.0080638", \
            "0.023056, 0.014344, 0.012676, 0.011253, 0.010162, 0.00943, 0.0089847", \
            "0.044153, 0.02911, 0.025286, 0.021568, 0.018161, 0.015296, 0.013085" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.012007;
      rise_capacitance : 0.012207;
      rise_capacitance_range (0.010608, 0.013886);
      fall_capacitance : 0.011807;
      fall_capacitance_range (0.01066, 0.01399);
    }
  }
  cell (erla_tgff_1) {
    area : 32.6592;
    cell_leakage_power : 341.35;
    leakage_power () {
      value : 332.53;
      when : "!CLK&!D&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 342.72;
      when : "!CLK&!D&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 387.71;
      when : "!CLK&D&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 302.44;
      when : "!CLK&D&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 316.89;
      when : "CLK&!D&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 337.53;
      when : "CLK&!D&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 392.9;
      when : "CLK&D&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 318.07;
      when : "CLK&D&Q";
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
    pin (Q) {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21673, 0.28724, 0.33073, 0.40211, 0.52132, 0.71982, 1.0505", \
            "0.25935, 0.32987, 0.37336, 0.44474, 0.56395, 0.76247, 1.0932", \
            "0.29174, 0.36227, 0.40575, 0.47716, 0.59631, 0.79481, 1.1256", \
            "0.34227, 0.41281, 0.45629, 0.52771, 0.64699, 0.84549, 1.1762", \
            "0.41631, 0.48689, 0.53037, 0.60187, 0.72107, 0.91977, 1.2505", \
            "0.51931, 0.59001, 0.63351, 0.70501, 0.82441, 1.0232, 1.3539", \
            "0.6587, 0.7298, 0.7733, 0.8447, 0.9641, 1.1628, 1.4936" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026198, 0.1073, 0.16874, 0.27153, 0.44425, 0.73232, 1.2125", \
            "0.026194, 0.10731, 0.16874, 0.27153, 0.44425, 0.73232, 1.2125", \
            "0.026198, 0.10732, 0.16874, 0.27155, 0.44425, 0.73232, 1.2125", \
            "0.026281, 0.10735, 0.16874, 0.27157, 0.44425, 0.73237, 1.2126", \
            "0.026449, 0.10739, 0.16877, 0.27158, 0.44429, 0.73244, 1.2125", \
            "0.026931, 0.10748, 0.16881, 0.2716, 0.44433, 0.73243, 1.2126", \
            "0.027655, 0.10767, 0.1689, 0.27165, 0.44435, 0.73236, 1.2126" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2595, 0.32164, 0.3569, 0.41399, 0.50909, 0.66719, 0.93069", \
            "0.30229, 0.36442, 0.3997, 0.4568, 0.5519, 0.71, 0.9734", \
            "0.33504, 0.39714, 0.43237, 0.48957, 0.58467, 0.74277, 1.0062", \
            "0.386, 0.44815, 0.48335, 0.54055, 0.63585, 0.79395, 1.0573", \
            "0.46045, 0.52265, 0.55785, 0.61505, 0.71025, 0.86865, 1.1321", \
            "0.56391, 0.62601, 0.66131, 0.71851, 0.81371, 0.97221, 1.2355", \
            "0.70243, 0.76453, 0.79983, 0.85693, 0.95213, 1.1106, 1.3739" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02407, 0.08509, 0.12964, 0.20513, 0.33302, 0.54695, 0.90372", \
            "0.024058, 0.085086, 0.12964, 0.20513, 0.33302, 0.54695, 0.90372", \
            "0.024113, 0.085077, 0.12963, 0.20511, 0.33303, 0.54695, 0.90372", \
            "0.024113, 0.0851, 0.12963, 0.20516, 0.33305, 0.54701, 0.90375", \
            "0.023959, 0.085051, 0.12966, 0.20513, 0.33311, 0.54704, 0.90373", \
            "0.024177, 0.085102, 0.12966, 0.20513, 0.33305, 0.54706, 0.9038", \
            "0.02408, 0.085082, 0.12962, 0.20514, 0.33303, 0.54703, 0.90375" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023202, 0.023689, 0.023796, 0.023878, 0.023937, 0.023981, 0.024016", \
            "0.02286, 0.02332, 0.023426, 0.023507, 0.023566, 0.02361, 0.023645", \
            "0.022747, 0.023198, 0.023302, 0.02338, 0.023438, 0.023482, 0.023517", \
            "0.022753, 0.023192, 0.023293, 0.023368, 0.023429, 0.023473, 0.023507", \
            "0.023072, 0.023499, 0.023602, 0.023682, 0.023778, 0.023782, 0.023815", \
            "0.024113, 0.02451, 0.02461, 0.024694, 0.024789, 0.024924, 0.02496", \
            "0.026669, 0.027038, 0.027138, 0.027221, 0.027284, 0.027319, 0.027352" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024532, 0.025094, 0.025193, 0.025269, 0.025327, 0.025373, 0.02541", \
            "0.024303, 0.024824, 0.02492, 0.024995, 0.025053, 0.025098, 0.025135", \
            "0.024287, 0.024803, 0.024901, 0.024972, 0.025028, 0.025073, 0.02511", \
            "0.024451, 0.024954, 0.025048, 0.025114, 0.025206, 0.02525, 0.025287", \
            "0.024956, 0.025456, 0.025547, 0.02564, 0.025664, 0.025709, 0.025741", \
            "0.02616, 0.026662, 0.02675, 0.026813, 0.026893, 0.026899, 0.026932", \
            "0.028843, 0.029336, 0.02942, 0.029475, 0.029494, 0.029637, 0.029664" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0020825;
      rise_capacitance : 0.0021039;
      rise_capacitance_range (0.0019658, 0.0022346);
      fall_capacitance : 0.0020611;
      fall_capacitance_range (0.0019262, 0.0022022);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11787, 0.8606, 2.105, 4.179" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.141, 0.8606, 2.105, 4.179" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.010765, 0.01046, 0.010378, 0.010417, 0.010759, 0.011749, 0.014098" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.012555, 0.012269, 0.012207, 0.012259, 0.012619, 0.013607, 0.016018" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.010921, 0.010612, 0.010528, 0.010566, 0.010908, 0.011908, 0.014256" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.012401, 0.012109, 0.012047, 0.0121, 0.012463, 0.013455, 0.015869" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0021382;
      rise_capacitance : 0.0021549;
      rise_capacitance_range (0.0019094, 0.002338);
      fall_capacitance : 0.0021216;
      fall_capacitance_range (0.0019034, 0.002355);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.03779, 0.050335, 0.11065, 0.17742", \
            "-0.17933, -0.088704, -0.029642, 0.035671", \
            "-0.2782, -0.18882, -0.13039, -0.067367", \
            "-0.38174, -0.29924, -0.24299, -0.18174" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.01096, 0.16283, 0.27127, 0.387", \
            "-0.10808, 0.043796, 0.15661, 0.2765", \
            "-0.1832, -0.040075, 0.073362, 0.1968", \
            "-0.24736, -0.12299, -0.013298, 0.11014" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0684, -0.022225, -0.086912, -0.15847", \
            "0.22972, 0.12534, 0.059403, -0.012993", \
            "0.3545, 0.23825, 0.1695, 0.095542", \
            "0.49185, 0.36748, 0.29529, 0.2206" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.037775, -0.1216, -0.23691, -0.35723", \
            "0.19909, 0.024715, -0.10185, -0.23153", \
            "0.3145, 0.14138, 0.0085625, -0.12904", \
            "0.42623, 0.26185, 0.12841, -0.012733" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.009287, 0.0091203, 0.0091078, 0.0091912, 0.0095909, 0.010596, 0.013081" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0095947, 0.0094338, 0.0094336, 0.0095438, 0.0099685, 0.01105, 0.013544" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0020451, 0.0019009, 0.001958, 0.0021671, 0.0027042, 0.0039337, 0.0065844" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.001681, 0.0015956, 0.0016682, 0.00189, 0.002437, 0.0036734, 0.0063338" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
