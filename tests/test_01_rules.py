"""The rule table agrees with the kit DRC deck: the values it loads, the names it prints."""
import shutil

import yaml

from flindra.config import RULES_FILE, spec
from flindra.kitrules import check_table, deck_values

from pathlib import Path


def test_rule_table_matches_deck():
    assert check_table(RULES_FILE) == []


def _damaged(tmp_path, edit):
    table = yaml.safe_load(RULES_FILE.read_text())
    edit(table)
    out = tmp_path / "sg13g2.yaml"
    out.write_text(yaml.safe_dump(table))
    return check_table(out)


def test_wrong_value_fails(tmp_path):
    problems = _damaged(tmp_path, lambda t: t["M1_b"].update(value=t["M1_b"]["value"] + 0.005))
    assert any(p.startswith("M1_b: value") for p in problems)


def test_value_below_fails(tmp_path):
    problems = _damaged(tmp_path, lambda t: t["Cnt_a"].update(value=t["Cnt_a"]["value"] - 0.005))
    assert any(p.startswith("Cnt_a: value") for p in problems)


def test_unknown_rule_name_fails(tmp_path):
    problems = _damaged(tmp_path, lambda t: t["M1_a"].update(rule="M1.zz"))
    assert any("M1.zz" in p for p in problems)


def test_unknown_key_fails(tmp_path):
    problems = _damaged(tmp_path, lambda t: t.update(Nokey_a={"rule": "M1.a", "value": 0.16, "what": "x"}))
    assert any(p.startswith("Nokey_a") for p in problems)


def test_missing_field_fails(tmp_path):
    problems = _damaged(tmp_path, lambda t: t["M1_a"].pop("what"))
    assert any(p.startswith("M1_a") for p in problems)


def test_garbled_table_fails(tmp_path):
    out = tmp_path / "sg13g2.yaml"
    out.write_text(RULES_FILE.read_text()[: len(RULES_FILE.read_text()) // 2] + "\n  : [\n")
    assert check_table(out)


def test_grid_matches_deck():
    """spec.yaml's grid is the deck's JSON grid and the grid its offgrid check uses."""
    import re
    from flindra.config import kit_klayout_tech
    offgrid = (kit_klayout_tech() / "drc" / "rule_decks" / "geometry" / "3_1_offgrid.drc").read_text()
    nm = re.findall(r"^\s*GRID\s*=\s*(\d+)\.nm", offgrid, re.M)
    assert len(nm) == 1
    assert spec()["kit"]["grid_um"] == deck_values()["grid"] == int(nm[0]) / 1000
