# Track pitches against the design rules
import pytest

from etsdr.layout import access, router, rules, template


def test_every_pitch_meets_its_rules():
    for name, reasons in rules.needs().items():
        for reason, needed in reasons.items():
            print(f"{name}: {getattr(rules, name)} nm against {needed} nm for {reason}")
    assert rules.shortfalls() == []
    rules.check()


@pytest.mark.parametrize("name", sorted(rules.needs()))
def test_a_pitch_just_under_its_rule_fails(name):
    needed = max(rules.needs()[name].values())
    print(f"{name}: {needed} nm passes, {needed - 5} nm fails")
    assert rules.shortfalls({name: needed}) == []
    short = rules.shortfalls({name: needed - 5})
    assert short and all(item[0] == name and item[2] > needed - 5 for item in short)


def test_a_pitch_without_a_value_fails():
    needs = rules.needs
    try:
        rules.needs = lambda: dict(needs(), EXTRA_PITCH={"a rule": 100})
        with pytest.raises(KeyError, match="EXTRA_PITCH"):
            rules.shortfalls()
    finally:
        rules.needs = needs


def test_router_access_and_template_read_one_set_of_rules():
    print("checking that the router, the access check and the template share the rules module")
    assert router.SPACING is rules.SPACING
    assert access.TRACK_PITCH == rules.TRACK_PITCH and access.CONTACT_PADS is rules.CONTACT_PADS
    assert router.TRACK_PITCH == rules.TRACK_PITCH
    assert template.SLOT_PITCH == rules.SLOT_PITCH


def test_rows_lie_on_the_pitch_with_the_centre_line_on_a_row():
    ys = router.rows()
    print(f"rows: {ys}")
    assert template.MIDDLE in ys
    assert all(b - a == rules.ROW_PITCH for a, b in zip(ys, ys[1:]))
    assert [template.HEIGHT - y for y in reversed(ys)] == ys
    assert ys[0] - rules.LI_HALF >= rules.LI_HALF + rules.LI_SPACE
