"""Kit DRC: run_drc.py --no_density (all rule decks, extra rules included) and its verdict.

run_drc.py exits 1 on violations. The verdict here is read from both the exit code and the
result database (<stem>_<top>_full.lyrdb): its <item> count, and its <category> entries, which
prove the rules really ran.

Every rule ran (issue 27): each deck writes one <category> per rule it runs, found or not, so the
database of a run shows which rules ran. ``deck_rules`` reads, from the kit's own decks, every
rule a ``--no_density --mp=1`` run executes: each ``.output('<rule>', ...)`` of the tables that
ihp-sg13g2.drc runs (the rule_decks folders of TABLE_FAMILIES: front end, back end, forbidden
layers, geometry, pins) and of the maximal deck (EXTRA_DECKS), a name written with a Ruby
``#{...}`` standing for any text (``M#{met_no}.a`` for M2.a ... M5.a). A run whose database lacks
a category for any of them (a family switched off, ``--no_feol`` say, or a table not run) is never
a verdict: it raises naming the family and the rules. The only rules exempt are DATA_DEPENDENT:
two outputs that the deck reaches only when the layout holds what they look at (a sealring, a
MIM area over its limit), so that no cell ever lists them. The density and antenna decks are not
run (SPEC S-6.2: ``--no_density``; the antenna deck runs only on ``--antenna``).

A deck whose KLayout process crashed is reported by run_drc.py only in its log ("... generated an
exception: ... returned non-zero exit status"; seen: KLayout 0.30.8 with signal 11 in a worker
thread of the maximal deck on a routed block, once in several runs), while its exit code stays 0
and the merged database simply lacks that deck's rules. Such a run is never a verdict: it is run
again, at most CRASH_RETRIES times, and then raises naming the deck. A run that hangs is treated
the same way: seen once on this machine, KLayout 0.30.8's maximal deck on the PCell grid spun one
core for 35 minutes with nothing in its log after "deep mode is enabled" (in a CI run on 2 cores),
where the same GDS takes about 40 s; a run over DRC_TIMEOUT_S (over ten times the slowest deck
seen, about 50 s under full load) is killed with its KLayout processes and run again, then raises.
"""
from __future__ import annotations

import functools
import re
import os
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

CRASH_RETRIES = 2
DRC_TIMEOUT_S = 600         # s: one run_drc.py run (a hang is killed and run again; see above)
_CRASH = re.compile(r"(\S+) generated an exception|returned non-zero exit status|Signal number")
TABLE_FAMILIES = ("feol", "beol", "forbidden", "geometry", "pin")   # rule_decks/<family>/*.drc
EXTRA_DECKS = {"maximal": "sg13g2_maximal.drc"}                      # rule_decks/<file>
# rule -> why no cell's run lists it (each reached only inside a condition on the layout's data)
DATA_DEPENDENT = {
    "Seal.l": "beol/6_10_sealring.drc writes it only for shapes outside a sealring the layout has",
    "MIM.gR": "beol/6_11_mim.drc writes it only when the layout's total MIM area is over the limit",
}
_OUTPUT = re.compile(r"""\.output\(\s*(['"])([^'"]+)\1""")


class DrcError(RuntimeError):
    """The DRC could not give a verdict: a deck crashed, no result, a rule of the decks not run."""


@dataclass(frozen=True)
class Rule:
    """One rule a deck runs: its family (a rule_decks folder, or "maximal"), its deck file, its
    name as written there, and the category names it stands for (a regular expression)."""
    family: str
    deck: str
    name: str
    pattern: str

    @functools.cached_property
    def rx(self) -> re.Pattern:
        return re.compile(self.pattern)

    def stands_for(self, category: str) -> bool:
        return self.rx.fullmatch(category) is not None

    def ran(self, categories) -> bool:
        return any(self.stands_for(c) for c in categories)


def deck_rules(decks_dir: Path | None = None) -> list[Rule]:
    """Every rule (``.output`` site) of the decks a ``--no_density --mp=1`` run executes, read
    from the kit's rule_decks folder. A family or deck missing, or one without a rule, raises."""
    return list(_deck_rules(str(Path(decks_dir) if decks_dir else kit.path("run_drc").parent / "rule_decks")))


@functools.lru_cache(maxsize=None)
def _deck_rules(decks_dir: str) -> tuple[Rule, ...]:
    d = Path(decks_dir)
    files = []
    for fam in TABLE_FAMILIES:
        got = sorted((d / fam).glob("*.drc"))
        if not got:
            raise DrcError(f"the kit's DRC decks hold no {fam} table in {d / fam}")
        files += [(fam, f) for f in got]
    for fam, name in EXTRA_DECKS.items():
        if not (d / name).is_file():
            raise DrcError(f"the kit's DRC decks lack {d / name}")
        files.append((fam, d / name))
    out = []
    for fam, f in files:
        names = list(dict.fromkeys(m.group(2) for m in _OUTPUT.finditer(f.read_text())))
        if not names:
            raise DrcError(f"{f}: no rule output read")
        for n in names:
            pat = "".join(".+" if part.startswith("#{") else re.escape(part)
                          for part in re.split(r"(#\{[^}]*\})", n) if part)
            out.append(Rule(fam, str(f.relative_to(d)), n, pat))
    return tuple(out)


def unrun(categories, rules: list[Rule] | None = None) -> list[Rule]:
    """The rules of the decks (but DATA_DEPENDENT) that no category of a run stands for."""
    cats = set(categories)
    return [r for r in (rules if rules is not None else deck_rules())
            if r.name not in DATA_DEPENDENT and not r.ran(cats)]


def families_ran(categories, rules: list[Rule] | None = None) -> dict:
    """{family: rules of it that ran} over the decks' rules."""
    cats = set(categories)
    out: dict = {}
    for r in (rules if rules is not None else deck_rules()):
        out[r.family] = out.get(r.family, 0) + bool(r.ran(cats))
    return out


def check_every_rule_ran(categories, where: str, rules: list[Rule] | None = None) -> dict:
    """{family: rules run} when every rule of the decks ran, else DrcError naming what did not."""
    rules = rules if rules is not None else deck_rules()
    miss = unrun(categories, rules)
    if miss:
        by: dict = {}
        for r in miss:
            by.setdefault(r.family, []).append(r)
        total = {f: sum(r.family == f for r in rules) for f in by}
        parts = [f"{f}: {len(rs)} of {total[f]} ({', '.join(f'{r.name} in {r.deck}' for r in rs[:3])}"
                 f"{', ...' if len(rs) > 3 else ''})" for f, rs in by.items()]
        raise DrcError(f"DRC result {where}: rules of the kit's decks did not run, so it is no verdict: "
                       + "; ".join(parts))
    return families_ran(categories, rules)


@dataclass
class DrcResult:
    gds: Path
    top: str
    violations: int
    categories: int
    rules: dict = field(default_factory=dict)   # rule name -> count
    families: dict = field(default_factory=dict)  # rule family -> rules of the kit's decks that ran
    returncode: int = 0
    lyrdb: Path | None = None
    log: Path | None = None
    seconds: float = 0.0
    by_cell: dict = field(default_factory=dict)  # cell -> {rule name -> count}

    @property
    def clean(self) -> bool:
        return self.violations == 0 and self.categories > 0 and self.returncode == 0 and bool(self.families)

    def ran_text(self) -> str:
        return (f"{self.categories} rule categories; every rule of the kit's decks ran: "
                + ", ".join(f"{f} {n}" for f, n in self.families.items()))


def _parse_lyrdb(path: Path) -> tuple[list, dict, dict]:
    """(category names, {rule: items}, {cell: {rule: items}}) of a result database."""
    text = path.read_text()
    cats = [c.strip().strip("'") for c in re.findall(r"<category>\s*<name>([^<]+)</name>", text)]
    counts: dict = {}
    by_cell: dict = {}
    for m in re.finditer(r"<item>(.*?)</item>", text, re.S):
        c = re.search(r"<category>'?([^<']+)'?</category>", m.group(1))
        if c is None:
            raise DrcError(f"{path}: an item without a category")
        cell = re.search(r"<cell>([^<]*)</cell>", m.group(1))
        counts[c.group(1)] = counts.get(c.group(1), 0) + 1
        cc = by_cell.setdefault(cell.group(1) if cell else "", {})
        cc[c.group(1)] = cc.get(c.group(1), 0) + 1
    return cats, counts, by_cell


def _call(cmd: list[str], cwd: Path, timeout: float) -> tuple[int | None, str]:
    """Run `cmd` in a process group of its own: (exit code, stdout and stderr), or (None, what it
    wrote) when it ran over `timeout` s, the whole group (run_drc.py and the KLayout processes it
    started) then killed."""
    p = subprocess.Popen(cmd, cwd=cwd, env=kit.env(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True, start_new_session=True)
    try:
        out, _ = p.communicate(timeout=timeout)
        return p.returncode, out
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        out, _ = p.communicate()
        return None, out


def run(gds: Path, run_dir: Path, top: str | None = None, mp: int = 1,
        timeout: float | None = None) -> DrcResult:
    """Run the kit's DRC on `gds` (its top cell, or `top`) in `run_dir` with `mp` processes
    (1 is fastest for a cell; a block wants more). A run over `timeout` s (default
    DRC_TIMEOUT_S) or with a crashed deck is run again, at most CRASH_RETRIES times, then raises."""
    timeout = DRC_TIMEOUT_S if timeout is None else timeout
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    kit.kit_dir()                      # no kit: stop (nokit) before wiping run_dir
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.python_exe(), str(kit.path("run_drc")), f"--path={gds}", f"--run_dir={run_dir}",
           "--no_density", f"--mp={mp}"]
    if top:
        cmd.append(f"--topcell={top}")
    t0 = time.monotonic()
    for attempt in range(CRASH_RETRIES + 1):
        if attempt:
            shutil.rmtree(run_dir)
            run_dir.mkdir(parents=True)
        rc, out = _call(cmd, run_dir, timeout)
        log = run_dir / "run_drc.stdout.log"
        log.write_text(out)
        if rc is None:
            why = f"ran over {timeout:g} s and was killed"
            continue
        crash = _CRASH.search(out)
        if crash is None:
            break
        why = crash.group(0)
    else:
        raise DrcError(f"DRC: a rule deck crashed or hung in each of {CRASH_RETRIES + 1} runs "
                       f"({why}); see {log}")
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise DrcError(f"DRC wrote no *_full.lyrdb in {run_dir} (exit {rc}):\n{out[-4000:]}")
    cats, counts, by_cell = _parse_lyrdb(dbs[0])
    n = sum(counts.values())
    if not cats:
        raise DrcError(f"DRC result {dbs[0]} has no rule categories: the rules did not run")
    families = check_every_rule_ran(cats, str(dbs[0]))
    if rc not in (0, 1) or (rc == 1) != (n > 0):
        raise DrcError(f"DRC exit {rc} disagrees with {n} items in {dbs[0]}")
    return DrcResult(gds, top or "", n, len(cats), counts, families, rc, dbs[0], log,
                     time.monotonic() - t0, by_cell)


@kit.cli
def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Kit DRC on one GDS")
    ap.add_argument("gds")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    res = run(Path(a.gds), Path(a.run_dir), a.top)
    print(f"DRC {a.gds}: {res.violations} violations {res.rules or ''}")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
