# Damaged copies of an S-7 figures dict (erla.ffbench) that the independent check
# (erla.indep.ffbench) must catch, each by name: some failing row of the check names a figure in
# the recipe's `caught` list (default: the figures the recipe changes). Read by
# tests/test_indep_ffbench.py, which applies every recipe to the real figures of both DUTs at tt and
# slow and to the skewed erla_tgff_1; a recipe the real DUTs cannot tell apart at some point (the
# damage moves the figure by at most twice the gate there) must be listed in that test's CLOSE and
# is proven on the skewed DUT.
#
# ops:
#   scale        figure `key` times `factor` (a leakage state: key "leakage_states[<when>]")
#   swap         figures `a` and `b` exchanged
#   worst_min    the worst of `key` (setup, hold, setup_clkq, clkq) named and valued as the smaller
#                edge: min for max
#   swap_states  two leakage states' values exchanged; each of `a`, `b` a (CLK, D, Q) state as
#                "c,d,q" bits, or "max" / "min" (the state of the largest / smallest value)
#   vmin_step    vmin and vmin_fail both moved `steps` Vmin grid steps (a consistent figure)
#   limit        what limits Vmin (vmin_limit) changed: `change` "next_edge" (the pattern bit after
#                it), "swap_direction" (from and to exchanged), "next_kind" (the next of too slow,
#                state lost, not captured)

# ---------------------------------------------------------------- a factor of 2, each way
# Every figure of the dict (each leakage state too: `states`), times 2 and times 1/2.
[scale]
factors = [2.0, 0.5]
states = true
keys = ["clock_power_d0", "clock_power_d1", "activity_power",
        "clkq_rise", "clkq_fall", "clk_slew_rise", "clk_slew_fall", "clk_delay",
        "setup_rise", "setup_fall", "hold_rise", "hold_fall", "setup_clkq_rise", "setup_clkq_fall",
        "setup_worst", "hold_worst", "setup_clkq_worst", "clkq_worst",
        "leakage", "vmin"]

# ---------------------------------------------------------------- swapped edges, setup for hold
[[damage]]
name = "clkq rise<->fall"
op = "swap"
a = "clkq_rise"
b = "clkq_fall"

[[damage]]
name = "setup<->hold, D rise"
op = "swap"
a = "setup_rise"
b = "hold_rise"

[[damage]]
name = "setup<->hold, D fall"
op = "swap"
a = "setup_fall"
b = "hold_fall"

[[damage]]
name = "setup rise<->fall"
op = "swap"
a = "setup_rise"
b = "setup_fall"

[[damage]]
name = "hold rise<->fall"
op = "swap"
a = "hold_rise"
b = "hold_fall"

[[damage]]
name = "setup_clkq rise<->fall"
op = "swap"
a = "setup_clkq_rise"
b = "setup_clkq_fall"

# ---------------------------------------------------------------- min for max
[[damage]]
name = "setup worst as min"
op = "worst_min"
key = "setup"

[[damage]]
name = "hold worst as min"
op = "worst_min"
key = "hold"

[[damage]]
name = "setup_clkq worst as min"
op = "worst_min"
key = "setup_clkq"

[[damage]]
name = "clkq worst as min"
op = "worst_min"
key = "clkq"

# ---------------------------------------------------------------- leakage states swapped
[[damage]]
name = "leakage largest<->smallest state"
op = "swap_states"
a = "max"
b = "min"

[[damage]]
name = "leakage Q swapped, CLK=0 D=0"
op = "swap_states"
a = "0,0,0"
b = "0,0,1"

[[damage]]
name = "leakage Q swapped, CLK=0 D=1"
op = "swap_states"
a = "0,1,0"
b = "0,1,1"

[[damage]]
name = "leakage Q swapped, CLK=1 D=0"
op = "swap_states"
a = "1,0,0"
b = "1,0,1"

[[damage]]
name = "leakage Q swapped, CLK=1 D=1"
op = "swap_states"
a = "1,1,0"
b = "1,1,1"

# ---------------------------------------------------------------- Vmin one step off
[[damage]]
name = "vmin one step up"
op = "vmin_step"
steps = 1
caught = ["vmin", "vmin_fail"]

[[damage]]
name = "vmin one step down"
op = "vmin_step"
steps = -1
caught = ["vmin", "vmin_fail"]

# ---------------------------------------------------------------- what limits Vmin, changed
[[damage]]
name = "vmin limit: the next pattern bit"
op = "limit"
change = "next_edge"

[[damage]]
name = "vmin limit: direction swapped"
op = "limit"
change = "swap_direction"

[[damage]]
name = "vmin limit: another kind"
op = "limit"
change = "next_kind"
