"""Holds rules/sg13g2.yaml to the kit's DRC deck: the values it loads and the names it prints."""
from __future__ import annotations

import json
import re
from pathlib import Path

import yaml

from flindra.config import CheckError, kit_drc_json_files, kit_klayout_tech

# output('Act.a', ...)  output("NW.a", ...)  output("M#{met_no}.a", ...)
_OUTPUT = re.compile(r"""\.output\(\s*(['"])(.+?)\1""")
# Metal2..Metal5 rules are written once with the metal number interpolated.
_METAL_N = range(2, 6)


def deck_values() -> dict[str, float]:
    """Rule values as the deck merges them: tech.merge(default), so the default file wins."""
    tech_file, default_file = kit_drc_json_files()
    merged: dict = {}
    if tech_file.is_file():
        merged.update(_json_rules(tech_file))
    if not default_file.is_file():
        raise CheckError(f"kit DRC default rule values missing: {default_file}")
    merged.update(_json_rules(default_file))
    return merged


def _json_rules(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise CheckError(f"{path}: not JSON: {exc}") from exc
    rules = data.get("drc_rules")
    if not isinstance(rules, dict) or not rules:
        raise CheckError(f"{path}: no drc_rules")
    return rules


def deck_rule_names() -> set[str]:
    """Every rule name the kit DRC decks print."""
    decks = kit_klayout_tech() / "drc"
    names: set[str] = set()
    files = sorted(decks.rglob("*.drc"))
    if not files:
        raise CheckError(f"no DRC decks under {decks}")
    for deck in files:
        for _, name in _OUTPUT.findall(deck.read_text(errors="replace")):
            if "#{met_no}" in name:
                names.update(name.replace("#{met_no}", str(n)) for n in _METAL_N)
            elif "#{" not in name:
                names.add(name)
    return names


def check_table(table_file: Path) -> list[str]:
    """Problems of the rule table against the deck; an empty list means it agrees."""
    try:
        table = yaml.safe_load(Path(table_file).read_text())
    except (OSError, yaml.YAMLError) as exc:
        return [f"rule table unreadable: {exc}"]
    if not isinstance(table, dict) or not table:
        return ["rule table is empty or not a mapping"]
    values = deck_values()
    names = deck_rule_names()
    problems = []
    for key, entry in table.items():
        if not isinstance(entry, dict) or set(entry) != {"rule", "value", "what"}:
            problems.append(f"{key}: entry must have exactly rule, value, what")
            continue
        if key not in values:
            problems.append(f"{key}: not a key of the deck's rule values")
        elif not isinstance(entry["value"], (int, float)) or isinstance(entry["value"], bool):
            problems.append(f"{key}: value {entry['value']!r} is not a number")
        elif float(entry["value"]) != float(values[key]):
            problems.append(f"{key}: value {entry['value']} but the deck loads {values[key]}")
        if entry["rule"] not in names:
            problems.append(f"{key}: rule name {entry['rule']!r} is not printed by the deck")
        if not str(entry.get("what", "")).strip():
            problems.append(f"{key}: no description")
    return problems
