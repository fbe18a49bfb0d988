"""The lab graders' shared parts. Each labs/labN_*/test_labN.py holds `test_check(report, check)`:
one test per check of its folder's rubric.toml (`check` is parametrized here), and `report`
grades the submission (ERLA_SUB, default the reference) of the cell ERLA_CELL (default the lab's
first cell) once per lab. The score tables are printed after the test summary."""
import os
from pathlib import Path

import pytest

from erla import grade


def _lab(module) -> Path:
    return Path(module.__file__).resolve().parent


def pytest_generate_tests(metafunc):
    if "check" in metafunc.fixturenames:
        metafunc.parametrize("check", [c["name"] for c in grade.rubric(_lab(metafunc.module))["check"]])


@pytest.fixture(scope="module")
def report(request):
    lab = _lab(request.module)
    sub = os.environ.get("ERLA_SUB") or None
    return grade.grade(lab, Path(sub) if sub else None, cell=os.environ.get("ERLA_CELL") or None)


def pytest_terminal_summary(terminalreporter):
    for rep in grade.LAST_REPORTS:
        terminalreporter.write_line("")
        terminalreporter.write_line(rep.table())
        terminalreporter.write_line(f"JSON report: {rep.json or '(none: the submission did not build)'}")
