# ERLA temperature sweep (SPEC S-4, S-7)

The S-7 bench at the sweep's corner points (`make temp-sweep`): each corner's models, supply and extraction style at the sweep temperatures. Every figure at full precision: `temp_sweep.json` beside this file.

<!-- s7:begin -->
Made by `python3 -m erla.ffbench.report --sweep` (ngspice-45 with the kit's PSP models on Magic extractions; corner points: tt -40 °C 1.2 V, tt 150 °C 1.2 V, slow -40 °C 1.08 V, slow 150 °C 1.08 V; Vmin pattern 1001101011100010 at 1 MHz after a leading cycle that stores its first bit's complement, D moving at the clock's falling edge, Q judged at mid-cycle within 10 % of VDD of its rail; what limits Vmin: too slow when Q reaches the right rail later in the cycle, before the next capture edge).

#### tt at -40 °C, VDD 1.2 V (`mos_tt`): `erla_tgff_1` beside `sg13g2_dfrbp_1`

S-7 bench: one `erla_inv_4` (Magic-extracted) driven by an ideal 500 MHz clock of 96.6 ps slew drives the clock pins of 10 DUTs; each Q loaded by 3 fF, D from ideal sources of 96.6 ps slew. Extractor: Magic ngspice() for the DUTs and the buffer. Power = mean VDD × I(VDD) of buffer + DUTs over 20 cycles after 2 warm-up cycles, ÷ 10. Setup and hold: SPEC S-5 (C-Q pushed out 10 % above settled, or no capture), to 1 ps. Leakage: one DUT, one operating point per state. Sizes: `erla_tgff_1` 24 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.64–1.12 µm; gates on CLK: NMOS 0.42 + PMOS 0.64 µm; `sg13g2_dfrbp_1` 34 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.42–1.12 µm; gates on CLK: NMOS 0.74 + PMOS 1.12 µm; buffer `erla_inv_4` 8 devices, L 0.13 µm, NMOS W 0.74–0.74, PMOS W 1.12–1.12 µm; gates on CLK: NMOS 2.96 + PMOS 4.48 µm.

| figure | `erla_tgff_1` | `sg13g2_dfrbp_1` | ratio | the S2CFF paper: S2CFF vs TGFF (45 nm; printed, never a pass mark) |
|---|---|---|---|---|
| clock power, 0 % activity, D = 0 (µW) | 14.19 | 17.1 | 0.830 | −41 % at 1V/1GHz (text on Fig. 27.8.5) |
| clock power, 0 % activity, D = 1 (µW) | 14.2 | 17.17 | 0.827 | — |
| total power, 20 % activity (µW) | 16.79 | 21.26 | 0.790 | −39 % at 1V/1GHz, −38 % at 0.4V/200MHz (text on Fig. 27.8.5) |
| energy per cycle, 20 % activity (fJ) | 33.59 | 42.51 | 0.790 | −32 % at 1.0V, −34 % at 0.4V (text on Fig. 27.8.5) |
| C-Q rise (ps) | 236.2 | 236.3 | 0.999 | — |
| C-Q fall (ps) | 278.1 | 227.7 | 1.221 | — |
| setup + C-Q, D rise (ps) | 358.9 | 456.1 | 0.787 | — |
| setup + C-Q, D fall (ps) | 365.4 | 434.3 | 0.841 | — |
| setup + C-Q, worst (ps) | 365.4 (D fall) | 456.1 (D rise) | 0.801 | 15.5 % faster at 1.0V (text on Fig. 27.8.6) |
| setup, D rise (ps) | 100.8 | 198.8 | 0.507 | — |
| setup, D fall (ps) | 62.6 | 184.9 | 0.339 | — |
| setup, worst (ps) | 100.8 (D rise) | 198.8 (D rise) | 0.507 | — |
| hold, D rise (ps) | -62.1 | -34.9 | 1.780 | — |
| hold, D fall (ps) | 3.9 | -49.8 | — | — |
| hold, worst (ps) | 3.9 (D fall) | -34.9 (D rise) | — | 3.4× smaller (3σ) at 0.32V (text on Fig. 27.8.3) |
| leakage, mean of the 8 states (pW) | 88.37 | 161.7 | 0.546 | −35 % at 1.0V (text on Fig. 27.8.6) |
| leakage, state !CLK&!D&!Q (pW) | 89.26 | 153.9 | 0.580 | — |
| leakage, state !CLK&!D&Q (pW) | 88.11 | 156.1 | 0.565 | — |
| leakage, state !CLK&D&!Q (pW) | 89.64 | 161.4 | 0.555 | — |
| leakage, state !CLK&D&Q (pW) | 86.45 | 160.6 | 0.538 | — |
| leakage, state CLK&!D&!Q (pW) | 88.65 | 161.5 | 0.549 | — |
| leakage, state CLK&!D&Q (pW) | 87.56 | 165.4 | 0.529 | — |
| leakage, state CLK&D&!Q (pW) | 90.2 | 166.2 | 0.543 | — |
| leakage, state CLK&D&Q (pW) | 87.06 | 168.6 | 0.517 | — |
| Vmin, 16-bit pattern at 1 MHz (mV) | 400 | 400 | 1.000 | — |
| what limits Vmin: at Vmin − 10 mV, the first wrong sample | 390 mV: the second pattern bit (1 → 0), DUT 0: Q 425 mV at mid-cycle; too slow (at the 0 rail 626 ns after its capture edge, the clock falling at 530 ns) | 390 mV: the first pattern bit (0 → 1), DUT 0: Q 0 mV at mid-cycle; not captured (0 mV at the cycle's end, the clock falling at 539 ns) | — | — |
| clock slew at the DUT pins, rise (ps) | 40.0 | 48.7 | 0.821 | — |
| clock slew at the DUT pins, fall (ps) | 33.0 | 38.4 | 0.859 | — |

#### tt at 150 °C, VDD 1.2 V (`mos_tt`): `erla_tgff_1` beside `sg13g2_dfrbp_1`

S-7 bench: one `erla_inv_4` (Magic-extracted) driven by an ideal 500 MHz clock of 96.6 ps slew drives the clock pins of 10 DUTs; each Q loaded by 3 fF, D from ideal sources of 96.6 ps slew. Extractor: Magic ngspice() for the DUTs and the buffer. Power = mean VDD × I(VDD) of buffer + DUTs over 20 cycles after 2 warm-up cycles, ÷ 10. Setup and hold: SPEC S-5 (C-Q pushed out 10 % above settled, or no capture), to 1 ps. Leakage: one DUT, one operating point per state. Sizes: `erla_tgff_1` 24 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.64–1.12 µm; gates on CLK: NMOS 0.42 + PMOS 0.64 µm; `sg13g2_dfrbp_1` 34 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.42–1.12 µm; gates on CLK: NMOS 0.74 + PMOS 1.12 µm; buffer `erla_inv_4` 8 devices, L 0.13 µm, NMOS W 0.74–0.74, PMOS W 1.12–1.12 µm; gates on CLK: NMOS 2.96 + PMOS 4.48 µm.

| figure | `erla_tgff_1` | `sg13g2_dfrbp_1` | ratio | the S2CFF paper: S2CFF vs TGFF (45 nm; printed, never a pass mark) |
|---|---|---|---|---|
| clock power, 0 % activity, D = 0 (µW) | 14.33 | 17.29 | 0.829 | −41 % at 1V/1GHz (text on Fig. 27.8.5) |
| clock power, 0 % activity, D = 1 (µW) | 14.33 | 17.4 | 0.824 | — |
| total power, 20 % activity (µW) | 17.03 | 21.68 | 0.786 | −39 % at 1V/1GHz, −38 % at 0.4V/200MHz (text on Fig. 27.8.5) |
| energy per cycle, 20 % activity (fJ) | 34.06 | 43.35 | 0.786 | −32 % at 1.0V, −34 % at 0.4V (text on Fig. 27.8.5) |
| C-Q rise (ps) | 246.6 | 237.2 | 1.040 | — |
| C-Q fall (ps) | 290.3 | 234.3 | 1.239 | — |
| setup + C-Q, D rise (ps) | 367.6 | 465.5 | 0.790 | — |
| setup + C-Q, D fall (ps) | 370.9 | 432.5 | 0.857 | — |
| setup + C-Q, worst (ps) | 370.9 (D fall) | 465.5 (D rise) | 0.797 | 15.5 % faster at 1.0V (text on Fig. 27.8.6) |
| setup, D rise (ps) | 97.6 | 209.1 | 0.466 | — |
| setup, D fall (ps) | 54.2 | 174.6 | 0.311 | — |
| setup, worst (ps) | 97.6 (D rise) | 209.1 (D rise) | 0.466 | — |
| hold, D rise (ps) | -54.2 | -60.1 | 0.901 | — |
| hold, D fall (ps) | 9.1 | -53.5 | — | — |
| hold, worst (ps) | 9.1 (D fall) | -53.5 (D fall) | — | 3.4× smaller (3σ) at 0.32V (text on Fig. 27.8.3) |
| leakage, mean of the 8 states (pW) | 3.038e+04 | 5.148e+04 | 0.590 | −35 % at 1.0V (text on Fig. 27.8.6) |
| leakage, state !CLK&!D&!Q (pW) | 2.943e+04 | 4.196e+04 | 0.701 | — |
| leakage, state !CLK&!D&Q (pW) | 2.938e+04 | 5.941e+04 | 0.495 | — |
| leakage, state !CLK&D&!Q (pW) | 3.74e+04 | 5.611e+04 | 0.667 | — |
| leakage, state !CLK&D&Q (pW) | 2.53e+04 | 5.383e+04 | 0.470 | — |
| leakage, state CLK&!D&!Q (pW) | 2.726e+04 | 4.093e+04 | 0.666 | — |
| leakage, state CLK&!D&Q (pW) | 2.969e+04 | 5.422e+04 | 0.548 | — |
| leakage, state CLK&D&!Q (pW) | 3.71e+04 | 5.052e+04 | 0.734 | — |
| leakage, state CLK&D&Q (pW) | 2.747e+04 | 5.489e+04 | 0.501 | — |
| Vmin, 16-bit pattern at 1 MHz (mV) | 160 | 180 | 0.889 | — |
| what limits Vmin: at Vmin − 10 mV, the first wrong sample | 150 mV: the second pattern bit (1 → 0), DUT 0: Q 18 mV at mid-cycle; too slow (at the 0 rail 526 ns after its capture edge, the clock falling at 547 ns) | 170 mV: the first pattern bit (0 → 1), DUT 0: Q 130 mV at mid-cycle; not captured (7 mV at the cycle's end, the clock falling at 545 ns) | — | — |
| clock slew at the DUT pins, rise (ps) | 47.2 | 59.1 | 0.798 | — |
| clock slew at the DUT pins, fall (ps) | 40.4 | 48.3 | 0.836 | — |

#### slow at -40 °C, VDD 1.08 V (`mos_ss`): `erla_tgff_1` beside `sg13g2_dfrbp_1`

S-7 bench: one `erla_inv_4` (Magic-extracted) driven by an ideal 500 MHz clock of 96.6 ps slew drives the clock pins of 10 DUTs; each Q loaded by 3 fF, D from ideal sources of 96.6 ps slew. Extractor: Magic ngspice(hrhc) for the DUTs and the buffer. Power = mean VDD × I(VDD) of buffer + DUTs over 20 cycles after 2 warm-up cycles, ÷ 10. Setup and hold: SPEC S-5 (C-Q pushed out 10 % above settled, or no capture), to 1 ps. Leakage: one DUT, one operating point per state. Sizes: `erla_tgff_1` 24 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.64–1.12 µm; gates on CLK: NMOS 0.42 + PMOS 0.64 µm; `sg13g2_dfrbp_1` 34 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.42–1.12 µm; gates on CLK: NMOS 0.74 + PMOS 1.12 µm; buffer `erla_inv_4` 8 devices, L 0.13 µm, NMOS W 0.74–0.74, PMOS W 1.12–1.12 µm; gates on CLK: NMOS 2.96 + PMOS 4.48 µm.

| figure | `erla_tgff_1` | `sg13g2_dfrbp_1` | ratio | the S2CFF paper: S2CFF vs TGFF (45 nm; printed, never a pass mark) |
|---|---|---|---|---|
| clock power, 0 % activity, D = 0 (µW) | 11.74 | 14.05 | 0.836 | −41 % at 1V/1GHz (text on Fig. 27.8.5) |
| clock power, 0 % activity, D = 1 (µW) | 11.75 | 14.11 | 0.833 | — |
| total power, 20 % activity (µW) | 13.87 | 17.48 | 0.793 | −39 % at 1V/1GHz, −38 % at 0.4V/200MHz (text on Fig. 27.8.5) |
| energy per cycle, 20 % activity (fJ) | 27.74 | 34.96 | 0.793 | −32 % at 1.0V, −34 % at 0.4V (text on Fig. 27.8.5) |
| C-Q rise (ps) | 402.2 | 398.3 | 1.010 | — |
| C-Q fall (ps) | 475.0 | 387.7 | 1.225 | — |
| setup + C-Q, D rise (ps) | 600.5 | 772.3 | 0.778 | — |
| setup + C-Q, D fall (ps) | 605.1 | 739.0 | 0.819 | — |
| setup + C-Q, worst (ps) | 605.1 (D fall) | 772.3 (D rise) | 0.784 | 15.5 % faster at 1.0V (text on Fig. 27.8.6) |
| setup, D rise (ps) | 160.9 | 338.3 | 0.476 | — |
| setup, D fall (ps) | 86.7 | 317.1 | 0.273 | — |
| setup, worst (ps) | 160.9 (D rise) | 338.3 (D rise) | 0.476 | — |
| hold, D rise (ps) | -86.7 | 3.5 | — | — |
| hold, D fall (ps) | 29.7 | -47.8 | — | — |
| hold, worst (ps) | 29.7 (D fall) | 3.5 (D rise) | 8.561 | 3.4× smaller (3σ) at 0.32V (text on Fig. 27.8.3) |
| leakage, mean of the 8 states (pW) | 13.16 | 22.65 | 0.581 | −35 % at 1.0V (text on Fig. 27.8.6) |
| leakage, state !CLK&!D&!Q (pW) | 13.03 | 22.21 | 0.587 | — |
| leakage, state !CLK&!D&Q (pW) | 14.58 | 21.39 | 0.682 | — |
| leakage, state !CLK&D&!Q (pW) | 11.76 | 22.78 | 0.516 | — |
| leakage, state !CLK&D&Q (pW) | 13.27 | 21.9 | 0.606 | — |
| leakage, state CLK&!D&!Q (pW) | 12.96 | 23 | 0.564 | — |
| leakage, state CLK&!D&Q (pW) | 13.92 | 23.42 | 0.594 | — |
| leakage, state CLK&D&!Q (pW) | 12.42 | 23.05 | 0.539 | — |
| leakage, state CLK&D&Q (pW) | 13.34 | 23.44 | 0.569 | — |
| Vmin, 16-bit pattern at 1 MHz (mV) | 480 | 480 | 1.000 | — |
| what limits Vmin: at Vmin − 10 mV, the first wrong sample | 470 mV: the second pattern bit (1 → 0), DUT 0: Q 507 mV at mid-cycle; too slow (at the 0 rail 626 ns after its capture edge, the clock falling at 521 ns) | 470 mV: the first pattern bit (0 → 1), DUT 0: Q 0 mV at mid-cycle; not captured (0 mV at the cycle's end, the clock falling at 527 ns) | — | — |
| clock slew at the DUT pins, rise (ps) | 42.6 | 56.6 | 0.752 | — |
| clock slew at the DUT pins, fall (ps) | 34.3 | 44.0 | 0.780 | — |

#### slow at 150 °C, VDD 1.08 V (`mos_ss`): `erla_tgff_1` beside `sg13g2_dfrbp_1`

S-7 bench: one `erla_inv_4` (Magic-extracted) driven by an ideal 500 MHz clock of 96.6 ps slew drives the clock pins of 10 DUTs; each Q loaded by 3 fF, D from ideal sources of 96.6 ps slew. Extractor: Magic ngspice(hrhc) for the DUTs and the buffer. Power = mean VDD × I(VDD) of buffer + DUTs over 20 cycles after 2 warm-up cycles, ÷ 10. Setup and hold: SPEC S-5 (C-Q pushed out 10 % above settled, or no capture), to 1 ps. Leakage: one DUT, one operating point per state. Sizes: `erla_tgff_1` 24 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.64–1.12 µm; gates on CLK: NMOS 0.42 + PMOS 0.64 µm; `sg13g2_dfrbp_1` 34 devices, L 0.13 µm, NMOS W 0.42–0.74, PMOS W 0.42–1.12 µm; gates on CLK: NMOS 0.74 + PMOS 1.12 µm; buffer `erla_inv_4` 8 devices, L 0.13 µm, NMOS W 0.74–0.74, PMOS W 1.12–1.12 µm; gates on CLK: NMOS 2.96 + PMOS 4.48 µm.

| figure | `erla_tgff_1` | `sg13g2_dfrbp_1` | ratio | the S2CFF paper: S2CFF vs TGFF (45 nm; printed, never a pass mark) |
|---|---|---|---|---|
| clock power, 0 % activity, D = 0 (µW) | 11.65 | 13.93 | 0.836 | −41 % at 1V/1GHz (text on Fig. 27.8.5) |
| clock power, 0 % activity, D = 1 (µW) | 11.65 | 13.99 | 0.833 | — |
| total power, 20 % activity (µW) | 13.8 | 17.4 | 0.793 | −39 % at 1V/1GHz, −38 % at 0.4V/200MHz (text on Fig. 27.8.5) |
| energy per cycle, 20 % activity (fJ) | 27.6 | 34.8 | 0.793 | −32 % at 1.0V, −34 % at 0.4V (text on Fig. 27.8.5) |
| C-Q rise (ps) | 389.4 | 373.6 | 1.042 | — |
| C-Q fall (ps) | 460.0 | 371.6 | 1.238 | — |
| setup + C-Q, D rise (ps) | 574.3 | 736.3 | 0.780 | — |
| setup + C-Q, D fall (ps) | 578.7 | 690.2 | 0.839 | — |
| setup + C-Q, worst (ps) | 578.7 (D fall) | 736.3 (D rise) | 0.786 | 15.5 % faster at 1.0V (text on Fig. 27.8.6) |
| setup, D rise (ps) | 147.6 | 332.4 | 0.444 | — |
| setup, D fall (ps) | 76.3 | 282.9 | 0.270 | — |
| setup, worst (ps) | 147.6 (D rise) | 332.4 (D rise) | 0.444 | — |
| hold, D rise (ps) | -78.2 | -37.4 | 2.091 | — |
| hold, D fall (ps) | 29.0 | -58.9 | — | — |
| hold, worst (ps) | 29.0 (D fall) | -37.4 (D rise) | — | 3.4× smaller (3σ) at 0.32V (text on Fig. 27.8.3) |
| leakage, mean of the 8 states (pW) | 5508 | 8859 | 0.622 | −35 % at 1.0V (text on Fig. 27.8.6) |
| leakage, state !CLK&!D&!Q (pW) | 5746 | 7705 | 0.746 | — |
| leakage, state !CLK&!D&Q (pW) | 4465 | 9735 | 0.459 | — |
| leakage, state !CLK&D&!Q (pW) | 7234 | 9493 | 0.762 | — |
| leakage, state !CLK&D&Q (pW) | 4587 | 9185 | 0.499 | — |
| leakage, state CLK&!D&!Q (pW) | 5060 | 7314 | 0.692 | — |
| leakage, state CLK&!D&Q (pW) | 4940 | 8953 | 0.552 | — |
| leakage, state CLK&D&!Q (pW) | 6759 | 8906 | 0.759 | — |
| leakage, state CLK&D&Q (pW) | 5273 | 9581 | 0.550 | — |
| Vmin, 16-bit pattern at 1 MHz (mV) | 260 | 260 | 1.000 | — |
| what limits Vmin: at Vmin − 10 mV, the first wrong sample | 250 mV: the second pattern bit (1 → 0), DUT 0: Q 178 mV at mid-cycle; too slow (at the 0 rail 586 ns after its capture edge, the clock falling at 540 ns) | 250 mV: the first pattern bit (0 → 1), DUT 0: Q 85 mV at mid-cycle; too slow (at the 1 rail 566 ns after its capture edge, the clock falling at 553 ns) | — | — |
| clock slew at the DUT pins, rise (ps) | 50.2 | 66.8 | 0.752 | — |
| clock slew at the DUT pins, fall (ps) | 42.3 | 53.3 | 0.793 | — |
<!-- s7:end -->
