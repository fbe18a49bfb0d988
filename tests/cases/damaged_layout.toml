# Damaged layouts that sign-off and the lab graders must catch (SPEC S-6.7, S-6.9; issue 2 item 12).
# Each is made at test time from the freshly generated reference (erla/damage.py); nothing damaged
# is committed. `catch` names the check that must fail; `grader_loses` the lab-1 grader checks
# that must lose their points. Cases with `catch = "none"` sit just inside a limit and must pass.

[m1_space_under]
# a legal Metal1 bar beside pin Y, 5 nm closer than M1.b
cell = "erla_inv_1"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = -0.005
catch = "drc"
rule = "M1.b"
grader_loses = ["drc", "abutment"]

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
grader_loses = ["lvs", "function", "delay"]

[labels_swapped]
# pins A and Y swap their labels (and pin boxes)
cell = "erla_inv_1"
op = "swap_pins"
pins = ["A", "Y"]
catch = "lvs"
grader_loses = ["lvs", "function"]
