"""Damaged netlists for the function checks (tests/test_funcsim.py, tests/test_seqsim.py): a node
cut from its port, two ports' nodes exchanged, a device network removed, a transistor regated, a
keeper removed, a leaky storage node. The recipes are data in the tests; only the operations are here.
"""
from __future__ import annotations

import re

from erla import spice


class DamageError(ValueError):
    """A recipe that finds nothing to damage in the netlist."""


def _subckt_span(lines: list[str], cell: str) -> tuple[int, int]:
    start = next(i for i, l in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\b", l))
    end = next(i for i in range(start, len(lines)) if re.match(r"(?i)\.ends", lines[i]))
    return start, end


def cut_node(text: str, cell: str, node: str) -> str:
    """The netlist with `node` cut from its port: inside the subckt every element line names
    ``<node>_cut`` instead, so the port reaches nothing."""
    lines = text.splitlines()
    s, e = _subckt_span(lines, cell)
    for i in range(s + 1, e):
        lines[i] = " ".join(f"{node}_cut" if t.upper() == node.upper() else t for t in lines[i].split())
    return "\n".join(lines) + "\n"


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """The netlist with the nodes of ports `a` and `b` exchanged inside the subckt (every element
    line), so that port `a` reaches what `b` reached and the other way round. (Swapping the names
    on the .subckt line alone changes nothing for a caller that connects by port name.)"""
    lines = text.splitlines()
    s, e = _subckt_span(lines, cell)
    sw = {a.upper(): b, b.upper(): a}
    for i in range(s + 1, e):
        lines[i] = " ".join(sw.get(t.upper(), t) for t in lines[i].split())
    return "\n".join(lines) + "\n"


def remove_devices(text: str, cell: str, model: str) -> str:
    """The netlist without the transistors of `model` (e.g. the pull-down network)."""
    lines = text.splitlines()
    s, e = _subckt_span(lines, cell)
    keep = [l for i, l in enumerate(lines) if not (s < i < e and model in l.split())]
    return "\n".join(keep) + "\n"


def _span(lines: list[str], cell: str) -> range:
    s = next(i for i, l in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\b", l))
    e = next(i for i in range(s, len(lines)) if re.match(r"(?i)\.ends", lines[i]))
    return range(s + 1, e)


def _devices(text: str, cell: str):
    """(lines, [(index, tokens)]) of the transistor calls (X d g s b sg13_lv_*) inside `cell`."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    devs = [(i, lines[i].split()) for i in _span(lines, cell)
            if re.match(r"(?i)x", lines[i].strip()) and re.search(r"\bsg13_lv_[np]mos\b", lines[i])]
    return lines, devs


def regate(text: str, cell: str, node: str, old: str, new: str) -> str:
    """The transistors with `node` on a source/drain and gate `old` get gate `new` (e.g. the
    output stage fed from the master latch instead of the slave)."""
    lines, devs = _devices(text, cell)
    hits = 0
    for i, t in devs:
        if node.lower() in (t[1].lower(), t[3].lower()) and t[2].lower() == old.lower():
            t[2] = new
            lines[i] = " ".join(t)
            hits += 1
    if not hits:
        raise DamageError(f"regate: no transistor of {cell} on {node} gated by {old}")
    return "\n".join(lines) + "\n"


def remove_gated(text: str, cell: str, gate: str, unless: str = "") -> str:
    """The netlist without the transistors gated by `gate` (those with `unless` on a source/drain
    kept): e.g. gate = the slave's inverted node, unless = Q, opens the slave keeper."""
    lines, devs = _devices(text, cell)
    drop = {i for i, t in devs if t[2].lower() == gate.lower()
            and unless.lower() not in (t[1].lower(), t[3].lower())}
    if not drop:
        raise DamageError(f"remove_gated: no transistor of {cell} gated by {gate}")
    return "\n".join(l for i, l in enumerate(lines) if i not in drop) + "\n"


def leak(text: str, cell: str, node: str, to: str, ohms: float) -> str:
    """The netlist with a resistor of `ohms` from `node` to `to` inside `cell` (a leaky storage
    node: with its keeper it holds; without, it droops with the time constant R x C(node))."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    span = _span(lines, cell)
    nodes = {t.lower() for i in span for t in lines[i].split()[1:]}
    for n in (node, to):
        if n.lower() not in nodes:
            raise DamageError(f"leak: {cell} has no node {n}")
    lines.insert(span.stop, f"Rleak_{node} {node} {to} {spice.fmt(ohms)}")
    return "\n".join(lines) + "\n"


DAMAGE = {"cut_node": cut_node, "swap_ports": swap_ports, "remove_devices": remove_devices,
          "regate": regate, "remove_gated": remove_gated, "leak": leak}


def damaged(text: str, cell: str, op: str, **args) -> str:
    return DAMAGE[op](text, cell, **args)
