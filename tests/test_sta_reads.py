"""OpenSTA reads both ERLA Liberty files without a warning (issue 2 item 9), and the check
would see one: a Liberty with an undefined template is flagged."""
from __future__ import annotations

import subprocess

import pytest

from erla import kit
from erla.spec import ROOT, corner, corners


def sta_read(lib, tmp_path) -> str:
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs \"cells: [llength [get_lib_cells */*]]\"\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], env=kit.env(),
                       capture_output=True, text=True, timeout=120)
    return p.stdout + p.stderr


@pytest.mark.parametrize("name", corners())
def test_opensta_reads_our_liberty_without_warnings(name, tmp_path):
    out = sta_read(ROOT / "lib" / corner(name)["lib"], tmp_path)
    assert "cells: " in out and "cells: 0" not in out, out
    assert "Warning" not in out and "Error" not in out, out


def test_the_check_sees_a_warning(tmp_path):
    text = (ROOT / "lib" / corner("tt")["lib"]).read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("TIMING_DELAY_7x7ds1", "TIMING_DELAY_NOSUCH", 1))
    out = sta_read(bad, tmp_path)
    assert "Warning" in out or "Error" in out, out
