# Frame records
import json
from dataclasses import replace
from pathlib import Path

import pytest

from etsdr import cells
from etsdr.circuit import Device
from etsdr.layout import draw, frame, image, proof
from etsdr.layout.router import Router

CELL = ("dr_nlatch", 1)
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def latch():
    cell = cells.get(*CELL)
    data = frame.load(cell.form, cell.drive)
    assert data is not None, f"no committed frame record for form {cell.form} drive {cell.drive}"
    return cell, data


@pytest.fixture(scope="module")
def kept(latch):
    cell, data = latch
    print(f"\nrouting {cell.name} with the frame {data['frame']} kept")
    return frame.route_kept(cell, data)


def changed(cell, devices, table=None):
    module = cell.module
    attributes = {"devices": staticmethod(lambda drive: devices), "PLACEMENT": {cell.drive: table} if table else {},
                  "FORM": module.FORM, "INPUTS": module.INPUTS, "OUTPUTS": module.OUTPUTS,
                  "FUNCTION": module.FUNCTION}
    return cells.Cell(cell.base, cell.drive, type("Changed", (), attributes))


def test_table_splits_into_frame_rows_and_network_row(latch):
    cell, data = latch
    table = cell.placement()
    rows = frame.split_table(cell, table)
    print(f"frame rows {rows}")
    assert rows == {key: value for key, value in data["placement"].items() if key != "columns"}
    assert data["placement"]["columns"] == cell.placement()["columns"]
    assert rows["network"] == "n" and rows["n"].split()[-1] == frame.PLACE and rows["slots"] == 1
    assert frame.at_end(data)

    print("the network first in its row: its place is first, and only its own width fits")
    tokens = table["n"].split()
    moved = frame.split_table(cell, dict(table, n=" ".join([tokens[-1], "."] + tokens[:-1])))
    assert moved["n"].split()[:2] == [frame.PLACE, "."] and not frame.at_end({"placement": moved})

    print("no network device at all: no frame rows")
    assert frame.split_table(cell, dict(table, n=" ".join(tokens[:-1]))) is None


def test_network_is_the_devices_gated_by_an_input(latch):
    cell, _ = latch
    names = frame.network_names(cell)
    print(f"network of {cell.name}: {sorted(names)}")
    assert names == {"net_T", "net_F"}


def test_kept_frame_routes_the_latch_with_every_frame_unit(latch, kept):
    cell, data = latch
    prepared = draw.prepare(cell)
    fixed = frame.fixed_units(data, cell, prepared)
    print(f"kept nets {sorted(fixed)}, drawn from the {kept.source}, seed {kept.seed} in {kept.route_seconds:.1f} s")
    assert kept.source.startswith("frame record ") and kept.source.endswith("nform_1.json")
    for net, units in fixed.items():
        assert units <= kept.routes[net], f"{net} lost a unit of the frame"
    assert kept.route_seconds < 60


def test_recut_frame_equals_the_committed_record(latch, kept):
    cell, data = latch
    print("cutting the frame again from the latch routed with it kept")
    again = frame.cut(cell, kept, draw.prepare(cell))
    for key in ("placement", "devices", "circuit", "shapes", "routes"):
        assert again[key] == data[key], f"{key} differs"


def test_prune_keeps_the_last_unit_of_each_goal(latch):
    cell, data = latch
    prepared = draw.prepare(cell)
    grid = prepared.grid
    fixed = frame.fixed_units(data, cell, prepared)
    router = Router(grid, prepared.shapes)
    goals = frame.frame_goals(prepared, router, frame.network_names(cell))
    units = fixed["X_T"]
    print(f"X_T: {len(units)} kept units over {len(goals['X_T'])} goals")
    assert frame.prune(grid, units, "X_T", goals["X_T"]) == units

    print("a stub of two units off the route is cut")
    ends = [u for u in units if grid.units[u].kind == "node" and grid.units[u].layer == "li1"]
    stub = set()
    for u in sorted(ends):
        for link, v in grid.moves(u, "X_T"):
            if link is not None and v not in units and link not in units and grid.units[v].kind == "node":
                stub = {link, v}
                break
        if stub:
            break
    assert stub
    assert frame.prune(grid, units | stub, "X_T", goals["X_T"]) == units

    print("one unit that is the only one of its goal stays")
    single = {min(goals["X_T"][0])}
    assert frame.prune(grid, single, "X_T", [goals["X_T"][0]]) == single


def test_frame_fits_the_same_circuit_only(latch):
    cell, data = latch
    print(f"{cell.name}: {frame.fits(cell, data)}")
    assert frame.fits(cell, data) == []

    print("resized frame device: tried, with the sizes named")
    resized = [replace(d, width=0.64) if d.name in ("down_T", "down_F") else d for d in cell.devices()]
    other = changed(cell, resized)
    assert frame.fits(other, data) == [] and frame.frame_digest(other) != data["devices"]

    print("a frame device on another net: refused")
    rewired = [replace(d, gate="CLK") if d.name in ("keepn_T", "keepn_F") else d for d in cell.devices()]
    assert frame.fits(changed(cell, rewired), data) == ["the frame's circuit differs"]

    print("a record of the other form: refused")
    assert "the record is of form P drive 1" in frame.fits(cell, dict(data, form="P"))


def test_network_beside_the_frame_takes_its_rows(latch):
    cell, data = latch
    extra = [Device("extra_T", "n", "X_T", "D_T", "tail_T", 0.42)]
    other = changed(cell, cell.devices() + extra)
    orders = frame.network_orders(other, data)
    print(f"network orders: {orders}")
    assert orders and all("net_T" in order and "extra_T" in order for order in orders)
    tables = frame.trials(other, data, print)
    widths = [table["columns"] for table, _ in tables]
    print(f"widths tried: {widths}")
    narrow = sorted({width for (table, shift), width in zip(tables, widths)
                     if not frame.centred(data, other.with_placement(table), table, shift)})
    assert widths[0] == min(widths) and narrow == list(range(narrow[0], narrow[0] + frame.WIDENING + 1))
    frame_tokens = data["placement"]["n"].split()[:-1]
    for table, shift in tables:
        assert table["p"].split() == ["."] * shift + data["placement"]["p"].split()
        assert table["n"].split()[:shift + len(frame_tokens)] == ["."] * shift + frame_tokens


def test_garbled_frame_records_fail(latch, tmp_path):
    cell, data = latch
    path = tmp_path / "nform_1.json"
    for key in ("routes", "shapes", "circuit", "crossings"):
        print(f"no {key}")
        broken = {k: v for k, v in data.items() if k != key}
        path.write_text(json.dumps(broken))
        with pytest.raises(frame.FrameError, match=f'no "{key}"'):
            frame.load("N", 1, path)

    print("drive as text")
    path.write_text(json.dumps(dict(data, drive="1")))
    with pytest.raises(frame.FrameError, match='"drive"'):
        frame.load("N", 1, path)

    print("network row of neither kind")
    path.write_text(json.dumps(dict(data, placement=dict(data["placement"], network="x"))))
    with pytest.raises(frame.FrameError, match="network row"):
        frame.load("N", 1, path)

    print("a unit of text")
    path.write_text(json.dumps(dict(data, routes={"X_T": [["node", "li1", "3", 4]]})))
    with pytest.raises(frame.FrameError, match="no unit"):
        frame.load("N", 1, path)

    print("not JSON")
    path.write_text("{")
    with pytest.raises(frame.FrameError, match="not a frame record"):
        frame.load("N", 1, path)

    print("no file: no record")
    assert frame.load("N", 1, tmp_path / "none.json") is None


def test_record_of_other_shapes_or_units_fails(latch):
    cell, data = latch
    prepared = draw.prepare(cell)
    print("shapes digest of another grid")
    with pytest.raises(frame.FrameError, match="shapes of the frame's routes differ"):
        frame.fixed_units(dict(data, shapes="0" * 64), cell, prepared)

    print("a unit that the grid does not have")
    routes = dict(data["routes"], X_T=data["routes"]["X_T"] + [["node", "li1", 999, 1]])
    with pytest.raises(frame.FrameError, match="the grid has no unit"):
        frame.fixed_units(dict(data, routes=routes), cell, prepared)


def test_frames_command_compares_with_the_records(etsdr, tmp_path):
    folder = tmp_path / "frames"
    print("cut nform_1 into an empty folder")
    done = etsdr("frames", "nform_1", "--write", "--records", str(folder), "-j", "1", cwd=tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and "no record" in done.stdout

    print("the written record compares the same")
    done = etsdr("frames", "nform_1", "--records", str(folder), "-j", "1", cwd=tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and done.stdout.rstrip().endswith(", same")

    print("an unknown frame")
    done = etsdr("frames", "xform_1", cwd=tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode != 0 and "unknown frame xform_1" in done.stderr

    print("no jobs")
    done = etsdr("frames", "nform_1", "-j", "0", cwd=tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode != 0 and "-j must be at least 1" in done.stderr


@pytest.fixture(scope="module")
def extra_case():
    path = ROOT / "tests" / "cases" / "generator" / "nlatch_extra_nfet.py"
    return cells.from_file(path, 1)


def test_frame_in_the_middle_keeps_its_legs_to_the_centre(latch, extra_case):
    cell, data = latch
    tables = frame.trials(extra_case, data, print)
    middle = [(table, shift) for table, shift in tables
              if frame.centred(data, extra_case.with_placement(table), table, shift)]
    print(f"{len(tables)} tries, {len(middle)} with the frame in the middle")
    table, shift = middle[0]
    print(f"{table['columns']} columns, {shift} empty columns first: n \"{table['n']}\"")
    assert table["columns"] == data["placement"]["columns"] + 4 * shift
    assert not frame.centred(data, extra_case.with_placement(table), table, shift - 1)

    print("the legs are held only in the middle")
    placed = extra_case.with_placement(table)
    prepared = draw.prepare(placed)
    plain = frame.fixed_units(data, placed, prepared, shift)
    legs = frame.fixed_units(data, placed, prepared, shift, middle=True)
    assert all(plain[net] <= legs[net] for net in plain)
    assert sum(map(len, legs.values())) - sum(map(len, plain.values())) == \
        sum(len(items) for items in data["crossings"].values())


def test_device_without_a_twin_is_wired_beside_the_kept_frame(latch, extra_case):
    _, data = latch
    table, shift = next((table, shift) for table, shift in frame.trials(extra_case, data, print)
                        if frame.centred(data, extra_case.with_placement(table), table, shift))
    placed = extra_case.with_placement(table)
    print(f"routing {placed.name} with extra_T, {table['columns']} columns")
    drawn = frame.route_kept(placed, data, shift=shift)
    print(f"routed with seed {drawn.seed} in {drawn.route_seconds:.1f} s")
    extra = [item for item in drawn.plan.placed if item.extra]
    assert [item.device.name for item in extra] == ["extra_T"]

    print("the layout differs from its turn only around extra_T")
    layout = draw.new_layout()
    top = layout.create_cell(placed.name)
    draw.write_layout(drawn, layout, top)
    assert image.differences(layout, top)


def test_shifted_frame_takes_the_same_units_further_right(latch, extra_case):
    _, data = latch
    tokens = frame.network_orders(extra_case, data)[0]
    width = data["placement"]["columns"] + 8
    units = []
    for shift in (0, 1):
        placed = extra_case.with_placement(dict(frame.composed(data, extra_case, tokens, shift), columns=width))
        prepared = draw.prepare(placed)
        grid = prepared.grid
        fixed = frame.fixed_units(data, placed, prepared, shift)
        units.append({net: sorted(tuple(frame.shifted(grid.units[u].kind, frame.unit_item(grid.units[u])[2:], -4 * shift))
                                  for u in items) for net, items in fixed.items()})
        print(f"shift {shift}: {sum(map(len, fixed.values()))} units")
    assert units[0] == units[1]


@pytest.mark.parametrize("name", ["dr_nlatch", "dr_platch"])
def test_proof_filter_accepts_each_latch_with_its_frame_kept(name):
    cell = cells.get(name, 1)
    data = frame.load(cell.form, cell.drive)
    prepared = draw.prepare(cell)
    router = Router(prepared.grid, prepared.shapes, fixed=frame.fixed_units(data, cell, prepared))
    verdict = proof.prove_grid(prepared.grid, router)
    print(f"{cell.name} with {data['frame']} kept: {verdict.describe()}")
    assert verdict.verdict != "unroutable"


@pytest.mark.parametrize("name", ["dr_nlatch", "dr_platch"])
def test_library_latch_is_drawn_with_its_frame_kept(name):
    cell = cells.get(name, 1)
    said = []
    drawn = frame.drawing(cell, said.append)
    print("\n".join(said))
    assert drawn is not None and drawn.source == f"frame record etsdr/cells/frames/{cell.form.lower()}form_1.json"
