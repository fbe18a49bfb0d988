"""Plots of key waveforms for the reports: `python3 -m erla.plots [cell ...]` writes
reports/<cell>_wave.png at tt and slow on the Magic extraction: a combinational cell's input and
outputs (the figure load of its drive); a flip-flop's CLK, D, Q and its labelled storage nodes
over the first cycles of erla.seqsim's capture stimulus."""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import build, extract, kit, spice  # noqa: E402
from . import verilog as vmod  # noqa: E402
from .char import figure_point  # noqa: E402
from .spec import ROOT, build_dir, conventions, corner, corners  # noqa: E402


def waveforms(cell: str, corner_name: str, run_dir: Path) -> dict:
    d = build.definition(cell)
    c = corner(corner_name)
    conv = conventions()
    pin, outs = d["inputs"][0], d["outputs"]
    netlist = extract.extract(build.build_gds(cell, run_dir / f"{cell}.gds"), cell, corner_name, run_dir / "ext")
    nets = {pin: pin.lower(), "VDD": "vdd", "VSS": "vss", **{o: o.lower() for o in outs}}
    tr = conv["figure_slew"] / (conv["slew_upper"] - conv["slew_lower"]) * 1e-9
    params = dict(models_lib=spice.models_lib(), models=c["models"], dut_netlist=netlist, temp=c["temp"],
                  vdd=c["vdd"], pin=pin.lower(), delay="0.2n", tr=spice.fmt(tr), width="0.8n", period="2n",
                  xdut=extract.instance_line("Xdut", netlist, cell, nets),
                  loads="\n".join(f"C{o} {o.lower()} 0 {figure_point(cell)[1]}p" for o in outs),
                  tstep="1p", tstop="2n", out="wave.txt",
                  signals=" ".join(f"v({n})" for n in [pin.lower()] + [o.lower() for o in outs]))
    spice.run_deck(spice.render("wave", params), run_dir, "wave")
    data = np.loadtxt(run_dir / "wave.txt")
    names = [pin] + list(outs)
    return {"t": data[:, 0] * 1e9, **{n: data[:, 2 * i + 1] for i, n in enumerate(names)}}


SEQ_CYCLES = 6            # flip-flop plots: the first cycles of the capture stimulus
SEQ_PROBES = ("m", "s")   # the storage nodes plotted beside CLK, D and Q (labelled in the layout)


def seq_waveforms(cell: str, corner_name: str, run_dir: Path) -> dict:
    """CLK, D, Q and the storage nodes of a flip-flop, erla.seqsim's stimulus, first cycles."""
    from . import seqsim
    d = build.definition(cell)
    clk, data, q = seqsim.pins(cell, d)
    netlist = extract.extract(build.build_gds(cell, run_dir / f"{cell}.gds"), cell, corner_name, run_dir / "ext")
    stim = seqsim.capture_stimulus(clk, data, seqsim.d_bits()[:SEQ_CYCLES])
    p = seqsim._deck_params(cell, netlist, corner_name, stim, q, d)
    sig = [clk, data, q] + [f"xdut.{n}" for n in SEQ_PROBES]
    p.update(tstep="2p", wave="wave.txt", signals=" ".join(f"v({n})" for n in sig))
    spice.run_deck(spice.render("seqwave", p), run_dir, "seqwave")
    data_ = np.loadtxt(run_dir / "wave.txt")
    names = [clk, data, q] + list(SEQ_PROBES)
    return {"t": data_[:, 0] * 1e9, **{n: data_[:, 2 * i + 1] for i, n in enumerate(names)}}


def plot(cell: str, out: Path | None = None) -> Path:
    cs = corners()
    if build.sequential(cell):
        return plot_flop(cell, out)
    fig, axes = plt.subplots(len(cs), 1, figsize=(7, 2.6 * len(cs)), sharex=True)
    for ax, c in zip(np.atleast_1d(axes), cs):
        w = waveforms(cell, c, build_dir() / "plots" / cell / c)
        for name, v in w.items():
            if name != "t":
                ax.plot(w["t"], v, label=name)
        cc = corner(c)
        ax.set_title(f"{cell}, {c}: {cc['models']}, {cc['vdd']} V, {cc['temp']} °C, Magic {cc['magic_style']}",
                     fontsize=9)
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
        ax.legend(loc="right", fontsize=8)
    np.atleast_1d(axes)[-1].set_xlabel("time (ns)")
    conv = conventions()
    fig.suptitle(f"input: linear ramp, {conv['figure_slew']} ns 20–80 %; load {figure_point(cell)[1]} pF", fontsize=9)
    fig.tight_layout()
    out = out or ROOT / "reports" / f"{cell}_wave.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def plot_flop(cell: str, out: Path | None = None) -> Path:
    cs = corners()
    fig, axes = plt.subplots(len(cs), 1, figsize=(8, 2.8 * len(cs)), sharex=True)
    for ax, c in zip(np.atleast_1d(axes), cs):
        w = seq_waveforms(cell, c, build_dir() / "plots" / cell / c)
        cc = corner(c)
        for i, (name, v) in enumerate((k, v) for k, v in w.items() if k != "t"):
            ax.plot(w["t"], v + 1.3 * cc["vdd"] * (len(w) - 2 - i), label=name, lw=1)
        ax.set_title(f"{cell}, {c}: {cc['models']}, {cc['vdd']} V, {cc['temp']} °C, Magic {cc['magic_style']}",
                     fontsize=9)
        ax.set_yticks([])
        ax.grid(alpha=0.3)
        ax.legend(loc="right", fontsize=8)
    np.atleast_1d(axes)[-1].set_xlabel("time (ns)")
    conv = conventions()
    fig.suptitle(f"CLK 500 MHz, D moves 0.5 ns after each rising edge; ramps {conv['figure_slew']} ns 20–80 %; "
                 f"Q load {vmod.figure_point(cell, build.definition(cell))[1]} pF; "
                 f"traces offset", fontsize=9)
    fig.tight_layout()
    out = out or ROOT / "reports" / f"{cell}_wave.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


@kit.cli
def main(argv=None) -> int:
    for c in (argv if argv is not None else sys.argv[1:]) or build.cell_names():
        print(plot(c))
    return 0


if __name__ == "__main__":
    sys.exit(main())
