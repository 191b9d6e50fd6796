# Balance bench
import json
import math
import os
import shutil
import subprocess
import sys
from itertools import product
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from etsdr import cells, spice
from etsdr.bench import balance, stimulus
from etsdr.bench.context import BenchError, Context
from etsdr.bench.stimulus import PERIOD, STEP

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAULT = Path(__file__).resolve().parent / "faults" / "balance_window_on_falling_edge.patch"
SWITCHED_CAPS = CASES / "balance_switched_caps.spice"
KNOWN_CAP = CASES / "balance_known_cap.spice"
TWO_INPUTS = CASES / "balance_two_inputs.spice"

# Run the switched-capacitor fixture through whichever etsdr package is first on PYTHONPATH.
FIXTURE_SCRIPT = """
import json, sys
from pathlib import Path
from etsdr import cells, spice
from etsdr.bench import balance, stimulus
from etsdr.bench.context import Context
cell = cells.get("dr_nlatch", 1)
segments = {(a, b): stimulus.ideal_segment("P", a, b, 1.8, stimulus.PERIOD / 2) for a in (0, 1) for b in (0, 1)}
context = Context(cell, spice.corner("tt_025C_1v80"), ".param vdd=1.8\\n", Path(sys.argv[1]).read_text(),
                  Path(sys.argv[2]))
print(json.dumps(balance.measure(context, "max", segments=segments)))
"""


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def ideal_segments(partner_form, vdd):
    """Segments of an ideal partner, with its reset edge half a period after the cut."""
    return {(a, b): stimulus.ideal_segment(partner_form, a, b, vdd, PERIOD / 2) for a in (0, 1) for b in (0, 1)}


def stand_in_context(tmp_path, base, corner, *netlists):
    cell = cells.get(base, 1)
    c = spice.corner(corner)
    text = "\n".join(path.read_text() for path in netlists)
    return Context(cell, c, f".param vdd={c.vdd:g}\n", text, tmp_path / "run")


# sequence and pieces

@pytest.mark.parametrize("count, order", [(2, 3), (3, 3), (8, 3), (2, 2), (8, 2)])
def test_de_bruijn_holds_every_history_once(count, order):
    sequence = stimulus.de_bruijn(count, order)
    runs = [tuple(sequence[k - j] for j in reversed(range(order))) for k in range(len(sequence))]
    assert len(sequence) == count ** order
    assert sorted(runs) == sorted(product(range(count), repeat=order))


def test_de_bruijn_of_a_latch_is_the_least_of_order_three():
    assert stimulus.de_bruijn(2) == [0, 0, 0, 1, 0, 1, 1, 1]


@pytest.mark.parametrize("count, order", [(0, 3), (2, 0), (2, 2.0)])
def test_de_bruijn_refuses_no_symbols_or_a_bad_order(count, order):
    with pytest.raises(ValueError):
        stimulus.de_bruijn(count, order)


@pytest.mark.parametrize("count, size, expected", [(2, 64, 1), (8, 64, 8), (4, 16, 4), (4, 10, 7), (2, 3, 3)])
def test_pieces_count_every_history_of_three_once_after_their_own_dropped_cycles(count, size, expected):
    work = stimulus.pieces(count, size)
    assert len(work) == expected
    counted = []
    for piece in work:
        assert len(piece.cycles) - stimulus.DROPPED <= size
        assert piece.pairs()[0][1] == piece.cycles[0]
        counted += [tuple(piece.cycles[i - 2:i + 1]) for i, _, _ in piece.counted()]
    assert sorted(counted) == sorted(product(range(count), repeat=3))


def test_pieces_of_a_latch_run_in_one_piece_with_eight_counted_cycles():
    (piece,) = stimulus.pieces(2)
    assert len(piece.cycles) == 10
    assert [i for i, _, _ in piece.counted()] == list(range(2, 10))


def test_pieces_refuse_an_order_longer_than_the_dropped_cycles_allow():
    with pytest.raises(ValueError):
        stimulus.pieces(2, order=stimulus.DROPPED + 2)


@pytest.mark.parametrize("size", [0, -1, 2.5])
def test_pieces_refuse_a_size_that_is_not_a_count(size):
    with pytest.raises(ValueError):
        stimulus.pieces(2, size)


# stimulus

def test_splice_places_each_segment_after_the_previous_and_holds_the_first_level():
    samples = round(PERIOD / STEP)
    segments = [np.full((2, samples), float(k)) + np.array([[0.0], [10.0]]) for k in range(3)]
    segments[1][:, 0] = [7.0, 17.0]
    timeline = stimulus.Timeline("P", 2)
    times, levels = stimulus.splice(segments, timeline)
    assert times[0] == 0 and levels[0, 0] == 0 and levels[1, 0] == 10
    assert np.all(np.diff(times) > 0)
    for k, segment in enumerate(segments):
        at = 1 + k * samples
        assert times[at] == pytest.approx(timeline.cut(k))
        assert np.array_equal(levels[:, at:at + samples], segment)


def test_ideal_segments_meet_at_every_cut():
    vdd = 1.8
    segments = ideal_segments("P", vdd)
    pairs = stimulus.pieces(2)[0].pairs()
    times, levels = stimulus.splice([segments[pair] for pair in pairs], stimulus.Timeline("P", len(pairs) - 1))
    samples = round(PERIOD / STEP)
    for k in range(1, len(pairs)):
        at = 1 + k * samples
        assert np.max(np.abs(levels[:, at] - levels[:, at - 1])) == 0
    # expect each cut where the pair holds its value, at a valid level on both rails
    assert set(np.round(levels[:, 1::samples].ravel(), 6)) <= {0.0, vdd}


def test_simplified_source_stays_within_its_tolerance():
    rng = np.random.default_rng(7)
    times = np.arange(2000) * STEP
    levels = np.cumsum(rng.normal(0, 2e-3, 2000)) + 0.9 * (np.arange(2000) > 900)
    kept = stimulus.simplify(times, levels, 0.5e-3)
    assert kept[0] == 0 and kept[-1] == 1999
    assert len(kept) < 2000
    assert np.max(np.abs(np.interp(times, times[kept], levels[kept]) - levels)) <= 0.5e-3


def test_clock_crosses_half_supply_at_the_timeline_edges():
    timeline = stimulus.Timeline("P", 6)
    points = np.array(timeline.clock(1.8))
    time = np.linspace(0, timeline.stop, 200001)
    wave = np.interp(time, points[:, 0], points[:, 1])
    rising = balance.crossings(time, wave, 0.9, rising=True)
    assert rising[:3] == pytest.approx([timeline.cut(0), timeline.cut(1), timeline.cut(2)], abs=1e-13)
    assert timeline.window_start(0) == pytest.approx(timeline.cut(1))
    assert stimulus.Timeline("N", 6).window_start(0) == pytest.approx(timeline.cut(0) + PERIOD / 2)


# figures

def test_window_charges_from_the_running_integral():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    charge = np.array([0.0, 2.0, 2.0, 5.0, 9.0])
    assert balance.window_charges(time, charge, [0.5, 2.5, 4.0]) == pytest.approx([2.5, 5.5])


@pytest.mark.parametrize("edges", [[-0.5, 2.0], [1.0, 4.5], [2.0, 1.0], [1.0]])
def test_window_charges_refuse_edges_outside_the_data_or_out_of_order(edges):
    with pytest.raises(BenchError):
        balance.window_charges(np.array([0.0, 2.0, 4.0]), np.array([0.0, 1.0, 2.0]), edges)


@pytest.mark.parametrize("charges", [[3.6, 5.4], [5.4, 3.6]])
def test_ned_and_nsd_of_two_unequal_charges_in_either_order(charges):
    assert balance.ned_pct(charges) == pytest.approx(100 * 1.8 / 5.4)
    # mean 4.5 fC, each charge 0.9 fC from it
    assert balance.nsd_pct(charges) == pytest.approx(100 * 0.9 / 4.5)


@pytest.mark.parametrize("charges", [[1.0, 2.0, 4.0], [4.0, 2.0, 1.0]])
def test_nsd_is_the_population_deviation(charges):
    mean = 7 / 3
    sigma = math.sqrt(((1 - mean) ** 2 + (2 - mean) ** 2 + (4 - mean) ** 2) / 3)
    assert balance.nsd_pct(charges) == pytest.approx(100 * sigma / mean)
    assert balance.ned_pct(charges) == pytest.approx(75)


@pytest.mark.parametrize("charges", [[], [4.0, float("nan")], [4.0, 0.0], [4.0, -1.0]])
def test_figures_refuse_missing_or_garbled_charges(charges):
    with pytest.raises(BenchError):
        balance.ned_pct(charges)
    with pytest.raises(BenchError):
        balance.nsd_pct(charges)


def test_repeat_and_change_means():
    previous = [{"D": 0}, {"D": 0}, {"D": 1}, {"D": 1}]
    values = [{"D": 0}, {"D": 1}, {"D": 1}, {"D": 0}]
    assert balance.split_means(previous, values, [10.0, 20.0, 12.0, 30.0]) == pytest.approx((11.0, 25.0))


def test_a_repeat_needs_every_input_pair_to_repeat():
    previous = [{"A": 1, "B": 0}, {"A": 1, "B": 0}]
    values = [{"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert balance.split_means(previous, values, [10.0, 20.0]) == pytest.approx((10.0, 20.0))


def test_repeat_and_change_means_need_both_kinds():
    with pytest.raises(BenchError):
        balance.split_means([{"D": 0}, {"D": 1}], [{"D": 0}, {"D": 1}], [1.0, 2.0])


@pytest.mark.parametrize("ned, expected", [(1.51, "MISS"), (1.5, "PASS"), (1.49, "PASS")])
def test_verdict_at_the_target(ned, expected):
    figures = {"ned_pct": ned, "nsd_pct": 0.4, "qmin_fc": 45.0, "qmax_fc": 45.7, "qmean_repeat_fc": 45.2,
               "qmean_change_fc": 45.5, "cycles": 4.0}
    text = balance.report(figures, 1.5)
    print(text)
    assert text.splitlines()[-1].split()[-1] == expected
    assert f"{ned:.3f} %" in text and "45.700 fC" in text and "1.5 %" in text


def test_target_comes_from_the_specification():
    assert balance.target("dr_nlatch_1", "latch") == 1.5
    assert balance.target("dr_nlatch_1", "max") == 3.0
    assert balance.target("dr_platch_1", "max") == 3.0


def test_target_fails_without_its_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "ned_dr_nlatch_1"\nfigure = "balance_dr_nlatch_1.ned_pct"\nmax = 1.5\n')
    assert balance.target("dr_nlatch_1", "latch", limits) == 1.5
    with pytest.raises(BenchError, match="ned_max_load_dr_nlatch_1"):
        balance.target("dr_nlatch_1", "max", limits)
    with pytest.raises(BenchError):
        balance.target("dr_nlatch_9", "latch")
    with pytest.raises(BenchError):
        balance.target("dr_nlatch_1", "heavy")
    with pytest.raises(BenchError):
        balance.target("dr_nlatch_1", "latch", tmp_path / "missing.toml")


# ngspice data

HEADER = " time                v(clk)              v(charge)\n"


def rows(count, stop=1.0):
    return "".join(f" {stop * k / (count - 1):.6e} {0.5:.6e} {k * 1e-3:.6e}\n" for k in range(count))


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + rows(5, stop=0.6),
    HEADER + rows(5).replace("5.000000e-01", "nan", 1),
    " time                v(clk)\n" + "".join(f" {k / 4:.6e} 0.5\n" for k in range(5)),
    HEADER + rows(5).rsplit(" ", 1)[0] + "\n",
    HEADER + rows(5)[:-9],
    HEADER + rows(5).replace("2.500000e-01", "garbled", 1),
], ids=["empty", "header only", "truncated", "nan", "missing column", "short row", "cut inside a number",
        "garbled number"])
def test_unusable_ngspice_data_raises(tmp_path, text):
    path = tmp_path / "balance.dat"
    path.write_text(text)
    with pytest.raises(balance.DataError):
        balance.read_data(path, ["v(clk)", "v(charge)"], until=1.0)


def test_readable_ngspice_data(tmp_path):
    path = tmp_path / "balance.dat"
    path.write_text(HEADER + rows(5))
    data = balance.read_data(path, ["v(clk)", "v(charge)"], until=1.0)
    assert data["v(charge)"] == pytest.approx([0, 1e-3, 2e-3, 3e-3, 4e-3])


def test_missing_data_file_raises(tmp_path):
    with pytest.raises(balance.DataError):
        balance.read_data(tmp_path / "balance.dat", ["v(clk)"], until=1.0)


def test_a_missing_clock_edge_raises():
    with pytest.raises(balance.DataError):
        balance.match_edges(np.array([1e-9, 3e-9]), [1e-9, 2e-9], "rising edge of CLK")


# speed and function check

def outputs(evaluated, other, spacer):
    """One cycle sampled every 10 ps from 0 to 1 ns: both rails at the spacer level until 300 ps, then one
    rail at evaluated and the other at other; the reset edge is at 0, the check at 0.95 ns."""
    time = np.arange(101) * 10e-12
    first = np.where(time < 300e-12, spacer, evaluated)
    second = np.where(time < 300e-12, spacer, other)
    return time, first, second


@pytest.mark.parametrize("form, level, spacer, fails", [
    ("N", 0.91, 0.09, False), ("N", 0.89, 0.09, True), ("N", 0.91, 0.11, True),
    ("P", 0.09, 0.91, False), ("P", 0.11, 0.91, True), ("P", 0.09, 0.89, True),
])
def test_outputs_just_inside_and_past_each_limit(form, level, spacer, fails):
    vdd = 1.8
    other = 0.0 if form == "N" else vdd
    time, true, false = outputs(level * vdd, other, spacer * vdd)
    expected = {"Q_T": 1, "Q_F": 0} if form == "N" else {"Q_T": 0, "Q_F": 1}
    cycles = [("piece 0 cycle 3 (D=1)", 0.0, 950e-12, expected)]
    rails = {"Q_T": true, "Q_F": false}
    if fails:
        with pytest.raises(BenchError, match=r"cycle 3 \(D=1\).*Q_"):
            balance.check_cycles(time, rails, form, vdd, cycles)
    else:
        balance.check_cycles(time, rails, form, vdd, cycles)


def test_a_wrong_value_names_cycle_value_and_rail():
    vdd = 1.8
    time, true, false = outputs(vdd, 0.0, 0.0)
    cycles = [("piece 0 cycle 4 (D=0)", 0.0, 950e-12, {"Q_T": 0, "Q_F": 1})]
    with pytest.raises(BenchError, match=r"cycle 4 \(D=0\): Q_T is 1\.800 V"):
        balance.check_cycles(time, {"Q_T": true, "Q_F": false}, "N", vdd, cycles)


def test_ports_are_connected_by_name():
    netlist = ".subckt dr_nlatch_1 VPWR VGND D_T D_F\n+ CLK Q_T Q_F\n.ends\n"
    line = balance.instance("xdut", "dr_nlatch_1", {"D_T": "a", "D_F": "b", "CLK": "c", "Q_T": "d", "Q_F": "e",
                                                    "VPWR": "p", "VGND": "0"}, netlist)
    assert line == "xdut p 0 a b c d e dr_nlatch_1"
    with pytest.raises(BenchError):
        balance.instance("xdut", "dr_nlatch_1", {"D_T": "a"}, netlist)
    with pytest.raises(BenchError):
        balance.instance("xdut", "dr_xor2_1", {"D_T": "a"}, netlist)


def test_a_header_of_another_supply_is_refused(tmp_path):
    context = stand_in_context(tmp_path, "dr_nlatch", "tt_025C_1v80", SWITCHED_CAPS)
    context.header = ".param vdd=1.6\n"
    with pytest.raises(BenchError, match="vdd"):
        balance.header_vdd(context)


# benches on stand-in cells

def test_switched_capacitor_fixture(tmp_path):
    need_ngspice()
    print("running the switched-capacitor fixture")
    context = stand_in_context(tmp_path, "dr_nlatch", "tt_025C_1v80", SWITCHED_CAPS)
    figures = balance.measure(context, "max", segments=ideal_segments("P", 1.8))
    print(figures)

    # 2 fF and 3 fF at 1.8 V; the counted values are 0 0 0 1 0 1 1 1
    assert figures["qmin_fc"] == pytest.approx(2 * 1.8, rel=1e-3)
    assert figures["qmax_fc"] == pytest.approx(3 * 1.8, rel=1e-3)
    assert figures["ned_pct"] == pytest.approx(100 / 3, abs=0.05)
    assert figures["nsd_pct"] == pytest.approx(100 * 0.9 / 4.5, abs=0.05)
    assert figures["qmean_repeat_fc"] == pytest.approx(4.5, rel=1e-3)
    assert figures["qmean_change_fc"] == pytest.approx(4.5, rel=1e-3)
    assert figures["cycles"] == 8


def test_fixture_with_recorded_inputs_latch_load_and_two_pieces(tmp_path):
    need_ngspice()
    print("running the fixture on a recorded stand-in partner, in two pieces")
    context = stand_in_context(tmp_path, "dr_nlatch", "tt_025C_1v80", SWITCHED_CAPS, KNOWN_CAP)
    segments = balance.record(context, tmp_path / "record")
    for (before, now), segment in segments.items():
        assert segment[:, 0] == pytest.approx([1.8 * before, 1.8 * (1 - before)], abs=0.02)
        assert segment[:, -1] == pytest.approx([1.8 * now, 1.8 * (1 - now)], abs=0.02)
    figures = balance.measure(context, "latch", segments=segments, piece_cycles=4)
    print(figures)
    assert sorted(path.name for path in context.folder.iterdir()) == ["piece0", "piece1"]
    assert figures["qmin_fc"] == pytest.approx(3.6, rel=1e-3)
    assert figures["qmax_fc"] == pytest.approx(5.4, rel=1e-3)
    assert figures["cycles"] == 8


def test_two_input_stand_in_in_two_pieces(tmp_path):
    need_ngspice()
    print("running a two-input stand-in over 64 cycles in two pieces, with a recorded partner")
    module = SimpleNamespace(FORM="N", INPUTS=("A", "B"), OUTPUTS=("Y",), FUNCTION={"Y": "A ^ B"})
    cell = cells.Cell("dr_xor2", 1, module)
    text = TWO_INPUTS.read_text() + KNOWN_CAP.read_text()
    context = Context(cell, spice.corner("tt_025C_1v80"), ".param vdd=1.8\n", text, tmp_path / "run")
    figures = balance.measure(context, "latch", piece_cycles=32)
    print(figures)

    # (4 + 2 A + B) fF at 1.8 V, every value 16 times
    charges = [(4 + 2 * a + b) * 1.8 for a in (0, 1) for b in (0, 1)]
    mean = sum(charges) / 4
    sigma = math.sqrt(sum((q - mean) ** 2 for q in charges) / 4)
    assert figures["cycles"] == 64
    assert figures["qmin_fc"] == pytest.approx(7.2, rel=1e-3)
    assert figures["qmax_fc"] == pytest.approx(12.6, rel=1e-3)
    assert figures["ned_pct"] == pytest.approx(100 * 5.4 / 12.6, abs=0.05)
    assert figures["nsd_pct"] == pytest.approx(100 * sigma / mean, abs=0.05)
    assert sorted(path.name for path in context.folder.iterdir()) == ["piece0", "piece1", "record"]


def run_fixture(package, folder):
    """Figures of the fixture, run with the etsdr package under the folder package."""
    env = dict(os.environ, PYTHONPATH=str(package))
    result = subprocess.run([sys.executable, "-c", FIXTURE_SCRIPT, str(SWITCHED_CAPS), str(folder)],
                            cwd=package, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.splitlines()[-1])


def fixture_figures_are_right(figures):
    return (figures["qmin_fc"] == pytest.approx(3.6, rel=1e-3) and figures["qmax_fc"] == pytest.approx(5.4, rel=1e-3)
            and figures["ned_pct"] == pytest.approx(100 / 3, abs=0.05))


def test_window_on_the_falling_edge_is_caught(tmp_path):
    need_ngspice()
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    print("running the fixture with the product")
    assert fixture_figures_are_right(run_fixture(ROOT, tmp_path / "clean"))

    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "etsdr", copy / "etsdr", ignore=shutil.ignore_patterns("__pycache__"))
    print(f"applying {FAULT.name} to a copy of etsdr")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures = run_fixture(copy, tmp_path / "patched")
    print(figures)
    assert not fixture_figures_are_right(figures), "the fixture passes with the window on the falling edge"
    assert figures["qmax_fc"] == pytest.approx(9.0, rel=1e-3)
    assert figures["ned_pct"] > 99


def signoff_command(tmp_path, netlists, bench="balance"):
    """Run the bench command as sign-off does, with the stand-ins as the extracted netlists."""
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_1v80\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlists)
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_CORNER="tt_025C_1v80", SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, "-m", "etsdr.bench", bench, "dr_nlatch_1"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_signoff_command_prints_the_figures(tmp_path):
    need_ngspice()
    print("running the sign-off command on the stand-ins")
    result = signoff_command(tmp_path, SWITCHED_CAPS.read_text() + KNOWN_CAP.read_text())
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    printed = spice.figures(result.stdout, ["ned_pct", "nsd_pct", "qmin_fc", "qmax_fc", "qmean_repeat_fc",
                                            "qmean_change_fc", "cycles"])
    assert printed["ned_pct"] == pytest.approx(33.333, abs=0.05)
    assert printed["qmin_fc"] == pytest.approx(3.6, rel=1e-3)


def test_signoff_command_fails_on_a_late_cell(tmp_path):
    need_ngspice()
    print("running the sign-off command on a late stand-in")
    late = SWITCHED_CAPS.read_text().replace("0.5 * {vdd} ? v(D_", "0.995 * {vdd} ? v(D_")
    result = signoff_command(tmp_path, late + KNOWN_CAP.read_text(), bench="balance_max")
    print(result.stderr)
    assert result.returncode != 0
    assert "wrong or late" in result.stderr
    assert "ned_pct" not in result.stdout


def test_known_capacitor_at_ss_on_a_p_form_stand_in(tmp_path):
    need_ngspice()
    print("running a P-form stand-in that charges 5 fF from VPWR in every cycle at 1.6 V")
    context = stand_in_context(tmp_path, "dr_platch", "ss_100C_1v60", KNOWN_CAP)
    figures = balance.measure(context, "max", segments=ideal_segments("N", 1.6))
    print(figures)
    assert figures["qmin_fc"] == pytest.approx(5 * 1.6, rel=1e-3)
    assert figures["qmax_fc"] == pytest.approx(5 * 1.6, rel=1e-3)
    assert figures["ned_pct"] < 0.01


def test_a_late_cell_fails_instead_of_giving_a_charge(tmp_path):
    need_ngspice()
    print("running a stand-in whose outputs come 1.06 ns after the rising edge")
    context = stand_in_context(tmp_path, "dr_nlatch", "tt_025C_1v80", SWITCHED_CAPS)
    assert context.netlists.count("0.5 * {vdd} ? v(D_") == 2
    context.netlists = context.netlists.replace("0.5 * {vdd} ? v(D_", "0.995 * {vdd} ? v(D_")
    with pytest.raises(BenchError, match=r"cycle 2 \(D=\d\): Q_[TF] is .* wrong or late"):
        balance.measure(context, "max", segments=ideal_segments("P", 1.8))
