"""A damaged LEF text for the LEF checks (tests/test_lef.py): one pin's rectangles moved."""
from __future__ import annotations

from erla import lef


class DamageError(ValueError):
    """A recipe that finds nothing to damage in the LEF text."""


def moved_pin(text: str, macro: str, pin: str, dx: float, dy: float) -> str:
    """A copy of LEF `text` with every RECT of PIN `pin` in MACRO `macro` moved by (dx, dy) µm."""
    lines = text.splitlines(keepends=True)
    out, in_macro, in_pin, hits = [], False, False, 0
    for line in lines:
        s = line.split()
        if s[:2] == ["MACRO", macro]:
            in_macro = True
        elif in_macro and s[:2] == ["END", macro]:
            in_macro = False
        elif in_macro and s[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and s[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and s and s[0] == "RECT":
            v = [round(float(x) * lef.DBU) for x in s[1:5]]
            ddx, ddy = round(dx * lef.DBU), round(dy * lef.DBU)
            v = [v[0] + ddx, v[1] + ddy, v[2] + ddx, v[3] + ddy]
            indent = line[:len(line) - len(line.lstrip())]
            line = f"{indent}RECT {' '.join(lef.num(x) for x in v)} ;\n"
            hits += 1
        out.append(line)
    if not hits:
        raise DamageError(f"no RECT of PIN {pin} in MACRO {macro}")
    return "".join(out)
