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
| template | 10 | the cell keeps every template number |
| drc | 15 | `run_drc.py --no_density` reports 0 on the cell alone |
| abutment | 10 | 0 violations on rows of the cell beside kit cells, mirrored and flipped |
| lvs | 25 | `run_lvs.py` (strict ports) matches `erla_tgff_1.cdl` |
| function_tt | 10 | the Magic-extracted cell in ngspice at tt, clock 500 MHz, 32 fixed-seed D bits: every Q sample equals the Verilog model's (`erla/seqsim.py`) |
| function_slow | 10 | the same at slow |
| hold | 10 | at slow, CLK stopped high and then low for 2 µs each, storing 1 and then 0: Q stays within 10 % of VDD of its rail in all four windows |
| width | 10 | the prBoundary is at most 22 sites wide (the limit is the rubric's) |

Each row of the printed table gives the value, the limit, the points and what the check found:
the DRC rules hit, the LVS verdict, the first wrong Q sample (cycle, time, volts, model value),
the hold window Q left. A check that could not be measured (a submission that does not build, a
failed extraction or simulation) is shown as `error` with its reason and scores 0. The full
report is written to `build/grade/lab2_tgff/erla_tgff_1/report.json`.

The reference grades 100/100 in about a minute (`ERLA_JOBS=2`). The figures of SPEC S-7 (clock
power, C-Q delay, setup and hold times, leakage, Vmin) join the rubric in a later issue.
