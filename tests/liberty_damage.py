"""A damaged Liberty text for the Verilog model's checks (tests/test_verilog.py): every value of
one table of one cell multiplied by a factor."""
from __future__ import annotations

import re


class DamageError(ValueError):
    """A recipe that finds nothing to damage in the Liberty text."""


def scaled_liberty(text: str, cell: str, table: str, factor: float, related_pin: str | None = None,
                   timing_type: str | None = None) -> str:
    """A damaged copy of a Liberty text: every value of the `table` groups (e.g. cell_rise,
    rise_constraint) in cell `cell` (only the timing groups of `related_pin` and of `timing_type`
    if given) multiplied by `factor`."""
    m = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if m is None:
        raise DamageError(f"no cell {cell} in the Liberty text")
    # the cell group ends where its braces balance
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    body = text[m.start():i + 1]
    hits = 0

    def scale_values(g: re.Match) -> str:
        nonlocal hits
        hits += 1
        vals = re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?",
                      lambda n: repr(float(n.group(0)) * factor), g.group(2))
        return g.group(1) + vals + g.group(3)

    def in_timing(t: re.Match) -> str:
        if related_pin is not None and not re.search(rf'related_pin\s*:\s*"?{re.escape(related_pin)}"?\s*;',
                                                     t.group(0)):
            return t.group(0)
        if timing_type is not None and not re.search(rf'timing_type\s*:\s*"?{re.escape(timing_type)}"?\s*;',
                                                     t.group(0)):
            return t.group(0)
        return re.sub(rf"({table}\s*\([^)]*\)\s*{{[^}}]*?values\s*\()([^)]*)(\))",
                      scale_values, t.group(0), flags=re.S)

    new = re.sub(r"timing\s*\(\s*\)\s*{(?:[^{}]|{[^{}]*})*}", in_timing, body, flags=re.S)
    if not hits:
        raise DamageError(f"no {table} table in cell {cell}")
    return text[:m.start()] + new + text[i + 1:]
