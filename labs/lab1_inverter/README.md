# Lab 1 — the clock inverter `erla_inv_1`

You draw a 1x inverter (pins `A` in, `Y` out, rails `VDD`, `VSS`) in the ERLA template with
ERLA's own PCells (`erla/pcells.py`: `mos`, `contact`, `via`), so that it is clean in the kit's
DRC, matches its hand schematic in the kit's LVS, works after extraction, and abuts the kit's
`sg13g2_stdcell` cells.

| file | what |
|---|---|
| `student.py` | your starting cell: template, the two transistors, nothing wired (DRC-clean, LVS fails) |
| `reference.py` | the reference solution: the cell's own generator `cells/erla_inv_1/generator.py` |
| `../../cells/erla_inv_1/erla_inv_1.cdl` | the hand schematic LVS compares against (NMOS 0.74/0.13, PMOS 1.12/0.13) |
| `rubric.toml` | the grader's checks as data: metric, comparison, limit, points |
| `test_lab1.py` | the pytest grader |

The template's numbers (rails, pin tracks, NWell and pSD edges) are in the project README and
`spec/erla.toml`. Pin `A` must sit on pin track 1 (x = 0.48 µm), pin `Y` on track 2 (x = 0.96 µm).

## Grading

```sh
make grade LAB=1 SUB=labs/lab1_inverter/student.py     # a generator module with build(layout, name)
make grade LAB=1 SUB=path/to/erla_inv_1.gds            # or a GDS holding the cell erla_inv_1
make grade LAB=1                                       # the reference: 100/100
```

| check | points | passes when |
|---|---|---|
| template | 10 | the cell keeps every template number |
| drc | 20 | `run_drc.py --no_density` reports 0 on the cell alone |
| abutment | 10 | 0 violations on rows of the cell beside kit cells, mirrored and flipped |
| lvs | 25 | `run_lvs.py` (strict ports) matches `erla_inv_1.cdl` |
| function | 15 | the Magic-extracted cell in ngspice agrees with the Verilog model at tt and slow (16 fixed-seed vectors) |
| delay | 20 | worst of rise/fall at 0.0966 ns / 0.0234 pF, tt, at most 10 % slower than the reference |

The table is printed at the end and the JSON report written to `build/grade/lab1_inverter/report.json`.
