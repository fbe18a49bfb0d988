"""Static (leakage) power (SPEC S-5): one DC operating point per input state.

Combinational cells: the inputs held at the rails (``leak_job``). Flip-flops (``ff_leak_job``):
one ``.op`` per (CLK, D, Q) state, the stored state forced by ``.nodeset`` on the cell's
internal nodes (each node's value a Liberty function of CLK, D and the state IQ, from the cell
definition), and Q read back: a state whose Q is not within SETTLE of its rail raises.
P = VDD x (current from VDD) + VDD x (current from each input held high): the kit counts the
gate leakage of inputs held high (KIT-NOTES).
"""
from __future__ import annotations

from .. import spice
from .cells import CharError, evaluate
from .pool import wdir

Q_TOL = 0.1           # Q read back within 10 % of VDD of the state's rail


def static_power(job: dict, state: dict, extra: str = "", meas: str = "", bench: str = "leak1",
                 tag: str = "") -> tuple[float, dict]:
    """Run the static bench with inputs held at `state` (pin -> 0/1); return (W, all measures)."""
    c = job["corner"]
    vdd = c["vdd"]
    srcs, ms = [], []
    for pin, val in state.items():
        srcs.append(f"Vin_{pin} {pin.lower()} 0 {spice.fmt(vdd if val else 0.0)}")
        ms.append(f".meas dc i_{pin} FIND i(vin_{pin}) AT=0")
    params = dict(c["params"], dut_netlist=job["netlist"], xdut=job["xdut"],
                  state=" ".join(f"{p}={v}" for p, v in state.items()),
                  sources="\n".join(srcs + ([extra] if extra else [])),
                  meas="\n".join(ms + ([meas] if meas else [])))
    m = spice.run_bench(bench, params, wdir(job), stem=f"leak_{c['name']}_{tag or job['tag']}")
    p = vdd * -m["ivdd"]
    for pin, val in state.items():
        if val:
            p += vdd * -m[f"i_{pin}"]
    return p, m


def leak_job(job: dict) -> dict:
    """Static power (W) with inputs held at the levels of job['state'] (pin -> 0/1)."""
    p, _ = static_power(job, job["state"])
    return {"power": p}


def state_line(card: str, nodes: dict, values: dict, vdd: float) -> str:
    """``.nodeset`` or ``.ic`` (card) of every node (bench node name -> its value as a function
    of the bench's nets and IQ, erla.char.seq.bench_nodes) at `values`."""
    parts = [f"v({node})={spice.fmt(vdd if evaluate(f, values) else 0.0)}" for node, f in nodes.items()]
    return f"{card} " + " ".join(parts)


def ff_leak_job(job: dict) -> dict:
    """One (CLK, D, Q) state of a flip-flop: job['state'] = {clk: 0/1, data: 0/1}, job['iq'] the
    stored value, job['ties'] tied inputs, job['nodeset'] the cell's node functions on the bench's
    node names (erla.char.seq.bench_nodes). Returns the
    power (W) and Q (V) at the operating point."""
    c = job["corner"]
    vdd = c["vdd"]
    clk, data, out = job["clk"], job["data"], job["out"]
    values = {clk: job["state"][clk], data: job["state"][data], "IQ": job["iq"]}
    held = dict(job["state"], **job["ties"])
    p, m = static_power(job, held, extra=state_line(".nodeset", job["nodeset"], values, vdd),
                        meas=f".meas dc vq FIND v({out.lower()}) AT=0")
    want = vdd if job["iq"] else 0.0
    if abs(m["vq"] - want) > Q_TOL * vdd:
        raise CharError(f"leakage state {job['tag']}: Q = {m['vq']:.4f} V at the operating point, "
                        f"not the stored {job['iq']} (nodeset did not hold the state)")
    return {"power": p, "vq": m["vq"]}
