"""The S-7 flip-flop bench: one Magic-extracted erla_inv_4 clock buffer driving the clock pins of
ten Magic-extracted DUTs (the S2CFF paper's one-buffer, ten-DUT setup), every figure of SPEC S-7
at a corner point of SPEC S-4.

    python3 -m erla.ffbench --dut erla_tgff_1            (make bench DUT=erla_tgff_1)
    python3 -m erla.ffbench.report [--sweep] [--render]  (make figures / make temp-sweep)

One module per concern, each doc stating its definitions:
``dut`` (the DUTs as data, benches/ffbench/duts.toml; layout, extraction, sizes), ``deck`` (the
bench circuit, the sources, one ngspice run and its waveforms), ``power`` (clock power, power at
20 % activity, C-Q and the clock edge), ``timing`` (setup, hold and setup + C-Q, the ten DUTs as
ten trials of a search), ``leakage`` (the 8 static states), ``vmin`` (the lowest supply on the
10 mV grid), ``figures`` (every task of a DUT at a point in a process pool, the worsts named),
``report`` (the tables beside the kit's sg13g2_dfrbp_1 and the S2CFF paper's gains, the committed
JSON). It is checked by a separately written simulation, erla.indep.ffbench.
"""
