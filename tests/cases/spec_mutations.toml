# Mutations that must fail (issue 5 item 3, tests/test_spec.py): one number changed on either side.
#
# [[specmd]]  A value SPEC.md states. `key` is the dotted key as erla.specmd.compare names it
#             (list items by index). The spec-file side sets spec/erla.toml's key from `old` to
#             `new`; the SPEC.md side replaces `text_old` (found exactly once in SPEC.md) by
#             `text_new` in a copy. Either side alone must make compare() name `key`, and only it.
#             `sdc = true`: also the block SDC (erla.block) must name `sdc_key`;
#             `corners = true`: also erla.block.compare_corners must object;
#             `config_mk = true`: also config.mk's library choices must differ from SPEC.md.
# [[readme]]  A template value the README table states (SPEC S-3 "states in numbers"): the spec
#             file's [template] key set to `new` moves the generator, and the drawn GDS measured
#             against the README must depart under `item`; the README copy with `text_old` ->
#             `text_new` must make the real GDS depart under `item` too.
# [[config_mk]] A damaged copy of block/erla_block/config.mk (`text_old` -> `text_new`): its
#             library choices must differ from SPEC.md, naming `var`.
# [[reworded]] SPEC.md reworded so a value cannot be found: reading it raises, naming `what`.

# ----------------------------------------------------------------- S-2
[[specmd]]
section = "S-2"
key = "labs.lab2.max_sites"
old = 22
new = 23
text_old = "flip-flop (D, CLK, Q), at most 22 sites"
text_new = "flip-flop (D, CLK, Q), at most 23 sites"

# ----------------------------------------------------------------- S-3
[[specmd]]
section = "S-3"
key = "template.row_height"
old = 3.78
new = 3.80
text_old = "Row height 3.78 µm; site `CoreSite` 0.48 × 3.78"
text_new = "Row height 3.80 µm; site `CoreSite` 0.48 × 3.80"

# ----------------------------------------------------------------- S-4
[[specmd]]
section = "S-4"
key = "corners.slow.vdd"
old = 1.08
new = 1.10
text_old = "| mos_ss | 1.08 V |"
text_new = "| mos_ss | 1.10 V |"

[[specmd]]
section = "S-4"
key = "corners.slow.kit_lib"
old = "sg13g2_stdcell_slow_1p08V_125C.lib"
new = "sg13g2_stdcell_slow_1p10V_125C.lib"
text_old = "| slow_1p08V_125C |"
text_new = "| slow_1p10V_125C |"
corners = true
config_mk = true

# ----------------------------------------------------------------- S-5
[[specmd]]
section = "S-5"
key = "conventions.index_slews.3"
old = 0.3294
new = 0.33
text_old = "  0.3294, 0.6408, 1.263"
text_new = "  0.33, 0.6408, 1.263"

[[specmd]]
section = "S-5"
key = "conventions.calib_tolerance"
old = 0.05
new = 0.10
text_old = "within 5 % at the figure point"
text_new = "within 10 % at the figure point"

[[specmd]]
section = "S-5"
key = "conventions.constraint_pushout"
old = 0.10
new = 0.20
text_old = "CLK→Q rises 10 % above its settled value"
text_new = "CLK→Q rises 20 % above its settled value"

[[specmd]]
section = "S-5"
key = "conventions.constraint_resolution"
old = 0.001
new = 0.005
text_old = "or Q fails to capture, found to 1 ps"
text_new = "or Q fails to capture, found to 5 ps"

# ----------------------------------------------------------------- S-6 (issue 5: lib_abs 0.0005 -> 0 passed)
[[specmd]]
section = "S-6"
key = "gates.lib_abs"
old = 0.0005
new = 0.0
text_old = "within 1 % (or 0.5 ps) of the regenerated"
text_new = "within 1 % (or 0 ps) of the regenerated"

# ----------------------------------------------------------------- S-7
[[specmd]]
section = "S-7"
key = "power_bench.q_load"
old = 0.003
new = 0.004
text_old = "each Q loaded with 3 fF"
text_new = "each Q loaded with 4 fF"

[[specmd]]
section = "S-7"
key = "power_bench.vmin_step"
old = 0.010
new = 0.020
text_old = "in 10 mV steps"
text_new = "in 20 mV steps"

# the Vmin stimulus (issue 26: the bench moved D a quarter period before the edge, not at the
# clock's falling edge; its words are now read from SPEC.md)
[[specmd]]
section = "S-7"
key = "power_bench.vmin_d_edge"
old = "falling"
new = "rising"
text_old = "clock's falling edge, so that setup"
text_new = "clock's rising edge, so that setup"

[[specmd]]
section = "S-7"
key = "power_bench.vmin_q_tol"
old = 0.10
new = 0.20
text_old = "(Q within 10 % of a rail"
text_new = "(Q within 20 % of a rail"

[[specmd]]
section = "S-7"
key = "power_bench.vmin_bits"
old = 16
new = 12
text_old = "captures a fixed 16-bit pattern"
text_new = "captures a fixed 12-bit pattern"

# ----------------------------------------------------------------- S-8 (issue 5: both passed every test)
[[specmd]]
section = "S-8"
key = "block.clock_period"
old = 2.0
new = 2.5
text_old = "period 2.0 ns"
text_new = "period 2.5 ns"
sdc = true
sdc_key = "clock_period"

[[specmd]]
section = "S-8"
key = "block.derate_late"
old = 1.05
new = 1.10
text_old = "`-late 1.05`"
text_new = "`-late 1.10`"
sdc = true
sdc_key = "derate_late"

[[specmd]]
section = "S-8"
key = "block.corner_rc.slow"
old = "max"
new = "nom"
text_old = "slow Liberty ↔ `max` RC"
text_new = "slow Liberty ↔ `nom` RC"
corners = true

# ----------------------------------------------------------------- README template (S-3 in numbers)
[[readme]]
key = "nwell_y0"              # issue 5: NWell y0 1.75 -> 1.80 passed every test
old = 1.75
new = 1.80
item = "NWell"
text_old = "| NWell | y 1.75 …"
text_new = "| NWell | y 1.80 …"

[[readme]]
key = "psd_p_y0"
old = 1.76
new = 1.81
item = "pSD"
text_old = "over the PMOS y 1.76 …"
text_new = "over the PMOS y 1.81 …"

[[readme]]
key = "tie_cont_x0"
old = 0.16
new = 0.17
item = "ties"
text_old = "at x = 0.16 + 0.48·k"
text_new = "at x = 0.17 + 0.48·k"

# ----------------------------------------------------------------- config.mk
[[config_mk]]
var = "SLOW_LIB_FILES"
text_old = "lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)"
text_new = "lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_SLOW_LIBS)"

[[config_mk]]
var = "ERLA_TYP_LIB"
text_old = "lib/erla_stdcell_typ_1p20V_27C.lib"
text_new = "lib/erla_stdcell_typ_1p20V_25C.lib"

# ----------------------------------------------------------------- SPEC.md reworded: an error, never a pass
[[reworded]]
text_old = "Row height 3.78 µm"
text_new = "Row pitch 3.78 µm"
what = "row height"

[[reworded]]
text_old = "(or 0.5 ps) of the regenerated"
text_new = "(or half a picosecond) of the regenerated"
what = "the Liberty gate"

[[reworded]]
text_old = "D changes at the"
text_new = "D moves on the"
what = "the Vmin D edge"

[[reworded]]
text_old = "max fanout 8"
text_new = "fanout at most 8"
what = "the limits row"

[[reworded]]
text_old = "flip-flop (D, CLK, Q), at most 22 sites"
text_new = "flip-flop (D, CLK, Q), no wider than 22 sites"
what = "at most N sites"
