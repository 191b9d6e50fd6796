# Proof filter
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from etsdr import cells
from etsdr.layout import proof, template
from etsdr.layout.geometry import devices_shapes
from etsdr.layout.router import Grid, Router

ROOT = Path(__file__).resolve().parent.parent
DRAWN = [cell.name for cell in cells.every_drawn()]
TINY = 0.001                   # deterministic time, in s

# the committed rows of dr_platch_1 with nandp_T and hold_T exchanged, at the least width: h_T then
# runs the whole length of each half, and it finds no room beside ENB and the Q pair
CROWDED = {
    "n": "hinvn_T keepz_T~ keepe_T~ . dis_T~ . down_T nandnb_T~ nandna_T~",
    "p": "hinvp_T nandp_T~ . net_T foot_T en_T clk_T~ up_T~ keepp_T hold_T~",
    "columns": 11,
}


def grid_of(cell):
    plan = template.plan(cell)
    shapes = devices_shapes(plan)
    grid = Grid(plan, shapes)
    return grid, Router(grid, shapes)


def prove_committed(name):
    return proof.prove(cells.get(*cells.split(name)))


def test_every_committed_placement_is_not_refuted():
    print(f"proving {', '.join(DRAWN)} with their own tables, side by side")
    with ProcessPoolExecutor(max_workers=len(DRAWN)) as pool:
        results = dict(zip(DRAWN, pool.map(prove_committed, DRAWN)))
    for name, result in results.items():
        print(f"{name}: {result.describe()}")
    refuted = [name for name, result in results.items() if result.verdict == "unroutable"]
    assert DRAWN and not refuted, f"proven unroutable: {refuted}"


def test_a_crowded_placement_is_refuted():
    cell = cells.get("dr_platch", 1).with_placement(CROWDED)
    print(f"proving {cell.name} with nandp_T and hold_T exchanged at {CROWDED['columns']} columns")
    result = proof.prove(cell, log=print)
    print(f"{result.verdict}, {result.deterministic_time:.2f} s of deterministic time, {result.seconds:.1f} s")
    assert result.verdict == "unroutable", result.describe()
    assert "unroutable" in result.describe()


def test_a_tiny_limit_is_undecided():
    cell = cells.get("dr_platch", 1)
    print(f"proving {cell.name} with {TINY} s of deterministic time")
    result = proof.prove(cell, limit=TINY, log=print)
    print(result.describe())
    assert result.verdict == "undecided"
    assert "undecided" in result.describe()


def test_a_cell_without_a_table_fails():
    path = ROOT / "tests" / "cases" / "generator" / "platch_three_stack.py"
    print(f"proving {path.name}, which has no placement table")
    with pytest.raises(ValueError, match="no placement table"):
        proof.prove(cells.from_file(path, 1))


def test_a_garbled_table_fails():
    table = dict(CROWDED, p=CROWDED["p"].replace("net_T", "nett_T"))
    print("proving dr_platch_1 with a table that names nett_T")
    with pytest.raises(ValueError, match="unknown or repeated device nett_T"):
        proof.prove(cells.get("dr_platch", 1).with_placement(table))


def test_an_invalid_model_raises():
    grid, router = grid_of(cells.get("dr_platch", 1))
    relaxation = proof.Relaxation(grid, router)
    first, second = relaxation.literals[:2]
    relaxation.model.add(first * 2 ** 62 + second * 2 ** 62 <= 1)
    print("solving a proof model with a constraint that overflows")
    with pytest.raises(ValueError, match="invalid proof model"):
        relaxation.solve()


def test_the_routes_of_the_router_solve_the_model():
    cell = cells.get("dr_platch", 1)
    grid, router = grid_of(cell)
    relaxation = proof.Relaxation(grid, router)
    print(f"routing {cell.name}")
    routes = router.run(print)

    # every claim has a literal, and the model with every literal fixed to the routes has a solution
    claimed = {(u, net) for net, units in routes.items() for u in units}
    missing = sorted((grid.units[u].kind, u, net) for u, net in claimed if (u, net) not in relaxation.x)
    assert not missing, f"claims that the model rules out: {missing[:10]}"
    for (u, net), number in relaxation.x.items():
        relaxation.model.add(relaxation.literal(number) == int((u, net) in claimed))
    print(f"solving the model with {len(claimed)} claims fixed")
    verdict, deterministic_time = relaxation.solve()
    print(f"{verdict} in {deterministic_time:.3f} s of deterministic time")
    assert verdict == "feasible"
