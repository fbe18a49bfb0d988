# Damaged layouts that sign-off and the lab graders must catch (SPEC S-6.7, S-6.9; issue 2 item 12).
# Each is made at test time from the freshly generated reference (erla/damage.py); nothing damaged
# is committed. A catch is a named catch:
#   catch          the sign-off check that must fail (tests/test_signoff.py); "none": the case sits
#                  just inside the limit and must pass DRC and LVS;
#   reason         per check, the fault its report must name: the DRC rule hit, the LVS verdict
#                  line, the wrong logic value ('*' stands for any text, e.g. a voltage). The keys
#                  are lab-1 grader rows (drc, abutment, lvs, function): each of those rows must be
#                  measured (no error), lose its points and name the fault in its detail
#                  (tests/test_graders.py); `function` is also checked by tests/test_funcsim.py;
#   grader_errors  grader rows that cannot be measured on the copy (no output edge to time): they
#                  are error rows, score 0 and never count as a catch.

[m1_space_under]
# a legal Metal1 bar beside pin Y, 5 nm closer than M1.b
cell = "erla_inv_1"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = -0.005
catch = "drc"
reason = { drc = "M1.b", abutment = "M1.b" }

[m1_space_at_rule]
# the same bar exactly at M1.b: clean
cell = "erla_inv_1"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = 0.0
catch = "none"

[only_contact_removed]
# the input's single Cont on GatPoly removed: A no longer reaches the gate
cell = "erla_inv_1"
op = "remove_cont_on"
layer = "GatPoly"
catch = "lvs"
# A floats: Y stays low ('*' stands for the measured voltage)
reason = { lvs = "Netlists don't match", function = "vector 1 {'A': 0} (t = 3 ns): Y extracted = * V (0), Verilog model = 1" }
grader_errors = ["delay"]       # no output edge to time

[labels_swapped]
# pins A and Y swap their labels (and pin boxes)
cell = "erla_inv_1"
op = "swap_pins"
pins = ["A", "Y"]
catch = "lvs"
# A drives the drains, Y is the floating gate: Y reads between the levels
reason = { lvs = "Netlists don't match", function = "vector 0 {'A': 1} (t = 1 ns): Y extracted = * V (x), Verilog model = 0" }
grader_errors = ["delay"]       # no output edge to time

# ---- the same damage on erla_inv_4 (lab 1's second cell) ----------------------------------
[inv4_m1_space_under]
# a Metal1 bar beside pin Y, 5 nm closer than M1.b. The cell is dense: between pin Y and the
# next source strap there is no room for a free bar, so the bar is drawn at the NMOS source strap's
# height (yc) and widens that strap toward Y.
cell = "erla_inv_4"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = -0.005
yc = 0.87
catch = "drc"
reason = { drc = "M1.b", abutment = "M1.b" }

[inv4_m1_space_at_rule]
# the same bar exactly at M1.b: clean
cell = "erla_inv_4"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = 0.0
yc = 0.87
catch = "none"

[inv4_only_contact_removed]
# the input's single Cont on GatPoly (the bar joining the four gates) removed
cell = "erla_inv_4"
op = "remove_cont_on"
layer = "GatPoly"
catch = "lvs"
# A floats: Y stays low ('*' stands for the measured voltage)
reason = { lvs = "Netlists don't match", function = "vector 1 {'A': 0} (t = 3 ns): Y extracted = * V (0), Verilog model = 1" }
grader_errors = ["delay"]       # no output edge to time

[inv4_labels_swapped]
# pins A and Y swap their labels
cell = "erla_inv_4"
op = "swap_pins"
pins = ["A", "Y"]
catch = "lvs"
# A drives the drains, Y is the floating gate: Y reads between the levels
reason = { lvs = "Netlists don't match", function = "vector 0 {'A': 1} (t = 1 ns): Y extracted = * V (x), Verilog model = 0" }
grader_errors = ["delay"]       # no output edge to time
