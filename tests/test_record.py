# Route records
import copy
import json
from dataclasses import replace

import pytest

from etsdr import cells, cli
from etsdr.layout import draw, record

CELL = ("dr_platch", 1)


@pytest.fixture(scope="module")
def routed():
    cell = cells.get(*CELL)
    print(f"\nrouting {cell.name}")
    drawn = draw.route(cell, log=print)
    return cell, drawn


@pytest.fixture
def saved(routed, tmp_path):
    cell, drawn = routed
    path = record.write(cell, drawn, tmp_path / f"{cell.name}.json")
    print(f"wrote {path}")
    return cell, path, record.load(cell, path)


def layer_items(drawn):
    return {layer: sorted((rect.x1, rect.y1, rect.x2, rect.y2, net or "") for rect, net in items)
            for layer, items in drawn.shapes.layers.items()}


def changed_widths(cell, names, width):
    devices = [replace(d, width=width) if d.name in names else d for d in cell.devices()]
    module = cell.module
    changed = type("Changed", (), {"devices": staticmethod(lambda drive: devices),
                                   "PLACEMENT": module.PLACEMENT, "FORM": module.FORM,
                                   "INPUTS": module.INPUTS, "OUTPUTS": module.OUTPUTS,
                                   "FUNCTION": module.FUNCTION})
    return cells.Cell(cell.base, cell.drive, changed)


def test_record_draws_the_routed_cell_again(routed, saved):
    cell, drawn = routed
    _, path, data = saved
    lines = path.read_text().splitlines()
    print(f"record of {len(lines)} lines, first: {lines[:3]}")
    assert path.read_text().endswith("}\n")
    assert data["cell"] == cell.name and data["placement"] == cell.placement()
    assert data["seed"] == drawn.seed and data["tries"] == drawn.tries
    assert [line.split('"')[1] for line in lines if line.startswith(' "')] == sorted(record.KEYS)

    print("drawing from the record")
    again = record.draw(cell, data, path)
    assert again.routes == drawn.routes
    assert (again.seed, again.tries) == (drawn.seed, drawn.tries)
    first, second = layer_items(drawn), layer_items(again)
    for layer in sorted(set(first) | set(second)):
        print(f"  {layer}: {len(first.get(layer, []))} shapes routed, {len(second.get(layer, []))} from the record")
        assert first.get(layer) == second.get(layer), layer
    assert again.shapes.terminals == drawn.shapes.terminals

    print("writing the drawing's record again gives the same text")
    assert record.text(record.make(cell, again)) == path.read_text()


def test_changed_device_list_makes_the_record_stale(saved):
    cell, path, data = saved
    changed = changed_widths(cell, ("down_T", "down_F"), 0.84)
    print("down_T and down_F widened to 0.84 um")
    with pytest.raises(record.StaleRecord, match="device list differs") as stale:
        record.draw(changed, data, path)
    print(stale.value)
    assert f"etsdr routes --write {cell.name}" in str(stale.value) and str(path) in str(stale.value)


def test_changed_placement_makes_the_record_stale(saved):
    cell, path, data = saved
    table = dict(cell.placement(), columns=cell.placement()["columns"] + 1)
    print(f"placement widened to {table['columns']} columns")
    with pytest.raises(record.StaleRecord, match="placement table differs in columns") as stale:
        record.draw(cell.with_placement(table), data, path)
    print(stale.value)


def test_unit_missing_from_the_grid_makes_the_record_stale(saved):
    cell, path, data = saved
    altered = copy.deepcopy(data)
    unit = altered["routes"]["CLK"][0]
    unit[2] = 999
    print(f"first unit of CLK moved to {unit}")
    with pytest.raises(record.StaleRecord, match=r"the grid has no unit .*999.* of CLK") as stale:
        record.draw(cell, altered, path)
    print(stale.value)


def test_changed_grid_or_cell_makes_the_record_stale(saved):
    cell, path, data = saved
    print("grid digest altered")
    with pytest.raises(record.StaleRecord, match="routing grid differs"):
        record.draw(cell, dict(data, grid="0" * 64), path)
    print("record drawn as dr_nlatch_1")
    with pytest.raises(record.StaleRecord, match="record is of dr_platch_1") as stale:
        record.draw(cells.get("dr_nlatch", 1), data, path)
    print(stale.value)


def test_garbled_record_is_refused(saved, tmp_path):
    cell, path, data = saved
    print("missing file")
    assert record.load(cell, tmp_path / "none.json") is None

    print("not JSON")
    broken = tmp_path / "broken.json"
    broken.write_text(path.read_text()[:-20])
    with pytest.raises(record.RecordError, match="broken.json: not a route record"):
        record.load(cell, broken)

    print("no routes")
    without = tmp_path / "without.json"
    without.write_text(json.dumps({key: value for key, value in data.items() if key != "routes"}))
    with pytest.raises(record.RecordError, match='without.json: the route record has no "routes"'):
        record.load(cell, without)

    print("a unit that is no list of names and numbers")
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(dict(data, routes={"CLK": [["node", "li1", "3", 4]]})))
    with pytest.raises(record.RecordError, match="bad.json: .*CLK holds"):
        record.load(cell, bad)

    print("a tries count that is no number")
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps(dict(data, tries="1")))
    with pytest.raises(record.RecordError, match='wrong.json: "tries"'):
        record.load(cell, wrong)


def test_library_cell_draws_from_its_record_only(saved, tmp_path, monkeypatch):
    cell, path, data = saved
    folder = tmp_path / "routes"
    monkeypatch.setattr(record, "FOLDER", folder)
    said = []

    print("no record: routed as before")
    assert record.drawing(cell, said.append) is None

    print("a record: drawn from it")
    record.save(data, record.path_of(cell))
    drawn = record.drawing(cell, said.append)
    assert drawn is not None and said == [f"drawing from the route record {folder / 'dr_platch_1.json'}"]

    print("a table of its own or a changed circuit: never from the record")
    assert record.drawing(cell.with_placement(dict(cell.placement())), said.append) is None
    assert record.drawing(changed_widths(cell, (), 0), said.append) is None

    print("a stale record: refused")
    record.save(dict(data, grid="0" * 64), record.path_of(cell))
    with pytest.raises(record.StaleRecord, match="write it again with etsdr routes --write dr_platch_1"):
        record.drawing(cell, said.append)


def test_routes_command_compares_with_the_records(etsdr, tmp_path):
    folder = tmp_path / "routes"
    folder.mkdir()
    name = "dr_platch_1"
    cell = cells.get("dr_platch", 1)

    print("--write into an empty folder")
    done = etsdr("routes", name, "--write", "--records", str(folder), cwd=tmp_path)
    print(done.stdout, done.stderr)
    path = folder / f"{name}.json"
    assert done.returncode == 0 and "no record" in done.stdout and f"wrote {path}" in done.stdout

    print("the written record")
    done = etsdr("routes", name, "--records", str(folder), cwd=tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and done.stdout.rstrip().endswith(", same")

    # the other states are read from the fresh record, which routing again would give
    fresh = record.load(cell, path)
    print("CLK without its last unit")
    data = json.loads(path.read_text())
    data["routes"]["CLK"].pop()
    record.save(data, path)
    state, failure = cli.compare_routes(cell, fresh, path)
    print(state)
    assert state == "differs on CLK" and failure == "differs"

    print("a record of another grid")
    record.save(dict(data, grid="0" * 64), path)
    state, failure = cli.compare_routes(cell, fresh, path)
    print(state)
    assert state == "stale (the routing grid differs)" and failure == "has a stale record"

    print("a record that is not JSON")
    path.write_text("{")
    state, failure = cli.compare_routes(cell, fresh, path)
    print(state)
    assert state.startswith("unreadable") and failure == "has an unreadable record"

    print("no record")
    path.unlink()
    assert cli.compare_routes(cell, fresh, path) == ("no record", None)

    print("no jobs")
    done = etsdr("routes", name, "-j", "0", "--records", str(folder), cwd=tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 2 and "-j must be at least 1" in done.stderr

    print("a missing records folder")
    done = etsdr("routes", name, "--records", str(tmp_path / "none"), cwd=tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 2 and "no records folder" in done.stderr
