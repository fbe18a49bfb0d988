"""Leakage of one DUT in each of the 8 (CLK, D, Q) states (SPEC S-7): one operating point per state.

The state is reached as in use: ideal sources (linear edges of the D slew) clock Q = q in (D = q,
CLK rises at T0), then CLK falls (CLK = 0 states) and D moves to its state value, and the state
is held for HOLD (benches/ffbench/settle.cir); the voltage of every node of the cell at the end
becomes a ``.nodeset`` of the state's operating point (benches/leak1.cir, run by
erla.char.leakage.static_power with CLK and D held by ideal sources, tied pins on their rails).
P = VDD x I(VDD) + VDD x I(each input held high) (the kit's and the Liberty's definition:
the gate leakage of the inputs held high counts). Q at the operating point must be within
Q_TOL of the state's rail, else the state was not held and the bench stops. The figure is the
mean of the 8 states; each state is reported.
"""
from __future__ import annotations

from .. import extract, spice
from ..char.leakage import static_power
from .deck import Bench, Wave, edges_pwl, pb, ramp
from .dut import BenchError
from .power import Q_TOL

T0 = 0.5e-9            # s: CLK rises (captures q)
STEP = 1.0e-9          # s: between the state's later events
HOLD = 3.0e-9          # s: the state held before its nodes are read
TSTEP = 20e-12         # s: the settle run only sets the .nodeset (the operating point is exact)
STATES = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


def when(b: Bench, state: tuple) -> str:
    """The state as a Liberty when (e.g. ``!CLK&D&Q``)."""
    d = b.dut
    return "&".join(("" if v else "!") + p for v, p in zip(state, (d.clock, d.data, d.output)))


def _nets(b: Bench) -> dict:
    return b.dut.nets(b.dut.clock.lower(), b.dut.data.lower(), b.dut.output.lower(), "x")


def settle(b: Bench, state: tuple) -> dict:
    """Node voltages (V) of the cell at the end of the settle transient into `state`."""
    c, dv, q = state
    vdd, r = b.point.vdd, ramp(pb()["d_slew"] * 1e-9)
    ck = [(T0, 1)] + ([] if c else [(T0 + STEP, 0)])
    dd = [(T0 + (1 if c else 1.5) * STEP, dv)]
    tstop = T0 + 2 * STEP + HOLD
    d = b.dut
    tag = "state_" + "".join(map(str, state))
    src = (f"Vck {d.clock.lower()} 0 PWL({_pwl(edges_pwl(0, ck, r, vdd))})\n"
           f"Vd {d.data.lower()} 0 PWL({_pwl(edges_pwl(q, dd, r, vdd))})\n"
           f"Cq {d.output.lower()} 0 {spice.fmt(pb()['q_load'] * 1e-12)}")
    p = b.point
    wave = b.run_dir / f"{tag}.dat"
    wave.unlink(missing_ok=True)
    text = spice.render("ffbench/settle", {
        "dut": d.name, "state": when(b, state), "wave": wave.name, "corner_text": f"{p.models}, {p.label()}",
        "models_lib": str(spice.models_lib()), "models": p.models, "temp": spice.fmt(p.temp),
        "vdd": spice.fmt(vdd), "dut_netlist": str(b.dut_netlist), "sources": src,
        "xdut": extract.instance_line("Xdut", b.dut_netlist, d.name, _nets(b)),
        "tstep": spice.fmt(TSTEP), "tstop": spice.fmt(tstop), "tstart": spice.fmt(tstop - 50e-12)})
    spice.run_deck(text, b.run_dir, stem=tag)
    if not wave.is_file():
        raise BenchError(f"{tag}: the settle transient wrote no waveform")
    w = Wave(wave)
    if abs(w.t[-1] - tstop) > 1e-6 * tstop:
        raise BenchError(f"{tag}: the settle transient stopped at {w.t[-1]} s, not {tstop} s")
    nodes = {k: float(v[-1]) for k, v in w.cols.items() if k.startswith("xdut.")}
    nodes[d.output.lower()] = float(w.v(d.output.lower())[-1])
    if len(nodes) < 2:
        raise BenchError(f"{tag}: no internal node of {d.name} in the settle transient")
    return nodes


def _pwl(pts) -> str:
    return " ".join(f"{spice.fmt(t)} {spice.fmt(v)}" for t, v in pts)


def state_power(b: Bench, state: tuple) -> dict:
    """Static power (W) and Q (V) of one state."""
    c, dv, q = state
    d, vdd = b.dut, b.point.vdd
    nodes = settle(b, state)
    nodeset = ".nodeset " + " ".join(f"v({k})={spice.fmt(v)}" for k, v in sorted(nodes.items()))
    job = {"corner": {"name": b.point.tag(), "vdd": vdd,
                      "params": {"models_lib": str(spice.models_lib()), "models": b.point.models,
                                 "vdd": spice.fmt(vdd), "temp": spice.fmt(b.point.temp)}},
           "netlist": str(b.dut_netlist), "root": str(b.run_dir), "tag": "".join(map(str, state)),
           "xdut": extract.instance_line("Xdut", b.dut_netlist, d.name, _nets(b))}
    p, m = static_power(job, {d.clock: c, d.data: dv}, extra=nodeset,
                        meas=f".meas dc vq FIND v({d.output.lower()}) AT=0")
    if abs(m["vq"] - q * vdd) > Q_TOL * vdd:
        raise BenchError(f"leakage state {when(b, state)}: Q = {m['vq']:.4f} V at the operating point, "
                         f"not the stored {q}")
    return {"power": p, "vq": m["vq"]}


def measure(b: Bench) -> dict:
    """Each state's leakage (W) by its when, and the mean."""
    per = {when(b, s): state_power(b, s)["power"] for s in STATES}
    return {"leakage_states": per, "leakage": sum(per.values()) / len(per)}


