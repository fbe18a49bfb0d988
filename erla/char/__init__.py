"""Characterize ERLA cells into NLDM Liberty data (SPEC S-5): combinational cells and flip-flops.

    python3 -m erla.char --cell erla_inv_1 --gds build/gds/erla_inv_1.gds --corners tt slow --out lib/
    python3 -m erla.char --all --out lib/          (every cell, from build/gds/<cell>.gds)

The package, one module per concern (as OpenRAM's characterizer):
``cells`` (cells as data: CellDef, FFDef), ``corner`` (spec corners, table indices), ``waveform``
(the driver-shaped input edge), ``pool`` (workers and run folders), ``comb`` (single-input arcs),
``seq`` (flip-flops: CLK->Q, setup/hold, pulse width, pin power; its own doc states every
definition), ``leakage`` (static power per state), ``calib`` (the kit's cells reproduced),
``cli`` (``python3 -m erla.char``). This page: the combinational flow.

Flow, per spec corner (models, VDD, temperature, Magic style from spec/erla.toml):
1. The cell is extracted from its GDS with Magic in the corner's style (erla.extract) and
   connected by port name.
2. **Input waveform** (driver-shaped, as the kit's active buf_1 driver): the kit's sg13g2_buf_1
   (its schematic netlist from libs.ref/sg13g2_stdcell/spice) is simulated at the corner, driven
   by an ideal linear ramp of the figure slew and loaded by the figure load (spec conventions).
   Its output rising and falling edges are captured, normalised to 0..1, clipped to the rails and
   made monotonic, and sampled at fixed voltage levels (0.5 %, 1 %, 2 %, ... 98 %, 99 %, 99.5 %);
   the 0 % and 100 % points continue the first and last segments' slopes (so the PWL does not
   carry the buffer's slow start and exponential tail below 0.5 % of VDD).
   For a requested slew S the edge is stretched linearly in time by S / (its 20-80 % time), so
   the PWL's 20-80 % slew is S (20 % and 80 % are breakpoints: exact). One shape per corner.
3. One transient per (slew, load) point: input rises (edge 1), then falls (edge 2), each followed
   by a settling window that grows with the load (checked: the output must end within 1 % of
   its rail, else the window is doubled, at most SETTLE_RETRIES times). Max time step
   = slew / TSTEP_DIV clamped to [TSTEP_MIN, TSTEP_MAX] (KIT-NOTES: scale it with slew).
   - delay: input 50 % to output 50 %; transition: output 20 % to 80 % (slew_derate 1);
   - **internal energy** per output transition (pJ), over the edge's window W (edge 1: from the
     first input edge's start to the second's; edge 2: from there to the end of the run; the two
     windows tile one full input cycle):
         Q_VDD = charge delivered by the VDD source over W,  Q_VSS = charge returned to VSS over W,
         E_int = 1/2 * VDD * (Q_VDD + Q_VSS)  -  1/2 * C_L * VDD * |dV_out|,
     dV_out the output's change over W (|dV_out| = VDD for a full-swing edge, so the last term is
     1/2 * C_L * VDD^2 on *both* the rising and the falling output edge). Why this form:
     * The first term books each supply's charge at VDD (E_VDD = VDD*Q_VDD, E_VSS = VDD*Q_VSS) and
       averages the two. By charge conservation over a whole cycle (input and output back where
       they started) Q_VSS,cycle = Q_VDD,cycle, so the first terms of the two edges add up to
       VDD*Q_VDD,cycle, the total supply energy per cycle.
     * The load's charge C_L*VDD passes through exactly one supply per edge (VDD when the output
       rises, VSS when it falls), so the average holds half of it, 1/2*C_L*VDD^2, on each edge;
       subtracting it on each edge leaves rise + fall = total supply energy per cycle - C_L*VDD^2,
       i.e. everything but the load's CV^2 (the part a tool adds from the net capacitance).
     * What is left per edge is the short-circuit charge (through both supplies) plus the cell's
       own capacitances (output node and internal nodes, gate coupling to the rails) averaged
       over the two supplies. Booking only VDD (the former definition) put the whole CV^2 of the
       output on the rising edge and the gate coupling of the input into VDD on the falling one
       (+5.2 / -0.9 fJ at the figure point); with both supplies each edge of an inverter comes out
       non-negative (checked over the full tables at both corners, tests/test_char.py).
     rise_power is the edge on which the output rises. The input source's charge is not counted
     (it belongs to whatever drives the pin); over a cycle it nets to zero anyway.
   - **pin capacitance** (as the kit, KIT-NOTES): the charge the input source delivers from the
     start of its edge to the input's 50 % point, over VDD/2. Measured in every table run;
     rise/fall_capacitance = mean over the table, *_capacitance_range = (min, max),
     capacitance = mean of rise and fall.
4. **Leakage** per input state (pW): DC operating point with the inputs held at the rails;
   P = VDD * (current from VDD) + VDD * (current from each input held high) (the kit counts
   the gate leakage of inputs held high). ``leakage_power`` groups with ``when`` naming
   inputs and outputs (kit style "A&!Y"); cell_leakage_power = mean over input states.
5. Limits: output max_capacitance = the last load index (x drive), max_transition = the largest
   slew index (the kit puts max_transition 2.5074 on its pins; we also put it on inputs).

All simulations run in a process pool (``jobs`` workers, env ERLA_JOBS, default cpu count),
one run folder per worker under build/char/<cell>/. No randomness: results are bit-identical
run to run (ngspice is deterministic); retries are bounded by count, never by time.
"""
from __future__ import annotations

from pathlib import Path

from .. import liberty, spec
from .calib import CALIB_GROUPS, calib_points, calibrate
from .cells import CellDef, CharError, cell_def, evaluate, is_ff, unateness
from .comb import arc_job
from .comb import characterize as characterize_comb
from .corner import Corner, figure_point, index_loads, index_slews
from .options import Options
from .pool import jobs_default
from .pool import run as _run
from .waveform import Shape, pwl_crossing, pwl_edges, shape_from_wave, stretch

def characterize(cell: str, gds, corners: list[str], opts: Options | None = None, run_root=None,
                 netlists: dict | None = None, cdef=None) -> dict:
    """Characterize `cell` at the named spec corners: {corner: library-data dict} (erla.liberty's
    write_library format; units ns, pF, pJ, pW).

    gds: the cell's layout (Magic-extracted per corner); netlists: {corner: SPICE file holding
    ``.subckt <cell>``} used instead of the extraction (a schematic); cdef: the cell definition
    (default ``cell_def(cell)``). Flip-flops (an FFDef) go to erla.char.seq, the rest to comb."""
    cd = cdef or cell_def(cell)
    if is_ff(cd):
        from .seq import characterize_ff
        return characterize_ff(cd, gds, corners, opts, run_root=run_root, netlists=netlists)
    return characterize_comb(cell, gds, corners, opts, run_root=run_root, netlists=netlists, cdef=cd)


def check_committed(cell: str, gds, lib_dir="lib", corners=None, opts: Options | None = None,
                    run_root=None) -> dict:
    """Regenerate `cell` and compare it with the committed Liberty files in lib_dir (S-6.5).

    Returns {corner: [mismatch, ...]}: liberty.compare of the library header and this cell
    (empty when text and indices are equal and every measured value lies within spec gates
    lib_rel, or lib_abs for times). A missing file or cell is a mismatch.
    """
    corners = corners or spec.corners()
    data = characterize(cell, gds, corners, opts, run_root=run_root)
    return compare_committed(cell, data, lib_dir, corners)


def compare_committed(cell: str, data: dict, lib_dir="lib", corners=None) -> dict:
    """``check_committed``'s comparison of a regeneration already made (`data`: characterize's
    {corner: library-data dict}) with the committed files in lib_dir."""
    corners = corners or spec.corners()
    out = {}
    for n in corners:
        p = Path(lib_dir) / spec.corner(n)["lib"]
        if not p.is_file():
            out[n] = [f"{p}: no committed Liberty file"]
            continue
        committed = liberty.read(p)
        if not committed.sub("cell", cell):
            out[n] = [f"{p}: holds no cell {cell}"]
            continue
        mine = liberty.flat(committed, cells=[cell])          # the header and this cell
        regen = liberty.flat(liberty.parse(liberty.write_library(data[n])))
        out[n] = liberty.compare(mine, regen)
    return out
