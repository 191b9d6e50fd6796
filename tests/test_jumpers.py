# Poly jumpers across VPWR
import pytest

from etsdr import cells
from etsdr.layout import geometry, place, rules, template
from etsdr.layout.geometry import Rect, devices_shapes
from etsdr.layout.router import Grid, Router

NLATCH = cells.get("dr_nlatch", 1)

# the library table of dr_nlatch_1, whose slots 3 and 10 are free of gates beside them in all four rows
TABLE = dict(NLATCH.placement())

# down_T moved left puts its nfet gate beside slot 3, and up_T moved left puts its pfet on slot 3
N_SHORT = dict(TABLE, n="norn_T keepn_T~ down_T . clk_T en_T~ hold_T hinvn_T~ . foot_T~ net_T~")
P_SHORT = dict(TABLE, p="norpb_T norpa_T up_T~ . pre_T~ keepe_T keepx_T hinvp_T~")


def plan_of(table):
    return template.plan(NLATCH.with_placement(table))


def grid_of(table, extra=()):
    plan = plan_of(table)
    shapes = devices_shapes(plan)
    for rect in extra:
        shapes.add("diff", rect)
    return Grid(plan, shapes)


def band_row(grid):
    """The upper row of the gate-contact band, where jumper contacts sit."""
    return max(j for j, y in enumerate(grid.ys) if template.NPC_LOW <= y <= template.NPC_HIGH)


def jumper_columns(grid):
    return sorted(grid.units[u].key[0] for u in grid.jumps)


def pfets(plan):
    """Slots and gate columns that hold a pfet in the lower and upper pfet rows, by position."""
    slots, gates = set(), set()
    for item in plan.placed:
        if item.row != "p":
            continue
        covered = range(item.left, item.right + 1)
        slots.update(covered)
        gates.add(item.gate_slot)
        if not item.extra:
            slots.update(plan.columns - s for s in covered)
            gates.add(2 * plan.columns - item.gate_slot)
    return slots, gates


def test_jumpers_only_in_empty_pfet_columns():
    grid = grid_of(TABLE)
    plan = grid.plan
    slots, gates = pfets(plan)
    columns = jumper_columns(grid)
    print(f"{NLATCH.name}: jumpers in grid columns {columns}, pfet slots {sorted(slots)}, pfet gate columns {sorted(gates)}")
    assert columns == [6, 20]
    for k in columns:
        assert k % 2 == 0, f"jumper in gate column {k}"
        assert k // 2 not in slots, f"jumper at slot {k // 2} over pfet diffusion"
        assert not {k - 1, k + 1} & gates, f"jumper in column {k} beside a pfet gate"


def test_a_gate_beside_the_slot_takes_its_jumper():
    print("down_T one slot left: its nfet gate stands in gate column 5, beside slot 3")
    short = plan_of(N_SHORT)
    assert any(item.row == "n" and item.gate_slot == 5 for item in short.placed)
    print(f"  jumper slots {sorted(geometry.jumper_slots(short))}")
    assert 3 not in geometry.jumper_slots(short) and not jumper_columns(grid_of(N_SHORT))

    print("its lowest gate contact would be nearer a jumper contact than poly.2 allows")
    grid = grid_of(N_SHORT)
    low = band_row(grid)
    pads = [grid.units[u] for j in range(grid.middle) for u in grid.pads_at.get((5, j), ())]
    lowest = min(pads, key=lambda unit: unit.key[3])
    x = grid.xs[6]
    jumper = Rect(x - rules.PAD_HALF_X, grid.ys[low] - rules.PAD_HALF_Y, x + rules.PAD_HALF_X, grid.ys[low] + rules.PAD_HALF_Y)
    poly = [rect for layer, rect in lowest.rects if layer == "poly"]
    gaps = [max(jumper.x1 - r.x2, r.x1 - jumper.x2, jumper.y1 - r.y2, r.y1 - jumper.y2) for r in poly]
    print(f"  contact of {lowest.net} at y = {lowest.key[3]}: {min(gaps)} nm from the jumper pad")
    assert min(gaps) < rules.POLY_SPACE

    print("up_T one slot left: its pfet diffusion covers slot 3")
    assert 3 not in geometry.jumper_slots(plan_of(P_SHORT)) and not jumper_columns(grid_of(P_SHORT))


def test_poly_and_contacts_keep_their_space_from_diffusion():
    grid = grid_of(TABLE)
    x = grid.xs[6]
    high = grid.ys[len(grid.ys) - 1 - band_row(grid)]
    half = rules.LENGTH // 2
    cases = [
        ("diffusion poly.4 from the strip", Rect(x + half + rules.POLY_DIFF, 2600, x + 400, 2840), True),
        ("diffusion 5 nm nearer the strip", Rect(x + half + rules.POLY_DIFF - 5, 2600, x + 400, 2840), False),
        ("ndiff licon.14 from the upper contact",
         Rect(x - 400, high - 80, x - rules.LICON // 2 - rules.POLY_LICON_NDIFF, high + 80), True),
        ("ndiff 5 nm nearer the upper contact",
         Rect(x - 400, high - 80, x - rules.LICON // 2 - rules.POLY_LICON_NDIFF + 5, high + 80), False),
    ]
    for text, rect, kept in cases:
        columns = jumper_columns(grid_of(TABLE, [rect]))
        print(f"{text}: jumpers in columns {columns}")
        assert (6 in columns) == kept
        assert 20 in columns


def test_the_turn_maps_each_jumper_part_onto_its_image():
    grid = grid_of(TABLE)
    last_k, last_j = len(grid.xs) - 1, len(grid.ys) - 1
    low = band_row(grid)
    assert grid.ys[low] == 1360 and grid.ys[last_j - low] == template.flip(1360)
    for cross in sorted(grid.jumps):
        k = grid.units[cross].key[0]
        lower = grid.unit("jumper", "poly", (k, low))
        upper = grid.unit("jumper", "poly", (k, last_j - low))
        image = grid.unit("node", "poly", (last_k - k, grid.middle))
        print(f"column {k}: lower half {lower}, crossing {cross}, upper half {upper}; image column {last_k - k}")
        assert grid.turn(lower) == grid.unit("jumper", "poly", (last_k - k, last_j - low))
        assert grid.turn(upper) == grid.unit("jumper", "poly", (last_k - k, low))
        assert grid.turn(cross) == image and image in grid.jumps

        # the halves join the li1 nodes of the band's upper row and its turn to the crossing
        below = grid.unit("node", "li1", (k, low))
        above = grid.unit("node", "li1", (k, last_j - low))
        assert (lower, cross) in grid.moves(below, "CLK") and (upper, cross) in grid.moves(above, "CLK")
        assert sorted(grid.moves(cross, "CLK")) == sorted([(lower, below), (upper, above)])


def test_a_jumper_clashes_with_li1_of_another_net_in_its_column():
    plan = plan_of(TABLE)
    shapes = devices_shapes(plan)
    grid = Grid(plan, shapes)
    router = Router(grid, shapes)
    low = band_row(grid)
    lower = grid.unit("jumper", "poly", (6, low))
    node = grid.unit("node", "li1", (6, low))
    router.take(node, "X_T")
    print(f"with X_T on li1 at the jumper's contact: CLK on the jumper meets {router.conflicts(lower, 'CLK')} "
          f"conflicts, X_T meets {router.conflicts(lower, 'X_T')}")
    assert router.conflicts(lower, "CLK") >= 1 and router.conflicts(lower, "X_T") == 0
    router.drop(node, "X_T")
    assert router.conflicts(lower, "CLK") == 0


def test_crossing_counts_of_hand_plans():
    cases = [
        ("the library table", TABLE, (3, 3, 1), []),
        ("down_T one slot left", N_SHORT, (3, 3, 0), []),
        ("up_T one slot left", P_SHORT, (3, 2, 0), ["CLK"]),
        ("the library table at 16 columns", dict(TABLE, columns=16), (3, 2, 0), ["EN"]),
    ]
    for text, table, counts, missing in cases:
        plan = plan_of(table)
        found = geometry.crossing_counts(plan)
        blocked = geometry.crossing_plan(plan)[0]
        print(f"{text}: needed, offered, by jumper {found}, no way across for {blocked or 'none'}")
        assert found == counts and blocked == missing
        described = place.score(NLATCH, table, set()).describe()
        print(f"  {described}")
        assert f"crossings {counts[0]} needed, {counts[1]} offered ({counts[2]} by jumper)" in described
        assert ("no way across the centre line" in described) == bool(missing)


def test_garbled_or_missing_input_fails():
    print("a table that names hinvp_X")
    with pytest.raises(ValueError, match="unknown or repeated device hinvp_X"):
        plan_of(dict(TABLE, p=TABLE["p"].replace("hinvp_T", "hinvp_X")))

    print("device shapes without diffusion")
    plan = plan_of(TABLE)
    shapes = devices_shapes(plan)
    del shapes.layers["diff"]
    with pytest.raises(ValueError, match="no diffusion"):
        Grid(plan, shapes)
