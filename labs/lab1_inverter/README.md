# Lab 1 — the clock inverters `erla_inv_1` and `erla_inv_4`

You draw two inverters (pins `A` in, `Y` out, rails `VDD`, `VSS`) in the ERLA template with
ERLA's own PCells (`erla/pcells.py`: `mos`, `contact`, `via`), so that each is clean in the kit's
DRC, matches its hand schematic in the kit's LVS, works after extraction, and abuts the kit's
`sg13g2_stdcell` cells:

- `erla_inv_1`, the 1x inverter: 3 sites, one NMOS 0.74/0.13 and one PMOS 1.12/0.13;
- `erla_inv_4`, the 4x clock buffer: 6 sites (as the kit's `sg13g2_inv_4`), the same devices
  drawn as four fingers each (`pcells.mos(..., fingers=4)`).

| file | what |
|---|---|
| `student.py` | starting cell for `erla_inv_1`: template, the two transistors, nothing wired (DRC-clean, LVS fails) |
| `student_inv_4.py` | starting cell for `erla_inv_4`: template, the two four-finger transistors, nothing wired (DRC-clean, LVS fails) |
| `reference.py` | the reference solution of each cell: the cell's own generator `cells/<cell>/generator.py` |
| `../../cells/<cell>/<cell>.cdl` | the hand schematic LVS compares against (`erla_inv_4`: m=4 of each device) |
| `rubric.toml` | the grader as data: the lab's cells, and the checks (metric, comparison, limit, points) |
| `test_lab1.py` | the pytest grader |

The template's numbers (rails, pin tracks, NWell and pSD edges) are in the project README and
`spec/erla.toml`. In both cells pin `A` sits on pin track 1 (x = 0.48 µm), pin `Y` on track 2
(x = 0.96 µm).

## Grading

`CELL` picks the cell (default `erla_inv_1`); `SUB` is the submission (default: the reference).

```sh
make grade LAB=1 SUB=labs/lab1_inverter/student.py                          # a generator module with build(layout, name)
make grade LAB=1 SUB=path/to/erla_inv_1.gds                                 # or a GDS holding the cell erla_inv_1
make grade LAB=1 CELL=erla_inv_4 SUB=labs/lab1_inverter/student_inv_4.py    # the 4x cell
make grade LAB=1 CELL=erla_inv_4 SUB=path/to/erla_inv_4.gds
make grade LAB=1 CELL=erla_inv_4                                            # the reference: 100/100
```

| check | points | passes when |
|---|---|---|
| originality | gate (0) | the cell is no kit cell nor a near copy of one (below); else the lab scores 0 |
| template | 10 | the cell keeps every template number |
| drc | 20 | `run_drc.py --no_density` reports 0 on the cell alone |
| abutment | 10 | 0 violations on rows of the cell beside kit cells, mirrored and flipped |
| lvs | 25 | `run_lvs.py` (strict ports) matches the cell's hand schematic |
| function | 15 | the Magic-extracted cell in ngspice agrees with the Verilog model at tt and slow (16 fixed-seed vectors) |
| delay | 20 | worst of rise/fall at the figure point, tt, at most 10 % slower than the cell's reference: 0.0966 ns and 0.0234 pF × drive (`erla_inv_4`: 0.0936 pF) |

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
the DRC rules hit, the LVS verdict, the first wrong logic value. A check that could not be
measured at all (a submission that does not build, an output that never switches, a tool that
fails) is shown as `error` with its reason and scores 0. The full report, every detail and
error included, is written to `build/grade/lab1_inverter/<cell>/report.json`.
