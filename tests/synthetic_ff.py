"""A synthetic erla_tgff_1 (MADE-UP numbers, never written into lib/) for the Liberty, Verilog,
OpenSTA and yosys tests: the flip-flop entries in every form the writer and readers must handle,
independent of what the characterizer measured. Imported by those test files; not a test."""
from __future__ import annotations

import copy
from pathlib import Path

import numpy as np

from erla import char, liberty, spec

CONV = spec.conventions()
# MADE-UP NUMBERS, for the writer/reader and the views' tests only (tests/test_verilog.py,
# tests/test_sta_reads.py and tests/test_yosys_map.py import these): not a characterization,
# never written to lib/. Plain formulas of the index points, chosen so that the checks can tell
# every entry from its partner: setup > 0 > hold at the fast corner, fall = 1.3 x rise, every
# value at least 2 ps away from 0 (so a halved value passes no 0.5 ps gate).
FF = "erla_tgff_1"


def synthetic_ff(drive: int = 1) -> dict:
    """A rising-edge D flip-flop (D, CLK -> Q) in the issue 7 data contract, numbers MADE UP."""
    slews, loads, cs = char.index_slews(), char.index_loads(drive), CONV["constraint_slews"]
    grid = lambda f: [[round(f(a, b), 6) for b in loads] for a in slews]            # noqa: E731
    cgrid = lambda f: [[round(f(d, c), 6) for c in cs] for d in cs]                 # noqa: E731
    cap = {"capacitance": 0.0021, "rise_capacitance": 0.0022, "fall_capacitance": 0.0020,
           "rise_capacitance_range": (0.0019, 0.0024), "fall_capacitance_range": (0.0018, 0.0023),
           "max_transition": slews[-1]}
    passive = lambda k: {"rise_power": [round(k * (1 + s), 6) for s in slews],       # noqa: E731
                         "fall_power": [round(1.3 * k * (1 + s), 6) for s in slews]}
    return {
        "area": 32.6592, "slews": slews, "loads": loads,
        "cell_leakage_power": 100.5,                                  # the 8 states' mean
        "leakage": [(f"{'' if c else '!'}CLK&{'' if d else '!'}D&{'' if q else '!'}Q", 90.0 + 3 * k)
                    for k, (c, d, q) in enumerate((c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1))],
        "ff": {"iq": "IQ", "iqn": "IQN", "clocked_on": "CLK", "next_state": "D"},
        "pins": {
            "Q": {"direction": "output", "function": "IQ", "max_capacitance": loads[-1],
                  "max_transition": slews[-1],
                  "timing": [{"related_pin": "CLK", "timing_sense": "non_unate", "timing_type": "rising_edge",
                              "tables": {"cell_rise": grid(lambda s, c: 0.15 + 0.2 * s + 3.0 * c),
                                         "rise_transition": grid(lambda s, c: 0.03 + 0.05 * s + 6.0 * c),
                                         "cell_fall": grid(lambda s, c: 0.17 + 0.25 * s + 2.5 * c),
                                         "fall_transition": grid(lambda s, c: 0.025 + 0.04 * s + 5.0 * c)}}],
                  "internal_power": [{"related_pin": "CLK",
                                      "tables": {"rise_power": grid(lambda s, c: 0.004 + 0.001 * s + 0.01 * c),
                                                 "fall_power": grid(lambda s, c: 0.005 + 0.001 * s + 0.01 * c)}}]},
            "CLK": {"direction": "input", "clock": True, **cap,
                    "timing": [{"related_pin": "CLK", "timing_type": "min_pulse_width",
                                "tables": {"rise_constraint": [round(0.09 + 0.4 * c, 6) for c in cs],
                                           "fall_constraint": [round(1.3 * (0.09 + 0.4 * c), 6) for c in cs]}}],
                    "internal_power": [{"when": "!D&!Q", "tables": passive(0.0021)},
                                       {"when": "D&Q", "tables": passive(0.0025)}]},
            "D": {"direction": "input", "nextstate_type": "data", **cap,
                  "timing": [{"related_pin": "CLK", "timing_type": "hold_rising",
                              "tables": {"rise_constraint": cgrid(lambda d, c: -0.03 - 0.08 * d + 0.03 * c),
                                         "fall_constraint": cgrid(lambda d, c: 1.3 * (-0.03 - 0.08 * d + 0.03 * c))}},
                             {"related_pin": "CLK", "timing_type": "setup_rising",
                              "tables": {"rise_constraint": cgrid(lambda d, c: 0.06 + 0.1 * d - 0.02 * c),
                                         "fall_constraint": cgrid(lambda d, c: 1.3 * (0.06 + 0.1 * d - 0.02 * c))}}],
                  "internal_power": [{"when": "CLK", "tables": passive(0.0011)},
                                     {"when": "!CLK", "tables": passive(0.0016)}]}}}


def synthetic_library(corner: str = "tt", ff: dict | None = None) -> dict:
    """The committed Liberty of `corner` (its inverters, as characterized) plus the synthetic
    flip-flop (MADE-UP numbers; the slow corner's slower by 1.4 x, so the slots differ)."""
    data = liberty.library_data(liberty.read(spec.ROOT / "lib" / spec.corner(corner)["lib"]))
    cell = ff or synthetic_ff()
    if corner != "tt" and ff is None:
        cell = _scaled(cell, 1.4)
    return {**data, "cells": {**data["cells"], FF: cell}}


def ff_liberty(corner: str, folder) -> Path:
    """The Liberty file of `corner` holding the flip-flop: the committed one once the
    characterizer has written the cell into lib/; until then the committed cells plus the
    synthetic flip-flop (MADE-UP numbers), written to `folder` (a tmp_path)."""
    committed = spec.ROOT / "lib" / spec.corner(corner)["lib"]
    if liberty.parse(committed.read_text()).sub("cell", FF):
        return committed
    p = Path(folder) / spec.corner(corner)["lib"]
    p.write_text(liberty.write_library(synthetic_library(corner)))
    return p


def _scaled(cell: dict, k: float) -> dict:
    """A copy of a cell dict with every timing table value (delays, transitions, constraints)
    multiplied by k."""
    out = copy.deepcopy(cell)
    for p in out["pins"].values():
        for t in p.get("timing", []):
            t["tables"] = {g: (np.array(v) * k).round(6).tolist() for g, v in t["tables"].items()}
    return out
