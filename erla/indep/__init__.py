"""Independent benches: every Liberty entry type re-simulated apart from the characterizer
(SPEC S-6.5, S-6.10), split by concern:

* ``common``: the re-simulation gate, the kit driver tuned to a slew (``tune``), time steps and
  thresholds, workers;
* ``comb``: single-input cells (the inverters): delays, transitions, power, pin capacitance,
  leakage and limits against a Liberty (``check``, ``simulate``, ``rows``);
* ``seq``: flip-flops (D, CLK, Q): CLK->Q, setup, hold, min pulse width, internal power,
  leakage per state and pin capacitance against a Liberty or a characterizer's dict;
* ``__main__``: the command line, ``python3 -m erla.indep --cell C --gds G [--lib-dir lib/]``.

``from erla import indep`` gives the common and comb names (``indep.check``, ``indep.view`` ...)
and the sequential bench as ``indep.seq``.
"""
from . import comb, common, seq  # noqa: F401
from .comb import (POWER, RISE_FALL_PAIRS, TIMING, TOL_CAP, TOL_LEAK, TOL_POWER, Dut, View,  # noqa: F401
                   check, compare, drivers, dut, edge, figure_load, load, points, rows, simulate,
                   static, view)
from .common import (C_TUNE_MAX, DRIVERS, SETTLE_TOL, SETTLE_TRIES, SLEW_MATCH, STEP_MAX,  # noqa: F401
                     STEP_MIN, STEP_PER_SLEW, T0, TUNE_STEPS, IndepError, Load, Tuned, gates,
                     resim_ok, tune)
