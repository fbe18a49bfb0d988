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
from synthetic_ff import FF, synthetic_ff, synthetic_library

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


def _gate_data() -> dict:
    """The gate tests' library: erla_inv_1 of _data() and the synthetic flip-flop."""
    d = _data()
    return {**d, "cells": {**d["cells"], FF: synthetic_ff()}}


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


@pytest.mark.parametrize("name", spec.corners())
def test_committed_library_round_trip(name):
    """The committed file is what the writer writes from its own data, byte for byte."""
    text = (spec.ROOT / "lib" / spec.corner(name)["lib"]).read_text()
    assert liberty.write_library(liberty.library_data(liberty.parse(text))) == text


# ---------------------------------------------------------------- flip-flops
def test_flipflop_round_trip(tmp_path):
    """The synthetic flip-flop (made-up numbers) written, read back and written again: byte-
    stable, every entry back in the dict, and merge_cells keeps it when the inverters are rewritten."""
    d = synthetic_library("tt")
    text = liberty.write_library(d)
    back = liberty.library_data(liberty.parse(text))
    assert liberty.write_library(back) == text
    want, got = d["cells"][FF], back["cells"][FF]
    assert got["ff"] == want["ff"] and got["leakage"] == want["leakage"]
    assert set(got["pins"]) == {"D", "CLK", "Q"}
    for p, pin in want["pins"].items():
        assert set(got["pins"][p]) == set(pin), p
        for what in ("timing", "internal_power"):
            for g, w in zip(got["pins"][p][what], pin[what]):
                assert {k: v for k, v in g.items() if k != "tables"} == {k: v for k, v in w.items() if k != "tables"}
                assert g["tables"].keys() == w["tables"].keys()
                for t in w["tables"]:
                    assert np.allclose(g["tables"][t], w["tables"][t], rtol=1e-4, atol=0), (p, what, t)
    assert got["pins"]["CLK"]["clock"] is True and got["pins"]["D"]["nextstate_type"] == "data"
    lib = tmp_path / "lib.lib"
    lib.write_text(text)
    inv_only = {**d, "cells": {k: v for k, v in d["cells"].items() if k != FF}}
    assert liberty.write_library(liberty.merge_cells(lib, inv_only)) == text


def test_flipflop_like_the_kits_dfrbpq():
    """Its groups, attributes, timing types, templates and table indices are those of the kit's
    sg13g2_dfrbpq_1 (which has RESET_B besides: its own entries are left out)."""
    ours = liberty.flat(liberty.parse(liberty.write_library(synthetic_library("tt"))), cells=[FF])
    kit_cell = "sg13g2_dfrbpq_1"
    theirs = liberty.flat(liberty.read(kit.path("lib_typ"), cells=[kit_cell]), cells=[kit_cell])
    same = [f"ff[IQ,IQN]/{a}" for a in ("clocked_on", "next_state")]
    same += ["CLK/clock", "CLK/direction", "D/nextstate_type", "D/direction", "Q/function"]
    arcs = {"Q/timing[CLK,rising_edge]": liberty.TABLE_GROUPS, "Q/internal_power[CLK]": liberty.POWER_GROUPS,
            "D/timing[CLK,setup_rising]": liberty.CONSTRAINT_GROUPS,
            "D/timing[CLK,hold_rising]": liberty.CONSTRAINT_GROUPS,
            "CLK/timing[CLK,min_pulse_width]": liberty.CONSTRAINT_GROUPS}
    same += [f"{a}/{attr}" for a in arcs for attr in ("related_pin", "timing_type", "timing_sense")
             if f"{kit_cell}/{a}/{attr}" in theirs]
    same += [f"{a}/{g}/{x}" for a, gs in arcs.items() for g in gs for x in ("template", "index_1", "index_2")
             if f"{kit_cell}/{a}/{g}/{x}" in theirs]
    assert len(same) > 40
    for k in same:
        a, b = ours[f"{FF}/{k}"], theirs[f"{kit_cell}/{k}"]
        assert (a == b if isinstance(a, str) else np.array_equal(a, b)), (k, a, b)
    assert ours[f"{FF}/Q/timing[CLK,rising_edge]/timing_sense"] == "non_unate"
    # the input pins' passive power tables: the kit's template and index, told apart by when
    for p, whens in (("CLK", ("!D&!Q", "D&Q")), ("D", ("CLK", "!CLK"))):
        for w in whens:
            for g in liberty.POWER_GROUPS:
                k = f"{p}/internal_power[,{w}]/{g}"
                assert ours[f"{FF}/{k}/template"] == "passive_POWER_7x1ds1" == \
                    theirs[f"{kit_cell}/{p}/internal_power[]/{g}/template"]
                assert np.array_equal(ours[f"{FF}/{k}/index_1"], theirs[f"{kit_cell}/{p}/internal_power[]/{g}/index_1"])
    # the constraint tables are 4x4 (D slew rows x CLK slew columns), pulse widths 4 long
    assert ours[f"{FF}/D/timing[CLK,setup_rising]/rise_constraint"].shape == (4, 4)
    assert ours[f"{FF}/CLK/timing[CLK,min_pulse_width]/fall_constraint"].shape == (1, 4)


def test_writer_refuses_a_table_off_its_index():
    """A constraint table of the wrong shape, or an unknown table name, is an error."""
    ff = synthetic_ff()
    ff["pins"]["D"]["timing"][1]["tables"]["rise_constraint"] = [[0.1] * 4] * 3
    with pytest.raises(liberty.LibertyError, match=r"rise_constraint \(CONSTRAINT_4x4\): values of shape \(3, 4\)"):
        liberty.write_library(synthetic_library("tt", ff))
    ff = synthetic_ff()
    ff["pins"]["CLK"]["timing"][0]["tables"]["rise_constrant"] = [0.1] * 4
    with pytest.raises(liberty.LibertyError, match="rise_constrant"):
        liberty.write_library(synthetic_library("tt", ff))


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
    text = liberty.write_library(_gate_data())
    changed = _mutate(text, case)
    assert changed != text
    bad = liberty.compare(liberty.flat(liberty.parse(changed)), liberty.flat(liberty.parse(text)))
    assert any(case["reported"] in k for k in _keys(bad)), bad


def _swap(text: str, case: dict) -> str:
    """The first case['a'] and the first case['b'] at or after the first case['after'] swapped."""
    start = text.index(case.get("after", ""))
    i, j = text.index(case["a"], start), text.index(case["b"], start)
    (i, x), (j, y) = sorted([(i, case["a"]), (j, case["b"])])
    return text[:i] + (case["b"] if x == case["a"] else case["a"]) + text[i + len(x):j] + \
        (case["a"] if y == case["b"] else case["b"]) + text[j + len(y):]


@pytest.mark.parametrize("case", CASES["swap"], ids=lambda c: c["name"])
def test_swap_is_reported(case):
    """Two entries swapped (setup with hold, rise with fall): each is reported under its key."""
    text = liberty.write_library(_gate_data())
    changed = _swap(text, case)
    assert changed != text
    keys = _keys(liberty.compare(liberty.flat(liberty.parse(changed)), liberty.flat(liberty.parse(text))))
    for r in case["reported"]:
        assert any(k.startswith(f"{FF}/{r}") for k in keys), (r, keys)


HALVED = ["D/timing[CLK,setup_rising]/rise_constraint", "D/timing[CLK,setup_rising]/fall_constraint",
          "D/timing[CLK,hold_rising]/rise_constraint", "D/timing[CLK,hold_rising]/fall_constraint",
          "CLK/timing[CLK,min_pulse_width]/rise_constraint", "CLK/timing[CLK,min_pulse_width]/fall_constraint",
          "Q/timing[CLK,rising_edge]/cell_rise", "CLK/internal_power[,D&Q]/rise_power",
          "D/internal_power[,!CLK]/fall_power"]


@pytest.mark.parametrize("entry", HALVED)
def test_halved_flipflop_table_is_reported(entry):
    """Every value of the table halved (S-6.7) is reported, value by value: the synthetic values
    are all at least 2 ps from 0, so half of each lies beyond the 0.5 ps gate too."""
    f = liberty.flat(liberty.parse(liberty.write_library(_gate_data())))
    key = f"{FF}/{entry}"
    assert np.abs(f[key]).min() >= 0.002
    g = dict(f)
    g[key] = f[key] * 0.5
    bad = liberty.compare(g, f)
    assert set(_keys(bad)) == {f"{key}[{i}]" for i in range(f[key].size)}, bad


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
    f = liberty.flat(liberty.parse(liberty.write_library(_gate_data())))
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
