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
| template | 10 | the cell keeps every template number |
| drc | 20 | `run_drc.py --no_density` reports 0 on the cell alone |
| abutment | 10 | 0 violations on rows of the cell beside kit cells, mirrored and flipped |
| lvs | 25 | `run_lvs.py` (strict ports) matches the cell's hand schematic |
| function | 15 | the Magic-extracted cell in ngspice agrees with the Verilog model at tt and slow (16 fixed-seed vectors) |
| delay | 20 | worst of rise/fall at the figure point, tt, at most 10 % slower than the cell's reference: 0.0966 ns and 0.0234 pF × drive (`erla_inv_4`: 0.0936 pF) |

Each row of the printed table gives the value, the limit, the points and what the check found:
the DRC rules hit, the LVS verdict, the first wrong logic value. A check that could not be
measured at all (a submission that does not build, an output that never switches, a tool that
fails) is shown as `error` with its reason and scores 0. The full report, every detail and
error included, is written to `build/grade/lab1_inverter/<cell>/report.json`.
