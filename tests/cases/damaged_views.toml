# Damaged copies that the view checks must catch (SPEC S-6.7, S-6.9), made at test time from the
# real, freshly generated views; nothing damaged is ever committed. Lengths in µm.
# Owner: erla/lef.py, erla/verilog.py, erla/funcsim.py, erla/original.py tests.

# ---- LEF against GDS (tests/test_lef.py) --------------------------------------------------
[lef_pin_moved]
# every RECT of one PIN moved by (dx, dy): the named case first, then just past the limit on each
# side for every pin of every cell (5 nm, one manufacturing grid step), then an exact copy.
cell = "erla_inv_1"
pin = "A"
dx = 0.1
dy = 0.0
limit_moves = [[0.005, 0.0], [-0.005, 0.0], [0.0, 0.005], [0.0, -0.005]]
exact = [0.0, 0.0]               # must pass

# text edits of the LEF: [old, new] replaced once inside MACRO `cell`; each must fail the check
[lef_edits]
cell = "erla_inv_1"
edits = [
  ["SIZE 1.44 BY 3.78", "SIZE 1.445 BY 3.78"],          # size 5 nm wider than the prBoundary
  ["SIZE 1.44 BY 3.78", "SIZE 1.44 BY 3.775"],          # size 5 nm lower
  ["ORIGIN 0 0", "ORIGIN 0.005 0"],                     # origin off the GDS origin
  ["ORIGIN 0 0", "ORIGIN 0 -0.005"],
  ["FOREIGN erla_inv_1 0 0", "FOREIGN erla_inv_1x 0 0"], # FOREIGN not the GDS cell name
  ["DIRECTION INPUT", "DIRECTION OUTPUT"],              # pin direction against cell.toml
  ["RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.435 0.22 ;"],  # VSS rail 5 nm short of the edge
]

# the GDS damaged instead: each must fail the check of the committed LEF
[lef_gds]
cell = "erla_inv_1"
rename_to = "erla_inv_1_x"       # GDS cell name no longer the MACRO name
shift = [0.005, 0.0]             # whole cell moved 5 nm: origin no longer at the LEF origin
