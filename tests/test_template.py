"""The row template: figures consistent with the kit's rules, written down once."""
import dataclasses

from taperloop import tech
from taperloop.docs import template_md


def test_rule_values_are_the_kits():
    kit = tech.kit_rules()
    for k, v in tech.RULES.items():
        assert k in kit, f"{k} is not a rule of the kit deck"
        assert abs(kit[k] - v) < 1e-9, f"{k}: ours {v}, kit {kit[k]}"


def test_template_holds_the_rules():
    assert tech.check_template() == []
    assert abs(tech.T.tracks * tech.T.track - tech.T.height) < 1e-9
    assert tech.T.height == 7.56 and tech.T.site_w == 0.48


def test_template_check_catches_a_bad_band():
    bad = dataclasses.replace(tech.T, nw_hv=(4.9, 7.56))      # 3.3 V NWell too close to the 1.2 V one
    found = tech.check_template(bad)
    assert any("NW.b1" in f for f in found) and any("NW.d1" in f for f in found)


def test_template_doc_is_current():
    from pathlib import Path
    doc = (Path(__file__).resolve().parent.parent / "docs" / "template.md").read_text()
    assert doc == template_md(), "docs/template.md is stale: run `make template`"


def test_damaged_rule_value_is_caught():
    kit = tech.kit_rules()
    wrong = dict(tech.RULES, NW_b1=1.0)
    assert [k for k, v in wrong.items() if abs(kit[k] - v) > 1e-9] == ["NW_b1"]
