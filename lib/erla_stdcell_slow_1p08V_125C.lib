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
  cell (erla_inv_4) {
    area : 10.8864;
    cell_leakage_power : 1216.4;
    leakage_power () {
      value : 531.31;
      when : "!A&Y";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1901.5;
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
            "0.025156, 0.12817, 0.1956, 0.30695, 0.49332, 0.80386, 1.3214", \
            "0.048446, 0.17259, 0.24042, 0.352, 0.53852, 0.84916, 1.3668", \
            "0.061228, 0.2134, 0.28443, 0.3968, 0.58343, 0.89416, 1.4118", \
            "0.077532, 0.28262, 0.36422, 0.48421, 0.67367, 0.98455, 1.5023", \
            "0.096876, 0.38808, 0.49443, 0.63769, 0.84515, 1.1653, 1.6837", \
            "0.11768, 0.53495, 0.68598, 0.87912, 1.1366, 1.4975, 2.0414", \
            "0.1361, 0.72566, 0.94633, 1.2251, 1.5817, 2.046, 2.6808" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.013585, 0.15528, 0.25163, 0.41099, 0.67782, 1.1225, 1.8637", \
            "0.0298, 0.15951, 0.25309, 0.4111, 0.67783, 1.1225, 1.8637", \
            "0.043275, 0.17314, 0.2614, 0.4147, 0.67834, 1.1225, 1.8637", \
            "0.064878, 0.20923, 0.29186, 0.43492, 0.68797, 1.1247, 1.8637", \
            "0.098693, 0.28381, 0.36673, 0.50159, 0.73656, 1.1504, 1.8719", \
            "0.15315, 0.41449, 0.51234, 0.65337, 0.87826, 1.2627, 1.9381", \
            "0.24492, 0.62393, 0.7589, 0.93431, 1.1808, 1.5582, 2.1889" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.024523, 0.11283, 0.17009, 0.2647, 0.42304, 0.6869, 1.1266", \
            "0.047694, 0.16241, 0.22131, 0.31608, 0.4745, 0.73841, 1.1782", \
            "0.061348, 0.20463, 0.26862, 0.36684, 0.52571, 0.78961, 1.2294", \
            "0.080041, 0.27346, 0.35012, 0.45954, 0.62659, 0.89265, 1.3323", \
            "0.10454, 0.37784, 0.47896, 0.61443, 0.80603, 1.0911, 1.5391", \
            "0.13576, 0.52703, 0.66948, 0.85287, 1.0972, 1.4342, 1.9247", \
            "0.17495, 0.7307, 0.93723, 1.1994, 1.5372, 1.9785, 2.576" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.011448, 0.12358, 0.20038, 0.3274, 0.54007, 0.89453, 1.4853", \
            "0.026632, 0.13253, 0.20486, 0.32883, 0.5401, 0.89453, 1.4853", \
            "0.039204, 0.15027, 0.21941, 0.33752, 0.54364, 0.8948, 1.4853", \
            "0.059934, 0.18901, 0.25689, 0.36971, 0.56457, 0.90436, 1.487", \
            "0.093082, 0.26137, 0.33449, 0.44746, 0.63453, 0.95478, 1.5126", \
            "0.1467, 0.38491, 0.47398, 0.60006, 0.79233, 1.1028, 1.6301", \
            "0.23672, 0.58524, 0.70741, 0.86714, 1.0896, 1.4184, 1.9376" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0052447, 0.0068032, 0.0068818, 0.006933, 0.0069665, 0.006989, 0.0070075", \
            "0.0048435, 0.0062123, 0.0064657, 0.0066549, 0.0067883, 0.0068767, 0.0069362", \
            "0.0050387, 0.005899, 0.0061946, 0.0064485, 0.006644, 0.0067824, 0.0068799", \
            "0.0056983, 0.005689, 0.0059243, 0.0061893, 0.0064366, 0.0066332, 0.0067765", \
            "0.0073803, 0.0059929, 0.0059837, 0.006089, 0.0062728, 0.0064754, 0.006655", \
            "0.011254, 0.0076369, 0.007134, 0.006782, 0.006606, 0.0065867, 0.0066639", \
            "0.019681, 0.012473, 0.011058, 0.0097761, 0.0087085, 0.0079322, 0.0074538" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0049928, 0.006573, 0.0066416, 0.0066876, 0.0067214, 0.0067526, 0.0067899", \
            "0.0043756, 0.0060466, 0.0062866, 0.0064579, 0.0065772, 0.0066632, 0.0067312", \
            "0.0045426, 0.0057322, 0.006039, 0.0062812, 0.0064597, 0.0065879, 0.0066868", \
            "0.005206, 0.0054716, 0.0057656, 0.0060516, 0.0062908, 0.0064733, 0.0066126", \
            "0.0069188, 0.0057129, 0.0057835, 0.0059547, 0.0061677, 0.0063678, 0.0065364", \
            "0.010825, 0.0073955, 0.0069328, 0.006645, 0.0065341, 0.0065483, 0.0066234", \
            "0.019236, 0.012476, 0.011057, 0.009781, 0.0087441, 0.0080129, 0.0075601" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.011392;
      rise_capacitance : 0.011616;
      rise_capacitance_range (0.0098452, 0.012925);
      fall_capacitance : 0.011169;
      fall_capacitance_range (0.0098418, 0.012791);
    }
  }
  cell (erla_tgff_1) {
    area : 32.6592;
    cell_leakage_power : 1686.2;
    leakage_power () {
      value : 1714.3;
      when : "!CLK&!D&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1471.8;
      when : "!CLK&!D&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 2157.3;
      when : "!CLK&D&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1401.3;
      when : "!CLK&D&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1536;
      when : "CLK&!D&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1560.6;
      when : "CLK&!D&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 2068.5;
      when : "CLK&D&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1579.6;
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
            "0.35383, 0.46425, 0.53225, 0.64391, 0.83042, 1.141, 1.6586", \
            "0.40255, 0.51298, 0.58097, 0.69263, 0.87915, 1.1898, 1.7073", \
            "0.4439, 0.55434, 0.62235, 0.73401, 0.92048, 1.2312, 1.7487", \
            "0.51234, 0.62277, 0.69081, 0.80254, 0.98904, 1.2996, 1.8172", \
            "0.61832, 0.72877, 0.79681, 0.9086, 1.0952, 1.4059, 1.9234", \
            "0.77318, 0.88378, 0.95178, 1.0636, 1.2502, 1.5609, 2.0784", \
            "0.98903, 1.1, 1.168, 1.2799, 1.4666, 1.7773, 2.2949" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042139, 0.16691, 0.26163, 0.42026, 0.68683, 1.1315, 1.8726", \
            "0.04213, 0.16691, 0.26164, 0.42025, 0.68683, 1.1315, 1.8726", \
            "0.04215, 0.16693, 0.26165, 0.42027, 0.68683, 1.1315, 1.8726", \
            "0.042181, 0.16693, 0.26168, 0.4203, 0.68686, 1.1315, 1.8726", \
            "0.04223, 0.16696, 0.2617, 0.42033, 0.68694, 1.1315, 1.8727", \
            "0.042687, 0.16704, 0.26173, 0.42032, 0.6869, 1.1315, 1.8725", \
            "0.043477, 0.16728, 0.26183, 0.42038, 0.68687, 1.1315, 1.8726" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.42473, 0.5255, 0.58403, 0.6793, 0.838, 1.1021, 1.542", \
            "0.4734, 0.57419, 0.63273, 0.72793, 0.88663, 1.1507, 1.5906", \
            "0.5151, 0.6159, 0.67444, 0.76964, 0.92834, 1.1924, 1.6323", \
            "0.58434, 0.68517, 0.74377, 0.83907, 0.99777, 1.2619, 1.7018", \
            "0.69156, 0.79236, 0.85086, 0.94626, 1.1052, 1.3692, 1.8091", \
            "0.84793, 0.94873, 1.0073, 1.1026, 1.2614, 1.5255, 1.9654", \
            "1.0653, 1.1661, 1.2247, 1.32, 1.4788, 1.7429, 2.1828" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03876, 0.13976, 0.21397, 0.33938, 0.55141, 0.90572, 1.4965", \
            "0.038731, 0.13977, 0.21397, 0.33938, 0.55141, 0.90572, 1.4965", \
            "0.038735, 0.13977, 0.214, 0.33938, 0.55142, 0.90572, 1.4965", \
            "0.03877, 0.13978, 0.21399, 0.33944, 0.55146, 0.90574, 1.4965", \
            "0.038801, 0.13978, 0.21398, 0.33947, 0.55154, 0.90578, 1.4965", \
            "0.038848, 0.13978, 0.21399, 0.33939, 0.55151, 0.90576, 1.4965", \
            "0.038872, 0.13975, 0.21402, 0.33945, 0.55153, 0.9058, 1.4964" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019022, 0.019385, 0.019471, 0.019537, 0.019585, 0.019622, 0.019655", \
            "0.01872, 0.01915, 0.019234, 0.019299, 0.019346, 0.019383, 0.019416", \
            "0.018642, 0.019019, 0.019103, 0.019166, 0.019213, 0.01925, 0.019282", \
            "0.018543, 0.018906, 0.018988, 0.019045, 0.019091, 0.019127, 0.019159", \
            "0.018547, 0.018898, 0.018979, 0.019042, 0.019094, 0.019129, 0.019161", \
            "0.018817, 0.01915, 0.019227, 0.019293, 0.019322, 0.019357, 0.019387", \
            "0.01966, 0.019974, 0.020054, 0.020122, 0.020194, 0.020229, 0.020259" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020095, 0.020499, 0.020581, 0.020646, 0.020697, 0.02074, 0.020779", \
            "0.019664, 0.020298, 0.020377, 0.02044, 0.020491, 0.020533, 0.020571", \
            "0.019803, 0.020227, 0.020305, 0.020366, 0.020415, 0.020457, 0.020495", \
            "0.019813, 0.020221, 0.020297, 0.020377, 0.020424, 0.020464, 0.020503", \
            "0.019971, 0.02037, 0.020442, 0.020497, 0.020519, 0.020556, 0.020592", \
            "0.02042, 0.020814, 0.02088, 0.020927, 0.020955, 0.02099, 0.021022", \
            "0.021443, 0.021833, 0.021901, 0.021951, 0.02199, 0.022021, 0.02205" \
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
      capacitance : 0.0020058;
      rise_capacitance : 0.0020303;
      rise_capacitance_range (0.0019216, 0.0021366);
      fall_capacitance : 0.0019813;
      fall_capacitance_range (0.0018731, 0.0020958);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.196, 0.8606, 2.105, 4.179" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.23037, 0.8606, 2.105, 4.179" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0088302, 0.0086227, 0.008522, 0.0084475, 0.0084763, 0.0087573, 0.0095591" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.010372, 0.010175, 0.01008, 0.010012, 0.010034, 0.010307, 0.011071" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.008974, 0.0087634, 0.0086618, 0.0085871, 0.0086128, 0.0088925, 0.0096986" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.010275, 0.010073, 0.009977, 0.0099067, 0.0099288, 0.0102, 0.010965" \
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
      capacitance : 0.0020562;
      rise_capacitance : 0.002077;
      rise_capacitance_range (0.0018505, 0.0022285);
      fall_capacitance : 0.0020355;
      fall_capacitance_range (0.0018286, 0.0022258);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.058415, 0.05971, 0.1519, 0.25429", \
            "-0.2537, -0.12933, -0.037767, 0.065463", \
            "-0.40632, -0.28007, -0.18945, -0.089658", \
            "-0.57049, -0.44799, -0.35861, -0.26028" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.02471, 0.22846, 0.39221, 0.57075", \
            "-0.13245, 0.065671, 0.23098, 0.41338", \
            "-0.24945, -0.058825, 0.10711, 0.29305", \
            "-0.35549, -0.18486, -0.024548, 0.16201" \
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
            "0.12027, -0.00535, -0.10004, -0.20847", \
            "0.33284, 0.19471, 0.098153, -0.012785", \
            "0.51887, 0.3645, 0.26294, 0.15117", \
            "0.73123, 0.5631, 0.45341, 0.3381" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.060275, -0.14722, -0.32222, -0.51264", \
            "0.26722, 0.042215, -0.14153, -0.33966", \
            "0.447, 0.217, 0.02325, -0.18654", \
            "0.6306, 0.40685, 0.20998, -0.008775" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0076625, 0.007526, 0.0074727, 0.0074531, 0.0075169, 0.0078533, 0.0086876" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0078995, 0.0077701, 0.0077212, 0.0077038, 0.0077801, 0.0080999, 0.0089268" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0017922, 0.0016274, 0.0016128, 0.0016589, 0.0018294, 0.0022575, 0.0032363" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0014643, 0.001327, 0.0013213, 0.0013692, 0.0015322, 0.0019452, 0.0028985" \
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
