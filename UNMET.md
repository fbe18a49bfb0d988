# UNMET — figures not yet met

The one list of SPEC figures ERLA does not yet produce or meet. CI prints it; no release is cut
while it holds a row. Each row names the SPEC item and the issue that will take it.

| SPEC | figure | state |
|---|---|---|
| S-5 (issue 7) | `sg13g2_dfrbpq_1` calibration, two of 32 setup/hold points outside the 10 ps gate: `slow hold_rising fall_constraint (0.0186, 0.51636)` ours 82.8 ps, kit 94.6 ps (−11.8 ps); `slow hold_rising fall_constraint (0.51636, 0.51636)` ours −120.0 ps, kit −106.9 ps (−13.0 ps) | every other point within 10 ps (README). Measured on the first point: the kit's 94.6 ps is where our CLK→Q is pushed out 6.6 % above settled (ours, at the S-5 10 %: 82.8 ps), where at the figure load two other points needed 15–20 % to reach the kit's values (that is why setup and hold are measured at the load index's middle point, `erla.char.seq.constraint_load`): the kit's push-out reference is not uniformly the one S-5 states (its CLK→Q tables also read 3–5 % above ours on its own schematic). Not widened; the S-5 criterion is kept |
| S-2 lab 3 | `erla_tspc_1` QN glitch peak (mV) and energy (fJ) | not built yet |
| S-2 lab 4, S-7 | `erla_s2cff_1` figures beside TGFF and `sg13g2_dfrbp_1`; width ≤ TGFF + 0.48 µm | not built yet |
| S-2 lab 5 | `erla_s2cff2_dh` both bits' figures; clock pin cap vs two single cells | not built yet |
| S-2 lab 6 | lab 6 (its grader) | `erla_block` is the lab-6 circuit in small form (8-bit shift register, 4-bit counter, every flip-flop `erla_tgff_1`); the lab folder and grader are not built, and the later flip-flops join with their labs |
| S-2 phase 2 | `erla_acff_1` (22T ACFF) and its activity lab (power at 0/20/50/100 %), `erla_s2cff_scan_1`, `erla_s2cff_rst_1`, `erla_s2cff4_dh`, the flip-flop-ring C-Q lab | not built yet |
| S-9 | broken submissions: S2CFF with M15 removed and its stack closed, net2's precharge M8 disconnected (lab 4), a double-height cell with VDD on an outer rail (lab 5) | not built yet (their labs are not); D and CLK swapped and the TGFF clock inverter cut are lab 2's, built |
| S-6.5 (issue 13) | `min_pulse_width` written as the lesser of capturing 0 and 1 (min for max) on a regenerated Liberty | caught only by the characterizer's unit test on unequal inputs (`tests/test_char_seq.py::test_min_pulse_width_is_the_worse_capture`, kept fault `char_seq_mpw_lesser`); on `erla_tgff_1` the two captures lie about 1 ps apart, under the independent bench's 10 ps constraint tolerance, so no independent check of the committed Liberty can tell; a skewed variant where they differ by well over 10 ps is not built |
| S-6.5 (issue 13) | the independent bench's setup, hold and pulse-width tolerance is 5 % or 10 ps (`erla/indep/seqview.py`, set from the issue 7 kit calibration), wider than the 2 ps S-6.5 gives a re-simulated arc | not changed: whether S-6.5's 5 % / 2 ps applies to constraint entries is not settled; CLK→Q and transitions use S-6.5's 5 % / 2 ps |
| S-6.10 (issue 7 item 4) | the independent flip-flop bench's own calibration: `python3 -m erla.indep --kit-cell sg13g2_dfrbpq_1` (the kit's CDL schematic against the kit's own Liberty, `reports/indep_kit_calibration.txt`) | not run in CI, and outside the bench's gates on many rows, read off that run: at both corners Q fall_power at the figure point (ratio 0.937 tt, 0.936 slow), the CLK and D internal power rows (CLK `D&Q` fall_power 0.45 tt and 0.36 slow at the figure slew), D and CLK fall capacitance (0.89–1.11), every leakage state (0.92–0.93 tt, 0.986–0.988 slow); at slow hold at the far corner (−374.8 / −256.8 ps kit, −413.0 / −324.7 ps bench) and hold fall_constraint at the off point (−276.3 / −298.8 ps), and Q fall_power at the new CLK→Q off point (2.5074 ns, 0.001 pF: 0.946). Setup, pulse width, CLK→Q and transitions at every point, and hold at tt, lie within. Not changed in this round (issues 32–35); which differences are the kit characterizer's conventions and which the bench's is not settled |
| S-6.12 | CI within 60 minutes on 2 cores | not met on this machine: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone took 5801 s (97 min, 1355 passed, green) at e10174c, its first 51 minutes beside a CI run of the same commit on the other six cores (3070 s, green); alone on the machine it took 3868 s at b29d54d, 3956 s at ca8918a and 4196 s at d72a339. Per file on 2 cores, d72a339 → e10174c: `test_char.py` 738 → 1211 s (the flip-flop's CLK→Q runs rerun with Q's own edge's step, issue 34), `test_ffbench.py` 1036 → 1300 s, `test_graders.py` 781 → 862 s, `test_signoff.py` 171 → 321 s (the issue 33 case), `test_indep_seq.py` 271 → 453 s (CLK→Q off the diagonal, issue 35); the share of the run beside it was not measured apart. Idle core time at d72a339: 363 core-seconds of two cores (`/proc/stat` every 5 s), so more runs side by side would save at most about 180 s. Not met by dropping a check; the time is printed by every CI run |
