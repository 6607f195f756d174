import json
import pytest
from linkpad import rules, pdk


def deck():
    with open(pdk.kit_path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")) as f:
        return json.load(f)["drc_rules"]


@pytest.mark.parametrize("r", [r for r in rules.TABLE if r.deck_key], ids=lambda r: r.name)
def test_rule_matches_kit_deck(r):
    d = deck()
    assert r.deck_key in d, f"{r.name}: kit deck has no key {r.deck_key}"
    assert float(d[r.deck_key]) == pytest.approx(r.value, abs=1e-9), r.name


def test_every_value_on_grid():
    g = rules.rule("grid")
    for r in rules.TABLE:
        if "area" in r.meaning or r.kind == "max":
            continue
        assert abs(round(r.value / g) * g - r.value) < 1e-9, r.name


def test_damaged_table_is_caught():
    """A value typed wrong must disagree with the kit deck."""
    d = deck()
    bad = rules.Rule("Cnt.b", 0.17, "min", "damaged", "Cnt_b")
    assert float(d[bad.deck_key]) != pytest.approx(bad.value, abs=1e-9)
