"""The Liberty writer/reader and the committed-vs-regenerated gate (SPEC S-5, S-6.5).

The gate (erla.liberty.flat + compare) is tried with the changes kept in
tests/cases/liberty_gates.toml: every structural item (indices, templates, function, sense,
type, related pins, directions, units, thresholds, when labels, pg_pins) changed in a written
and re-parsed copy is reported by name, and every measured number has a case just past its
gate on each side. The gates are read from SPEC.md S-6.5 ("within 1 % (or 0.5 ps)") through
erla.specmd, not from spec/erla.toml, so a wrong spec file value fails here.
"""
from __future__ import annotations

import tomllib

import numpy as np
import pytest

from erla import char, kit, liberty, spec, specmd

CONV = spec.conventions()
LO, HI, MID = CONV["slew_lower"], CONV["slew_upper"], CONV["delay_threshold"]
CASES = tomllib.loads((spec.ROOT / "tests" / "cases" / "liberty_gates.toml").read_text())
GATES = specmd.read()["gates"]                  # SPEC.md S-6.5: lib_rel (fraction), lib_abs (ns)


def _data(seed: int = 1) -> dict:
    """One corner's library data with erla_inv_1 and made-up numbers (fixed seed: stable)."""
    rng = np.random.default_rng(seed)
    slews, loads = char.index_slews(), char.index_loads(1)
    tab = lambda k: (k * (1 + rng.random((7, 7)))).tolist()   # noqa: E731
    pins = {
        "A": {"direction": "input", "capacitance": 0.0031, "rise_capacitance": 0.0032,
              "fall_capacitance": 0.0030, "rise_capacitance_range": (0.0028, 0.0035),
              "fall_capacitance_range": (0.0027, 0.0034), "max_transition": slews[-1]},
        "Y": {"direction": "output", "function": "!A", "max_transition": slews[-1],
              "max_capacitance": loads[-1],
              "timing": [{"related_pin": "A", "timing_sense": "negative_unate",
                          "timing_type": "combinational",
                          "tables": {g: tab(0.1) for g in liberty.TABLE_GROUPS}}],
              "internal_power": [{"related_pin": "A",
                                  "tables": {g: tab(-0.001) for g in liberty.POWER_GROUPS}}]}}
    return {"name": "erla_stdcell_typ_1p20V_27C", "process": 1.0, "voltage": 1.2,
            "temperature": 27.0, "slews": slews, "loads": loads,
            "thresholds": {"delay": MID, "lower": LO, "upper": HI, "derate": 1.0},
            "cells": {"erla_inv_1": {"area": 5.4432, "cell_leakage_power": 64.2,
                                     "leakage": [("!A&Y", 42.9), ("A&!Y", 85.4)], "pins": pins}}}


def _keys(report: list[str]) -> list[str]:
    """The keys of compare's report lines ('key: what differs')."""
    return [line.split(": ", 1)[0] for line in report]


# ---------------------------------------------------------------- writer and reader
def test_liberty_round_trip():
    d = _data()
    text = liberty.write_library(d)
    lib = liberty.parse(text)
    f = liberty.flat(lib)
    t = d["cells"]["erla_inv_1"]["pins"]["Y"]["timing"][0]["tables"]
    got = f["erla_inv_1/Y/timing[A,combinational]/cell_rise"]
    assert got.shape == (7, 7)
    assert np.allclose(got, t["cell_rise"], rtol=1e-4, atol=0)        # 5 significant digits
    assert f["erla_inv_1/A/rise_capacitance"] == 0.0032
    assert f["erla_inv_1/leakage_power[A&!Y]"] == 85.4
    assert f["erla_inv_1/Y/max_capacitance"] == d["loads"][-1]
    assert f["erla_inv_1/Y/max_transition"] == d["slews"][-1]
    assert f["erla_inv_1/Y/timing[A,combinational]/cell_rise/index_2"].tolist() == d["loads"]
    assert f["erla_inv_1/Y/function"] == "!A" and f["library/time_unit"] == "1ns"
    # writer -> reader -> writer is byte-stable, and merge keeps other cells
    again = liberty.write_library(liberty.library_data(lib))
    assert again == text
    assert liberty.write_library(_data()) == text
    assert liberty.compare(f, liberty.flat(liberty.parse(again))) == []


def test_liberty_round_trip_keeps_each_cells_index():
    """A drive-4 cell beside a drive-1 cell: its tables carry the loads x 4 (SPEC S-5), the
    templates stay drive 1's, the text is byte-stable, and flat(cells=...) keeps the header."""
    d = _data()
    inv4 = dict(d["cells"]["erla_inv_1"], loads=char.index_loads(4))
    d["cells"]["erla_inv_4"] = inv4
    text = liberty.write_library(d)
    lib = liberty.parse(text)
    assert liberty.write_library(liberty.library_data(lib)) == text
    f = liberty.flat(lib)
    assert f["erla_inv_4/Y/timing[A,combinational]/cell_fall/index_2"].tolist() == char.index_loads(4)
    assert f["erla_inv_1/Y/timing[A,combinational]/cell_fall/index_2"].tolist() == char.index_loads(1)
    assert f["library/lu_table_template[TIMING_DELAY_7x7ds1]/index_2"].tolist() == char.index_loads(1)
    one = liberty.flat(lib, cells=["erla_inv_1"])
    assert not any(k.startswith("erla_inv_4/") for k in one)
    assert "library/time_unit" in one and "erla_inv_1/area" in one


def test_liberty_header_like_the_kit():
    text = liberty.write_library(_data())
    lib = liberty.parse(text)
    assert lib.args == ["erla_stdcell_typ_1p20V_27C"]
    for k, v in {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA",
                 "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm",
                 "slew_lower_threshold_pct_rise": "20", "slew_upper_threshold_pct_fall": "80",
                 "input_threshold_pct_rise": "50", "slew_derate_from_library": "1"}.items():
        assert lib.get(k) == v, k
    assert lib.attrs["capacitive_load_unit"][0] == ["1", "pf"]
    for t in ("TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"):
        assert lib.sub("lu_table_template", t)
    for t in ("POWER_7x7ds1", "passive_POWER_7x1ds1"):
        assert lib.sub("power_lut_template", t)
    kitlib = liberty.read(kit.path("lib_typ"), cells=["sg13g2_inv_1"])
    for kind in ("lu_table_template", "power_lut_template"):
        assert {g.args[0] for g in kitlib.sub(kind)} == {g.args[0] for g in lib.sub(kind)}
    cell = lib.one("cell", "erla_inv_1")
    assert {g.args[0] for g in cell.sub("pg_pin")} == {"VDD", "VSS"}
    assert [g.get("when") for g in cell.sub("leakage_power")] == ["!A&Y", "A&!Y"]
    y = cell.one("pin", "Y")
    assert y.one("timing").get("timing_sense") == "negative_unate"


def test_kit_liberty_parses():
    lib = liberty.read(kit.path("lib_typ"))
    assert len(lib.sub("cell")) > 50
    f = liberty.flat(lib)
    assert f["sg13g2_inv_1/Y/timing[A,combinational]/cell_rise"].shape == (7, 7)
    assert f["sg13g2_inv_1/Y/function"] == "!(A)"


# ---------------------------------------------------------------- the gate (S-6.5)
def test_liberty_gate_catches_changes():
    """An unchanged copy passes; a halved delay (S-6.7) and a dropped value are reported."""
    f = liberty.flat(liberty.parse(liberty.write_library(_data())))
    assert liberty.compare(dict(f), f) == []
    key = "erla_inv_1/Y/timing[A,combinational]/cell_fall"
    g = dict(f)
    g[key] = f[key] * 0.5
    bad = liberty.compare(g, f)
    assert len(bad) == 49 and set(_keys(bad)) == {f"{key}[{i}]" for i in range(49)}
    g = dict(f)
    del g["erla_inv_1/A/capacitance"]
    assert liberty.compare(g, f) == ["erla_inv_1/A/capacitance: only in regenerated"]


def _mutate(text: str, case: dict) -> str:
    """The first case['old'] at or after the first case['after'] replaced by case['new']."""
    i = text.index(case["old"], text.index(case.get("after", "")))
    return text[:i] + case["new"] + text[i + len(case["old"]):]


@pytest.mark.parametrize("case", CASES["structure"], ids=lambda c: c["name"])
def test_structure_change_is_reported(case):
    """Text and indices must match exactly: the change is reported under the item's key."""
    text = liberty.write_library(_data())
    changed = _mutate(text, case)
    assert changed != text
    bad = liberty.compare(liberty.flat(liberty.parse(changed)), liberty.flat(liberty.parse(text)))
    assert any(case["reported"] in k for k in _keys(bad)), bad


def _number_cases():
    for c in CASES["number"]:
        for times in c["caught"]:
            yield pytest.param(c, times, True, id=f"{c['name']}: {times:+g} x gate is caught")
        for times in c["passed"]:
            yield pytest.param(c, times, False, id=f"{c['name']}: {times:+g} x gate passes")


def _set(value, at, x: float):
    if at is None:
        return x
    out = np.array(value, dtype=float)
    out[tuple(at)] = x
    return out


@pytest.mark.parametrize("case, times, caught", list(_number_cases()))
def test_number_change_against_the_gate(case, times, caught):
    """The key's value is `base` on the regenerated side and base + times x gate on the
    committed side (gate: 1 % of base, or 0.5 ps, as SPEC.md S-6.5 states them)."""
    f = liberty.flat(liberty.parse(liberty.write_library(_data())))
    key, at, base = case["key"], case.get("at"), case["base"]
    step = GATES["lib_rel"] * base if case["side"] == "rel" else GATES["lib_abs"]
    regen, committed = dict(f), dict(f)
    regen[key] = _set(f[key], at, base)
    committed[key] = _set(f[key], at, base + times * step)
    bad = liberty.compare(committed, regen)
    if caught:
        assert bad and all(k.startswith(key) for k in _keys(bad)), bad
    else:
        assert bad == []
        # and only this side let it through: with that side off the change is reported
        off = {"rel": 0.0} if case["side"] == "rel" else {"abs_time": 0.0}
        assert liberty.compare(committed, regen, **off) != []
