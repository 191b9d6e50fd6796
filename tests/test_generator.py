# Layout generator: fingers, devices without a twin, crossings and router failures
import json
from dataclasses import replace

import pytest

from etsdr import cells
from etsdr.circuit import Device
from etsdr.layout import draw, geometry, router, template

CASES = "tests/cases/generator"


def circuit(name):
    return cells.from_file(f"{CASES}/{name}.py", 1)


def test_wide_nfet_is_drawn_as_three_fingers_of_0_42_um():
    plan = template.plan(circuit("nlatch_down_126"))
    fingers = [item for item in plan.placed if item.device.name == "down_T"]
    print(f"down_T: {len(fingers)} fingers of {[f.width for f in fingers]} nm")
    assert [f.width for f in fingers] == [420, 420, 420]
    assert [f.left for f in fingers] == [fingers[0].left + k for k in range(3)]
    nets = [(f.left_net, f.right_net) for f in fingers]
    assert nets[0] == nets[2] and nets[0] == nets[1][::-1]


def test_finger_widths_follow_the_row():
    pfet = Device("wide_T", "p", "a", "b", "c", 1.0)
    nfet = Device("odd_T", "n", "a", "b", "c", 0.5)
    assert template.fingers(pfet, "p") == (2, 500)
    assert template.fingers(replace(pfet, width=0.64), "p") == (1, 640)
    with pytest.raises(ValueError, match="odd_T"):
        template.fingers(nfet, "n")


def placed_extra_cell():
    cell = circuit("nlatch_extra_nfet")
    table = dict(cells.get("dr_nlatch", 1).placement())
    table["n"] += " . extra_T"
    table["columns"] = 0
    return cell.with_placement(table)


def test_device_without_a_twin_is_drawn_once():
    plan = template.plan(placed_extra_cell())
    extra = [item for item in plan.placed if item.device.name == "extra_T"]
    assert len(extra) == 1 and extra[0].extra
    assert not any(item.extra for item in plan.placed if item.device.name != "extra_T")

    # count gates: every paired finger twice, the extra one once
    shapes = geometry.devices_shapes(plan)
    gates = sum(len(group.gates) for group in shapes.groups)
    paired = sum(1 for item in plan.placed if not item.extra)
    assert gates == 2 * paired + 1


def test_twin_of_another_size_is_no_image():
    base = cells.get("dr_nlatch", 1)
    devices = [replace(d, width=0.84) if d.name == "down_F" else d for d in base.devices()]
    module = type("Changed", (), {"devices": staticmethod(lambda drive: devices),
                                  "PLACEMENT": base.module.PLACEMENT, "FORM": "N", "INPUTS": ("D",),
                                  "OUTPUTS": ("Q",), "FUNCTION": {"Q": "D"}})
    with pytest.raises(ValueError, match="shares a contact with down_T, but only one of them has a twin"):
        template.plan(cells.Cell("dr_nlatch", 1, module))


def test_unplaced_device_is_refused():
    cell = placed_extra_cell()
    table = dict(cell.placement())
    table["n"] = table["n"].replace(" . extra_T", "")
    with pytest.raises(ValueError, match="extra_T"):
        template.plan(cell.with_placement(table))


def test_placement_without_a_way_across_the_centre_names_its_nets():
    table = {"n": "en_T hold_T~ foot_T~ net_T~ . hinvn_T clk_T~ down_T~ keepn_T norn_T~",
             "p": "keepe_T keepx_T pre_T~ . up_T . hinvp_T norpa_T~ norpb_T~", "columns": 12}
    cell = cells.get("dr_nlatch", 1).with_placement(table)
    assert geometry.centre_crossings(template.plan(cell)) == ["Q_F", "CLK", "EN"]
    with pytest.raises(router.RoutingError, match="centre line for Q_F, CLK, EN"):
        draw.route(cell)


@pytest.mark.parametrize("cell", cells.every_drawn(), ids=lambda c: c.name)
def test_committed_placement_leaves_a_way_across_the_centre(cell):
    assert geometry.centre_crossings(template.plan(cell)) == []


def test_router_failure_names_the_nets_in_conflict(monkeypatch):
    monkeypatch.setattr(router, "SEEDS", (1,))
    monkeypatch.setattr(router, "NEGOTIATION", 1)
    monkeypatch.setattr(router, "REPAIRS", 0)
    with pytest.raises(router.RoutingError) as failure:
        draw.route(cells.get("dr_nlatch", 1))
    print(failure.value)
    assert "seed 1" in str(failure.value) and "conflicts on" in str(failure.value)
    assert "CLK" in str(failure.value) or "Q_T" in str(failure.value)


def test_committed_placement_routes_with_the_build_seeds(gds_files):
    for name, path in gds_files.items():
        record = json.loads((path.parent.parent / "layout" / f"{name}.json").read_text())
        print(f"{name}: seed {record['seed']} after {record['tries']} tries, {record['route_seconds']} s")
        assert record["seed"] in router.SEEDS and 1 <= record["tries"] <= len(router.SEEDS)


@pytest.fixture(scope="module")
def pin_contact_case():
    """The grid of dr_platch_1, one of its pin access places and the contacts near it."""
    cell = cells.get("dr_platch", 1)
    plan = template.plan(cell)
    shapes = geometry.devices_shapes(plan)
    grid = router.Grid(plan, shapes)
    access = next(u for u in range(grid.routable) if grid.units[u].kind == "access"
                  and grid.unit("via", "via", grid.units[u].key[:2]) is not None
                  and grid.units[u].key[2] == 7)
    node = grid.units[access].key[:2]
    own = grid.unit("via", "via", node)
    beside = next(v for v in grid.vias_near[access] if grid.units[v].kind == "via" and grid.units[v].key != node)
    return cell, shapes, grid, access, own, beside


def test_pin_contact_near_a_contact_of_its_own_net_fails_the_seed(pin_contact_case):
    _, shapes, grid, access, own, beside = pin_contact_case
    routing = router.Router(grid, shapes)
    routing.claims = {("D_T", "pair"): {"D_T": {access, own}}}
    assert routing.crowded_contacts() == []
    routing.claims = {("D_T", "pair"): {"D_T": {access, beside}}}
    assert routing.crowded_contacts() == ["D_T"]
    routing.claims = {("D_T", "pair"): {"D_T": {access}, "D_F": {beside}}}
    assert routing.crowded_contacts() == []


def test_contact_at_the_pin_node_gives_way_to_the_pin_contact(pin_contact_case):
    _, _, grid, access, own, _ = pin_contact_case
    shapes = geometry.Shapes()
    draw.add_wiring(shapes, grid, {"D_T": {access, own}})
    contacts = [rect for rect, net in shapes.layers["mcon"] if net == "D_T"]
    print(f"pin contact {dict(grid.units[access].rects)['mcon']}, contacts drawn {contacts}")
    assert contacts == [dict(grid.units[access].rects)["mcon"]]
    metal = [rect for rect, net in shapes.layers["met1"] if net == "D_T"]
    assert dict(grid.units[own].rects)["met1"] in metal and dict(grid.units[access].rects)["met1"] in metal
