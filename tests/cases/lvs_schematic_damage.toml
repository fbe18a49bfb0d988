# Damaged copies of every cell's hand schematic, made at test time from cells/<cell>/<cell>.cdl
# (tests/test_lvs.py); the layout is the cell's own GDS, unchanged. LVS alone must fail each copy
# marked catch = true, naming the fault (`reason`, '*' any text; {cell}, {got}, {ports}, {device},
# {param}, {value} filled in per cell), and match each copy marked catch = false.
#
# The size cases sit on either side of the LVS setup's tolerance, erla.lvs.SIZE_TOLERANCE (1e-6
# relative; see erla/lvs.py for where it comes from): `rel` is the change of one device's W or L
# in units of that tolerance, applied to the first device of the schematic that has no parallel
# twin (so the compared W is that line's own). 1.2 is just past it, 0.8 just inside.

[[case]]
name = "signal_ports_swapped"
op = "swap_ports"
which = "signal"          # the first two signal ports of the declared order, on the .SUBCKT line only
catch = true
reason = "port order: the schematic's .SUBCKT {cell} lists {got}; the cell declares {ports} (cell.toml ports)"

[[case]]
name = "supplies_swapped"
op = "swap_ports"
which = "supplies"        # VDD and VSS, on the .SUBCKT line only
catch = true
reason = "port order: the schematic's .SUBCKT {cell} lists {got}; the cell declares {ports} (cell.toml ports)"

[[case]]
name = "w_past_bigger"
op = "size"
param = "w"
rel = 1.2
catch = true
reason = "*device mismatch*schematic {device} (*) W {value} L *"

[[case]]
name = "w_past_smaller"
op = "size"
param = "w"
rel = -1.2
catch = true
reason = "*device mismatch*schematic {device} (*) W {value} L *"

[[case]]
name = "l_past_bigger"
op = "size"
param = "l"
rel = 1.2
catch = true
reason = "*device mismatch*schematic {device} (*) W * L {value}*"

[[case]]
name = "l_past_smaller"
op = "size"
param = "l"
rel = -1.2
catch = true
reason = "*device mismatch*schematic {device} (*) W * L {value}*"

[[case]]
name = "w_inside_bigger"
op = "size"
param = "w"
rel = 0.8
catch = false

[[case]]
name = "w_inside_smaller"
op = "size"
param = "w"
rel = -0.8
catch = false

[[case]]
name = "l_inside_bigger"
op = "size"
param = "l"
rel = 0.8
catch = false

[[case]]
name = "l_inside_smaller"
op = "size"
param = "l"
rel = -0.8
catch = false
