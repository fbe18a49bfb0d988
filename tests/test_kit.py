"""Tech values come from the kit's own files (checked against a second kit source).
(A missing or unknown kit stopping every command with 'nokit': tests/test_nokit.py.)"""
from __future__ import annotations

import json
import re

import pytest

from erla import geom, kit

LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "Via1", "Metal2", "NWell"]


def test_layers_match_the_drc_deck():
    """The lyp names give the same GDS numbers as the DRC deck's layers_def.drc."""
    deck = kit.path("layers_def").read_text()
    for name in LAYERS:
        m = re.search(rf"^{name.lower()}_drw\s*=\s*get_polygons\((\d+),\s*(\d+)\)", deck, re.M)
        assert m, name
        assert kit.layer(name) == (int(m.group(1)), int(m.group(2))), name
    m = re.search(r"^metal1_pin\s*=\s*get_polygons\((\d+),\s*(\d+)\)", deck, re.M)
    assert kit.layer("Metal1", "pin") == (int(m.group(1)), int(m.group(2)))
    m = re.search(r"^metal1_text\s*=\s*labels\((\d+),\s*(\d+)\)", deck, re.M)
    assert kit.layer("Metal1", "text") == (int(m.group(1)), int(m.group(2)))


def test_rules_are_the_values_run_drc_loads():
    """Rule values equal the kit's JSON, the deck's default file winning as in get_drc_values."""
    tech = json.loads(kit.path("tech_json").read_text())["drc_rules"]
    default = json.loads(kit.path("drc_default_json").read_text())["drc_rules"]
    for key in ["M1_b", "M1_d", "Cnt_a", "Cnt_f", "Gat_c", "NW_c", "pSD_i", "pSD_j", "V1_a", "Mn_d"]:
        want = default.get(key, tech.get(key))
        assert kit.rule(key.replace("_", ".", 1)) == pytest.approx(float(want)), key


def test_unknown_rule_or_layer_raises():
    with pytest.raises(KeyError):
        kit.rule("M1.zz")
    with pytest.raises(KeyError):
        kit.layer("Metal1", "nosuchpurpose")


@pytest.mark.parametrize("um, ok", [(0.13, True), (0.005, True), (0.0001, False), (0.132, False), (-0.22, True)])
def test_dbu_conversion_checks_the_grid(um, ok):
    if ok:
        assert geom.dbu(um) == round(um * 1000)
    else:
        with pytest.raises(ValueError):
            geom.dbu(um)
