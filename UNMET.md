# UNMET — figures not yet met

The one list of SPEC figures ERLA does not yet produce or meet. CI prints it; no release is cut
while it holds a row. Each row names the SPEC item and the issue that will take it.

| SPEC | figure | state |
|---|---|---|
| S-2 lab 2, S-5 | `erla_tgff_1` sequential Liberty (CLK→Q arcs, setup/hold, `ff` group, pin caps, leakage) and its Verilog delays | layout signed off (DRC, abutment, LVS, LEF, originality, function at tt and slow); Liberty not built yet |
| S-2 lab 2, S-7 | `erla_tgff_1` baseline figures (clock power, power at 20 % activity, C-Q, setup + C-Q, hold, leakage, Vmin) | not built yet |
| S-2 lab 3 | `erla_tspc_1` QN glitch peak (mV) and energy (fJ) | not built yet |
| S-2 lab 4, S-7 | `erla_s2cff_1` figures beside TGFF and `sg13g2_dfrbp_1`; width ≤ TGFF + 0.48 µm | not built yet |
| S-2 lab 5 | `erla_s2cff2_dh` both bits' figures; clock pin cap vs two single cells | not built yet |
| S-2 lab 6, S-8 | `erla_block` with every ERLA row cell (8-bit shift register + 4-bit counter) | spine only: 4-bit shift register of kit flip-flops with `erla_inv_1` and `erla_inv_4`; `erla_tgff_1` joins with its Liberty |
| S-4 | `make temp-sweep` (tt and slow at −40 °C and 150 °C) | not built yet |
