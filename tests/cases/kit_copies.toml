# Kit cells copied under an ERLA name (issue 13 item 2; SPEC S-1, S-6.6): each lab's grader must
# score such a submission 0 on the whole lab, naming the kit cell. Each copy is made at test time
# from the kit's sg13g2_stdcell.gds (tests/kit_copies.py), never committed.
#   kit_cell   the kit cell copied;  as_cell  the ERLA cell name it is written and graded as;
#   ops        what is changed on the copy, in order (tests/kit_copies.py);
#   reason     what the originality row's detail must say (the kit cell named); the grader's total
#              must be 0 and every other row "not graded" for the same reason.

[inv1_as_is]
# the kit's inverter as it is. Without the gate, lab 1's rows gave it 90/100: only the template row
# fails (pins A and Y centred at x 0.4675 and 0.97, off the pin tracks 0.48 and 0.96)
kit_cell = "sg13g2_inv_1"
as_cell = "erla_inv_1"
ops = []
reason = "copy of kit cell sg13g2_inv_1 *"

[inv1_pins_on_tracks]
# the same with its pins moved onto the tracks (A: x 0.31-0.625 -> 0.32-0.64, centred at 0.48;
# Y: x 0.855-1.085 -> 0.845-1.075, centred at 0.96): every template number kept; without the
# gate, lab 1's rows gave it 100/100
kit_cell = "sg13g2_inv_1"
as_cell = "erla_inv_1"
ops = [
  { op = "move_pin", pin = "A", left = 0.01, right = 0.015 },
  { op = "move_pin", pin = "Y", left = -0.01, right = -0.01 },
]
reason = "copy of kit cell sg13g2_inv_1 *"

[inv1_extra_bar]
# the same with one extra Metal1 bar (M1.a wide, M1.d area) right of pin Y at M1.b; without the
# gate, 80/100 (template, and abutment: M1.b to the neighbour's Metal1)
kit_cell = "sg13g2_inv_1"
as_cell = "erla_inv_1"
ops = [{ op = "bar_beside_pin", pin = "Y", gap_rule = "M1.b", gap_delta = 0.0 }]
reason = "copy of kit cell sg13g2_inv_1 *"

[tgff_is_dfrbp]
# lab 2: the kit's flip-flop with reset copied as erla_tgff_1
kit_cell = "sg13g2_dfrbp_1"
as_cell = "erla_tgff_1"
ops = []
reason = "copy of kit cell sg13g2_dfrbp_1 *"

# The near-copy threshold (erla/original.py THRESHOLD, a relative XOR per layer) on both sides,
# layer by layer and kind by kind, on the metric alone (no grading): the kit cell copied as
# as_cell, one compare layer changed by THRESHOLD - step of the kit cell's area on that layer
# (a copy: the kit cell named) and by THRESHOLD + step (not a copy: the other two layers equal
# do not make one). add_box: a box of the layer beside the cell; cut: the layer erased inside
# `box` (µm) from its `side`.
[threshold]
kit_cell = "sg13g2_inv_1"
as_cell = "erla_inv_1"
step = 0.01
cases = [
  { op = "add_box", layer = "Activ" },
  { op = "add_box", layer = "GatPoly" },
  { op = "add_box", layer = "Metal1" },
  { op = "cut", layer = "Activ", box = [0.0, -0.15, 1.44, 0.15], side = "right" },     # the VSS tie's Activ
  { op = "cut", layer = "GatPoly", box = [0.65, 0.41, 0.78, 1.52], side = "bottom" },  # the gate's foot
  { op = "cut", layer = "Metal1", box = [0.59, -0.22, 1.44, 0.22], side = "right" },   # the VSS rail
]
