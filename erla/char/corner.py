"""Spec corners and table indices (SPEC S-4, S-5), read from spec/erla.toml."""
from __future__ import annotations

from dataclasses import dataclass

from .. import spec, spice
from .cells import cell_def


@dataclass
class Corner:
    name: str
    models: str
    vdd: float
    temp: float
    magic_style: str
    lib: str
    process: float = 1.0

    @classmethod
    def from_spec(cls, name: str, temp: float | None = None) -> "Corner":
        """The spec corner; `temp` overrides its temperature (°C)."""
        c = spec.corner(name)
        return cls(name, c["models"], float(c["vdd"]), float(c["temp"] if temp is None else temp),
                   c["magic_style"], c["lib"])

    def sim_params(self) -> dict:
        return {"models_lib": str(spice.models_lib()), "models": self.models,
                "vdd": spice.fmt(self.vdd), "temp": spice.fmt(self.temp)}


def index_slews() -> list[float]:
    return list(spec.conventions()["index_slews"])


def index_loads(drive: int = 1) -> list[float]:
    """Load index (pF) for a drive strength: drive k multiplies every load after the first."""
    loads = list(spec.conventions()["index_loads"])
    return [loads[0]] + [round(x * drive, 9) for x in loads[1:]]


def figure_point(cell: str) -> tuple[float, float]:
    """(slew ns, load pF) of the figure point for the cell's drive: the figure slew, and the
    figure load's place in the drive-1 load index read in the cell's own index (SPEC S-5:
    0.0234 pF for drive 1, 0.0936 pF for drive 4). ERLA cells and the kit cells of KIT_CELLS."""
    conv = spec.conventions()
    k = index_loads(1).index(conv["figure_load"])
    return conv["figure_slew"], index_loads(cell_def(cell).drive)[k]


