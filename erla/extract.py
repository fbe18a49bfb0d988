"""Magic extraction of one cell from a GDS file into a SPICE .subckt (KIT-NOTES "Extraction").

    extract(gds, cell, corner_name, run_dir) -> Path of the netlist

The extraction style comes from the spec corner (``magic_style``: ``ngspice()`` for tt,
``ngspice(hrhc)`` for slow). Output ports come in Magic's own order, so callers connect the
subckt by port *name* (``subckt_ports`` + ``instance_line``), never by position.
Run folders live under build/ and are never committed.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import kit, spec

MAGIC_TIMEOUT_S = 120


class ExtractError(RuntimeError):
    """Magic did not produce a usable netlist."""


_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract style {style}
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def extract(gds, cell: str, corner_name: str, run_dir) -> Path:
    """Extract `cell` from `gds` with the Magic style of spec corner `corner_name`.

    Returns the path of ``<run_dir>/<cell>.spice`` holding ``.subckt <cell> ...``.
    Raises ExtractError (with Magic's log tail) when no subckt comes out, NoKit without a kit.
    """
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"extract: no GDS file {gds}")
    style = spec.corner(corner_name)["magic_style"]
    rc = kit.path("magicrc")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{cell}.spice"
    if out.exists():
        out.unlink()
    script = run_dir / "extract.tcl"
    script.write_text(_SCRIPT.format(gds=gds, cell=cell, style=style, out=out))
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    try:
        p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except FileNotFoundError:
        raise ExtractError("extract: the 'magic' program is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"extract: magic ran over {MAGIC_TIMEOUT_S} s on {cell}") from None
    log = p.stdout + p.stderr
    (run_dir / "magic.log").write_text(log)
    tail = "\n".join(log.strip().splitlines()[-15:])
    if not out.is_file():
        raise ExtractError(f"extract: magic wrote no netlist for {cell} from {gds} "
                           f"(exit {p.returncode}); log tail:\n{tail}")
    text = out.read_text()
    if re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", text) is None:
        raise ExtractError(f"extract: {out} holds no .subckt {cell}; log tail:\n{tail}")
    if not re.search(r"(?im)^X\S*\s.*\bsg13_lv_(n|p)mos\b", text):
        raise ExtractError(f"extract: {out} holds no sg13_lv devices (cell {cell} not found "
                           f"in {gds}?); log tail:\n{tail}")
    return out


def subckt_ports(netlist, cell: str) -> list[str]:
    """Port names of `.subckt cell` in a SPICE file, in the file's order (continuations joined)."""
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if m is None:
        raise ExtractError(f"{netlist} holds no .subckt {cell}")
    return [t for t in m.group(1).split() if "=" not in t]


def instance_line(name: str, netlist, cell: str, nets: dict) -> str:
    """An X line calling `cell` with each port connected by name: nets maps port -> net.

    Raises when a port of the subckt has no net in `nets`, or `nets` names a missing port.
    """
    ports = subckt_ports(netlist, cell)
    lower = {k.lower(): v for k, v in nets.items()}
    missing = [p for p in ports if p.lower() not in lower]
    if missing:
        raise ExtractError(f"{cell}: no net given for port(s) {missing} (ports {ports})")
    extra = sorted(set(lower) - {p.lower() for p in ports})
    if extra:
        raise ExtractError(f"{cell}: nets given for port(s) {extra} it does not have (ports {ports})")
    return f"{name} " + " ".join(lower[p.lower()] for p in ports) + f" {cell}"


def write_cell_gds(src_gds, cell: str, out_gds) -> Path:
    """Write `cell` (and its subcells) alone from `src_gds` into `out_gds` (stable bytes)."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(src_gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{src_gds} holds no cell {cell}")
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.write_context_info = False
    opt.clear_cells()
    opt.add_cell(top.cell_index())
    layout.write(str(out_gds), opt)
    return out_gds


def kit_cell_gds(cell: str, out_dir=None) -> Path:
    """A GDS under build/ holding the kit's `cell` alone, read from the kit's stdcell GDS."""
    out_dir = Path(out_dir) if out_dir else spec.build_dir() / "kitcells"
    return write_cell_gds(kit.path("stdcell_gds"), cell, out_dir / f"{cell}.gds")
