# Placement search
import importlib.util
import re
from pathlib import Path

import pytest

from etsdr import cells, cli
from etsdr.layout import draw, geometry, place, template
from etsdr.layout.router import RoutingError

ROOT = Path(__file__).resolve().parent.parent
DRAWN = [cell.name for cell in cells.every_drawn()]
ORDERS = 200


def circuit_file(folder, base, extra=""):
    """A changed circuit of a cell that from_file loads, with its own copy of the drive 1 table."""
    table = {key: value for key, value in cells.get(base, 1).placement().items() if key != "seed"}
    path = folder / f"{base}_changed.py"
    path.write_text(f"# Changed {base}\n"
                    f"from etsdr.cells.{base} import *\n"
                    f"from etsdr.cells.{base} import devices as listed\n"
                    f"from etsdr.circuit import Device\n\n"
                    f"CELL = \"{base}\"\n\n\n"
                    f"def devices(drive):\n"
                    f"    return listed(drive){extra}\n\n\n"
                    f"PLACEMENT = {{\n    1: {table!r},\n}}\n")
    return path


def tables(candidates):
    return [candidate.table for candidate in candidates]


def every_plan_passes(cell, candidates):
    for candidate in candidates:
        assert "seed" not in candidate.table
        plan = template.plan(cell.with_placement(candidate.table))
        assert plan.columns == candidate.table["columns"]


@pytest.mark.parametrize("name", DRAWN)
def test_orders_of_a_drawn_cell_pass_plan(name):
    print(f"searching {ORDERS} orders of {name}")
    cell = cells.get(*cells.split(name))
    candidates = place.search(cell, orders=ORDERS, starts=4, seed=1, log=print)
    assert candidates, f"{name}: no order scored"
    every_plan_passes(cell, candidates[:20])


def test_an_unpaired_device_is_placed_once(tmp_path):
    extra = ' + [Device("extra_T", "n", "X_T", "CLK", "VGND", 0.42)]'
    cell = cells.from_file(circuit_file(tmp_path, "dr_nlatch", extra), 1)
    print("searching dr_nlatch_1 with an unpaired extra_T")
    candidates = place.search(cell, orders=ORDERS, starts=4, seed=1, log=print)
    every_plan_passes(cell, candidates[:20])
    for candidate in candidates[:20]:
        names = [token.rstrip("~") for token in candidate.table["n"].split()]
        assert names.count("extra_T") == 1, candidate.table
        assert "extra_F" not in candidate.table["n"] + candidate.table["p"]


def test_a_device_drawn_as_fingers_is_placed(tmp_path):
    wide = (' + [Device("wide_T", "n", "Q_T", "CLK", "VGND", 0.84),'
            ' Device("wide_F", "n", "Q_F", "CLK", "VGND", 0.84)]')
    cell = cells.from_file(circuit_file(tmp_path, "dr_platch", wide), 1)
    print("searching dr_platch_1 with a 0.84 um nfet pair")
    candidates = place.search(cell, orders=ORDERS, starts=4, seed=1, log=print)
    every_plan_passes(cell, candidates[:20])
    assert "wide_T" in candidates[0].table["n"]


def test_neighbours_without_a_shared_net_get_a_break():
    cell = cells.get("dr_platch", 1)
    _, ends, alone = place.ends_of(cell, place.lower_half(cell, cell.devices()), 0)
    print("checking breaks between nandna_T, nandnb_T and down_T")

    # nandna_T runs from ENB to nand_T, nandnb_T from nand_T to VGND and down_T from Q_T to VGND
    chained = [("down_T", False, 0), ("nandnb_T", True, 0), ("nandna_T", True, 0)]
    assert place.row_tokens(chained, ends, alone) == "down_T nandnb_T~ nandna_T~"
    broken = [("nandna_T", False, 0), ("down_T", False, 0), ("nandnb_T", True, 0)]
    assert place.row_tokens(broken, ends, alone) == "nandna_T . down_T nandnb_T~"
    gapped = [("nandna_T", False, 1), ("nandnb_T", False, 1)]
    assert place.row_tokens(gapped, ends, alone) == ". nandna_T . nandnb_T"


def test_the_same_seed_gives_the_same_tables():
    cell = cells.get("dr_platch", 1)
    print("searching dr_platch_1 with seeds 1, 1, 2 and 3")
    first = tables(place.search(cell, orders=ORDERS, starts=4, seed=1))
    again = tables(place.search(cell, orders=ORDERS, starts=4, seed=1))
    assert first == again
    others = [tables(place.search(cell, orders=ORDERS, starts=4, seed=seed)) for seed in (2, 3)]
    assert any(other != first for other in others), "seeds 1, 2 and 3 gave the same tables"


class StandIn:
    """A router that fails until a given call, and records the tables it was given."""

    def __init__(self, success=None):
        self.success = success
        self.tables = []

    def __call__(self, cell, log=None, prepared=None):
        self.tables.append(dict(cell.placement()))
        if len(self.tables) == self.success:
            return type("Routed", (), {"seed": 5, "tries": 2})()
        raise RoutingError("routing left Q_T and CLK in conflict")


def run_place(path, router, monkeypatch, *extra):
    monkeypatch.setattr(draw, "route", router)
    if "--proof-limit" not in extra:
        extra = ("--proof-limit", "0", *extra)
    arguments = ["place", "dr_platch", "--drive", "1", "--circuit", str(path), "--candidates", "4",
                 "--orders", str(ORDERS), *extra]
    print("etsdr " + " ".join(arguments))
    return cli.main(arguments)


def test_a_search_that_never_routes_writes_nothing(tmp_path, monkeypatch, capsys):
    path = circuit_file(tmp_path, "dr_platch")
    before = path.read_bytes()
    router = StandIn()
    assert run_place(path, router, monkeypatch) == 1
    output = capsys.readouterr()
    assert "Q_T and CLK" in output.err
    assert path.read_bytes() == before

    # at most 4 orders of each of the 3 narrowest widths, narrowest first
    cell = cells.from_file(path, 1)
    found = [c for c in place.search(cell, orders=ORDERS, starts=4, seed=1) if not c.blocked]
    widths = sorted({c.columns for c in found})[:3]
    wanted = [c.table for width in widths for c in [c for c in found if c.columns == width][:4]]
    print(f"routed {len(router.tables)} orders of widths {widths}")
    assert router.tables == wanted

    # the router is never handed an order that its centre line check refuses
    cell = cells.from_file(path, 1)
    for table in router.tables:
        assert not geometry.centre_crossings(template.plan(cell.with_placement(table))), table


def test_the_third_candidate_is_written(tmp_path, monkeypatch):
    path = circuit_file(tmp_path, "dr_platch")
    router = StandIn(success=3)
    assert run_place(path, router, monkeypatch) == 0
    assert len(router.tables) == 3
    cell = cells.from_file(path, 1)
    assert cell.placement() == router.tables[2]
    written = template.plan(cell)
    chosen = template.plan(cell.with_placement(router.tables[2]))
    assert place.placement(written) == place.placement(chosen)


def test_a_dry_run_writes_nothing(tmp_path, monkeypatch, capsys):
    path = circuit_file(tmp_path, "dr_platch")
    before = path.read_bytes()
    router = StandIn(success=1)
    assert run_place(path, router, monkeypatch, "--dry-run") == 0
    assert router.tables[0]["n"] in capsys.readouterr().out
    assert path.read_bytes() == before


class Verdicts:
    """A stand-in proof filter that proves the first candidate unroutable and leaves the rest undecided."""

    def __init__(self):
        self.calls = 0

    def __call__(self, grid, router, limit, log=None):
        from etsdr.layout.proof import Proof

        self.calls += 1
        verdict = "unroutable" if self.calls == 1 else "undecided"
        return Proof(verdict, limit, 0.0, 1, 1)


def test_a_candidate_that_the_filter_proves_unroutable_is_not_routed(tmp_path, monkeypatch, capsys):
    from etsdr.layout import proof

    path = circuit_file(tmp_path, "dr_platch")
    router = StandIn(success=1)
    verdicts = Verdicts()
    monkeypatch.setattr(proof, "prove_grid", verdicts)
    assert run_place(path, router, monkeypatch, "--proof-limit", "0.5", "--dry-run") == 0
    output = capsys.readouterr().out
    print(output)
    assert verdicts.calls == 2 and len(router.tables) == 1
    assert "proves it unroutable" in output and "undecided" in output


def test_a_negative_proof_limit_is_refused(tmp_path, monkeypatch):
    path = circuit_file(tmp_path, "dr_platch")
    assert run_place(path, StandIn(success=1), monkeypatch, "--proof-limit", "-1") == 2


def entry(text, drive):
    match = re.search(rf"^    {drive}: \{{\n.*?^    \}},\n", text, re.MULTILINE | re.DOTALL)
    assert match, f"no entry for drive {drive}"
    return match.group(0)


def imported(path, drive):
    spec = importlib.util.spec_from_file_location(f"etsdr.cells.{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.PLACEMENT[drive]


def test_the_writer_replaces_one_entry(tmp_path):
    # a copy of the module with a second drive whose entry must come through as it was
    original = (ROOT / "etsdr" / "cells" / "dr_platch.py").read_text()
    one = entry(original, 1)
    two = one.replace("    1: {", "    2: {", 1).replace('"columns"', '"seed": 7,\n        "columns"', 1)
    source = original.replace(one, one + two).encode()
    path = tmp_path / "dr_platch.py"
    path.write_bytes(source)

    table = {"n": "keepz_T~ keepe_T~ dis_T", "p": "hinvp_T", "columns": 9}
    print(f"writing drive 1 of a copy of dr_platch.py: {table}")
    changed = place.replace_entry(source, 1, table)
    path.write_bytes(changed)
    text = changed.decode()
    new = entry(text, 1)
    assert text.replace(new, one, 1).encode() == source, "bytes outside drive 1 changed"
    assert '"seed"' not in new
    assert imported(path, 1) == table
    assert "seed" in imported(path, 2)

    # a new drive goes last, and a file without a table gets one
    added = place.replace_entry(source, 4, table)
    path.write_bytes(added)
    assert imported(path, 4) == table and imported(path, 2)["seed"] == 7
    assert added.decode().replace(entry(added.decode(), 4), "", 1).encode() == source
    bare = b"# Changed dr_platch\nfrom etsdr.cells.dr_platch import FORM\n"
    path.write_bytes(place.replace_entry(bare, 1, table))
    assert path.read_bytes().startswith(bare) and imported(path, 1) == table


def test_write_table_checks_the_new_source(tmp_path):
    path = circuit_file(tmp_path, "dr_platch")
    cell = cells.from_file(path, 1)
    best = place.search(cell, orders=ORDERS, starts=2, seed=1)[0]
    print(f"writing {best.table} into {path.name}")
    place.write_table(cell, path, best.table)
    again = cells.from_file(path, 1)
    assert again.placement() == best.table
    assert place.placement(template.plan(again)) == place.placement(best.plan)


@pytest.mark.parametrize("table, words", [
    ({"n": "nandna_T nosuch_T", "p": "", "columns": 11}, "nosuch_T"),
    ({"n": ". nandna_T nandnb_T down_T dis_T~ keepe_T keepz_T hinvn_T~",
      "p": "net_T foot_T . nandp_T keepp_T~ up_T clk_T en_T~ hold_T hinvp_T~", "columns": 12}, "down_T"),
])
def test_a_garbled_table_fails_in_plan(table, words):
    print(f"planning a garbled table: {table}")
    cell = cells.get("dr_platch", 1).with_placement(table)
    with pytest.raises(ValueError, match=words):
        template.plan(cell)


# narrowest first

class Listed:
    """A candidate that only carries a name and a width."""

    def __init__(self, name, columns):
        self.table = {"n": name, "p": "", "columns": columns}
        self.columns = columns
        self.clock_span = 0.0

    def describe(self):
        return f"{self.table['n']}, {self.columns} columns"


class Outcomes:
    """A stand-in for route_one that answers from a list of outcomes by name, and records the calls."""

    def __init__(self, outcomes):
        self.outcomes = outcomes
        self.tried = []

    def __call__(self, source, table, limit=0, cell=None):
        from etsdr.layout.proof import Proof

        name = table["n"]
        self.tried.append(name)
        outcome = self.outcomes.get(name, "not routed")
        undecided = Proof("undecided", limit, 0.0, 1, 1)
        if outcome == "refused":
            return "refused", "proven unroutable", Proof("unroutable", limit, 0.0, 1, 1), 0.0
        if outcome == "routed":
            return "routed", type("Routed", (), {"seed": 3, "tries": 1})(), undecided, 0.1
        return "not routed", f"{name} left CLK open", undecided, 0.1


def narrowest(monkeypatch, candidates, outcomes, **limits):
    router = Outcomes(outcomes)
    monkeypatch.setattr(place, "route_one", router)
    lines = []
    cell = cells.get("dr_platch", 1)
    try:
        chosen, _ = place.narrow_then_wide(cell, candidates, log=lines.append, limit=1.0, **limits)
    except place.NoRoute as error:
        chosen = error
    print("\n".join(lines))
    print(f"tried {router.tried}, chose {chosen if isinstance(chosen, Exception) else chosen.table['n']}")
    return chosen, router.tried, lines


@pytest.mark.parametrize("reverse", [False, True])
def test_the_narrowest_width_is_routed_first(monkeypatch, reverse):
    candidates = [Listed("narrow_a", 13), Listed("narrow_b", 13), Listed("wide_a", 15), Listed("wide_b", 15)]
    if reverse:
        candidates.reverse()
    outcomes = {"narrow_a": "refused", "narrow_b": "not routed", "wide_a": "routed", "wide_b": "routed"}
    chosen, tried, lines = narrowest(monkeypatch, candidates, outcomes, per_width=2)
    first_wide = "wide_b" if reverse else "wide_a"
    assert tried == (["narrow_b", "narrow_a"] if reverse else ["narrow_a", "narrow_b"]) + [first_wide]
    assert chosen.table["n"] == first_wide
    assert "13 columns: 2 tried, 1 refused by the proof, 1 not routed, 1 undecided by the proof" in lines
    assert "15 columns: 1 tried, 0 refused by the proof, 0 not routed, 1 undecided by the proof, routed" in lines


@pytest.mark.parametrize("reverse", [False, True])
def test_a_narrow_order_that_routes_wins(monkeypatch, reverse):
    candidates = [Listed("wide", 15), Listed("narrow", 13)]
    if reverse:
        candidates.reverse()
    chosen, tried, _ = narrowest(monkeypatch, candidates, {"wide": "routed", "narrow": "routed"})
    assert tried == ["narrow"] and chosen.table["n"] == "narrow"


def three_widths():
    return [Listed("a13", 13), Listed("b13", 13), Listed("a14", 14), Listed("b14", 14), Listed("a15", 15)]


def test_the_width_limit(monkeypatch):
    outcomes = {"a15": "routed"}
    chosen, tried, _ = narrowest(monkeypatch, three_widths(), outcomes, per_width=2, widths=3)
    assert chosen.table["n"] == "a15" and len(tried) == 5

    # one width short of the one that routes
    chosen, tried, lines = narrowest(monkeypatch, three_widths(), outcomes, per_width=2, widths=2)
    assert isinstance(chosen, place.NoRoute)
    assert tried == ["a13", "b13", "a14", "b14"]
    assert "14 columns: 2 tried" in str(chosen) and "a13 left CLK open" in str(chosen)
    assert any("1 wider widths untried" in line for line in lines)


def test_the_limit_on_all_tries(monkeypatch):
    outcomes = {"a15": "routed"}
    chosen, tried, _ = narrowest(monkeypatch, three_widths(), outcomes, per_width=2, tries=5)
    assert chosen.table["n"] == "a15"
    chosen, tried, lines = narrowest(monkeypatch, three_widths(), outcomes, per_width=2, tries=4)
    assert isinstance(chosen, place.NoRoute) and len(tried) == 4
    assert any("stopped before 15 columns" in line for line in lines)

    # the last width gets only what is left of the limit
    chosen, tried, _ = narrowest(monkeypatch, three_widths(), {"b14": "routed"}, per_width=2, tries=3)
    assert tried == ["a13", "b13", "a14"] and isinstance(chosen, place.NoRoute)


@pytest.mark.parametrize("limits", [{"per_width": 0}, {"widths": 0}, {"tries": 0}])
def test_a_limit_below_one_is_refused(monkeypatch, limits):
    print(f"routing with {limits}")
    monkeypatch.setattr(place, "route_one", Outcomes({}))
    with pytest.raises(ValueError, match="at least 1"):
        place.narrow_then_wide(cells.get("dr_platch", 1), three_widths(), **limits)


def test_no_candidates_route_nothing():
    print("routing an empty list")
    with pytest.raises(place.NoRoute, match="no candidates"):
        place.narrow_then_wide(cells.get("dr_platch", 1), [])


@pytest.mark.parametrize("option", [["--widths", "0"], ["--tries", "0"], ["--widths", "-2"]])
def test_a_limit_option_below_one_fails(tmp_path, monkeypatch, option):
    path = circuit_file(tmp_path, "dr_platch")
    assert run_place(path, StandIn(success=1), monkeypatch, *option) == 2


@pytest.mark.parametrize("option", [["--widths", "three"], ["--tries", "1.5"], ["--network-last", "yes"]])
def test_a_garbled_option_fails(tmp_path, monkeypatch, option):
    path = circuit_file(tmp_path, "dr_platch")
    with pytest.raises(SystemExit) as stopped:
        run_place(path, StandIn(success=1), monkeypatch, *option)
    assert stopped.value.code == 2


# network at the row end

@pytest.mark.parametrize("base, row", [("dr_nlatch", "n"), ("dr_platch", "p")])
def test_the_network_ends_its_row(base, row):
    cell = cells.get(base, 1)
    network = place.network_names(cell)
    print(f"searching {cell.name} with its network {network} last in the {row} row")
    assert network == ["net_T"]
    candidates = place.search(cell, orders=ORDERS, starts=4, seed=1, network_last=True)
    assert candidates
    every_plan_passes(cell, candidates[:20])
    other = "p" if row == "n" else "n"
    frames = set()
    for candidate in candidates[:20]:
        tokens = candidate.table[row].split()
        assert tokens[-1].rstrip("~") == "net_T", candidate.table
        assert "net_T" not in candidate.table[other]
        frames.add(tuple(tokens[:-1]))
    assert len(frames) > 1, "the frame devices were placed in one order only"


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_the_network_meets_the_foot(seed):
    import random

    cell = cells.get("dr_nlatch", 1)
    rows, ends, alone = place.ends_of(cell, place.lower_half(cell, cell.devices()), 0)
    tails = place.network_tails(cell, rows, ends, alone, random.Random(seed))
    print(f"seed {seed}: network tails {tails}")
    assert tails == {"n": [("net_T", True, 0)], "p": []}
    assert ends["net_T", True][0] == "tail_T"


def test_a_cell_without_a_network_cannot_place_it_last(monkeypatch):
    monkeypatch.setattr(place, "network_names", lambda cell: [])
    print("searching dr_nlatch_1 with no device gated by an input rail")
    with pytest.raises(ValueError, match="no network"):
        place.search(cells.get("dr_nlatch", 1), orders=10, starts=1, network_last=True)


def test_the_command_places_the_network_last(tmp_path, monkeypatch):
    path = circuit_file(tmp_path, "dr_platch")
    router = StandIn(success=1)
    assert run_place(path, router, monkeypatch, "--network-last", "--dry-run") == 0
    assert router.tables[0]["p"].split()[-1].rstrip("~") == "net_T", router.tables[0]


# CLK span

TOGETHER = {"n": "hinvn_T en_T~ . net_T~ . foot_T hold_T clk_T~ down_T~ keepn_T norn_T~",
            "p": ". hinvp_T keepx_T~ keepe_T~ . pre_T~ . up_T~ . norpa_T~ norpb_T~", "columns": 15}
APART = {"n": "hinvn_T en_T~ . net_T foot_T hold_T . keepn_T norn_T~ . down_T clk_T",
         "p": ". hinvp_T keepx_T~ keepe_T~ . pre_T~ . norpa_T~ norpb_T~ . up_T~", "columns": 15}


def scored(cell, table):
    twice = {d.name for d in place.lower_half(cell, cell.devices())}
    return place.score(cell, table, twice)


@pytest.mark.parametrize("reverse", [False, True])
def test_clk_side_by_side_ranks_first(monkeypatch, reverse):
    cell = cells.get("dr_nlatch", 1)
    together, apart = scored(cell, TOGETHER), scored(cell, APART)
    print(f"CLK spans {together.clock_span} and {apart.clock_span} columns, "
          f"wiring {together.wiring} and {apart.wiring}")
    assert (together.clock_span, apart.clock_span) == (2.0, 9.0)
    assert together.clock == place.CLOCK_WEIGHT * 2.0

    # the pair differs in its CLK span alone
    monkeypatch.setattr(place, "CLOCK_WEIGHT", 0.0)
    assert scored(cell, TOGETHER).score == scored(cell, APART).score

    given = [apart, together] if reverse else [together, apart]
    assert place.ranked(given) == [together, apart]
