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
