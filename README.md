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

CI time (SPEC S-6.12: within 60 minutes): **not met on 2 cores of this machine** (UNMET.md).
At e10174c (issues 32 to 35), `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME took
5801 s (97 min, 1355 tests passed, green), for its first 51 minutes beside a second CI run of the
same commit on the other six cores (`taskset -c 2-7`: 3070 s, green). Before: 3868 s at b29d54d,
3956 s at ca8918a and 4196 s (70 min, 1302 tests) at d72a339 alone on the machine; an earlier
machine took 3216 s at 8b9aa4a (1229 tests). Per file on 2 cores, d72a339 → e10174c:
`test_char.py` 738 → 1211 s (the flip-flop's CLK→Q runs now step with Q's own edge, issue 34, and
re-run where it is fast), `test_ffbench.py` 1036 → 1300 s, `test_graders.py` 781 → 862 s,
`test_signoff.py` 171 → 321 s (the issue 33 case alone and in the array), `test_indep_seq.py` 271 →
453 s (CLK→Q off the diagonal, issue 35); how much of the rise the run beside it caused was not
measured apart. In the run at d72a339 `/proc/stat` showed the two cores together idle 363
core-seconds, so running more side by side could save at most about 180 s. No run, case or check
was dropped to save time.

Both set `PDK=ihp-sg13g2` themselves (this machine's `$PDK` says sky130A). Without the kit
(`PDK_ROOT` unset, or no `ihp-sg13g2` in it) every command stops with a message containing
`nokit`. `make help` lists every target (`gds drc lvs lib lef verilog block figures bench
temp-sweep pictures grade bench-char bench-time`). `JOBS=N` sets the workers (default `nproc`).
`make bench-char` prints how long one flip-flop's full Liberty (both corners) takes on 8 and on 2
workers, and how many simulator runs it needs; `make bench-time` how long the S-7 bench of one
flip-flop at one corner takes on 8 and on 2 workers (printed benchmarks, never tests).

## Layout of the repository

| folder | what |
|---|---|
| `erla/` | the library: `kit` (kit files, layers, rules), `geom` (µm ↔ dbu), `pcells` (`mos`, `contact`, `via`), `template`, `drc`, `lvs`, `extract` (Magic), `spice`, `char/` (the characterizer, one module per concern: `cells`, `corner`, `waveform`, `pool`, `comb`, `seq` for flip-flops, `leakage`, `calib`, `cli`, `bench`), `liberty`, `lef`, `verilog`, `funcsim` (combinational), `seqsim` (flip-flops), `ffbench/` (the S-7 flip-flop bench: `dut`, `deck`, `power`, `timing`, `leakage`, `vmin`, `figures`, `report`), `indep/` (independent bench: `common` drivers, `comb` for single-input cells, `seq` the flip-flop runs, `seqview` its Liberty side and comparisons), `original`, `block`, `grade`, `figures`, `specmd` (SPEC.md read), `measure` (template measured from GDS) |
| `cells/<cell>/` | one folder per cell: `generator.py`, hand schematic `<cell>.cdl`, definition `cell.toml` |
| `labs/lab1_inverter/` | lab 1: `student.py`, `student_inv_4.py` (starting cells), `reference.py` (each cell's own generator), `rubric.toml`, the pytest grader |
| `labs/lab2_tgff/` | lab 2: the flip-flop `erla_tgff_1`: `student.py` (the 24 devices placed, unwired), `reference.py`, `rubric.toml`, the pytest grader |
| `lef/ lib/ verilog/` | release views, named like the kit's |
| `block/erla_block/` | the block (lab 6 in small form): an 8-bit shift register and a 4-bit counter with synchronous reset, every flip-flop mapped onto `erla_tgff_1` (`DFF_LIB_FILE`), `erla_inv_1`/`erla_inv_4` hand-placed, kit logic around them; Verilog, flow config, STA scripts |
| `benches/` | SPICE bench templates (characterizer, independent benches, function check, the S-7 bench `ffbench/` with its DUT list `duts.toml`) |
| `spec/erla.toml` | SPEC values stated once |
| `tests/` | pytest; `tests/cases/` inputs we wrote (damaged-copy recipes), `tests/fixtures/` files from elsewhere |
| `reports/` | short reports and pictures (layout PNGs, the figure table; the S-7 bench's figures at full precision, `ffbench.json`, and its temperature sweep, `temp_sweep.json` / `.md`) |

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

`erla_inv_4`, the 4x clock buffer (SPEC S-7 drives ten flip-flop clocks with it): 6 sites
(2.88 µm, like the kit's `sg13g2_inv_4`), four fingers of NMOS 0.74/0.13 and PMOS 1.12/0.13,
straight gates joined by a GatPoly bar between the device rows, both drain columns strapped on
Metal1 to pin Y (track 2), A on track 1.

![erla_inv_4 layout](reports/erla_inv_4.png) ![erla_inv_4 waveforms](reports/erla_inv_4_wave.png)

The abutment array that DRC signs off (three rows, kit cells at the ends and between):

![abutment array](reports/erla_abut.png)

## Figures

<!-- figures:begin -->
#### `erla_inv_1` beside `sg13g2_inv_1`

Figure point: input slew 0.0966 ns, load 0.0234 pF (drive 1); Magic extraction (tt `ngspice()`, slow `ngspice(hrhc)`); ERLA from `lib/`, the kit cell measured by the same characterizer on its own layout; kit Liberty in brackets (typ is 25 °C there). Input cap: both cells measured by the same characterizer at the figure point (charge drawn from the pin from the start of its edge to its 50 % crossing, over VDD/2; mean of the rising and the falling edge); ERLA's Liberty pin capacitance is the mean over the 49 table points, another average (tt 3.137 fF, slow 2.997 fF), so it is not set beside these.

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
| input cap at the figure point (fF) | tt | 3.075 | 3.059 [2.867] | 1.005 |
| input cap at the figure point (fF) | slow | 2.949 | 2.933 [2.703] | 1.006 |
| leakage (pW) | tt | 64.19 | 64.19 [63] | 1.000 |
| leakage (pW) | slow | 304.2 | 304.2 [306.5] | 1.000 |

#### `erla_inv_4` beside `sg13g2_inv_4`

Figure point: input slew 0.0966 ns, load 0.0936 pF (drive 4); Magic extraction (tt `ngspice()`, slow `ngspice(hrhc)`); ERLA from `lib/`, the kit cell measured by the same characterizer on its own layout; kit Liberty in brackets (typ is 25 °C there). Input cap: both cells measured by the same characterizer at the figure point (charge drawn from the pin from the start of its edge to its 50 % crossing, over VDD/2; mean of the rising and the falling edge); ERLA's Liberty pin capacitance is the mean over the 49 table points, another average (tt 12.007 fF, slow 11.392 fF), so it is not set beside these.

| figure | corner | `erla_inv_4` | `sg13g2_inv_4` (ours) [kit lib] | ratio |
|---|---|---|---|---|
| area (µm²) | — | 10.89 | 10.89 [10.89] | 1.000 |
| delay rise (ps) | tt | 126.3 | 126.9 [126.8] | 0.995 |
| delay rise (ps) | slow | 172.6 | 173.6 [171.1] | 0.994 |
| delay fall (ps) | tt | 117.2 | 117.7 [117.7] | 0.996 |
| delay fall (ps) | slow | 162.4 | 163.3 [161.6] | 0.995 |
| transition rise (ps) | tt | 109.7 | 110.0 [109.6] | 0.997 |
| transition rise (ps) | slow | 159.5 | 160.1 [157.9] | 0.996 |
| transition fall (ps) | tt | 89.0 | 89.2 [88.9] | 0.998 |
| transition fall (ps) | slow | 132.5 | 132.9 [131.1] | 0.997 |
| input cap at the figure point (fF) | tt | 11.747 | 11.882 [11.221] | 0.989 |
| input cap at the figure point (fF) | slow | 11.196 | 11.348 [10.552] | 0.987 |
| leakage (pW) | tt | 256.7 | 256.7 [251.9] | 1.000 |
| leakage (pW) | slow | 1216 | 1216 [1226] | 1.000 |
<!-- figures:end -->

The flip-flop's Liberty beside the kit's, and our characterizer's reading of the kit's own
flip-flop (how far to trust the first table):

<!-- ff-lib:begin -->
#### `erla_tgff_1` beside `sg13g2_dfrbpq_1` (each from its own Liberty)

CLK→Q at CLK slew 0.0966 ns, load 0.0234 pF; setup and hold at D and CLK slew 0.0186 ns (criterion SPEC S-5: CLK→Q pushed out 10 % above settled, or Q fails to capture; found to 1 ps; ours with Q loaded by 0.0648 pF). ERLA: Magic extraction (tt `ngspice()` 27 °C, slow `ngspice(hrhc)` 125 °C); the kit: its Liberty (typ at 25 °C; its leakage mean includes the RESET_B = 0 states).

| figure | corner | `erla_tgff_1` | `sg13g2_dfrbpq_1` [kit lib] | ratio |
|---|---|---|---|---|
| CLK→Q rise (ps) | tt | 329.9 | 259.6 | 1.271 |
| CLK→Q rise (ps) | slow | 513.0 | 387.9 | 1.322 |
| CLK→Q fall (ps) | tt | 364.4 | 246.8 | 1.477 |
| CLK→Q fall (ps) | slow | 574.2 | 374.9 | 1.532 |
| setup, D rise (ps) | tt | 68.4 | 112.5 | 0.608 |
| setup, D rise (ps) | slow | 120.3 | 190.7 | 0.631 |
| setup, D fall (ps) | tt | 37.8 | 112.5 | 0.336 |
| setup, D fall (ps) | slow | 60.3 | 178.5 | 0.338 |
| hold, D rise (ps) | tt | -37.8 | -58.7 | 0.644 |
| hold, D rise (ps) | slow | -58.4 | -97.8 | 0.597 |
| hold, D fall (ps) | tt | 11.0 | -34.2 | — |
| hold, D fall (ps) | slow | 24.7 | -48.9 | — |
| CLK capacitance (fF) | tt | 2.083 | 2.770 | 0.752 |
| CLK capacitance (fF) | slow | 2.006 | 2.587 | 0.775 |
| leakage, mean of the states (pW) | tt | 341.4 | 510.5 | 0.669 |
| leakage, mean of the states (pW) | slow | 1686 | 2384 | 0.707 |
<!-- ff-lib:end -->

<!-- calib-ff:begin -->
#### Our characterizer on `sg13g2_dfrbpq_1` beside the kit's Liberty

Netlist: the kit's CDL schematic (libs.ref/sg13g2_stdcell/cdl), RESET_B tied to VDD; each corner at its kit Liberty's temperature; setup and hold criterion: CLK->Q pushed out 10% above settled, or Q fails to capture; bisection to 1 ps. Times in ps, capacitance in fF, leakage in pW (the kit counts gate leakage of inputs held high).

| figure | corner | point (ns, pF) | ours | kit lib | ours / kit | ours − kit | gate |
|---|---|---|---|---|---|---|---|
| cell_rise | tt | 0.0966, 0.0234 | 251.2 | 259.6 | 0.967 | -8.44 | 5% met |
| cell_rise | tt | 0.6408, 0.108 | 602.7 | 613.5 | 0.982 | -10.8 | 5% met |
| cell_fall | tt | 0.0966, 0.0234 | 235.1 | 246.8 | 0.953 | -11.7 | 5% met |
| cell_fall | tt | 0.6408, 0.108 | 531.8 | 546.7 | 0.973 | -14.9 | 5% met |
| rise_transition | tt | 0.0966, 0.0234 | 102.2 | 103.1 | 0.992 | -0.844 | 5% met |
| rise_transition | tt | 0.6408, 0.108 | 439.8 | 443.1 | 0.992 | -3.34 | 5% met |
| fall_transition | tt | 0.0966, 0.0234 | 77.76 | 78.72 | 0.988 | -0.957 | 5% met |
| fall_transition | tt | 0.6408, 0.108 | 328.4 | 331.4 | 0.991 | -3.08 | 5% met |
| hold_rising rise_constraint | tt | 0.0186, 0.0186 | -58.41 | -58.68 | 0.995 | +0.27 | 10 ps met |
| hold_rising rise_constraint | tt | 0.0186, 0.51636 | -12.17 | -5.238 | 2.322 | -6.93 | 10 ps met |
| hold_rising rise_constraint | tt | 0.51636, 0.0186 | -193.7 | -194.4 | 0.996 | +0.724 | 10 ps met |
| hold_rising rise_constraint | tt | 0.51636, 0.51636 | -145 | -140.1 | 1.035 | -4.9 | 10 ps met |
| hold_rising fall_constraint | tt | 0.0186, 0.0186 | -32.79 | -34.23 | 0.958 | +1.44 | 10 ps met |
| hold_rising fall_constraint | tt | 0.0186, 0.51636 | 64.71 | 69.64 | 0.929 | -4.93 | 10 ps met |
| hold_rising fall_constraint | tt | 0.51636, 0.0186 | -189.3 | -191.9 | 0.986 | +2.6 | 10 ps met |
| hold_rising fall_constraint | tt | 0.51636, 0.51636 | -96.83 | -94.22 | 1.028 | -2.61 | 10 ps met |
| setup_rising rise_constraint | tt | 0.0186, 0.0186 | 107.8 | 112.5 | 0.958 | -4.7 | 10 ps met |
| setup_rising rise_constraint | tt | 0.0186, 0.51636 | 43.4 | 40.18 | 1.080 | +3.22 | 10 ps met |
| setup_rising rise_constraint | tt | 0.51636, 0.0186 | 269.7 | 274.3 | 0.983 | -4.58 | 10 ps met |
| setup_rising rise_constraint | tt | 0.51636, 0.51636 | 189.1 | 185.9 | 1.017 | +3.2 | 10 ps met |
| setup_rising fall_constraint | tt | 0.0186, 0.0186 | 109.6 | 112.5 | 0.975 | -2.83 | 10 ps met |
| setup_rising fall_constraint | tt | 0.0186, 0.51636 | -10.97 | -14.73 | 0.745 | +3.75 | 10 ps met |
| setup_rising fall_constraint | tt | 0.51636, 0.0186 | 290.3 | 291.8 | 0.995 | -1.43 | 10 ps met |
| setup_rising fall_constraint | tt | 0.51636, 0.51636 | 171.6 | 168.1 | 1.021 | +3.52 | 10 ps met |
| CLK capacitance | tt | — | 2.802 | 2.77 | 1.012 | +0.0323 | 10% met |
| leakage !CLK&!D&RESET_B&Q | tt | — | 531.1 | 569.7 | 0.932 | -38.7 | 10% met |
| leakage !CLK&!D&RESET_B&!Q | tt | — | 441.2 | 474 | 0.931 | -32.8 | 10% met |
| leakage !CLK&D&RESET_B&Q | tt | — | 506.6 | 548.1 | 0.924 | -41.5 | 10% met |
| leakage !CLK&D&RESET_B&!Q | tt | — | 552.2 | 593.7 | 0.930 | -41.4 | 10% met |
| leakage CLK&!D&RESET_B&Q | tt | — | 514.7 | 556.2 | 0.925 | -41.4 | 10% met |
| leakage CLK&!D&RESET_B&!Q | tt | — | 445.6 | 478.5 | 0.931 | -32.9 | 10% met |
| leakage CLK&D&RESET_B&Q | tt | — | 525.2 | 566.7 | 0.927 | -41.4 | 10% met |
| leakage CLK&D&RESET_B&!Q | tt | — | 520.9 | 559.5 | 0.931 | -38.6 | 10% met |
| cell_rise | slow | 0.0966, 0.0234 | 377.2 | 387.9 | 0.972 | -10.7 | 5% met |
| cell_rise | slow | 0.6408, 0.108 | 902.9 | 921.2 | 0.980 | -18.3 | 5% met |
| cell_fall | slow | 0.0966, 0.0234 | 358.9 | 374.9 | 0.957 | -16 | 5% met |
| cell_fall | slow | 0.6408, 0.108 | 824.7 | 848.4 | 0.972 | -23.8 | 5% met |
| rise_transition | slow | 0.0966, 0.0234 | 158.3 | 159.4 | 0.993 | -1.08 | 5% met |
| rise_transition | slow | 0.6408, 0.108 | 680.2 | 683.8 | 0.995 | -3.59 | 5% met |
| fall_transition | slow | 0.0966, 0.0234 | 128.5 | 129.7 | 0.991 | -1.2 | 5% met |
| fall_transition | slow | 0.6408, 0.108 | 544.1 | 549.2 | 0.991 | -5.12 | 5% met |
| hold_rising rise_constraint | slow | 0.0186, 0.0186 | -90.91 | -97.81 | 0.930 | +6.89 | 10 ps met |
| hold_rising rise_constraint | slow | 0.0186, 0.51636 | -29.66 | -22.71 | 1.306 | -6.96 | 10 ps met |
| hold_rising rise_constraint | slow | 0.51636, 0.0186 | -273.1 | -279.3 | 0.978 | +6.21 | 10 ps met |
| hold_rising rise_constraint | slow | 0.51636, 0.51636 | -205 | -198.6 | 1.032 | -6.33 | 10 ps met |
| hold_rising fall_constraint | slow | 0.0186, 0.0186 | -46.54 | -48.9 | 0.952 | +2.36 | 10 ps met |
| hold_rising fall_constraint | slow | 0.0186, 0.51636 | 82.83 | 94.59 | 0.876 | -11.8 | 10 ps **missed** |
| hold_rising fall_constraint | slow | 0.51636, 0.0186 | -246.8 | -249.3 | 0.990 | +2.51 | 10 ps met |
| hold_rising fall_constraint | slow | 0.51636, 0.51636 | -120 | -107 | 1.122 | -13 | 10 ps **missed** |
| setup_rising rise_constraint | slow | 0.0186, 0.0186 | 185.3 | 190.7 | 0.971 | -5.45 | 10 ps met |
| setup_rising rise_constraint | slow | 0.0186, 0.51636 | 93.4 | 90.1 | 1.037 | +3.3 | 10 ps met |
| setup_rising rise_constraint | slow | 0.51636, 0.0186 | 391 | 396.6 | 0.986 | -5.62 | 10 ps met |
| setup_rising rise_constraint | slow | 0.51636, 0.51636 | 286 | 285.2 | 1.003 | +0.761 | 10 ps met |
| setup_rising fall_constraint | slow | 0.0186, 0.0186 | 180.3 | 178.5 | 1.010 | +1.78 | 10 ps met |
| setup_rising fall_constraint | slow | 0.0186, 0.51636 | 15.28 | 7.734 | 1.975 | +7.54 | 10 ps met |
| setup_rising fall_constraint | slow | 0.51636, 0.0186 | 405.3 | 404.1 | 1.003 | +1.26 | 10 ps met |
| setup_rising fall_constraint | slow | 0.51636, 0.51636 | 242.2 | 234.3 | 1.034 | +7.94 | 10 ps met |
| CLK capacitance | slow | — | 2.607 | 2.587 | 1.008 | +0.0199 | 10% met |
| leakage !CLK&!D&RESET_B&Q | slow | — | 2668 | 2699 | 0.989 | -30.9 | 10% met |
| leakage !CLK&!D&RESET_B&!Q | slow | — | 2232 | 2258 | 0.988 | -26.3 | 10% met |
| leakage !CLK&D&RESET_B&Q | slow | — | 2427 | 2460 | 0.986 | -33.6 | 10% met |
| leakage !CLK&D&RESET_B&!Q | slow | — | 2867 | 2901 | 0.988 | -33.6 | 10% met |
| leakage CLK&!D&RESET_B&Q | slow | — | 2390 | 2423 | 0.986 | -33.4 | 10% met |
| leakage CLK&!D&RESET_B&!Q | slow | — | 2136 | 2162 | 0.988 | -26.6 | 10% met |
| leakage CLK&D&RESET_B&Q | slow | — | 2527 | 2560 | 0.987 | -33.4 | 10% met |
| leakage CLK&D&RESET_B&!Q | slow | — | 2634 | 2665 | 0.988 | -31.2 | 10% met |
<!-- calib-ff:end -->

## `erla_tgff_1`: the 24T transmission-gate flip-flop (lab 2)

A rising-edge D flip-flop without reset (the kit has none: every kit flip-flop has a reset),
pins D, CLK, Q. The master is transparent while CLK is low; Q takes D at the rising edge. Hand
schematic `cells/erla_tgff_1/erla_tgff_1.cdl` (devices M1…M24, roles and the reason for each
size), layout `cells/erla_tgff_1/generator.py`, picture `reports/erla_tgff_1.png`.

<!-- tgff-width:begin -->
| cell | devices | sites | width (µm) | area (µm²) |
|---|---|---|---|---|
| `erla_tgff_1` | 24 | 18 | 8.64 | 32.66 |
| `sg13g2_dfrbpq_1` | 32 | 27 | 12.96 | 48.99 |
| `sg13g2_dfrbp_1` | 34 | 29 | 13.92 | 52.62 |
<!-- tgff-width:end -->

| devices | role | W/L (µm) NMOS / PMOS |
|---|---|---|
| M1 M2 | CLK inverter, CLK → ckb | 0.42 / 0.64, L 0.13 |
| M3 M4 | second CLK inverter, ckb → cki | 0.42 / 0.64 |
| M5 M6 | input inverter, D → db | 0.42 / 0.64 |
| M7 M8 | master transmission gate db ↔ m (on while CLK is low) | 0.42 / 0.64 |
| M9…M12 | master feedback tristate mb → m (on while CLK is high) | 0.42 / 0.64 |
| M13 M14 | master inverter m → mb | 0.42 / 0.64 |
| M15 M16 | slave transmission gate mb ↔ s (on while CLK is high) | 0.42 / 0.64 |
| M17…M20 | slave feedback tristate sb → s (on while CLK is low) | 0.42 / 0.64 |
| M21 M22 | slave inverter s → sb | 0.42 / 0.64 |
| M23 M24 | output inverter sb → Q (drives like a 1x cell) | 0.74 / 1.12 |

How 24 devices fit in 18 sites with straight gates and GatPoly/Metal1 wiring only (the LEF OBS is
Metal1 alone, Metal2 stays free for the router): one diffusion chain per row holds 20 of the
devices (strips: CLK inverter; second CLK inverter, input inverter, master and slave latches;
output inverter). The two clocks never run in Metal1 along the cell: ckb runs on a GatPoly track
under the NMOS row and cki on one over the PMOS row (the rows are raised and lowered to make room,
`nmos_y0` 0.71, `pmos_y1` 3.07, inside the template's device rows), passing under every Metal1
wire and rail connection. The clocked columns whose NMOS gate is ckb (master transmission gate,
slave tristate) reach both tracks directly; their neighbours of the other sense (master tristate,
slave transmission gate) take ckb through a GatPoly Z in the channel and cki through a Metal1
link that crosses it. The storage nodes m and s reach the inverter they drive by a lower and an
upper Metal1 wire, and that gate line joins them; the channel between the rows carries the data.
Internal nets are labelled (`ckb cki db m mb s sb`) so benches and graders probe them by name.
Its Liberty (both corners, in `lib/`) is made by the flip-flop characterizer (below; its figures
beside the kit's `sg13g2_dfrbpq_1` are in the table above), its Verilog model carries the
Liberty's CLK→Q delays, setup/hold and pulse-width limits, and `erla_block` uses it for every
flip-flop.

## The S-7 flip-flop bench: `erla_tgff_1` beside `sg13g2_dfrbp_1`

`make bench [DUT=erla_tgff_1]` runs the bench of SPEC S-7 (the S2CFF paper's one-buffer, ten-DUT
setup, its text on Fig. 27.8.4) and prints every figure; `make figures` writes
`reports/ffbench.json` (every figure at full precision) and the tables below and in
`reports/figures.md`; `make temp-sweep` writes `reports/temp_sweep.json` and `.md` (tt and slow
at −40 °C and 150 °C). The code is `erla/ffbench/` (one module per concern; each module's doc states its
definitions), the DUTs are data (`benches/ffbench/duts.toml`: clock, data and output pins, tied
pins, open outputs; an ERLA cell's pins come from its `cell.toml`).

- **Circuit**: the Magic-extracted `erla_inv_4` (the corner's style) driven by an ideal 500 MHz
  source (linear edges of 0.0966 ns 20–80 %) drives the CLK pins of ten Magic-extracted DUTs;
  each Q loaded by 3 fF; each D from its own ideal source (linear edges of 0.0966 ns); one VDD
  source feeds buffer and DUTs. The kit's `sg13g2_dfrbp_1` is read from the kit GDS at run time
  and extracted the same way, RESET_B tied to VDD, Q_N left open.
- **Power** = VDD × the charge of that source over 20 whole cycles after 2 warm-up cycles, ÷ 10.
  Clock power: D held at 0 (and at 1, a second row). 20 % activity: D follows the SPEC pattern
  repeated, so the window holds it once (4 D changes); D moves half way through the clock's high
  phase. Every run checks every DUT's Q after each edge: a bench that does not capture gives no
  figure.
- **C-Q**: a short run of the same bench at a 2 ps max step capturing 0, 1, 0: DUT 0's CLK pin at
  50 % to its Q at 50 % at the 0→1 and at the 1→0 capture; the clock slews at the DUT pins (printed
  beside it) and the source-to-pin delay come from the same run.
- **Setup and hold** (both D edges, SPEC S-5: C-Q pushed out 10 % above settled, or no capture;
  to 1 ps) and **setup + C-Q** (the least D→Q over the D arrival): capture runs at 500 MHz in
  which DUT 0 is the settled reference and DUTs 1–9 are nine trials at nine D offsets, each run
  shrinking the pass/fail bracket tenfold (`erla/ffbench/timing.py`). The worst of the two
  edges is named (the larger value).
- **Leakage**: one DUT per (CLK, D, Q) state, clocked into it by ideal sources, then one `.op`
  with a `.nodeset` of every node at its settled value, Q read back; P = VDD × I(VDD) + VDD ×
  I(each input held high); the mean of the 8 states and each state. For `erla_tgff_1` each state
  equals its Liberty's `leakage_power` (a test).
- **Vmin** (SPEC S-7's stimulus, its words read from SPEC.md: `erla/ffbench/vmin.py`): the lowest
  VDD on the 10 mV grid down from nominal at which all ten DUTs capture the 16-bit pattern
  `1001101011100010` at 1 MHz. A leading cycle stores the complement of the first bit (not
  judged); D moves at the clock's falling edge (its 50 % point on the clock source's rising one),
  so that setup and hold each get half a period; Q is judged at mid-cycle, within 10 % of VDD of
  the right rail; the sources swing to the VDD under test. Bisected on the grid between nominal
  (passes the whole pattern) and 0.05 V (fails), first on short runs of the leading cycle and the
  pattern's first two bits (a supply failing there fails the pattern); the lowest supply passing
  those then runs the whole pattern (failing there, the grid above it is bisected on whole runs).
  Vmin passes the whole pattern and Vmin − 10 mV fails, both simulated. Beside each Vmin, what
  limits it (at Vmin − 10 mV): the first wrong sample's pattern bit, its direction, and whether
  Q reaches the right rail later in that cycle, before the next capture edge (too slow), had
  reached it after the capture edge and left it (state lost), or never does (not captured). Until issue 26, D moved a quarter period before each capture edge
  (setup 250 ns, hold 750 ns): `sg13g2_dfrbp_1` read 350 mV (tt) and 320 mV (slow), 20–30 mV
  high, and the TGFF/kit ratio 0.943 and 0.938 where SPEC's stimulus gives 1.000 and 1.034. The
  issue's case c-s7-vmin (a bench written apart) agrees on all four Vmin and on what limits each
  DUT at tt and slow (pattern bit, direction, kind); CI runs its limiter rows and its two
  single-supply points through this bench, and compares its Vmin table with the committed one.
- **Independent check** (`erla/indep/ffbench*.py`, its own decks; it never imports `erla.ffbench`):
  every figure within 5 % or 2 ps. Power: one DUT on an ideal clock of the bench's slews, plus the
  clock pin's charging charge × VDD and the buffer's own energy ÷ 10 from `erla_inv_4`'s Liberty.
  Leakage: a 200 µs transient per state. C-Q: a Liberty at the bench's clock slew (the TGFF's
  committed one; `erla.char` on the kit cell's extracted layout). Setup, hold, setup + C-Q: one
  DUT on the reproduced clock edge with its own bisection. Vmin: its own deck (SPEC S-7's words:
  leading cycle, D at the clock's falling edge) passes at Vmin and fails 10 mV below, where its
  first wrong sample has the bench's pattern bit, direction and kind. Damaged copies (×2, ×½,
  rise↔fall, setup↔hold, a worst taken as the min, leakage states swapped, Vmin a step off, what
  limits Vmin moved to the next bit, its direction swapped or another kind) are caught by name;
  the pairs the two DUTs cannot tell apart are caught on a deliberately skewed TGFF schematic
  (`tests/test_indep_ffbench.py`).

<!-- s7:begin -->
Made by `python3 -m erla.ffbench.report` (ngspice-45 with the kit's PSP models on Magic extractions; corner points: tt 27 °C 1.2 V, slow 125 °C 1.08 V; Vmin pattern 1001101011100010 at 1 MHz after a leading cycle that stores its first bit's complement, D moving at the clock's falling edge, Q judged at mid-cycle within 10 % of VDD of its rail; what limits Vmin: too slow when Q reaches the right rail later in the cycle, before the next capture edge).

#### tt at 27 °C, VDD 1.2 V (`mos_tt`): `erla_tgff_1` beside `sg13g2_dfrbp_1`

S-7 bench: one `erla_inv_4` (Magic-extracted) driven by an ideal 500 MHz clock of 96.6 ps slew drives the clock pins of 10 DUTs; each Q loaded by 3 fF, D from ideal sources of 96.6 ps slew. Extractor: Magic ngspice() for the DUTs and the buffer. Power = mean VDD × I(VDD) of buffer + DUTs over 20 cycles after 2 warm-up cycles, ÷ 10. Setup and hold: SPEC S-5 (C-Q pushed out 10 % above settled, or no capture), to 1 ps. Leakage: one DUT, one operating point per state. Sizes: `erla_tgff_1` 24 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.64–1.12 µm; gates on CLK: NMOS 0.42 + PMOS 0.64 µm; `sg13g2_dfrbp_1` 34 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.42–1.12 µm; gates on CLK: NMOS 0.74 + PMOS 1.12 µm; buffer `erla_inv_4` 8 devices, L 0.13 µm, NMOS W 0.74–0.74, PMOS W 1.12–1.12 µm; gates on CLK: NMOS 2.96 + PMOS 4.48 µm.

| figure | `erla_tgff_1` | `sg13g2_dfrbp_1` | ratio | the S2CFF paper: S2CFF vs TGFF (45 nm; printed, never a pass mark) |
|---|---|---|---|---|
| clock power, 0 % activity, D = 0 (µW) | 14.16 | 17.06 | 0.830 | −41 % at 1V/1GHz (text on Fig. 27.8.5) |
| clock power, 0 % activity, D = 1 (µW) | 14.17 | 17.13 | 0.827 | — |
| total power, 20 % activity (µW) | 16.78 | 21.24 | 0.790 | −39 % at 1V/1GHz, −38 % at 0.4V/200MHz (text on Fig. 27.8.5) |
| energy per cycle, 20 % activity (fJ) | 33.56 | 42.47 | 0.790 | −32 % at 1.0V, −34 % at 0.4V (text on Fig. 27.8.5) |
| C-Q rise (ps) | 239.3 | 237.5 | 1.007 | — |
| C-Q fall (ps) | 281.8 | 229.0 | 1.231 | — |
| setup + C-Q, D rise (ps) | 360.2 | 456.7 | 0.789 | — |
| setup + C-Q, D fall (ps) | 367.8 | 434.6 | 0.846 | — |
| setup + C-Q, worst (ps) | 367.8 (D fall) | 456.7 (D rise) | 0.805 | 15.5 % faster at 1.0V (text on Fig. 27.8.6) |
| setup, D rise (ps) | 98.9 | 198.7 | 0.498 | — |
| setup, D fall (ps) | 60.8 | 184.0 | 0.330 | — |
| setup, worst (ps) | 98.9 (D rise) | 198.7 (D rise) | 0.498 | — |
| hold, D rise (ps) | -58.6 | -43.7 | 1.341 | — |
| hold, D fall (ps) | 3.5 | -52.3 | — | — |
| hold, worst (ps) | 3.5 (D fall) | -43.7 (D rise) | — | 3.4× smaller (3σ) at 0.32V (text on Fig. 27.8.3) |
| leakage, mean of the 8 states (pW) | 341.3 | 601.6 | 0.567 | −35 % at 1.0V (text on Fig. 27.8.6) |
| leakage, state !CLK&!D&!Q (pW) | 332.5 | 511.2 | 0.650 | — |
| leakage, state !CLK&!D&Q (pW) | 342.7 | 653.2 | 0.525 | — |
| leakage, state !CLK&D&!Q (pW) | 387.7 | 632.9 | 0.613 | — |
| leakage, state !CLK&D&Q (pW) | 302.4 | 625.2 | 0.484 | — |
| leakage, state CLK&!D&!Q (pW) | 316.9 | 515 | 0.615 | — |
| leakage, state CLK&!D&Q (pW) | 337.5 | 633.6 | 0.533 | — |
| leakage, state CLK&D&!Q (pW) | 392.9 | 597.4 | 0.658 | — |
| leakage, state CLK&D&Q (pW) | 318.1 | 644.6 | 0.493 | — |
| Vmin, 16-bit pattern at 1 MHz (mV) | 330 | 330 | 1.000 | — |
| what limits Vmin: at Vmin − 10 mV, the first wrong sample | 320 mV: the second pattern bit (1 → 0), DUT 0: Q 270 mV at mid-cycle; too slow (at the 0 rail 566 ns after its capture edge, the clock falling at 534 ns) | 320 mV: the second pattern bit (1 → 0), DUT 0: Q 83 mV at mid-cycle; too slow (at the 0 rail 526 ns after its capture edge, the clock falling at 543 ns) | — | — |
| clock slew at the DUT pins, rise (ps) | 42.8 | 53.0 | 0.807 | — |
| clock slew at the DUT pins, fall (ps) | 35.1 | 41.1 | 0.854 | — |

#### slow at 125 °C, VDD 1.08 V (`mos_ss`): `erla_tgff_1` beside `sg13g2_dfrbp_1`

S-7 bench: one `erla_inv_4` (Magic-extracted) driven by an ideal 500 MHz clock of 96.6 ps slew drives the clock pins of 10 DUTs; each Q loaded by 3 fF, D from ideal sources of 96.6 ps slew. Extractor: Magic ngspice(hrhc) for the DUTs and the buffer. Power = mean VDD × I(VDD) of buffer + DUTs over 20 cycles after 2 warm-up cycles, ÷ 10. Setup and hold: SPEC S-5 (C-Q pushed out 10 % above settled, or no capture), to 1 ps. Leakage: one DUT, one operating point per state. Sizes: `erla_tgff_1` 24 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.64–1.12 µm; gates on CLK: NMOS 0.42 + PMOS 0.64 µm; `sg13g2_dfrbp_1` 34 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.42–1.12 µm; gates on CLK: NMOS 0.74 + PMOS 1.12 µm; buffer `erla_inv_4` 8 devices, L 0.13 µm, NMOS W 0.74–0.74, PMOS W 1.12–1.12 µm; gates on CLK: NMOS 2.96 + PMOS 4.48 µm.

| figure | `erla_tgff_1` | `sg13g2_dfrbp_1` | ratio | the S2CFF paper: S2CFF vs TGFF (45 nm; printed, never a pass mark) |
|---|---|---|---|---|
| clock power, 0 % activity, D = 0 (µW) | 11.64 | 13.92 | 0.836 | −41 % at 1V/1GHz (text on Fig. 27.8.5) |
| clock power, 0 % activity, D = 1 (µW) | 11.65 | 13.98 | 0.833 | — |
| total power, 20 % activity (µW) | 13.78 | 17.37 | 0.794 | −39 % at 1V/1GHz, −38 % at 0.4V/200MHz (text on Fig. 27.8.5) |
| energy per cycle, 20 % activity (fJ) | 27.56 | 34.73 | 0.794 | −32 % at 1.0V, −34 % at 0.4V (text on Fig. 27.8.5) |
| C-Q rise (ps) | 391.9 | 378.8 | 1.034 | — |
| C-Q fall (ps) | 462.9 | 374.3 | 1.237 | — |
| setup + C-Q, D rise (ps) | 578.3 | 741.4 | 0.780 | — |
| setup + C-Q, D fall (ps) | 583.7 | 699.7 | 0.834 | — |
| setup + C-Q, worst (ps) | 583.7 (D fall) | 741.4 (D rise) | 0.787 | 15.5 % faster at 1.0V (text on Fig. 27.8.6) |
| setup, D rise (ps) | 149.0 | 330.8 | 0.450 | — |
| setup, D fall (ps) | 78.8 | 289.0 | 0.273 | — |
| setup, worst (ps) | 149.0 (D rise) | 330.8 (D rise) | 0.450 | — |
| hold, D rise (ps) | -79.5 | -29.9 | 2.658 | — |
| hold, D fall (ps) | 28.5 | -58.1 | — | — |
| hold, worst (ps) | 28.5 (D fall) | -29.9 (D rise) | — | 3.4× smaller (3σ) at 0.32V (text on Fig. 27.8.3) |
| leakage, mean of the 8 states (pW) | 1686 | 2789 | 0.605 | −35 % at 1.0V (text on Fig. 27.8.6) |
| leakage, state !CLK&!D&!Q (pW) | 1714 | 2364 | 0.725 | — |
| leakage, state !CLK&!D&Q (pW) | 1472 | 3143 | 0.468 | — |
| leakage, state !CLK&D&!Q (pW) | 2157 | 3000 | 0.719 | — |
| leakage, state !CLK&D&Q (pW) | 1401 | 2902 | 0.483 | — |
| leakage, state CLK&!D&!Q (pW) | 1536 | 2269 | 0.677 | — |
| leakage, state CLK&!D&Q (pW) | 1561 | 2865 | 0.545 | — |
| leakage, state CLK&D&!Q (pW) | 2068 | 2767 | 0.748 | — |
| leakage, state CLK&D&Q (pW) | 1580 | 3002 | 0.526 | — |
| Vmin, 16-bit pattern at 1 MHz (mV) | 300 | 290 | 1.034 | — |
| what limits Vmin: at Vmin − 10 mV, the first wrong sample | 290 mV: the second pattern bit (1 → 0), DUT 0: Q 148 mV at mid-cycle; too slow (at the 0 rail 546 ns after its capture edge, the clock falling at 535 ns) | 280 mV: the first pattern bit (0 → 1), DUT 0: Q 0 mV at mid-cycle; not captured (0 mV at the cycle's end, the clock falling at 555 ns) | — | — |
| clock slew at the DUT pins, rise (ps) | 49.3 | 65.8 | 0.750 | — |
| clock slew at the DUT pins, fall (ps) | 40.8 | 51.5 | 0.793 | — |
<!-- s7:end -->

## Labs and grading

`make grade LAB=1 [CELL=erla_inv_4] SUB=path/to/<cell>.gds` (or a generator `.py` with
`build(layout, name)`) scores a submission: first the originality gate (a copy of a kit cell,
whole or with a few shapes changed, scores 0 on the whole lab, the kit cell named), then points
per check (template, DRC, abutment DRC, LVS with the `.SUBCKT` port order,
extracted function at tt and slow, delay against the reference at the cell's figure point),
total out of 100, a printed table and a JSON report in `build/grade/lab1_inverter/<cell>/`.
Lab 1 has two cells, `erla_inv_1` (the default) and `erla_inv_4`, each with its own starting
cell (`student.py`, `student_inv_4.py`). Without `SUB` it grades the cell's reference, which
scores 100. Each row names what it found (the DRC rules hit, the LVS verdict, the wrong logic
values) or is an error row (the metric could not be measured: 0 points, and never counted as
catching a damaged submission). The abutment row builds the same kind of array around the graded
cell alone and goes through the sign-off's abutment gate; an array that does not hold everything
is an error row. The rubric is data (`labs/lab1_inverter/rubric.toml`: metric,
comparison, limit, points) checked by one generic checker (`erla/grade.py`).

`make grade LAB=2 [SUB=…]` grades the flip-flop `erla_tgff_1` (`labs/lab2_tgff/`): template, DRC,
abutment DRC, LVS, the extracted cell's function at tt and at slow (`erla/seqsim.py`: clock
500 MHz, 32 fixed-seed D bits, Q sampled before each next rising edge against the Verilog model;
a sample between 10 % and 90 % of VDD is a miss whatever the model gives),
the hold test at slow (CLK stopped high, then low, 2 µs each, storing 1 and then 0: Q within 10 %
of its rail), the width (at most 22 sites, measured from the prBoundary) and three figures of the
S-7 bench at tt against the reference's (one bench run per layout: `erla.ffbench` with ten copies
of the submission): clock power at D = 0 and the worse C-Q at most 10 % above the reference's,
and the worse hold at most 10 ps above it (the 10 ps the flip-flop calibration allows on setup and
hold; a factor means nothing for a hold near zero). The starting cell `student.py` has the 24
devices placed and nothing wired; the reference scores 100. Three broken copies made from the
reference in the tests (recipes in `tests/cases/damaged_layout.toml`: the clock inverter's output
cut off the ckb track, D and CLK swapped, the master storage node opened) each lose the LVS,
function, hold and figure points with the reason named (the bench stops: the flip-flops do not
capture its pattern), and a copy one site too wide loses only the width points.

## How each stage is checked

- **SPEC.md is the reference**: `tests/test_spec.py` parses `../shared/SPEC.md` (its tables and
  lists, `erla/specmd.py`) and compares every value of `spec/erla.toml` with it (S-3 to S-8),
  the block's SDC (ours, and as OpenSTA reads it back) and `config.mk`'s libraries too. Each drawn
  cell is measured from its GDS (`erla/measure.py`) against the template table above, so a spec
  change that moves the generator is caught. The mutations that once passed every test
  (`tests/cases/spec_mutations.toml`) now fail, each on either side.
- **DRC**: the kit's `run_drc.py --no_density --mp=1` (all decks, extra rules included) on each
  cell, on an abutment array (three rows sharing VDD and VSS, cells mirrored; every ERLA cell
  beside kit `sg13g2_fill_1`, `sg13g2_inv_1`, `sg13g2_inv_4` read from the kit GDS, beside
  itself, and beside every other ERLA cell in all four edge pairings), and on a grid of PCell variants.
  The abutment gate (`erla.signoff.abutment_drc`, also the lab graders' abutment row) first reads
  the array back from the very GDS it hands to the DRC (`erla.arrays.problems`) and refuses it,
  naming what is missing, unless it holds: three rows sharing VSS and VDD (MX, R0, MX), cells
  boundary to boundary; in every row each ERLA cell upright and mirrored about y, each of its two
  edges beside each of the kit's `sg13g2_fill_1`, `sg13g2_inv_1`, `sg13g2_inv_4` (equal to the
  kit GDS's cells), and every ordered pair of ERLA cells, a cell with itself included, in all four
  edge pairings (a|b, a|b mirrored, a mirrored|b, a mirrored|b mirrored). Until issue 33 nothing
  read the array back: a builder placing each cell once, upright, in one row passed CI, and the
  landed array itself lacked three of the four pairings of every cell pair. The issue's case
  (`erla_inv_1` with a floating Metal1 box 0.02 µm from its left edge) is clean alone and fails
  the sign-off's array on M1.b alone (9 items) and lab 1's abutment row (`M1.b: 3`, 90/100)
  (`tests/test_signoff.py`, `tests/test_graders.py`; damaged builders: `tests/test_arrays.py`).
  Every rule ran (`erla/drc.py`): the kit's decks write one category per rule they run, found or
  not, so each run's result database is checked against every rule the decks themselves name
  (each `.output('<rule>', …)` of the front-end, back-end, forbidden-layer, geometry and pin
  tables and of the maximal deck: 395 rules, read from the kit at run time; two that a deck
  writes only when the layout holds a sealring or an oversize MIM area are exempt). A run without
  a family (`--no_feol`, say, which leaves 812 of 862 categories) or a single rule raises naming
  them: never a clean verdict. A run whose KLayout deck crashed (seen: signal 11 in the maximal
  deck) or hung (seen once: the maximal deck on the PCell grid spinning for 35 minutes where it
  takes 40 s; limit `DRC_TIMEOUT_S`, 600 s) is killed, run again, and after two more raises. Until issue 27 the only proof was "more than 50 categories", and a
  wrapper passing `--no_feol` went through CI. Front-end damaged copies (below) are caught by
  their rules, their twins at the rule clean.
- **LVS** (`erla/lvs.py`): the kit's `run_lvs.py`, strict ports, against the hand schematic; the
  verdict is read from its log (its exit code is 0 on a mismatch). Beside the deck, ERLA compares
  the schematic's `.SUBCKT` port order with the cell's declared interface (`ports` in
  `cell.toml`: outputs, inputs, VDD, VSS, as the kit orders its cells); the deck alone does not,
  so a schematic with two ports exchanged on that line matched. The CDL, LEF, Liberty and Verilog
  list that same order (`tests/test_lvs.py`). W and L are compared by the deck with KLayout's
  default relative tolerance of 1e-6 (the deck sets none for MOS devices); a failing device is
  named with its W and L on both sides. For every cell, copies of its hand schematic with two
  signal ports swapped, VDD/VSS swapped, and one device's W and L 1.2 × that tolerance off on
  either side fail LVS by name, and the same at 0.8 × match
  (`tests/cases/lvs_schematic_damage.toml`).
- **Extraction and function**: Magic (tt `ngspice()`, slow `ngspice(hrhc)`), ngspice with the kit
  models at tt (mos_tt, 1.20 V, 27 °C) and slow (mos_ss, 1.08 V, 125 °C) against the Verilog
  model simulated by Icarus on the same fixed-seed stimulus. Flip-flops (`erla/seqsim.py`): a
  rising-edge model with no delays (`always @(posedge CLK)`), clock 500 MHz, D moving 0.5 ns after
  each rising edge, 32 cycles of a fixed-seed sequence in which each (stored, D) pair occurs at
  least 4 times, Q sampled 50 ps before each next rising edge within 10 % of a rail; the first
  edge is the initialising capture and the half period before it is never sampled. At slow the
  flip-flop must also hold with CLK stopped high and stopped low for 2 µs each while D moves to
  the opposite value.
- **Liberty**: inputs driven the way the kit characterized its cells — the kit's `sg13g2_buf_1`
  output edge, simulated at the corner, stretched in time to the requested 20–80 % slew; a
  drive-k cell's tables carry the loads × k (SPEC S-5). The same characterizer reproduces the
  kit's own `sg13g2_inv_1` and `sg13g2_inv_4` tables within 5 % (0.985–1.024 of them,
  `tests/test_calibration.py`). CI regenerates every cell's Liberty and compares it with the
  committed files: numbers within 1 % (or 0.5 ps for times), indices, functions, senses, types,
  related pins, directions, units and template names exactly (`tests/test_liberty.py`).
- **Flip-flop Liberty** (`erla/char/seq.py`, whose doc states every definition; the cell as data in
  `cell.toml`: `ff`, and a `nodeset` of its internal nodes per state): on the Magic extraction at
  tt and slow, every edge driver-shaped. CLK→Q 7×7 (CLK slew × Q load; `rising_edge`,
  `non_unate`); `setup_rising` and `hold_rising` 4×4 (D slew × CLK slew) for both D edges, found
  by bisection to 1 ps with the S-5 criterion (CLK→Q pushed out 10 % above settled, or Q fails
  to capture), Q loaded by the load index's middle point (0.0648 pF: there our reading of the
  kit's flip-flop meets the kit's setup and hold; at the figure load it was up to 27 ps more
  pessimistic); `min_pulse_width` high and low; internal power of Q (the CLK edge that switches
  it), of CLK (`when` D = Q, Q not switching) and of D (`when` CLK held high or low); D and CLK
  capacitance; leakage in all 8 (CLK, D, Q) states, one `.op` each with `.nodeset` and Q read
  back. The same code run on the kit's `sg13g2_dfrbpq_1` (its CDL schematic, RESET_B tied high)
  is the calibration table above (`tests/test_calibration.py`; gates 5 % on CLK→Q, 10 ps on setup
  and hold, 10 % on the CLK capacitance and on each RESET_B = 1 leakage state). A CLK→Q run's
  max time step follows every edge it measures, Q's own included (a run whose Q edges ask a finer
  step is run again with it): until issue 34 it followed the CLK slew alone, and at CLK slews of
  0.33 ns and more Q's ~25 ps edge at 0.001 pF was measured with up to a 20 ps step and read
  2–4.4 ps long. CI compares the committed and the regenerated Liberty with two cases written
  apart: Q's transitions at 0.001 pF over the CLK slews (c-ff-qtran, 2 ps) and CLK→Q off the
  tables' diagonal (c-clkq-offdiag, 5 %; `tests/test_char.py`). The Verilog model
  takes its delays, `$setuphold` and `$width` limits from the Liberty; yosys `dfflibmap` maps
  `$_DFF_P_` onto `erla_tgff_1` (`tests/test_yosys_map.py`).
- **Independent bench** (`erla/indep/`, its own decks): every Liberty entry type of every cell
  re-simulated at both corners, the pin driven by a real kit buffer of the cell's drive
  (`sg13g2_buf_1` for `erla_inv_1`, `sg13g2_buf_4` for `erla_inv_4`) tuned to the slew. For the
  flip-flop (`erla/indep/seq.py`, `tests/test_indep_seq.py`): CLK→Q and transitions, setup and
  hold for both D edges (its own search), both pulse widths, Q, CLK and D power, D and CLK
  capacitance and every leakage state, at the figure point and at the far corner of each table;
  the setup and hold tables also at one point off their diagonal (D 1.263 ns, CLK 0.51636 ns), and
  the CLK→Q tables (delays, transitions, Q power) at their two corners off the diagonal (CLK slew
  2.5074 ns with 0.001 pF, 0.0186 ns with 0.3 pF), where a transposed table reads otherwise (until
  issue 35 CLK→Q was re-simulated on the diagonal only, and a Liberty with those tables transposed
  passed CI). Every run's max time step also follows Q's own fastest edge (at most a fifth of it;
  a run with a longer step is run again), so Q's 25–40 ps edge at 0.001 pF is read within 1.3 % of
  a 1 ps run; there the bench agrees with the cases c-clkq-offdiag and c-ff-qtran. Damaged copies
  (a factor of 2, rise/fall, setup/hold and high/low swaps, min for max, a transposed setup, hold,
  CLK→Q delay or transition table, and at tt a transposed Q power table: at slow that table
  differs from its transpose by less than the 5 % power gate) are each caught, and the pairs too close to
  tell apart are proven on a skewed variant (weak output pull-up, clock and data inverters skewed,
  the slave keeper's clocked PMOS and the master keeper's clocked NMOS widened so that the CLK
  pin's two `when` states differ by 9–11 %) characterized by `erla.char`.
- **S-7 bench** (`erla/ffbench/`, `tests/test_ffbench.py`): CI runs it on both DUTs at tt and slow
  and compares every figure with the committed `reports/ffbench.json` within 1 % (or 0.5 ps for
  times), every worst naming the same edge; the tables in this README and `reports/figures.md` must
  be that JSON rendered, exactly. One figure moved just past its gate (each side, each kind: a
  long and a short time, a power, a leakage state, Vmin, a worst's edge) is caught by name, the
  rest passing. The searches are tried on planted inputs (a pass rule, a D→Q curve, a Vmin
  threshold) where the least or greatest answer is known, and each judged Q sample just inside
  and just outside its 10 % band. The deck carries SPEC.md's S-7 numbers (read from SPEC.md).
  `make temp-sweep` runs in CI at one sweep point (tt, −40 °C) and must reproduce the committed
  `reports/temp_sweep.json` there.
- **Block** (`erla/block.py`, `tests/test_block.py`): OpenROAD-flow-scripts places and routes
  `erla_block` with the ERLA views; OpenSTA on OpenRCX parasitics times it at tt (`nom` RC) and
  slow (`max` RC) with the S-8 SDC (setup and hold met at both); the merged GDS passes the kit's
  DRC and LVS (`run_lvs.py --run_mode=deep`, strict ports). Neither the synthesized nor the
  routed netlist holds a kit flip-flop (the kit's sequential cells read from its Liberty), and
  the `erla_tgff_1` count equals the RTL's 12 flip-flop bits.
- **Damaged copies** (recipes in `tests/cases/`) must be caught, each by its named check
  reporting the fault: a Metal1 spacing 5 nm under M1.b (the DRC rule), the only gate contact
  removed and A/Y swapped (the LVS mismatch, the wrong logic values), a LEF pin moved off its
  shape (the pin and offset), a Liberty delay halved. On the front end
  (`tests/cases/damaged_feol.toml`, one DRC run over all of them side by side, each judged by the
  items in its own cell): the gate's end cap 5 nm under Gat.c, the drain Activ's enclosure of its
  Cont 5 nm under Cnt.c (main deck), the NWell's enclosure of the PMOS Activ under NW.c and pSD's
  of the PFET gate under pSD.i (maximal deck), each hitting that rule alone, and the NW.c and
  pSD.i copies exactly at the rule clean (the reference sits exactly at Gat.c and Cnt.c); and the
  issue 27 case's two copies (an extra GatPoly box 5 nm under Gat.b beside the gate: 3 Gat.b
  items; exactly at Gat.b: clean), each run alone. A crash, a missing tool or an empty result
  fails the test instead; so in the graders, where a metric that errors is an error row.
- **Originality**: a KLayout XOR of Activ, GatPoly and Metal1 against every kit cell, whatever its
  boundary size, aligned by boundary and by shapes, in all four orientations: no ERLA cell is
  equal to one, and a kit cell copied with a padded boundary is found. The graders run it first,
  as a gate (`erla/original.py` `THRESHOLD`): a submission within 10 % of a kit cell's area on
  each of the three layers (XOR area over the kit cell's) is a copy, and the lab scores 0 with
  the kit cell named and every other row marked not graded. ERLA's nearest cell is 0.18 from its
  kit cell; the kit's `sg13g2_inv_1` renamed (0), the same with its pins moved onto the tracks
  (0.023, which every other row of lab 1 scored 100) or with one extra Metal1 bar (0.038), and
  `sg13g2_dfrbp_1` renamed `erla_tgff_1` each score 0 (`tests/cases/kit_copies.toml`). The
  distances are the largest per-layer relative XOR, measured by `python3 -m erla.original` and
  `python3 -m pytest tests/test_original.py` against the kit GDS (no corner: layout only); the
  score of 100 without the gate came from one grading by `make grade LAB=1 SUB=<copy>.gds` with
  the gate row left out.
- **Kept faults** (`tests/cases/faults/`, `tests/test_kept_faults.py`): deliberate bugs that
  once passed every test, each a patch applied to a copy of the project, whose named test must
  fail and name the fault: the block's hold slack read from the setup analysis; the Liberty's
  capacitance ranges as (max, min), the CLK power `when` labels exchanged, CLK→Q `positive_unate`,
  the setup/hold tables transposed, the pulse width as the lesser of capturing 0 and 1; the
  independent bench's power tolerance raised to 10 %; the hold windows shortened to 0.3 µs, D
  left at the stored value in them, a mid-rail Q sample counted as a match, Q sampled after the
  next edge (`erla.seqsim` refuses a sample outside its own cycle, `SampleTimeError`); the DRC
  run with `--no_feol` (the rules that did not run, named); the S-7 Vmin with D moving a quarter
  period before the capture edge (the issue 26 case's 300 mV point of `sg13g2_dfrbp_1` at slow
  then fails).
- **No kit, no run**: every `python3 -m erla.*` command and every make target that reads the kit
  stops with a message starting `nokit:` when `PDK_ROOT` is unset or holds no kit
  (`tests/test_nokit.py`).

Figures not yet met are listed in `UNMET.md`, which CI prints.
