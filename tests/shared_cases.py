"""The issues' cases (a test helper, not a test): ``../shared/cases/<name>/case.toml``, written
apart from the project with a bench of its own, each giving inputs and the answers expected.

``load(name)`` reads the shared copy beside the project when there is one (the cases are read
where they are kept, as SPEC.md is), else the copy committed in tests/fixtures/cases/<name>.toml;
neither raises. ``limit(text)`` reads a "what limits Vmin" sentence of a case (the pattern bit by
its ordinal, the direction "a -> b", the kind) into a dict, and raises on a sentence it cannot
read.
"""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHARED = ROOT.parent / "shared" / "cases"
FIXTURES = ROOT / "tests" / "fixtures" / "cases"
ORDINALS = ["first", "second", "third", "fourth", "fifth", "sixth", "seventh", "eighth", "ninth",
            "tenth", "eleventh", "twelfth", "thirteenth", "fourteenth", "fifteenth", "sixteenth"]
KINDS = ("too slow", "state lost", "not captured")


class CaseError(ValueError):
    """A case that cannot be found or read."""


def path(name: str) -> Path:
    for p in (SHARED / name / "case.toml", FIXTURES / f"{name}.toml"):
        if p.is_file():
            return p
    raise CaseError(f"no case {name}: neither {SHARED / name / 'case.toml'} nor {FIXTURES / name}.toml")


def load(name: str) -> dict:
    return tomllib.loads(path(name).read_text())


def limit(text: str) -> dict:
    """{"edge": pattern bit index (0: the first), "from", "to", "kind", "mv" (or None)} of a
    sentence such as "290 mV: first wrong sample at the second pattern bit (1 -> 0), Q stays at the
    1 rail: not captured" or "the first pattern bit (1, a 0 -> 1 capture ...): ... (not captured)"."""
    m = re.search(r"\b(" + "|".join(ORDINALS) + r") pattern bit\b", text)
    d = re.search(r"\b([01])\s*(?:->|→)\s*([01])\b", text)
    kinds = [k for k in KINDS if k in text]
    if not m or not d or len(kinds) != 1:
        raise CaseError(f"cannot read the limit (bit, direction, one kind) from {text!r}")
    mv = re.match(r"\s*(\d+)\s*mV\b", text)
    return {"edge": ORDINALS.index(m.group(1)), "from": int(d.group(1)), "to": int(d.group(2)),
            "kind": kinds[0], "mv": int(mv.group(1)) if mv else None}


def kit_layer(word: str) -> str:
    """The kit's name of a layer named in a case, case aside ("metal1" -> Metal1); raises when
    the kit has no such layer."""
    from erla import kit
    names = {n.split(".")[0] for n in kit.layers()}
    layer = [n for n in names if n.lower() == word.lower()]
    if len(layer) != 1:
        raise CaseError(f"{word!r} is no kit layer")
    return layer[0]


def feol_copy(rec: dict) -> dict:
    """A damaged-copy recipe (tests/damage.py, op box_beside_gate) of a c-drc-feol copy: its one
    `<layer>_box_dx_from_gate_right_um` and `<layer>_box_y_um`, the layer named as the kit names
    it (case aside: "gatpoly" -> GatPoly). Any other key, or none of these, raises."""
    keys = {k for k in rec if k.endswith("_box_dx_from_gate_right_um")}
    known = {"cell", "expect", "expect_rules"} | keys | {k.replace("_dx_from_gate_right_um", "_y_um") for k in keys}
    if len(keys) != 1 or set(rec) - known:
        raise CaseError(f"cannot read the copy {rec}: one <layer>_box_dx_from_gate_right_um and its _y_um wanted")
    (k,) = keys
    word = k[: -len("_box_dx_from_gate_right_um")]
    return {"cell": rec["cell"], "op": "box_beside_gate", "layer": kit_layer(word), "dx_um": list(rec[k]),
            "y_um": list(rec[f"{word}_box_y_um"])}


def box_copy(rec: dict) -> dict:
    """A damaged-copy recipe (tests/damage.py, op box_at) of a c-abut-array copy: its one
    `<layer>_box_x_um` and `<layer>_box_y_um` (µm), the layer named as the kit names it (case
    aside: "metal1" -> Metal1). The case's expectations (`expect*`) are left out. Any other key,
    or no such box, raises."""
    keys = {k for k in rec if k.endswith("_box_x_um")}
    known = {"cell"} | keys | {k.replace("_x_um", "_y_um") for k in keys}
    if len(keys) != 1 or set(k for k in rec if not k.startswith("expect")) - known or not known <= set(rec):
        raise CaseError(f"cannot read the copy {rec}: one <layer>_box_x_um and its _y_um wanted")
    (k,) = keys
    word = k[: -len("_box_x_um")]
    return {"cell": rec["cell"], "op": "box_at", "layer": kit_layer(word), "x_um": list(rec[k]),
            "y_um": list(rec[f"{word}_box_y_um"])}
