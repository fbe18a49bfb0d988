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

# ---- originality (tests/test_original.py) -------------------------------------------------
[original]
kit_cell = "sg13g2_inv_1"        # copied from the kit GDS at test time (never committed) ...
as_name = "erla_inv_1"           # ... under an ERLA name: must be reported equal (as drawn and mirrored)
moves = [[0.005, 0.0], [0.0, 0.005], [-0.005, 0.0], [0.0, -0.005]]   # one shape moved: must be different
layers = ["Activ", "GatPoly", "Metal1"]   # every drawn shape of these layers is moved in turn

# ---- Verilog delays against the Liberty (tests/test_verilog.py) ----------------------------
[liberty_delay]
# every value of one table of the cell's Liberty scaled; the committed Verilog must then fail
# its check. 0.5 is the S-6.7 case; 1.001 / 0.999 sit just past the limit (the delays must be equal).
cell = "erla_inv_1"
tables = ["cell_rise", "cell_fall"]
factors = [0.5, 2.0, 1.001, 0.999]
corners = ["tt", "slow"]

# ---- functional check after extraction (tests/test_funcsim.py) -----------------------------
[funcsim_netlist]
# the extracted netlist damaged (erla.funcsim.damaged); each must fail at every corner
cell = "erla_inv_1"
cases = [
  { op = "cut_node", node = "Y" },                  # output node cut from the devices
  { op = "cut_node", node = "A" },                  # input node cut from the gates
  { op = "swap_ports", a = "A", b = "Y" },          # input and output swapped
  { op = "remove_devices", model = "sg13_lv_nmos" },   # pull-down gone: only half the vectors wrong
  { op = "remove_devices", model = "sg13_lv_pmos" },   # pull-up gone
]

[funcsim_model]
# the Verilog model damaged instead (the expected values must come from simulating it)
cell = "erla_inv_1"
replace = ["not (Y, A);", "buf (Y, A);"]

[funcsim_layout]
# damaged layouts of tests/cases/damaged_layout.toml (erla/damage.py) the check must catch
cases = ["labels_swapped", "only_contact_removed"]
