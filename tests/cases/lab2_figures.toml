# Lab 2's figure rows (clock_power, clkq, hold_time: labs/lab2_tgff/rubric.toml, erla/grade.py)
# on the lab 2 copies of damaged_layout.toml, and the figures planted in the checker's input for
# the just-past cases (tests/test_graders.py). The three rows come from one S-7 bench run per
# layout (erla/ffbench at tt); a flip-flop that fails any of its runs gets none of them.
#
# [copy.<case>]  a lab 2 copy of damaged_layout.toml that the grader grades:
#   errors   row -> what its error must name ('*' stands for any text): the row is an error row
#            (not measured, 0 points, never a catch);
#   passed   rows that are measured and pass (a copy electrically equal to the reference).

[copy.tgff_clock_inverter_cut]
# the floating ckb network decides where Q sticks (high or low, from one extraction to the next),
# so the run that fails first is not named: the power run at D = 0 (Q stuck high) or the C-Q run
errors = { clock_power = "FigureError: S-7 bench at tt (*): BenchError: *: the flip-flops did not capture the pattern (* wrong): *", clkq = "FigureError: S-7 bench at tt (*): BenchError: *: the flip-flops did not capture the pattern (* wrong): *", hold_time = "FigureError: S-7 bench at tt (*): BenchError: *: the flip-flops did not capture the pattern (* wrong): *" }

[copy.tgff_d_clk_swapped]
# D held at 0 keeps Q at 0 (the D = 0 run passes); the C-Q run's D toggles the clock and fails
errors = { clock_power = "FigureError: S-7 bench at tt (*): BenchError: clkq: the flip-flops did not capture the pattern (* wrong): *", clkq = "FigureError: S-7 bench at tt (*): BenchError: clkq: the flip-flops did not capture the pattern (* wrong): *", hold_time = "FigureError: S-7 bench at tt (*): BenchError: clkq: the flip-flops did not capture the pattern (* wrong): *" }

[copy.tgff_master_node_cut]
# Q sticks where the floating master gate decides (seen low: the D = 0 run passes, the C-Q
# run fails); not named, as for the clock inverter cut
errors = { clock_power = "FigureError: S-7 bench at tt (*): BenchError: *: the flip-flops did not capture the pattern (* wrong): *", clkq = "FigureError: S-7 bench at tt (*): BenchError: *: the flip-flops did not capture the pattern (* wrong): *", hold_time = "FigureError: S-7 bench at tt (*): BenchError: *: the flip-flops did not capture the pattern (* wrong): *" }

[copy.tgff_width_23]
# the reference in a template one site too wide: electrically the reference, its figures pass
passed = ["clock_power", "clkq", "hold_time"]

# ---- just past each figure limit, planted in the checker's input: the figures erla.ffbench hands
# the metrics (SI units), for the reference and for the submission; the submission's graded edge
# is put just inside and just outside the limit the rubric computes from the planted reference,
# the other edge below the reference's.
[planted.reference]
# erla_tgff_1 at tt, from a run (clock power 14.16 µW, C-Q rise 239.7 / fall 282.2 ps, hold D
# rise -58.6 / D fall +3.5 ps)
clock_power_d0 = 14.16e-6
clkq_rise = 239.7e-12
clkq_fall = 282.2e-12
hold_rise = -58.6e-12
hold_fall = 3.5e-12

[planted.reference_negative_hold]
# the same with both hold edges negative: the margin row's limit lies below zero
clock_power_d0 = 14.16e-6
clkq_rise = 239.7e-12
clkq_fall = 282.2e-12
hold_rise = -58.6e-12
hold_fall = -20.0e-12

[planted.step]
factor = 0.001          # factor rows: the value at limit x (1 - 0.001) passes, at limit x (1 + 0.001) fails
margin = 0.1            # margin row (its unit, ps): the value at limit - 0.1 passes, at limit + 0.1 fails
