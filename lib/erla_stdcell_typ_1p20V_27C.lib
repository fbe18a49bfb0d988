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
            "0.0049816, 0.0054287, 0.0054695, 0.0054965, 0.005514, 0.0055248, 0.005532", \
            "0.0049062, 0.00518, 0.0052762, 0.0053584, 0.0054204, 0.0054648, 0.0054924", \
            "0.0050759, 0.0051164, 0.0051956, 0.0052817, 0.0053592, 0.0054204, 0.0054624", \
            "0.0055424, 0.0052063, 0.0052096, 0.0052488, 0.0053088, 0.0053736, 0.0054264", \
            "0.006654, 0.0057173, 0.0055636, 0.0054583, 0.0054096, 0.0054072, 0.00543", \
            "0.0091173, 0.0072308, 0.006791, 0.0063905, 0.0060588, 0.00582, 0.0056736", \
            "0.014337, 0.011043, 0.010101, 0.0091514, 0.0082416, 0.0074412, 0.0068004" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0011369, -0.0006927, -0.00066038, -0.00063969, -0.00062679, -0.00061884, -0.00061387", \
            "-0.0013137, -0.00091504, -0.00082037, -0.00074775, -0.00069639, -0.00066238, -0.00064039", \
            "-0.0011739, -0.00099981, -0.00090217, -0.00081365, -0.00074366, -0.00069396, -0.00066055", \
            "-0.00073848, -0.00096567, -0.00092215, -0.0008556, -0.00078576, -0.00072713, -0.00068374", \
            "0.00033784, -0.00053597, -0.00064693, -0.00070262, -0.00071136, -0.00069396, -0.00066944", \
            "0.002752, 0.00087046, 0.0004621, 0.00011247, -0.00015542, -0.00033457, -0.00044345", \
            "0.0078951, 0.0045422, 0.0036004, 0.0026811, 0.0018364, 0.0011255, 0.00057573" \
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
