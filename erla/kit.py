"""Where the IHP SG13G2 kit lives and what it says: layer numbers, rule values, tool scripts.

Everything here is read from the kit's own files at run time, never retyped.
A missing or unknown kit raises NoKit, whose message starts with ``nokit``.
"""
from __future__ import annotations

import functools
import json
import os
import re
import sys
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# Files that must exist in a usable kit (relative to $PDK_ROOT/ihp-sg13g2).
REQUIRED = {
    "lyp": "libs.tech/klayout/tech/sg13g2.lyp",
    "tech_json": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
    "drc_default_json": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "layers_def": "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc",
    "run_drc": "libs.tech/klayout/tech/drc/run_drc.py",
    "run_lvs": "libs.tech/klayout/tech/lvs/run_lvs.py",
    "magicrc": "libs.tech/magic/ihp-sg13g2.magicrc",
    "spiceinit": "libs.tech/ngspice/.spiceinit",
    "stdcell_gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "stdcell_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "stdcell_cdl": "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
    "stdcell_spice": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    "stdcell_verilog": "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
    "lib_typ": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "lib_slow": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "ngspice_models": "libs.tech/ngspice/models",
    "openrcx": "libs.tech/librelane/openrcx",
}


class NoKit(RuntimeError):
    """The kit is missing or is not the one ERLA is written for."""

    def __init__(self, why: str):
        super().__init__(f"nokit: {why}")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise NoKit("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    p = Path(root)
    if not (p / KIT_NAME).is_dir():
        raise NoKit(f"PDK_ROOT={root} holds no {KIT_NAME} folder (unknown or missing kit)")
    return p


@functools.lru_cache(maxsize=None)
def _checked_root(root: str) -> Path:
    kit = Path(root) / KIT_NAME
    missing = [rel for rel in REQUIRED.values() if not (kit / rel).exists()]
    if missing:
        raise NoKit(f"{kit} lacks {', '.join(missing[:4])}: unknown or incomplete kit")
    return kit


def kit_dir() -> Path:
    """$PDK_ROOT/ihp-sg13g2, checked to hold every file ERLA reads."""
    return _checked_root(str(pdk_root()))


def path(key: str) -> Path:
    """Absolute path of one of the REQUIRED kit files by its key."""
    return kit_dir() / REQUIRED[key]


def env() -> dict:
    """Environment for kit tools: PDK set to this kit whatever the machine says."""
    e = dict(os.environ)
    e["PDK"] = KIT_NAME
    e["PDK_ROOT"] = str(pdk_root())
    e["OMP_NUM_THREADS"] = "1"
    return e


@functools.lru_cache(maxsize=None)
def _layers(lyp: str) -> dict:
    text = Path(lyp).read_text()
    out = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", src.strip())
        if m:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    if not out:
        raise NoKit(f"{lyp} names no layers")
    return out


def layers() -> dict:
    """All kit layers by lyp name, e.g. ``layers()['Metal1.pin'] == (8, 2)``."""
    return _layers(str(path("lyp")))


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """GDS (layer, datatype) of a kit layer by its name and purpose, e.g. layer('Metal1', 'pin')."""
    key = f"{name}.{purpose}"
    try:
        return layers()[key]
    except KeyError:
        raise KeyError(f"the kit's layer table has no {key}") from None


@functools.lru_cache(maxsize=None)
def _rules(tech_json: str, default_json: str) -> dict:
    # As the DRC deck does (ihp-sg13g2.drc, get_drc_values): tech_rules.merge(default_rules),
    # so a value in the deck's default file wins over the PCell library's.
    merged = {}
    for f in (tech_json, default_json):
        merged.update(json.loads(Path(f).read_text())["drc_rules"])
    return {k: float(v) for k, v in merged.items() if isinstance(v, (int, float))}


def rules() -> dict:
    """DRC rule values in µm (µm² for areas) as run_drc.py loads them, keyed like the manual ('M1.b')."""
    return {k.replace("_", ".", 1): v for k, v in _rules(str(path("tech_json")), str(path("drc_default_json"))).items()}


def rule(name: str) -> float:
    """One rule value in µm, e.g. rule('M1.b') == 0.18."""
    r = rules()
    if name not in r:
        raise KeyError(f"the kit's rule table has no {name}")
    return r[name]


def python_exe() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (needs klayout and docopt)."""
    return os.environ.get("PYTHON_EXE") or "python3"


def cli(main):
    """Decorator for a command's main(): a missing or unknown kit prints its 'nokit: …' message
    and the command exits 2; every other outcome is the command's own."""
    @functools.wraps(main)
    def wrapped(*args, **kw):
        try:
            return main(*args, **kw)
        except NoKit as e:
            print(e, file=sys.stderr)
            return 2
    return wrapped


@cli
def main(argv=None) -> int:
    """python3 -m erla.kit: print the kit folder, or stop with 'nokit' (the Makefile's guard)."""
    print(kit_dir())
    return 0


if __name__ == "__main__":
    sys.exit(main())
