# Lab 2 — the transmission-gate flip-flop `erla_tgff_1`

You wire the 24-transistor transmission-gate D flip-flop (pins `D`, `CLK` in, `Q` out, rails
`VDD`, `VSS`; rising edge, no reset) in the ERLA template, on GatPoly and Metal1 only, so that it
is clean in the kit's DRC, matches its hand schematic in the kit's LVS, captures D at every rising
CLK edge after extraction, holds its state with the clock stopped, abuts the kit's
`sg13g2_stdcell` cells and is at most 22 sites (10.56 µm) wide.

| file | what |
|---|---|
| `student.py` | starting cell: template, ties and the 24 devices placed by the cell's generator (`draw(cell, wired=False)`), contact stubs, nothing wired (DRC-clean, LVS fails); its docstring lists what you wire |
| `reference.py` | the reference solution: the cell's own generator `../../cells/erla_tgff_1/generator.py` (18 sites) |
| `../../cells/erla_tgff_1/erla_tgff_1.cdl` | the hand schematic LVS compares against: every device (M1 … M24), its role and size, every net |
| `rubric.toml` | the grader as data: the checks (metric, comparison, limit, points) |
| `test_lab2.py` | the pytest grader |

## Grading

`SUB` is the submission (default: the reference).

```sh
make grade LAB=2 SUB=labs/lab2_tgff/student.py      # a generator module with build(layout, name)
make grade LAB=2 SUB=path/to/erla_tgff_1.gds        # or a GDS holding the cell erla_tgff_1
make grade LAB=2                                    # the reference: 100/100
```

| check | points | passes when |
|---|---|---|
| originality | gate (0) | the cell is no kit cell nor a near copy of one (below); else the lab scores 0 |
| template | 10 | the cell keeps every template number |
| drc | 10 | `run_drc.py --no_density` reports 0 on the cell alone |
| abutment | 10 | 0 violations on rows of the cell beside kit cells, mirrored and flipped |
| lvs | 20 | `run_lvs.py` (strict ports) matches `erla_tgff_1.cdl` |
| function_tt | 10 | the Magic-extracted cell in ngspice at tt, clock 500 MHz, 32 fixed-seed D bits: every Q sample equals the Verilog model's (`erla/seqsim.py`) |
| function_slow | 10 | the same at slow |
| hold | 10 | at slow, CLK stopped high and then low for 2 µs each, storing 1 and then 0: Q stays within 10 % of VDD of its rail in all four windows |
| width | 5 | the prBoundary is at most 22 sites wide (the limit is the rubric's) |
| clock_power | 5 | clock power at tt (µW per flip-flop, 0 % activity, D = 0) at most 10 % above the reference's |
| clkq | 5 | C-Q at tt (ps, the worse of rise and fall, named) at most 10 % above the reference's |
| hold_time | 5 | hold time at tt (ps, the worse = larger of D rising and D falling, named) at most the reference's + 10 ps (the 10 ps the flip-flop calibration allows our setup and hold against the kit's Liberty) |

The last three are SPEC S-7 figures from one run of the S-7 bench (`erla/ffbench`): one
`erla_inv_4` clock buffer driving the clocks of ten copies of the submission at 500 MHz, each Q
loaded with 3 fF, Magic extraction `ngspice()`; clock power from the run with D held at 0, C-Q
from the run at 20 % activity (copy 0), hold by the bench's search to 1 ps (SPEC S-5: C-Q pushed
out 10 %, or Q fails to capture). The reference's figures are measured by the same metrics on the
reference solution (at tt, from a run: 14.16 µW; C-Q rise 239.7 ps, fall 282.2 ps; hold D rise
−58.6 ps, D fall +3.5 ps). A flip-flop that fails any run of the bench (does not capture the
pattern, no hold boundary found) gets none of the three: each is an error row naming the run.

**Originality gate.** Before anything else the grader compares the submission with every cell
of the kit's `sg13g2_stdcell.gds` (SPEC S-6.6, `erla/original.py`): a KLayout XOR of Activ,
GatPoly and Metal1, in the four row orientations (N, FN, FS, S), with the prBoundary corners or
the shapes' bounding boxes aligned. A submission that is a kit cell, or a near copy of one (every
one of the three layers differing by at most 10 % of the kit cell's own area on that layer: a
kit cell with a few shapes moved, added or removed), scores **0 on the whole lab**: the
`originality` row names the kit cell, the other rows are not run, and each says
`NOT GRADED: the submission is a copy of kit cell …` in the table and in the JSON report. The gate
has no points of its own; an original cell passes it and is graded on the rows below. ERLA's
own cells lie far outside the limit (the nearest, `erla_inv_1` against `sg13g2_inv_1`, differs
by 18 % on GatPoly).

Each row of the printed table gives the value, the limit, the points and what the check found:
the DRC rules hit, the LVS verdict, the first wrong Q sample (cycle, time, volts, model value),
the hold window Q left, the figures and the worse edge. A check that could not be measured (a
submission that does not build, a failed extraction or simulation, a bench whose flip-flops do
not capture) is shown as `error` with its reason and scores 0. The full report is written to
`build/grade/lab2_tgff/erla_tgff_1/report.json`.

The reference grades 100/100 in about 80 s (`ERLA_JOBS=3`; the S-7 bench's four runs, about a
CPU-minute, one after another in one grader worker). Setup + C-Q, leakage and Vmin of SPEC S-7 are
not graded.
