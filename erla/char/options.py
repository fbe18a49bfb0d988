"""What to characterize: workers, the table points (a subset for calibration and quick checks),
corner temperatures (calibration at the kit's 25 °C), leakage on or off."""
from __future__ import annotations

from dataclasses import dataclass, field

from .pool import jobs_default


@dataclass
class Options:
    jobs: int = field(default_factory=jobs_default)
    points: list | None = None        # [(slew ns, load pF)] of the 7x7 delay tables; None = all
    temps: dict | None = None         # {corner: °C} overrides (calibration at the kit's 25 °C)
    leakage: bool = True
    # flip-flops only (None = the full index; [] = none of that kind)
    constraint_points: list | None = None   # [(D slew ns, CLK slew ns)] of the 4x4 setup/hold tables
    constraint_kinds: tuple = ("setup", "hold")
    mpw_slews: list | None = None           # CLK slews (ns) of the min_pulse_width tables
    power_slews: list | None = None         # pin slews (ns) of the CLK and D internal_power tables
