# ERLA — Edge-Register Layout Academy

Open, graded layout labs for the IHP SG13G2 130 nm kit, in Python on `klayout.db`. Each ERLA
cell is drawn by its own generator from ERLA's own PCells, signed off with the kit's DRC and
LVS, extracted with Magic, characterized with ngspice into our own Liberty, LEF and Verilog,
and placed and routed by OpenROAD in a real block beside the kit's `sg13g2_stdcell` cells.
The contract is `../shared/SPEC.md`; its numbers are stated once in `spec/erla.toml`.

## Two commands

On a fresh machine of this kind (Debian with the kit in `$PDK_ROOT/ihp-sg13g2` and the tools
in `/opt`), from this folder:

```sh
make          # the main job: install what is missing, build, sign off and characterize every cell,
              # place and route erla_block, print the figure table
make test     # install what is missing, then run every test (what CI runs: .ci/run)
```

Both set `PDK=ihp-sg13g2` themselves (this machine's `$PDK` says sky130A). Without the kit
(`PDK_ROOT` unset, or no `ihp-sg13g2` in it) every command stops with a message containing
`nokit`. `make help` lists every target (`gds drc lvs lib lef verilog block figures pictures
grade`). `JOBS=N` sets the workers (default `nproc`).

## Layout of the repository

| folder | what |
|---|---|
| `erla/` | the library: `kit` (kit files, layers, rules), `geom` (µm ↔ dbu), `pcells` (`mos`, `contact`, `via`), `template`, `drc`, `lvs`, `extract` (Magic), `spice`, `char` (characterizer), `liberty`, `lef`, `verilog`, `funcsim`, `original`, `block`, `grade`, `figures` |
| `cells/<cell>/` | one folder per cell: `generator.py`, hand schematic `<cell>.cdl`, definition `cell.toml` |
| `labs/lab1_inverter/` | lab 1: `student.py` (starting cell), `reference.py` (the cell's generator), `rubric.toml`, the pytest grader |
| `lef/ lib/ verilog/` | release views, named like the kit's |
| `block/erla_block/` | the block: Verilog, flow config, STA scripts |
| `benches/` | SPICE bench templates (characterizer, independent benches, function check) |
| `spec/erla.toml` | SPEC values stated once |
| `tests/` | pytest; `tests/cases/` inputs we wrote (damaged-copy recipes), `tests/fixtures/` files from elsewhere |
| `reports/` | short reports and pictures (layout PNGs, the figure table) |

## The template (SPEC S-3), in numbers

All numbers in µm, from `spec/erla.toml` `[template]`; `tests/test_template.py` checks every cell
against them and shows that a 5 nm departure in any of them is caught.

| item | value |
|---|---|
| row height, site | 3.78; `CoreSite` 0.48 × 3.78; widths are whole sites |
| rails | Metal1 0.44 wide, full width, centred on y = 0 (VSS: −0.22…0.22) and y = 3.78 (VDD: 3.56…4.00) |
| pin tracks | every signal pin's Metal1 strip is centred on x = 0.48·k, k = 1 … sites−1 (the platform's vertical Metal1 tracks, pitch 0.48, offset 0); pins ≥ 0.16 wide, Metal1 with an identical `Metal1.pin` box and a `Metal1.text` label |
| NWell | y 1.75 … 4.17, x −0.24 … W + 0.24 (0.24 past each side) |
| pSD | over the PMOS y 1.76 … 3.60, over the substrate tie y −0.18 … 0.18; x −0.07 … W + 0.07 |
| ties | substrate tie P+ Activ y −0.15 … 0.15, well tie N+ Activ y 3.63 … 3.93, full width, one 0.16 Cont per site at x = 0.16 + 0.48·k (no tap cells) |
| device rows | NMOS Activ within y 0.48 … 1.44, PMOS Activ within y 2.06 … 3.30; straight gates only |

![erla_inv_1 layout](reports/erla_inv_1.png) ![erla_inv_1 waveforms](reports/erla_inv_1_wave.png)

The abutment array that DRC signs off (three rows, kit cells at the ends and between):

![abutment array](reports/erla_abut.png)

## Figures

<!-- figures:begin -->
#### `erla_inv_1` beside `sg13g2_inv_1`

Figure point: input slew 0.0966 ns, load 0.0234 pF; Magic extraction (tt `ngspice()`, slow `ngspice(hrhc)`); ERLA from `lib/`, the kit cell measured by the same characterizer on its own layout; kit Liberty in brackets (typ is 25 °C there).

| figure | corner | `erla_inv_1` | `sg13g2_inv_1` (ours) [kit lib] | ratio |
|---|---|---|---|---|
| area (µm²) | — | 5.443 | 5.443 [5.443] | 1.000 |
| delay rise (ps) | tt | 127.7 | 127.7 [127.4] | 1.000 |
| delay rise (ps) | slow | 175.0 | 175.0 [172.2] | 1.000 |
| delay fall (ps) | tt | 118.4 | 118.4 [117.8] | 1.000 |
| delay fall (ps) | slow | 164.5 | 164.5 [162.2] | 1.000 |
| transition rise (ps) | tt | 111.3 | 111.4 [110.2] | 1.000 |
| transition rise (ps) | slow | 162.4 | 162.4 [159.3] | 1.000 |
| transition fall (ps) | tt | 90.1 | 90.2 [88.9] | 1.000 |
| transition fall (ps) | slow | 134.7 | 134.7 [131.6] | 1.000 |
| input cap (fF) | tt | 3.137 | 3.059 [2.867] | 1.025 |
| input cap (fF) | slow | 2.997 | 2.933 [2.703] | 1.022 |
| leakage (pW) | tt | 64.19 | 64.19 [63] | 1.000 |
| leakage (pW) | slow | 304.2 | 304.2 [306.5] | 1.000 |
<!-- figures:end -->

## Labs and grading

`make grade LAB=1 SUB=path/to/erla_inv_1.gds` (or a generator `.py` with `build(layout, name)`)
scores a submission: points per check (template, DRC, abutment DRC, LVS, extracted function at
tt and slow, delay against the reference), total out of 100, a printed table and a JSON report
in `build/grade/`. Without `SUB` it grades the reference, which scores 100. The rubric is data
(`labs/lab1_inverter/rubric.toml`: metric, comparison, limit, points) checked by one generic
checker (`erla/grade.py`).

## How each stage is checked

- **DRC**: the kit's `run_drc.py --no_density --mp=1` (all decks, extra rules included) on each
  cell, on an abutment array (three rows sharing VDD and VSS, cells mirrored, beside kit
  `sg13g2_inv_1` and `sg13g2_fill_1` read from the kit GDS), and on a grid of PCell variants.
- **LVS**: the kit's `run_lvs.py`, strict ports, against the hand schematic; the verdict is read
  from its log (its exit code is 0 on a mismatch).
- **Extraction and function**: Magic (tt `ngspice()`, slow `ngspice(hrhc)`), ngspice with the kit
  models at tt (mos_tt, 1.20 V, 27 °C) and slow (mos_ss, 1.08 V, 125 °C) against the Verilog
  model simulated by Icarus on the same fixed-seed stimulus.
- **Liberty**: inputs driven the way the kit characterized its cells — the kit's `sg13g2_buf_1`
  output edge, simulated at the corner, stretched in time to the requested 20–80 % slew; the same
  characterizer reproduces the kit's own `sg13g2_inv_1` tables within 5 %
  (`tests/test_calibration.py`). An independent bench re-simulates the Liberty entries.
- **Damaged copies** (recipes in `tests/cases/`) must be caught: a Metal1 spacing 5 nm under
  M1.b (DRC), the only gate contact removed and A/Y swapped (LVS), a LEF pin moved off its shape,
  a Liberty delay halved.
- **Originality**: a KLayout XOR of Activ, GatPoly and Metal1 finds no ERLA cell equal to any kit cell.

Figures not yet met are listed in `UNMET.md`, which CI prints.
