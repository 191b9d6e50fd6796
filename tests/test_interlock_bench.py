# Interlock benches against stand-in cells
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "signoff" / "benches"
VDD = 1.8
EVALUATIONS = [21.9 + 21 * k for k in range(5)]     # ns, where each deck reads its levels
VALUES = [1, 1, 0, 0, 1]


def stand_in(cell, node, levels, outputs, nodes=("t", "f")):
    """A subcircuit with the cell's ports whose dynamic nodes and outputs step to the given levels."""
    lines = [f".subckt {cell} d_t d_f clk q_t q_f vpwr vgnd"]
    for rail in nodes:
        lines.append(f"v{node}{rail} {node}_{rail} 0 pwl({steps([level[rail] for level in levels])})")
    for rail in ("t", "f"):
        lines.append(f"vq{rail} q_{rail} 0 pwl({steps([level[rail] for level in outputs])})")
    lines.append(".ends")
    return "\n".join(lines)


def steps(values):
    points = ["0", f"{values[0]}"]
    for k, value in enumerate(values):
        start = EVALUATIONS[k] - 1.0
        points += [f"{start}n", f"{value}", f"{start + 1.5}n", f"{value}"]
    return " ".join(points)


def run(tmp_path, cell, subckt):
    """Run the committed deck with the stand-in in place of the cell; return the printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (BENCHES / f"interlock_{cell}.sp").read_text()
    title, body = deck.split("\n", 1)
    text = f"{title}\n.param vdd={VDD}\n{subckt}\n{body}"
    (tmp_path / "run.sp").write_text(text)
    print(f"running the interlock bench of {cell} on a stand-in")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for name in ("evaluated_swing_pct", "idle_level_pct", "wrong_outputs"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)
        if match:
            figures[name] = float(match.group(1))
    return result, figures


def n_levels(lows, highs):
    """X levels of dr_nlatch_1: the evaluated rail at lows[k], the other at highs[k]."""
    return [{"t": low, "f": high} if value else {"t": high, "f": low}
            for value, low, high in zip(VALUES, lows, highs)]


def p_levels(highs, lows):
    """Z levels of dr_platch_1, whose inputs are crossed: Z_F rises for a 1."""
    return [{"f": high, "t": low} if value else {"f": low, "t": high}
            for value, high, low in zip(VALUES, highs, lows)]


def right_outputs():
    return [{"t": VDD, "f": 0.0} if value else {"t": 0.0, "f": VDD} for value in VALUES]


def test_ideal_n_cell_gives_full_swing(tmp_path):
    subckt = stand_in("dr_nlatch_1", "x", n_levels([0.0] * 5, [VDD] * 5), right_outputs())
    _, figures = run(tmp_path, "dr_nlatch_1", subckt)
    assert figures == {"evaluated_swing_pct": pytest.approx(100), "idle_level_pct": pytest.approx(100),
                       "wrong_outputs": 0}


def test_n_swing_just_past_the_limit(tmp_path):
    # 19 mV of 1.8 V left on one evaluated node is 98.94 %, under the row's 99 %
    subckt = stand_in("dr_nlatch_1", "x", n_levels([0, 0, 0.019, 0, 0], [VDD] * 5), right_outputs())
    _, figures = run(tmp_path, "dr_nlatch_1", subckt)
    assert figures["evaluated_swing_pct"] == pytest.approx(100 * (VDD - 0.019) / VDD, abs=1e-3)
    assert figures["evaluated_swing_pct"] < 99


@pytest.mark.parametrize("lows", [[0.02, 0, 0, 0.01, 0], [0.01, 0, 0, 0.02, 0]])
def test_n_takes_the_worst_evaluated_node_in_either_order(tmp_path, lows):
    subckt = stand_in("dr_nlatch_1", "x", n_levels(lows, [VDD] * 5), right_outputs())
    _, figures = run(tmp_path, "dr_nlatch_1", subckt)
    assert figures["evaluated_swing_pct"] == pytest.approx(100 * (VDD - 0.02) / VDD, abs=1e-3)


@pytest.mark.parametrize("highs", [[VDD, 1.70, VDD, 1.75, VDD], [VDD, 1.75, VDD, 1.70, VDD]])
def test_n_takes_the_lowest_idle_node_in_either_order(tmp_path, highs):
    subckt = stand_in("dr_nlatch_1", "x", n_levels([0] * 5, highs), right_outputs())
    _, figures = run(tmp_path, "dr_nlatch_1", subckt)
    assert figures["idle_level_pct"] == pytest.approx(100 * 1.70 / VDD, abs=1e-3)


def test_n_counts_a_wrong_output(tmp_path):
    outputs = right_outputs()
    outputs[2] = {"t": VDD, "f": 0.0}
    subckt = stand_in("dr_nlatch_1", "x", n_levels([0] * 5, [VDD] * 5), outputs)
    _, figures = run(tmp_path, "dr_nlatch_1", subckt)
    assert figures["wrong_outputs"] == 2


@pytest.mark.parametrize("highs", [[1.78, VDD, VDD, VDD, VDD], [VDD, VDD, VDD, VDD, 1.78]])
def test_p_takes_the_worst_evaluated_node_in_either_order(tmp_path, highs):
    subckt = stand_in("dr_platch_1", "z", p_levels(highs, [0] * 5), right_outputs())
    _, figures = run(tmp_path, "dr_platch_1", subckt)
    assert figures["evaluated_swing_pct"] == pytest.approx(100 * 1.78 / VDD, abs=1e-3)
    assert figures["evaluated_swing_pct"] < 99
    assert figures["idle_level_pct"] == pytest.approx(100)


def test_p_takes_the_highest_idle_node(tmp_path):
    subckt = stand_in("dr_platch_1", "z", p_levels([VDD] * 5, [0, 0, 0.03, 0, 0]), right_outputs())
    _, figures = run(tmp_path, "dr_platch_1", subckt)
    assert figures["idle_level_pct"] == pytest.approx(100 * (VDD - 0.03) / VDD, abs=1e-3)


def test_missing_node_voids_the_run(tmp_path):
    # Without X_F its measures fail. Sign-off voids a run whose failed measure other lines use, so the
    # bench must report that failure rather than a level.
    subckt = stand_in("dr_nlatch_1", "x", n_levels([0] * 5, [VDD] * 5), right_outputs(), nodes=("t",))
    result, _ = run(tmp_path, "dr_nlatch_1", subckt)
    output = result.stdout + result.stderr
    assert re.search(r"xf1 find v\(xdut\.x_f\).* failed", output), "the measure of a missing node did not fail"
