"""Shared fixtures. A missing or unknown kit stops the whole run with a 'nokit' message."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from erla import build, kit
from erla.spec import build_dir

os.environ["PDK"] = kit.KIT_NAME
os.environ["OMP_NUM_THREADS"] = "1"


def pytest_sessionstart(session):
    try:
        kit.kit_dir()
    except kit.NoKit as e:
        pytest.exit(str(e), returncode=3)


@pytest.fixture(scope="session")
def cell_gds() -> dict:
    """Every ERLA cell built afresh from source: name -> GDS path (SPEC S-6.1)."""
    return {name: build.build_gds(name) for name in build.cell_names()}


@pytest.fixture(scope="session")
def run_root() -> Path:
    """A run folder for this test session (one folder per worker under it)."""
    d = build_dir() / "test"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def ffbench_figures(cell_gds) -> dict:
    """The S-7 bench (erla.ffbench) on every DUT of benches/ffbench/duts.toml at the CI corners
    (tt, slow), measured once per session: {(dut, point tag): figures dict (SI units)}."""
    from erla.ffbench import dut, figures
    from erla.ffbench.deck import Point
    from erla.spec import corners
    return figures.measure(dut.names(), [Point.of(c) for c in corners()], root=build_dir() / "test" / "ffbench")


# CI order (SPEC S-6.12): the block first (it is the row cells' proof), then the central cells'
# sign-off (every cell, the flip-flop included), then their Liberty arcs and views, then the
# sequential cells' function (test_seqsim), the rest last. Files not named run at the end.
ORDER = ["test_kit.py", "test_nokit.py", "test_spec.py", "test_block.py", "test_signoff.py", "test_arrays.py", "test_lvs.py", "test_template.py",
         "test_char.py", "test_char_seq.py", "test_liberty.py", "test_calibration.py", "test_indep.py",
         "test_indep_seq.py", "test_lef.py", "test_verilog.py", "test_sta_reads.py", "test_yosys_map.py",
         "test_funcsim.py", "test_seqsim.py", "test_ffbench.py", "test_indep_ffbench.py", "test_original.py", "test_graders.py", "test_figures.py"]


def pytest_collection_modifyitems(session, config, items):
    def rank(item):
        name = item.path.name
        return ORDER.index(name) if name in ORDER else len(ORDER)
    items.sort(key=rank)      # stable: keeps each file's own order


_STAGES: dict = {}


def pytest_runtest_logreport(report):
    f = report.nodeid.split("::")[0]
    _STAGES[f] = _STAGES.get(f, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_sep("-", "elapsed per stage (test file)")
    for f, t in _STAGES.items():
        terminalreporter.write_line(f"{t:8.1f} s  {f}")
