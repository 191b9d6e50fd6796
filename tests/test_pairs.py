# Pair wiring capacitance
import json
import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from etsdr import cells
from etsdr.circuit import Device
from etsdr.layout import pairs
from etsdr.layout.pairs import Pair, PairError, Result, Run

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "pairs_small.spice"

RUN = {"cell": "pairs_small", "seed": 3, "tries": 2, "route_seconds": 41.3,
       "command": "python3 -m etsdr build pairs_small --drive 1 --layout-only -o build", "drawn_from": "router",
       "columns": 13, "crossings": "3 needed, 3 offered, 1 by jumper"}


def small_cell():
    """A stand-in cell with the nets of pairs_small.spice."""
    devices = []
    for rail in "TF":
        devices += [
            Device(f"net_{rail}", "n", f"X_{rail}", f"D_{rail}", f"tail_{rail}", 0.42),
            Device(f"foot_{rail}", "n", f"tail_{rail}", "CLK", "VGND", 0.42),
            Device(f"pre_{rail}", "p", f"X_{rail}", "CLK", "VPWR", 0.42),
        ]
    ports = ["D_T", "D_F", "CLK", "X_T", "X_F", "VPWR", "VGND"]
    return SimpleNamespace(name="pairs_small", ports=lambda: ports, devices=lambda: devices)


def changed(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "pairs_small.spice"
    path.write_text(text.replace(old, new))
    return path


def small_build(tmp_path, record=RUN):
    build = tmp_path / "build"
    (build / "layout").mkdir(parents=True)
    (build / "extracted").mkdir()
    layout = build / "layout" / "pairs_small.json"
    layout.write_text(record if isinstance(record, str) else json.dumps(record))
    shutil.copy(SMALL, build / "extracted")

    # date the drawing before the extraction, as make cells and make extract leave them
    os.utime(layout, (1_000_000, 1_000_000))
    return build


def result(name, *figures):
    return Result(name, [Pair(f"P{n}", t, f) for n, (t, f) in enumerate(figures)], Run(name, 1, 1, 1.0, "draw", "router", 13, "3 needed, 3 offered, 1 by jumper"))


# netlist reader

def test_hand_sums():
    print("reading the hand-written netlist")
    netlist = pairs.read_netlist(SMALL, "pairs_small")
    assert netlist.ports == ("D_T", "D_F", "CLK", "X_T", "X_F", "VPWR", "VGND")
    expected = {"X_T": 2.2, "X_F": 1.2, "D_T": 0.7, "D_F": 0.7, "VGND": 3.5, "VPWR": 0.9,
                "tail_T": 0.0, "tail_F": 0.0, "CLK": 0.0}
    for net, value in expected.items():
        assert netlist.capacitance(net) == pytest.approx(value, abs=1e-9), net


def test_pairs_of_small_cell():
    netlist = pairs.read_netlist(SMALL, "pairs_small")
    found = pairs.compare(netlist, pairs.pair_names(small_cell()))
    assert [pair.name for pair in found] == ["D", "tail", "X"]
    assert [pair.over for pair in found] == [False, False, True]
    assert found[2].difference == pytest.approx(1.0 / 2.2 * 100, abs=1e-9)


def test_pairs_of_drawn_latch():
    assert pairs.pair_names(cells.get("dr_platch", 1)) == ["D", "h", "keep", "mid", "nand", "Q", "stack", "tail", "Z"]


def test_values_with_suffixes():
    for text, value in [("1.5f", 1.5e-15), ("1F", 1e-15), ("0.5fF", 0.5e-15), ("300a", 3e-16), ("2e-16", 2e-16),
                        ("0.0004p", 4e-16), ("1meg", 1e6), ("1m", 1e-3), (".5n", 5e-10), ("1e-15f", 1e-30)]:
        assert pairs.farads(text) == pytest.approx(value, rel=1e-12), text
    for text in ["1..5f", "f", "1x", "1e", "-1f", "nan", "1.5 f"]:
        with pytest.raises(ValueError):
            pairs.farads(text)


@pytest.mark.parametrize("old, new", [
    ("Cw3 X_F VGND 1F", "Cw3 X_F VGND 1.O5F"),
    ("Cw3 X_F VGND 1F", "Cw3 X_F 1F"),
    ("Cw3 X_F VGND 1F", "Cw3 X_F VGND"),
    ("Cw3 X_F VGND 1F", "Cw3 X_F VGND 1F m=2"),
    ("Cw3 X_F VGND 1F", "Rw3 X_F VGND 12.5"),
    ("Cw3 X_F VGND 1F", ".include more.spice"),
    ("X5 x_f CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15", "X5 w=0.42 l=0.15"),
])
def test_unreadable_line_raises(tmp_path, old, new):
    path = changed(tmp_path, old, new)
    number = path.read_text().splitlines().index(new) + 1
    with pytest.raises(PairError, match=rf"pairs_small\.spice:{number}:"):
        pairs.read_netlist(path, "pairs_small")


def test_missing_netlist_or_subcircuit_raises(tmp_path):
    with pytest.raises(PairError, match="no extracted netlist"):
        pairs.read_netlist(tmp_path / "none.spice", "pairs_small")
    with pytest.raises(PairError, match="pairs_other"):
        pairs.read_netlist(SMALL, "pairs_other")
    text = SMALL.read_text().replace(".subckt pairs_small", "* .subckt pairs_small").replace(".ends", "* .ends")
    path = tmp_path / "bare.spice"
    path.write_text(text)
    with pytest.raises(PairError):
        pairs.read_netlist(path, "pairs_small")


def test_net_in_neither_raises():
    netlist = pairs.read_netlist(SMALL, "pairs_small")
    with pytest.raises(PairError, match="no net Y_T"):
        pairs.compare(netlist, ["Y"])


# comparison

def test_limit_edges():
    assert pairs.LIMIT_PERCENT == 1.0
    assert Pair("A", 1.0102, 1.0).over
    assert not Pair("B", 1.0099, 1.0).over
    assert Pair("B", 1.0099, 1.0).difference == pytest.approx(0.0099 / 1.0099 * 100, abs=1e-12)


def test_difference_in_both_orders():
    assert Pair("A", 2.5, 2.0).difference == Pair("A", 2.0, 2.5).difference == pytest.approx(20.0, abs=1e-12)
    assert Pair("A", 0.0, 0.0).difference == 0.0


# pending list

def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n\netsdr:routed  the block is not built yet\n" + "".join(f"{row}\n" for row in rows))
    return pairs.read_pending(path)


def test_pending_agrees(tmp_path):
    results = [result("cell_a", (1.0, 1.5)), result("cell_b", (1.0, 1.0))]
    assert pairs.expected_row(results[0]) == "layout:pairs:cell_a  P0 1.000/1.500 fF (33.33%)"
    assert pairs.pending_problems(results, pending(tmp_path, pairs.expected_row(results[0]))) == []


def test_pending_missing_row(tmp_path):
    results = [result("cell_a", (1.0, 1.5))]
    problems = pairs.pending_problems(results, pending(tmp_path))
    assert len(problems) == 1 and "layout:pairs:cell_a  P0 1.000/1.500 fF (33.33%)" in problems[0]


def test_pending_stale_row(tmp_path):
    results = [result("cell_b", (1.0, 1.0))]
    problems = pairs.pending_problems(results, pending(tmp_path, "layout:pairs:cell_b  no longer over the limit"))
    assert len(problems) == 1 and "remove it" in problems[0]
    problems = pairs.pending_problems(results, pending(tmp_path, "layout:pairs:cell_z  a cell that is not drawn"))
    assert len(problems) == 1 and "names no drawn cell" in problems[0]


def test_pending_rows_malformed(tmp_path):
    with pytest.raises(PairError, match="two or more spaces"):
        pending(tmp_path, "layout:pairs:cell_a")
    with pytest.raises(PairError, match="second row"):
        pending(tmp_path, "layout:pairs:cell_a  one", "layout:pairs:cell_a  two")
    with pytest.raises(PairError, match="no pending list"):
        pairs.read_pending(tmp_path / "none")


# build notes

@pytest.mark.parametrize("record, message", [
    ("{not json", "not JSON"),
    ([1, 2], "not a JSON object"),
    ({**RUN, "seed": "3"}, "seed"),
    ({**RUN, "tries": True}, "tries"),
    ({key: value for key, value in RUN.items() if key != "command"}, "keys"),
    ({**RUN, "placement": "a"}, "keys"),
    ({**RUN, "cell": "dr_nlatch_1"}, "not pairs_small"),
])
def test_bad_route_record_fails(tmp_path, record, message):
    build = small_build(tmp_path, record)
    with pytest.raises(PairError, match=message):
        pairs.read_run(build, "pairs_small")


def test_missing_route_record_fails(tmp_path):
    build = small_build(tmp_path)
    (build / "layout" / "pairs_small.json").unlink()
    with pytest.raises(PairError, match="no build note"):
        pairs.measure(small_cell(), build, log=print)


def test_netlist_older_than_drawing_fails(tmp_path):
    build = small_build(tmp_path)
    os.utime(build / "extracted" / "pairs_small.spice", (500_000, 500_000))
    with pytest.raises(PairError, match="earlier drawing"):
        pairs.measure(small_cell(), build, log=print)


# page

def test_page(tmp_path):
    build = small_build(tmp_path)
    out = tmp_path / "doc" / "layout.rst"
    rows = tmp_path / "pending"
    rows.write_text("layout:pairs:pairs_small  X 2.200/1.200 fF (45.45%)\n")
    command = "python3 -m etsdr.layout.pairs"
    print("writing the page of the stand-in cell")
    assert pairs.generate([small_cell()], build, out, rows, command, log=print) == []
    text = out.read_text()
    assert text.startswith(".. Generated by python3 -m etsdr.layout.pairs.")
    assert "   * - X\n     - 2.200\n     - 1.200\n     - 45.45\n     - no\n" in text
    assert "   * - tail\n     - 0.000\n     - 0.000\n     - 0.00\n     - yes\n" in text
    assert RUN["command"] in text and "seed 3" in text and "41.3 s in 2 tries" in text
    assert "``make extract OUT=" in text

    # write it again for the same page, then drop the row
    pairs.generate([small_cell()], build, out, rows, command, log=print)
    assert out.read_text() == text
    rows.write_text("# none\n")
    assert len(pairs.generate([small_cell()], build, out, rows, command, log=print)) == 1


def test_a_cell_drawn_from_a_record_says_so():
    counts = "3 needed, 3 offered, 1 by jumper"
    run = pairs.Run("dr_x_1", 3, 2, 0.4, "etsdr build dr_x --drive 1", "frame record etsdr/cells/frames/nform_1.json",
                    13, counts)
    text = pairs.sentence(run)
    print(text)
    assert "routes of the frame record etsdr/cells/frames/nform_1.json kept" in text and "seed 3" in text
    assert "13 columns wide" in text and counts in text
    run = pairs.Run("dr_x_1", 3, 2, 0.4, "etsdr build dr_x --drive 1", "route record etsdr/cells/routes/dr_x_1.json",
                    13, counts)
    text = pairs.sentence(run)
    print(text)
    assert "from the route record etsdr/cells/routes/dr_x_1.json" in text and "seed 3 after 2 tries" in text
    assert "The router took" in pairs.sentence(pairs.Run("dr_x_1", 1, 1, 2.5, "draw", "router", 13, counts))