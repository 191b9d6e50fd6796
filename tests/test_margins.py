# Margins bench
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from etsdr import cells, spice, tech
from etsdr.bench import margins
from etsdr.bench.context import BenchError, Context

ROOT = Path(__file__).resolve().parent.parent
STAND_INS = ROOT / "tests" / "cases" / "margins_ideal_latches.spice"
VDD = 1.8
HEADER = f".param vdd={VDD}\n.temp 25\n"
NAMES = {"N": "dr_nlatch_1", "P": "dr_platch_1"}

# Switches of the stand-ins conduct with 1k, and the X (Z) keeper is 20k behind a switch.
RON = 1e3
KEEPER = RON * (20e3 + RON) / (RON + 20e3 + RON)

# The bench's calibration against the kit's flip-flop. The bench counts all the charge of each half period
# on a Magic extraction, while the Liberty figure comes from the kit's own extraction and characterisation,
# so the two need not agree closely. 25% each way allows for that and still fails at a factor of 2.
LIBERTY = Path("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CALIBRATION_TOLERANCE = 0.25


def stand_ins(form="N", **changes):
    """The ideal latches, with parameters of the form's subcircuit changed."""
    lines = STAND_INS.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {NAMES[form]}"))
    k = start
    while k == start or lines[k].startswith("+"):
        for name, value in changes.items():
            lines[k], count = re.subn(rf"\b{name}=\S+", f"{name}={value}", lines[k])
            if count:
                changes = {n: v for n, v in changes.items() if n != name}
        k += 1
    assert not changes, f"no parameter {', '.join(changes)} in {NAMES[form]}"
    return "\n".join(lines) + "\n"


def context(tmp_path, form="N", text=None, **changes):
    cell = cells.get(*cells.split(NAMES[form]))
    return Context(cell, spice.corner("tt_025C_1v80"), HEADER, text or stand_ins(form, **changes), tmp_path)


def bench(tmp_path, form="N", **changes):
    print(f"margins bench on the ideal {form}-form latch {changes or ''}")
    return margins.signoff_bench(context(tmp_path, form, **changes))


# Arithmetic

def test_greatest_half_in_both_orders():
    assert margins.greatest_half([0.0, 9.0, 1.8, 5.4], 1.8) == pytest.approx(5.0)
    assert margins.greatest_half([0.0, 3.6, -5.4, -1.8], 1.8) == pytest.approx(5.0)
    with pytest.raises(BenchError):
        margins.greatest_half([0.0, 1.0], 1.8)


def test_greatest_droop_in_both_orders():
    assert margins.greatest_droop([1.62, 1.8], True, 1.8) == pytest.approx(10.0)
    assert margins.greatest_droop([1.8, 1.62], True, 1.8) == pytest.approx(10.0)
    assert margins.greatest_droop([0.0, 0.18], False, 1.8) == pytest.approx(10.0)
    assert margins.greatest_droop([0.18, 0.0], False, 1.8) == pytest.approx(10.0)

    # an overshoot past the rail is no droop
    assert margins.greatest_droop([1.85, 1.81], True, 1.8) == 0.0
    with pytest.raises(BenchError):
        margins.greatest_droop([], True, 1.8)


def test_output_just_past_the_rail_bound():
    assert margins.is_wrong(0.181, 0, 1.8)
    assert not margins.is_wrong(0.179, 0, 1.8)
    assert margins.is_wrong(1.619, 1, 1.8)
    assert not margins.is_wrong(1.621, 1, 1.8)


def test_de_bruijn_holds_every_transition_once():
    for count in (2, 4, 8):
        sequence = margins.de_bruijn(count)
        pairs = list(zip(sequence, sequence[1:]))
        assert sorted(pairs) == sorted(itertools.product(range(count), repeat=2))


def test_node_lists_follow_the_cell():
    nlatch = cells.get("dr_nlatch", 1)
    platch = cells.get("dr_platch", 1)
    assert [node.name for node in margins.dynamic_nodes(nlatch)] == ["x_t", "x_f"]
    assert [node.name for node in margins.dynamic_nodes(platch)] == ["z_t", "z_f"]

    # a two-output cell has an X pair per output pair, and one keeper target per node and level
    class TwoOutputs:
        FORM = "N"
        INPUTS = ("A", "B")
        OUTPUTS = ("S", "CO")
        FUNCTION = {"S": "A ^ B", "CO": "A & B"}

    adder = cells.Cell("dr_ha", 1, TwoOutputs)
    assert [node.name for node in margins.dynamic_nodes(adder)] == ["x_s_t", "x_s_f", "x_co_t", "x_co_f"]
    targets = margins.Keeper(adder).targets
    assert len(targets) == 16
    assert {(target.label, target.level) for target in targets} == {
        (label, level) for label in ("X_S_T", "X_S_F", "X_CO_T", "X_CO_F", "S_T", "S_F", "CO_T", "CO_F")
        for level in (0, 1)}
    assert len(margins.ClockCap(adder).values) == margins.WARM_CYCLES + 17


def test_measures_are_read_with_their_columns():
    output = "q1 =  1.5e-15 from=  1e-09 to=  2e-09\nx_t = 1.79 at= 3e-11\nq2 = 2\n"
    assert margins.read_measures(output, ["q1", "x_t", "q2"]) == {"q1": 1.5e-15, "x_t": 1.79, "q2": 2.0}


@pytest.mark.parametrize("output", ["q1 = 1.0\n", "q1 = 1.0\nq2 = nan\n", "q1 = 1.0\nq2 = 1.2.3\n",
                                    "q1 = 1.0\nq2 =\n", ""])
def test_missing_or_garbled_measures_raise(output):
    with pytest.raises(BenchError):
        margins.read_measures(output, ["q1", "q2"])


# Whole bench on ideal latches

def test_bench_command_prints_a_known_clock_pin(tmp_path):
    # the command as sign-off runs it, on the ideal latches with 4 fF on CLK
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(stand_ins("N"))
    env = dict(os.environ, SIGNOFF_CORNER="tt_025C_1v80", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"),
               PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    print("running python3 -m etsdr.bench margins dr_nlatch_1 on the ideal latches")
    result = subprocess.run([sys.executable, "-m", "etsdr.bench", "margins", "dr_nlatch_1"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["clock_cap_ff", "early_droop_pct", "keeper_upsets", "keeper_droop_pct",
                             "slow_clock_errors"]
    assert float(printed["clock_cap_ff"]) == pytest.approx(4.0, rel=0.01)
    assert float(printed["early_droop_pct"]) < 0.01
    assert float(printed["keeper_upsets"]) == 0
    assert float(printed["slow_clock_errors"]) == 0


def test_clock_pin_of_a_known_capacitor_p_form(tmp_path):
    figures = bench(tmp_path, "P", cclk="6f")
    assert figures["clock_cap_ff"] == pytest.approx(6.0, rel=0.01)
    assert figures["keeper_upsets"] == 0
    assert figures["slow_clock_errors"] == 0


@pytest.mark.parametrize("tie", ["rclk_low", "rclk_high"])
def test_clock_charge_takes_the_greater_half(tmp_path, tie):
    # 100k from CLK to a rail adds (0.9 V * 50 ps + 1.8 V * 950 ps) / 100k = 17.55 fC to the half in
    # which CLK sits at the other rail, and 0.45 fC against the 7.2 fC of 4 fF in the other half
    figures = bench(tmp_path, "N", **{tie: "100k"})
    assert figures["clock_cap_ff"] == pytest.approx((7.2 + 17.55) / VDD, rel=0.01)


def early_droop(resistor):
    """Droop of X when a foot is shorted through a resistor, against precharge and keeper, in %."""
    return 100 * KEEPER / (KEEPER + resistor + RON)


@pytest.mark.parametrize("form, short", [("N", "rfoot_t"), ("N", "rfoot_f"), ("P", "rhead_t")])
def test_early_droop_just_over_the_limit(tmp_path, form, short):
    figures = bench(tmp_path, form, **{short: "7.4k"})
    assert early_droop(7.4e3) == pytest.approx(10.2, abs=0.01)
    assert figures["early_droop_pct"] == pytest.approx(early_droop(7.4e3), rel=0.01)


def test_early_droop_just_under_the_limit(tmp_path):
    figures = bench(tmp_path, "N", rfoot_t="8.2k")
    assert figures["early_droop_pct"] == pytest.approx(early_droop(8.2e3), rel=0.01)
    assert figures["early_droop_pct"] < 10


@pytest.mark.parametrize("rail", ["t", "f"])
def test_one_upset_of_a_node_without_keeper(tmp_path, rail):
    # 1 fF onto 0.5 fF moves the held X node by two thirds of the supply, past the output stage's switch
    figures = bench(tmp_path, "N", **{f"cx_{rail}": "0.5f", f"rkeep_{rail}": "1e15"})
    assert figures["keeper_upsets"] == 1
    assert figures["keeper_droop_pct"] == pytest.approx(100 * 1 / 1.5, rel=0.01)


@pytest.mark.parametrize("output_cap, upsets", [("7.8f", 4), ("8.2f", 0)])
def test_held_outputs_around_the_rail_bound(tmp_path, output_cap, upsets):
    # each held output floats on cq and the partner's 1 fF input, so 1 fF moves it by 1 / (cq + 2 fF)
    figures = bench(tmp_path, "N", cq=output_cap)
    assert figures["keeper_upsets"] == upsets


def test_slow_clock_counts_a_dead_rail(tmp_path):
    # rail F never evaluates, so Q_F is wrong at the end of the evaluation and of the hold for D = 0
    text = stand_ins("N").replace("snet_f n_f VGND D_F VGND", "snet_f n_f VGND VGND VGND")
    figures, errors = margins.measure(context(tmp_path, "N", text=text), [margins.SlowClock])
    assert figures == {"slow_clock_errors": 2}
    assert errors == []


def test_slow_clock_reads_the_end_of_the_hold(tmp_path):
    # 300k on outputs of 21 fF lets a held high output fall to 85% of the supply in the 1 ns between
    # the middle of the falling edge and the next rising edge, while the driven output stays at 99.7%
    figures, _ = margins.measure(context(tmp_path, "N", rleak="300k"), [margins.SlowClock])
    assert math.exp(-1e-9 / (300e3 * 21e-15)) == pytest.approx(0.853, abs=0.001)
    assert figures == {"slow_clock_errors": 2}


def test_late_or_wrong_output_fails_the_bench(tmp_path):
    text = stand_ins("N").replace("snet_f n_f VGND D_F VGND", "snet_f n_f VGND VGND VGND")
    with pytest.raises(BenchError, match="late or wrong"):
        margins.signoff_bench(context(tmp_path, "N", text=text))


def test_missing_node_label_fails_the_bench(tmp_path):
    text = stand_ins("N").replace("x_t", "y_t")
    with pytest.raises(BenchError):
        margins.signoff_bench(context(tmp_path, "N", text=text))


def test_missing_partner_fails_the_bench(tmp_path):
    text = stand_ins("N")
    text = text[:text.lower().index(".subckt dr_platch_1")]
    with pytest.raises(BenchError, match="dr_platch_1"):
        margins.signoff_bench(context(tmp_path, "N", text=text))


# Calibration on the kit's flip-flop

def liberty_clock_pin(path, cell):
    text = path.read_text()
    start = text.index(f'cell ("{cell}")')
    pin = text.index('pin ("CLK")', start)
    match = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", text[pin:])
    return float(match.group(1)) * 1000


def test_clock_pin_of_dfxtp_1_against_liberty(tmp_path):
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    kit_liberty = tech.pdk_root() / LIBERTY
    assert kit_liberty.is_file(), f"no Liberty file {kit_liberty}"
    expected = liberty_clock_pin(kit_liberty, "sky130_fd_sc_hd__dfxtp_1")
    assert expected == pytest.approx(1.794)

    print("extracting sky130_fd_sc_hd__dfxtp_1")
    result = subprocess.run(["signoff", "extract", "signoff/etsdr.toml", "sky130_fd_sc_hd__dfxtp_1",
                             "--to", str(tmp_path / "netlist"), "--out", str(tmp_path / "extract")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (tmp_path / "netlist" / "sky130_fd_sc_hd__dfxtp_1.spice").read_text()

    # the clock, meter and windows of the bench, with D held at 0
    deck = margins.Deck(netlist)
    clock = margins.square(4, margins.PERIOD / 2)
    deck.source("clk", "clk", clock.points())
    meter = margins.charge_meter(deck, "dff", "vclk")
    deck.add("vd d 0 0")
    deck.instance("dff", "sky130_fd_sc_hd__dfxtp_1", {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr",
                                                     "VPB": "vpwr", "VGND": "0", "VNB": "0"})
    edges = range(2 * margins.WARM_CYCLES, 9)
    for phase in edges:
        deck.find(f"dff_edge{phase}", meter, clock.start(phase))
    deck.until(clock.start(8) + margins.EDGE)

    print("running sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80")
    output = spice.run(deck.text("clock pin of sky130_fd_sc_hd__dfxtp_1", spice.header("tt_025C_1v80")),
                       tmp_path / "run", "dfxtp_1")
    measured = margins.read_measures(output, deck.wanted)
    found = margins.greatest_half([measured[f"dff_edge{phase}"] for phase in edges], VDD)
    print(f"dfxtp_1 CLK: {found:.3f} fF by the bench, {expected:.3f} fF in Liberty")
    assert found == pytest.approx(expected, rel=CALIBRATION_TOLERANCE)
