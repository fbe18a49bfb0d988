"""Without the kit, every command and every make target stops with a message containing 'nokit'
(a run against an unknown or missing kit). Each runs in a subprocess twice: with PDK_ROOT unset,
and with PDK_ROOT at an empty folder holding an empty ihp-sg13g2 folder.

The word must come from the kit guard, never from a folder name: the run folder and the kit
folder get a neutral name (checked), and the message must be the guard's `nokit: …`, not a
crash's traceback.
Each subprocess has a timeout; one that expires fails the test."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from erla.char.pool import jobs_default
from erla.spec import ROOT

WORD = "nokit"
# A line that starts with kit.NoKit's message, after the program's name at most ("nokit: …",
# "erla.char: nokit: …", pytest's "Exit: nokit: …"); a nokit quoted inside a test failure or a
# report (a run that went on) does not count.
GUARD = re.compile(r"^(\S+: )?nokit: ", re.M)
TIMEOUT = 60                                    # seconds per subprocess (not a count: a subprocess)
KITS = ["unset", "empty"]


def erla_commands() -> list[str]:
    """Every module of erla/ that runs as `python3 -m erla.<module>`: modules with a main guard,
    in erla/ or in its packages (erla.char.bench), and the packages with a __main__.py (erla.char)."""
    out = []
    for p in (ROOT / "erla").rglob("*.py"):
        parts = p.relative_to(ROOT).with_suffix("").parts
        if p.name == "__main__.py":
            out.append(".".join(parts[:-1]))
        elif re.search(r'^if __name__ == "__main__":', p.read_text(), re.M):
            out.append(".".join(parts))
    return sorted(out)


def make_targets() -> list[str]:
    """Every documented make target (the `target: … ## help` lines that `make help` lists)."""
    return re.findall(r"^([a-z-]+):.*##", (ROOT / "Makefile").read_text(), re.M)


# Arguments that take a command past its usage check into its work, one run per list; {w} is the
# (empty) run folder. Commands not named here run without arguments.
ARGS = {
    "erla.build": [["gds"]],
    "erla.block": [["--work", "{w}/block"], ["--sdc"]],
    "erla.char": [["--cell", "erla_inv_1", "--gds", "{w}/x.gds", "--corners", "tt", "--out", "{w}/lib"],
                  ["--all", "--out", "{w}/lib"],
                  ["--all", "--check", "--out", "{w}/lib"]],
    "erla.char.bench": [["--cell", "erla_tgff_1", "--jobs", "1"]],
    "erla.drc": [["{w}/x.gds", "--run-dir", "{w}/drc"]],
    "erla.lvs": [["{w}/x.gds", "{w}/x.cdl", "--run-dir", "{w}/lvs"]],
    "erla.indep": [["--cell", "erla_inv_1", "--gds", "{w}/x.gds", "--lib-dir", "{w}/lib"]],
    "erla.indep.ffbench": [["{w}/figures.json"]],
    "erla.lef": [["write", "--lef", "{w}/x.lef"], ["check", "--lef", "{w}/x.lef"]],
    "erla.verilog": [["write", "--out", "{w}/x.v"], ["check", "--out", "{w}/x.v"]],
    "erla.picture": [["{w}/x.gds", "{w}/x.png"]],
    "erla.signoff": [["drc"], ["lvs"], ["pictures"]],
}
COMMANDS = [(m, args) for m in erla_commands() for args in ARGS.get(m, [[]])]

# The only targets that read no kit, so they keep working without it (checked below).
NO_KIT_TARGETS = {"help": "prints this Makefile's target list",
                  "clean": "removes build/"}
TARGETS = [t for t in make_targets() if t not in NO_KIT_TARGETS]


@pytest.fixture
def base():
    """A fresh folder with a neutral name: w/ (the run folder) and k/ (a kit root)."""
    d = Path(tempfile.mkdtemp(prefix="erla_w_"))
    assert WORD not in str(d), d
    (d / "w").mkdir()
    yield d
    shutil.rmtree(d)


def env_without_kit(kit: str, base: Path) -> dict:
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    if kit == "empty":
        (base / "k" / "ihp-sg13g2").mkdir(parents=True)       # a folder that is not the kit
        env["PDK_ROOT"] = str(base / "k")
    return env


def assert_stops(p: subprocess.CompletedProcess, cmd: list[str]):
    out = p.stdout + p.stderr
    assert not any(WORD in c for c in cmd) and WORD not in str(ROOT), cmd
    assert p.returncode != 0, f"{cmd} went on without the kit:\n{out[-2000:]}"
    assert GUARD.search(out), f"{cmd} exit {p.returncode} without a 'nokit: …' message:\n{out[-2000:]}"
    assert "Traceback" not in out, f"{cmd} crashed instead of stopping:\n{out[-2000:]}"


def test_everything_is_found():
    mods = erla_commands()
    assert {"erla.build", "erla.char", "erla.block"} <= set(mods)
    assert set(ARGS) <= set(mods), "ARGS names a module that is no longer a command"
    assert {"all", "setup", "gds", "lib", "grade", "block", "figures", "pictures", "test"} <= set(TARGETS)


def _neutral_base() -> Path:
    d = Path(tempfile.mkdtemp(prefix="erla_w_"))
    assert WORD not in str(d), d
    (d / "w").mkdir()
    return d


@pytest.fixture(scope="module")
def stopped():
    """Every command and make target of the two tests below run without the kit, side by side in
    a pool of ERLA_JOBS threads, each in a fresh neutral folder (as fixture ``base``):
    {(command | target, args, kit): (cmd, process, what its run folder holds after)}."""
    bases = []

    def one(key):
        what, args, kit = key
        b = _neutral_base()
        bases.append(b)
        w = b / "w"
        if what.startswith("make "):
            cmd = ["make", "-s", what[5:]]
        else:
            cmd = [sys.executable, "-m", what, *(a.replace("{w}", str(w)) for a in args)]
        p = subprocess.run(cmd, cwd=ROOT, env=env_without_kit(kit, b), capture_output=True, text=True,
                           timeout=TIMEOUT)
        return cmd, p, sorted(w.iterdir())

    keys = ([(m, tuple(a), k) for m, a in COMMANDS for k in KITS] +
            [(f"make {t}", (), k) for t in TARGETS for k in KITS])
    with ThreadPoolExecutor(max_workers=max(1, jobs_default())) as ex:
        futures = {key: ex.submit(one, key) for key in keys}
        yield futures
    for b in bases:
        shutil.rmtree(b, ignore_errors=True)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("module,args", COMMANDS, ids=[" ".join([m, *a[:1]]) for m, a in COMMANDS])
def test_command_stops_without_the_kit(module, args, kit, stopped):
    """`python3 -m erla.<module>` stops with nokit and writes nothing into its run folder."""
    cmd, p, left = stopped[(module, tuple(args), kit)].result()
    assert_stops(p, cmd)
    assert left == [], f"{cmd} wrote into its run folder without the kit"


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("target", TARGETS)
def test_make_target_stops_without_the_kit(target, kit, stopped):
    cmd, p, _ = stopped[(f"make {target}", (), kit)].result()
    assert_stops(p, cmd)


def test_help_and_clean_need_no_kit(base):
    """The exemptions: `make help` lists every target and `make clean` removes build/ (run here
    in a scratch folder, not in the project), both without the kit."""
    assert set(NO_KIT_TARGETS) <= set(make_targets())
    env = env_without_kit("unset", base)
    p = subprocess.run(["make", "-s", "--no-print-directory", "help"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=TIMEOUT)
    assert p.returncode == 0, p.stderr
    assert [line.split()[0] for line in p.stdout.splitlines()] == make_targets()
    (base / "w" / "build" / "gds").mkdir(parents=True)
    p = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "-C", str(base / "w"), "clean"],
                       env=env, capture_output=True, text=True, timeout=TIMEOUT)
    assert p.returncode == 0, p.stderr
    assert not (base / "w" / "build").exists()


@pytest.mark.parametrize("root", ["missing", "empty"])
def test_kit_root_without_the_kit_folder_stops(root, base):
    """PDK_ROOT at a folder that does not exist, or that holds no ihp-sg13g2 folder."""
    r = base / "k"
    if root == "empty":
        r.mkdir()
    env = dict(os.environ, PDK_ROOT=str(r))
    cmd = [sys.executable, "-m", "erla.kit"]
    p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    assert_stops(p, cmd)
    assert "holds no ihp-sg13g2 folder" in p.stderr


def test_pytest_session_stops(base):
    """The test session itself stops at its start (tests/conftest.py) without the kit."""
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
           "tests/test_kit.py::test_unknown_rule_or_layer_raises"]
    p = subprocess.run(cmd, cwd=ROOT, env=env_without_kit("empty", base), capture_output=True,
                       text=True, timeout=TIMEOUT)
    assert_stops(p, cmd)
