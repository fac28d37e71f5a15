import pytest

from girb import area


def test_hand_worked_cell():
    # pull-down 0.84, load 0.42, access 0.42, all 0.15 long
    # height: 0.42 + 0.84 + (0.085 + 0.055 + 0.15 + 0.21 + 0.13) + max(0.52, 0.55) + (0.13 + 0.105) = 2.675
    # width: max(3 x 0.17 + 4 x 0.055 + 2 x 0.15 + 2 x 0.06, 2 x 0.42, 4 x 0.28 - 0.27) + 0.27 = 1.42
    assert area.height(0.84, 0.42, 0.15) == pytest.approx(2.675, abs=1e-9)
    assert area.width(0.42, 0.15) == pytest.approx(1.42, abs=1e-9)
    assert area.area(0.84, 0.42, 0.42) == pytest.approx(2.675 * 1.42, abs=1e-9)


def test_wide_access_sets_the_width():
    assert area.width(0.70, 0.15) == pytest.approx(2 * 0.70 + 0.27, abs=1e-9)
    assert area.width(0.70, 0.15) > area.width(0.42, 0.15)


def test_narrow_devices_are_widened_to_hold_a_contact():
    assert area.height(0.20, 0.20, 0.15) == pytest.approx(area.height(0.25, 0.25, 0.15), abs=1e-9)
    assert area.height(0.30, 0.20, 0.15) > area.height(0.25, 0.20, 0.15)


def test_longer_devices_grow_the_cell():
    assert area.area(0.42, 0.42, 0.42, l_pu=0.19) > area.area(0.42, 0.42, 0.42)
    assert area.area(0.42, 0.42, 0.42, l_pg=0.25) > area.area(0.42, 0.42, 0.42)


def test_dominant_rule_is_the_largest_saving():
    assert area.dominant_rule(0.84, 0.42, 0.42) == "licon.1"

    # with a larger diffusion space that rule takes over
    rules = dict(area.RULES, **{"difftap.3": 0.8})
    assert area.dominant_rule(0.84, 0.42, 0.42, rules=rules) == "difftap.3"

    savings = dict(area.rule_effects(0.84, 0.42, 0.42))
    assert savings["licon.1"] > savings["difftap.3"] > 0
