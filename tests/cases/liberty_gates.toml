# Changes to a committed Liberty file that the committed-vs-regenerated gate (SPEC S-6.5,
# erla.liberty.flat + erla.liberty.compare) must judge. Read by tests/test_liberty.py, which
# writes one library (erla_inv_1 and the flip-flop erla_tgff_1, both with made-up numbers:
# tests/test_liberty.py _data and synthetic_ff), changes a copy and compares the copy (the
# "committed" side) with the original (the "regenerated" side). erla_inv_1 comes first in the
# file, so a case without `after` changes the inverter.

# ---------------------------------------------------------------- structure and text
# In the written text, the first `old` at or after the first `after` becomes `new`.
# Text and indices must match exactly: the gate must report a key containing `reported`.

[[structure]]
name = "index_1 value changed in the committed file"
after = "cell_rise ("
old = "0.0966"
new = "0.0967"
reported = "timing[A,combinational]/cell_rise/index_1"

[[structure]]
name = "index_2 point moved far less than 1 % (indices are exact)"
after = "cell_fall ("
old = "0.0234"
new = "0.02340001"
reported = "timing[A,combinational]/cell_fall/index_2"

[[structure]]
name = "transition table index_2 changed"
after = "fall_transition ("
old = "0.3\""
new = "0.31\""
reported = "timing[A,combinational]/fall_transition/index_2"

[[structure]]
name = "internal power table index_1 changed"
after = "rise_power ("
old = "0.174"
new = "0.175"
reported = "internal_power[A]/rise_power/index_1"

[[structure]]
name = "delay template index_1 changed"
after = "lu_table_template (TIMING_DELAY_7x7ds1)"
old = "0.3294"
new = "0.33"
reported = "library/lu_table_template[TIMING_DELAY_7x7ds1]/index_1"

[[structure]]
name = "power template index_2 changed"
after = "power_lut_template (POWER_7x7ds1)"
old = 'index_2 ("0.001,'
new = 'index_2 ("0.002,'
reported = "library/power_lut_template[POWER_7x7ds1]/index_2"

[[structure]]
name = "constraint template index_1 changed"
after = "lu_table_template (CONSTRAINT_4x4)"
old = "0.51636"
new = "0.5"
reported = "library/lu_table_template[CONSTRAINT_4x4]/index_1"

[[structure]]
name = "passive power template index_1 changed"
after = "power_lut_template (passive_POWER_7x1ds1)"
old = "2.5074"
new = "2.5"
reported = "library/power_lut_template[passive_POWER_7x1ds1]/index_1"

[[structure]]
name = "delay template variable_1 changed"
after = "lu_table_template (TIMING_DELAY_7x7ds1)"
old = "variable_1 : input_net_transition"
new = "variable_1 : total_output_net_capacitance"
reported = "library/lu_table_template[TIMING_DELAY_7x7ds1]/variable_1"

[[structure]]
name = "power template variable_2 changed"
after = "power_lut_template (POWER_7x7ds1)"
old = "variable_2 : total_output_net_capacitance"
new = "variable_2 : input_transition_time"
reported = "library/power_lut_template[POWER_7x7ds1]/variable_2"

[[structure]]
name = "delay table template name changed"
old = "cell_rise (TIMING_DELAY_7x7ds1)"
new = "cell_rise (POWER_7x7ds1)"
reported = "timing[A,combinational]/cell_rise/template"

[[structure]]
name = "power table template name changed"
old = "fall_power (POWER_7x7ds1)"
new = "fall_power (TIMING_DELAY_7x7ds1)"
reported = "internal_power[A]/fall_power/template"

[[structure]]
name = "function changed"
old = 'function : "!A"'
new = 'function : "A"'
reported = "erla_inv_1/Y/function"

[[structure]]
name = "timing_sense changed"
old = "timing_sense : negative_unate"
new = "timing_sense : positive_unate"
reported = "timing[A,combinational]/timing_sense"

[[structure]]
name = "timing_type changed"
old = "timing_type : combinational"
new = "timing_type : combinational_rise"
reported = "timing[A,combinational_rise]/timing_type"

[[structure]]
name = "timing related_pin changed"
after = "timing ()"
old = 'related_pin : "A"'
new = 'related_pin : "B"'
reported = "timing[B,combinational]/related_pin"

[[structure]]
name = "internal_power related_pin changed"
after = "internal_power ()"
old = 'related_pin : "A"'
new = 'related_pin : "B"'
reported = "internal_power[B]/related_pin"

[[structure]]
name = "input pin direction changed"
after = "pin (A)"
old = 'direction : "input"'
new = 'direction : "inout"'
reported = "erla_inv_1/A/direction"

[[structure]]
name = "output pin direction changed"
after = "pin (Y)"
old = 'direction : "output"'
new = 'direction : "internal"'
reported = "erla_inv_1/Y/direction"

[[structure]]
name = "pin related_ground_pin changed"
after = "pin (Y)"
old = 'related_ground_pin : "VSS"'
new = 'related_ground_pin : "VDD"'
reported = "erla_inv_1/Y/related_ground_pin"

[[structure]]
name = "time_unit changed"
old = 'time_unit : "1ns"'
new = 'time_unit : "1ps"'
reported = "library/time_unit"

[[structure]]
name = "capacitive_load_unit changed"
old = "capacitive_load_unit (1,pf)"
new = "capacitive_load_unit (1,ff)"
reported = "library/capacitive_load_unit"

[[structure]]
name = "voltage_unit changed"
old = 'voltage_unit : "1V"'
new = 'voltage_unit : "1mV"'
reported = "library/voltage_unit"

[[structure]]
name = "current_unit changed"
old = 'current_unit : "1uA"'
new = 'current_unit : "1mA"'
reported = "library/current_unit"

[[structure]]
name = "leakage_power_unit changed"
old = 'leakage_power_unit : "1pW"'
new = 'leakage_power_unit : "1nW"'
reported = "library/leakage_power_unit"

[[structure]]
name = "pulling_resistance_unit changed"
old = 'pulling_resistance_unit : "1kohm"'
new = 'pulling_resistance_unit : "1ohm"'
reported = "library/pulling_resistance_unit"

[[structure]]
name = "input delay threshold changed (rise)"
old = "input_threshold_pct_rise : 50"
new = "input_threshold_pct_rise : 50.4"
reported = "library/input_threshold_pct_rise"

[[structure]]
name = "output delay threshold changed (fall)"
old = "output_threshold_pct_fall : 50"
new = "output_threshold_pct_fall : 49.9"
reported = "library/output_threshold_pct_fall"

[[structure]]
name = "slew lower threshold changed"
old = "slew_lower_threshold_pct_fall : 20"
new = "slew_lower_threshold_pct_fall : 10"
reported = "library/slew_lower_threshold_pct_fall"

[[structure]]
name = "slew upper threshold changed"
old = "slew_upper_threshold_pct_rise : 80"
new = "slew_upper_threshold_pct_rise : 90"
reported = "library/slew_upper_threshold_pct_rise"

[[structure]]
name = "slew_derate_from_library changed"
old = "slew_derate_from_library : 1"
new = "slew_derate_from_library : 0.5"
reported = "library/slew_derate_from_library"

[[structure]]
name = "nominal voltage changed by less than 1 % (header numbers are exact)"
old = "nom_voltage : 1.2"
new = "nom_voltage : 1.21"
reported = "library/nom_voltage"

[[structure]]
name = "leakage when label changed"
old = 'when : "A&!Y"'
new = 'when : "A&Y"'
reported = "erla_inv_1/leakage_power[A&Y]"

[[structure]]
name = "leakage related_pg_pin changed"
after = 'when : "A&!Y"'
old = 'related_pg_pin : "VDD"'
new = 'related_pg_pin : "VSS"'
reported = "erla_inv_1/leakage_power[A&!Y]/related_pg_pin"

[[structure]]
name = "pg_pin renamed"
old = "pg_pin (VSS)"
new = "pg_pin (GND)"
reported = "erla_inv_1/pg_pin[VSS]"

[[structure]]
name = "pg_pin type changed"
after = "pg_pin (VDD)"
old = "pg_type : primary_power"
new = "pg_type : backup_power"
reported = "erla_inv_1/pg_pin[VDD]/pg_type"

[[structure]]
name = "pg_pin voltage_name changed"
after = "pg_pin (VSS)"
old = 'voltage_name : "VSS"'
new = 'voltage_name : "VDD"'
reported = "erla_inv_1/pg_pin[VSS]/voltage_name"

# ---- the flip-flop (erla_tgff_1: ff group, clock, next state, constraint arcs, when labels)
[[structure]]
name = "ff clocked_on changed to the falling edge"
old = 'clocked_on : "CLK"'
new = 'clocked_on : "!CLK"'
reported = "erla_tgff_1/ff[IQ,IQN]/clocked_on"

[[structure]]
name = "ff next_state changed"
old = 'next_state : "D"'
new = 'next_state : "!D"'
reported = "erla_tgff_1/ff[IQ,IQN]/next_state"

[[structure]]
name = "ff state variables renamed"
old = "ff (IQ,IQN)"
new = "ff (IQ,IQB)"
reported = "erla_tgff_1/ff[IQ,IQN]"

[[structure]]
name = "clock attribute dropped"
old = "clock : true;"
new = ""
reported = "erla_tgff_1/CLK/clock"

[[structure]]
name = "nextstate_type changed"
old = 'nextstate_type : "data"'
new = 'nextstate_type : "load"'
reported = "erla_tgff_1/D/nextstate_type"

[[structure]]
name = "CLK->Q timing_type changed"
old = "timing_type : rising_edge"
new = "timing_type : falling_edge"
reported = "erla_tgff_1/Q/timing[CLK,falling_edge]/timing_type"

[[structure]]
name = "CLK->Q timing_sense changed"
after = "cell (erla_tgff_1)"
old = "timing_sense : non_unate"
new = "timing_sense : positive_unate"
reported = "erla_tgff_1/Q/timing[CLK,rising_edge]/timing_sense"

[[structure]]
name = "setup_rising became setup_falling"
old = "timing_type : setup_rising"
new = "timing_type : setup_falling"
reported = "erla_tgff_1/D/timing[CLK,setup_falling]"

[[structure]]
name = "hold related_pin changed"
after = "pin (D)"
old = 'related_pin : "CLK"'
new = 'related_pin : "D"'
reported = "erla_tgff_1/D/timing[D,hold_rising]"

[[structure]]
name = "min_pulse_width became a setup arc"
old = "timing_type : min_pulse_width"
new = "timing_type : setup_rising"
reported = "erla_tgff_1/CLK/timing[CLK,min_pulse_width]"

[[structure]]
name = "setup constraint index_2 (CLK slew) changed"
after = "timing_type : setup_rising"
old = 'index_2 ("0.0186'
new = 'index_2 ("0.0187'
reported = "erla_tgff_1/D/timing[CLK,setup_rising]/rise_constraint/index_2"

[[structure]]
name = "hold constraint index_1 (D slew) changed"
after = "timing_type : hold_rising"
old = "0.51636"
new = "0.5164"
reported = "erla_tgff_1/D/timing[CLK,hold_rising]/rise_constraint/index_1"

[[structure]]
name = "pulse width template changed"
old = "rise_constraint (mpw_CONSTRAINT_4x4)"
new = "rise_constraint (CONSTRAINT_4x4)"
reported = "erla_tgff_1/CLK/timing[CLK,min_pulse_width]/rise_constraint/template"

[[structure]]
name = "setup constraint template changed"
after = "timing_type : setup_rising"
old = "fall_constraint (CONSTRAINT_4x4)"
new = "fall_constraint (mpw_CONSTRAINT_4x4)"
reported = "erla_tgff_1/D/timing[CLK,setup_rising]/fall_constraint/template"

[[structure]]
name = "CLK power when label changed"
old = 'when : "D&Q"'
new = 'when : "D&!Q"'
reported = "erla_tgff_1/CLK/internal_power[,D&Q]"

[[structure]]
name = "D power when label changed"
old = 'when : "!CLK";'
new = 'when : "!CLK&Q";'
reported = "erla_tgff_1/D/internal_power[,!CLK]"

[[structure]]
name = "CLK power table index changed"
after = 'when : "!D&!Q"'
old = "0.0966"
new = "0.0967"
reported = "erla_tgff_1/CLK/internal_power[,!D&!Q]/rise_power/index_1"

[[structure]]
name = "flip-flop leakage when label changed"
old = 'when : "CLK&D&!Q"'
new = 'when : "CLK&D&Q&!Q"'
reported = "erla_tgff_1/leakage_power[CLK&D&!Q]"

# ---------------------------------------------------------------- swaps
# The first `a` and the first `b` at or after the first `after` trade places (a group's name or
# type: the values then sit under the other key). Each key in `reported` (after "erla_tgff_1/")
# must be reported: the synthetic numbers keep setup > 0 > hold at the fast corner and
# fall = 1.3 x rise, as a real flip-flop's differ.

[[swap]]
name = "setup swapped with hold"
after = "pin (D)"
a = "timing_type : hold_rising"
b = "timing_type : setup_rising"
reported = ["D/timing[CLK,setup_rising]/rise_constraint", "D/timing[CLK,setup_rising]/fall_constraint",
            "D/timing[CLK,hold_rising]/rise_constraint", "D/timing[CLK,hold_rising]/fall_constraint"]

[[swap]]
name = "setup rise_constraint swapped with fall_constraint"
after = "timing_type : setup_rising"
a = "rise_constraint (CONSTRAINT_4x4)"
b = "fall_constraint (CONSTRAINT_4x4)"
reported = ["D/timing[CLK,setup_rising]/rise_constraint", "D/timing[CLK,setup_rising]/fall_constraint"]

[[swap]]
name = "hold rise_constraint swapped with fall_constraint"
after = "timing_type : hold_rising"
a = "rise_constraint (CONSTRAINT_4x4)"
b = "fall_constraint (CONSTRAINT_4x4)"
reported = ["D/timing[CLK,hold_rising]/rise_constraint", "D/timing[CLK,hold_rising]/fall_constraint"]

[[swap]]
name = "min pulse width high swapped with low"
after = "timing_type : min_pulse_width"
a = "rise_constraint (mpw_CONSTRAINT_4x4)"
b = "fall_constraint (mpw_CONSTRAINT_4x4)"
reported = ["CLK/timing[CLK,min_pulse_width]/rise_constraint", "CLK/timing[CLK,min_pulse_width]/fall_constraint"]

[[swap]]
name = "CLK->Q cell_rise swapped with cell_fall"
after = "cell (erla_tgff_1)"
a = "cell_rise (TIMING_DELAY_7x7ds1)"
b = "cell_fall (TIMING_DELAY_7x7ds1)"
reported = ["Q/timing[CLK,rising_edge]/cell_rise", "Q/timing[CLK,rising_edge]/cell_fall"]

[[swap]]
name = "CLK power rise swapped with fall"
after = 'when : "D&Q"'
a = "rise_power (passive_POWER_7x1ds1)"
b = "fall_power (passive_POWER_7x1ds1)"
reported = ["CLK/internal_power[,D&Q]/rise_power", "CLK/internal_power[,D&Q]/fall_power"]

[[swap]]
name = "CLK power of the two states swapped"
after = "pin (CLK)"
a = 'when : "!D&!Q"'
b = 'when : "D&Q"'
reported = ["CLK/internal_power[,!D&!Q]/rise_power", "CLK/internal_power[,D&Q]/fall_power"]

# ---------------------------------------------------------------- measured numbers
# `key` (at [row, col] for a table) is set to `base` on both sides; the committed side then
# moves by times x the gate of `side`, both gates read from SPEC.md S-6.5 ("within 1 % (or
# 0.5 ps)"): side "rel" moves by times x 1 % of base, side "abs" by times x 0.5 ps (0.0005 in
# the file's units). `caught` lists the multiples the gate must report, `passed` those it lets
# through. Time values (ns): at 1 ns only the relative rule decides (1 % = 10 ps > 0.5 ps); at
# 0.010 ns only the absolute one (1 % = 0.1 ps < 0.5 ps). Other values get the relative rule
# alone: a 0.4 ps-sized change (0.8 x 0.5 ps) at 0.010 is 4 % and is not excused.

[[number]]
name = "delay at 1 ns, relative side"
key = "erla_inv_1/Y/timing[A,combinational]/cell_fall"
at = [2, 3]
base = 1.0
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "delay at 0.010 ns, absolute side"
key = "erla_inv_1/Y/timing[A,combinational]/cell_fall"
at = [0, 0]
base = 0.010
side = "abs"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "transition at 0.010 ns, absolute side"
key = "erla_inv_1/Y/timing[A,combinational]/rise_transition"
at = [0, 1]
base = 0.010
side = "abs"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "pin capacitance, relative side"
key = "erla_inv_1/A/capacitance"
base = 0.0031
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "pin capacitance, a 0.4 ps-sized change is not excused"
key = "erla_inv_1/A/capacitance"
base = 0.010
side = "abs"
caught = [0.8, -0.8]
passed = []

[[number]]
name = "internal power table value, relative side"
key = "erla_inv_1/Y/internal_power[A]/rise_power"
at = [3, 4]
base = 0.0042
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "internal power table value, a 0.4 ps-sized change is not excused"
key = "erla_inv_1/Y/internal_power[A]/fall_power"
at = [1, 1]
base = 0.010
side = "abs"
caught = [0.8, -0.8]
passed = []

[[number]]
name = "leakage_power value, relative side"
key = "erla_inv_1/leakage_power[A&!Y]"
base = 85.4
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "leakage_power value, a 0.4 ps-sized change is not excused"
key = "erla_inv_1/leakage_power[!A&Y]"
base = 0.010
side = "abs"
caught = [0.8, -0.8]
passed = []

[[number]]
name = "cell_leakage_power, relative side"
key = "erla_inv_1/cell_leakage_power"
base = 64.2
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "cell_leakage_power, a 0.4 ps-sized change is not excused"
key = "erla_inv_1/cell_leakage_power"
base = 0.010
side = "abs"
caught = [0.8, -0.8]
passed = []

# ---- the flip-flop's constraints (times: the 0.5 ps gate applies) and input power (pJ)
[[number]]
name = "setup constraint at 1 ns, relative side"
key = "erla_tgff_1/D/timing[CLK,setup_rising]/rise_constraint"
at = [1, 1]
base = 1.0
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "setup constraint at 0.010 ns, absolute side"
key = "erla_tgff_1/D/timing[CLK,setup_rising]/fall_constraint"
at = [0, 1]
base = 0.010
side = "abs"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "negative hold at -0.010 ns, absolute side"
key = "erla_tgff_1/D/timing[CLK,hold_rising]/rise_constraint"
at = [2, 0]
base = -0.010
side = "abs"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "negative hold at -1 ns, relative side"
key = "erla_tgff_1/D/timing[CLK,hold_rising]/fall_constraint"
at = [3, 3]
base = -1.0
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "min pulse width at 0.010 ns, absolute side"
key = "erla_tgff_1/CLK/timing[CLK,min_pulse_width]/fall_constraint"
at = [0, 2]
base = 0.010
side = "abs"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "CLK power, relative side"
key = "erla_tgff_1/CLK/internal_power[,D&Q]/rise_power"
at = [0, 3]
base = 0.0042
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]

[[number]]
name = "CLK power, a 0.4 ps-sized change is not excused"
key = "erla_tgff_1/CLK/internal_power[,!D&!Q]/fall_power"
at = [0, 1]
base = 0.010
side = "abs"
caught = [0.8, -0.8]
passed = []

[[number]]
name = "D power, relative side"
key = "erla_tgff_1/D/internal_power[,!CLK]/rise_power"
at = [0, 6]
base = 0.0031
side = "rel"
caught = [1.1, -1.1]
passed = [0.9, -0.9]
