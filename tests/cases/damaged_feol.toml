# Front-end (FEOL) damaged copies that the DRC gate must catch (issue 27; SPEC S-6.2, S-6.9): each
# pulls one front-end edge of the freshly generated reference in, just past its rule (delta
# -0.005 µm: one manufacturing grid step) or exactly at it (delta 0: clean). The rule values are
# the kit's (erla.kit.rule); the ops are tests/damage.py's. All of them are drawn as separate
# cells side by side in one layout and checked by one run of the kit's DRC (tests/test_signoff.py):
# each copy's verdict is the items the result database reports in its own cell. A copy "under"
# must hit its rule and no other; a copy "at" must have no item. Where the reference itself sits
# exactly at the rule (Gat.c end cap, Cnt.c enclosure), the reference is the copy at the rule
# (test_drc_cell_alone; the test here measures that it is exactly at the rule).
#
#   layer, at, side, ref_layer, rule, delta: set_edge (tests/damage.py): the `side` edge of the
#   `layer` shape holding the point `at` (µm) is pulled in to rule + delta outside the same edge
#   of the `ref_layer` shape holding `at`.
#   deck: which of the kit's decks holds the rule (the main deck's FEOL tables or the maximal one).

[gatc_endcap_under]
# the NMOS gate's end cap past Activ (bottom), 5 nm under Gat.c
cell = "erla_inv_1"
op = "set_edge"
layer = "GatPoly"
at = [0.705, 0.87]
side = "bottom"
ref_layer = "Activ"
rule = "Gat.c"
delta = -0.005
deck = "maximal"
reference_at_rule = true

[cntc_activ_encl_under]
# the NMOS drain Activ's right edge, 5 nm under Cnt.c (Activ enclosure of Cont)
cell = "erla_inv_1"
op = "set_edge"
layer = "Activ"
at = [0.96, 0.65]
side = "right"
ref_layer = "Cont"
rule = "Cnt.c"
delta = -0.005
deck = "feol"
reference_at_rule = true

[nwc_nwell_encl_under]
# the NWell's bottom edge, 5 nm under NW.c (NWell enclosure of the PMOS's P+ Activ)
cell = "erla_inv_1"
op = "set_edge"
layer = "NWell"
at = [0.96, 2.3]
side = "bottom"
ref_layer = "Activ"
rule = "NW.c"
delta = -0.005
deck = "maximal"

[nwc_nwell_encl_at]
cell = "erla_inv_1"
op = "set_edge"
layer = "NWell"
at = [0.96, 2.3]
side = "bottom"
ref_layer = "Activ"
rule = "NW.c"
delta = 0.0
deck = "maximal"

[psdi_gate_encl_under]
# pSD's top edge over the PMOS, 5 nm under pSD.i (pSD enclosure of the PFET gate)
cell = "erla_inv_1"
op = "set_edge"
layer = "pSD"
at = [0.705, 3.0]
side = "top"
ref_layer = "Activ"
rule = "pSD.i"
delta = -0.005
deck = "maximal"

[psdi_gate_encl_at]
cell = "erla_inv_1"
op = "set_edge"
layer = "pSD"
at = [0.705, 3.0]
side = "top"
ref_layer = "Activ"
rule = "pSD.i"
delta = 0.0
deck = "maximal"
