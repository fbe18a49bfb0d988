"""The project's spec file (spec/erla.toml): SPEC.md's numbers stated once."""
from __future__ import annotations

import functools
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "erla.toml"


@functools.lru_cache(maxsize=None)
def spec() -> dict:
    with open(SPEC_FILE, "rb") as f:
        return tomllib.load(f)


def corner(name: str) -> dict:
    """One corner of S-4 by name ('tt', 'slow'), with its name added."""
    c = dict(spec()["corners"][name])
    c["name"] = name
    return c


def corners() -> list[str]:
    return list(spec()["corners"])


def template() -> dict:
    return spec()["template"]


def conventions() -> dict:
    return spec()["conventions"]


def build_dir() -> Path:
    """build/ at the project root (ignored by git): GDS, run folders, extraction."""
    d = ROOT / "build"
    d.mkdir(exist_ok=True)
    return d
