# Characteriser against hand calculations
import json
import math
from pathlib import Path

import numpy as np
import pytest

from etsdr import cells, spice
from etsdr.char import characterise as ch
from etsdr.char.session import Session, read_columns
from etsdr.char.waves import WaveError, crossing, edge, latest_crossing
from etsdr.views import liberty

CASES = Path(__file__).resolve().parent / "cases"
HEADER = ".param vdd=1.8\n.temp 25\n"
VDD = 1.8

# The ideal latches switch through 1 kohm at half the supply, so an output that charges cq = 10 fF plus
# the load through one switch has tau = 1k * (cq + load), and one discharged through two has twice that.
RON = 1e3
CQ = 10e-15
CX = 2e-15


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """Extracted-netlist folder holding the ideal stand-ins of both latches."""
    folder = tmp_path_factory.mktemp("ideal") / "extracted"
    folder.mkdir()
    # each deck reads one of the two files, so both hold both stand-ins
    for name in ("dr_nlatch_1", "dr_platch_1"):
        (folder / f"{name}.spice").write_text((CASES / "char_ideal_latches.spice").read_text())
    return folder


def characteriser(name, folder, tmp_path):
    cell = cells.get(*cells.split(name))
    return ch.Characteriser(cell, "tt_025C_1v80", tmp_path / "run", folder, log=print, header=HEADER)


# hand figures of one edge at CLK transition 0.1 ns and 2 fF of load

def charge_through(switches, load_ff):
    tau = switches * RON * (CQ + load_ff * 1e-15)
    return tau * math.log(2), tau * math.log(4)


@pytest.mark.parametrize("name", ["dr_nlatch_1", "dr_platch_1"])
def test_arcs_of_an_ideal_latch_follow_the_hand_figures(ideal, tmp_path, name):
    run = characteriser(name, ideal, tmp_path)
    with Session(run.deck(), run.folder) as session:
        print(f"characterising the ideal {name} at one table point")
        found = run.arcs(session, 0.1e-9, 2.0)

    # the output that evaluates charges through one switch, the reset goes through two in series
    evaluate = charge_through(1, 2.0)
    reset = charge_through(2, 2.0)
    evaluating, resetting = (("q_t", "rise"), ("q_f", "fall")) if name == "dr_nlatch_1" else \
        (("q_t", "fall"), ("q_f", "rise"))
    for key, (delay, slew) in ((evaluating, evaluate), (resetting, reset)):
        entry = found[key]
        print(f"{name} {key}: delay {entry['delay'] * 1e12:.2f} ps, slew {entry['slew'] * 1e12:.2f} ps")
        assert entry["slew"] == pytest.approx(slew, rel=0.05)

        # the delay adds the switch thresholds and the dynamic node's own fall, a few ps
        assert delay < entry["delay"] < delay + 6e-12


def test_energy_and_pin_capacitance_of_the_ideal_n_latch(ideal, tmp_path):
    run = characteriser("dr_nlatch_1", ideal, tmp_path)
    with Session(run.deck("partner"), run.folder) as session:
        data_slew = run.partner_slew(session)
        session.load(run.deck("cell"), "cell")
        nominal = run.arc_run(session, 0.1e-9, (2.0, 2.0))
    capacitance = run.pin_capacitance(nominal)
    for pin, value in (("D_T", 1.0), ("D_F", 1.0), ("CLK", 4.0)):
        assert capacitance[pin] == pytest.approx([value] * len(capacitance[pin]), rel=0.01), pin

    # each cycle charges one output (cq and 2 fF) and precharges one X node (2 fF) from VPWR
    energy = (CQ + 2e-15 + CX) * VDD ** 2
    for index in (1, 2):
        assert run.cycle_energy(nominal, index) == pytest.approx(energy, rel=0.02)

    # the partner's mean 20-80% transition: two edges through one switch, two through two
    one, two = charge_through(1, 2.0)[1], charge_through(2, 2.0)[1]
    assert data_slew == pytest.approx((one + two) / 2, rel=0.05)


def test_a_plain_latch_without_hold_boundary_stops_the_search(ideal, tmp_path):
    # Without an interlock a data change late in evaluation still turns the other network on, so no
    # hold exists inside the bracket and the search must fail rather than report one.
    run = characteriser("dr_nlatch_1", ideal, tmp_path)
    with Session(run.deck(), run.folder) as session:
        with pytest.raises(ch.CharError, match="does not store the value"):
            run.constraint(session, "hold", 0, 0.1e-9, 0.05e-9)


def test_missing_netlist_fails(tmp_path):
    cell = cells.get("dr_nlatch", 1)
    run = ch.Characteriser(cell, "tt_025C_1v80", tmp_path / "run", tmp_path / "none", header=HEADER)
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        run.deck()


# bisection

class FakeSearch(ch.Characteriser):
    """A characteriser whose cell stores the value when the offset is at least `boundary`."""

    def __init__(self, boundary, monotonic=True):
        self.cell = cells.get("dr_nlatch", 1)
        self.corner = spice.corner("tt_025C_1v80")
        self.boundary = boundary
        self.monotonic = monotonic
        self.runs = 0

    def constraint_run(self, session, kind, value, transition, offset, data_transition):
        self.runs += 1
        return offset >= self.boundary if self.monotonic else True


@pytest.mark.parametrize("boundary", [-0.5432e-9, 0.1234e-9])
def test_bisection_returns_the_passing_end_within_its_step(boundary):
    search = FakeSearch(boundary)
    found = search.constraint(None, "setup", 1, 0.1e-9, 0.1e-9)
    low, high = ch.SETUP_BRACKET
    step = (high - low) / 2 ** ch.BISECTIONS
    assert boundary <= found < boundary + step
    assert search.runs == ch.BISECTIONS + 2


def test_narrow_search_falls_back_to_the_whole_bracket():
    # the neighbour's figure lies 0.5 ns away, outside the narrow bracket
    search = FakeSearch(0.2e-9)
    found = search.constraint(None, "setup", 1, 0.1e-9, 0.1e-9, around=-0.3e-9)
    assert 0.2e-9 <= found < 0.2e-9 + 1e-12
    # one try of the narrow bracket, whose passing end fails, then the whole search
    assert search.runs == 1 + ch.BISECTIONS + 2


def test_narrow_search_keeps_its_resolution():
    search = FakeSearch(0.2123e-9)
    found = search.constraint(None, "setup", 1, 0.1e-9, 0.1e-9, around=0.25e-9)
    step = 2 * ch.NARROW / 2 ** ch.NARROW_BISECTIONS
    assert 0.2123e-9 <= found < 0.2123e-9 + step
    assert search.runs == 2 + ch.NARROW_BISECTIONS


def test_bisection_without_a_failing_end_fails():
    with pytest.raises(ch.CharError, match="no boundary"):
        FakeSearch(0, monotonic=False).constraint(None, "hold", 0, 0.1e-9, 0.1e-9)


def test_bisection_without_a_passing_end_fails():
    with pytest.raises(ch.CharError, match="does not store"):
        FakeSearch(5e-9).constraint(None, "setup", 0, 0.1e-9, 0.1e-9)


# storing a value

def wave(points):
    t = np.linspace(0, 1e-9, 1001)
    return t, np.interp(t, [p[0] for p in points], [p[1] for p in points])


def stored(q_t, q_f, value):
    run = FakeSearch(0)
    run.vdd = VDD
    t, true = wave(q_t)
    _, false = wave(q_f)
    return run.stores({"t": t, "q_t": true, "q_f": false}, value, 0.1e-9, 0.95e-9)


def test_a_clean_store_passes_in_both_senses():
    assert stored([(0, 0), (0.5e-9, 0), (0.6e-9, VDD), (1e-9, VDD)], [(0, VDD), (0.2e-9, 0), (1e-9, 0)], 1)
    assert stored([(0, VDD), (0.2e-9, 0), (1e-9, 0)], [(0, 0), (0.5e-9, 0), (0.6e-9, VDD), (1e-9, VDD)], 0)


def test_a_glitch_towards_the_old_value_fails():
    # Q_T resets, rises past half the supply for the old value, then falls to the new value 0
    glitch = [(0, VDD), (0.2e-9, 0), (0.4e-9, 1.2), (0.6e-9, 0), (1e-9, 0)]
    assert not stored(glitch, [(0, 0), (0.6e-9, 0), (0.7e-9, VDD), (1e-9, VDD)], 0)


@pytest.mark.parametrize("rail", ["q_t", "q_f"])
def test_an_output_just_past_ten_percent_fails(rail):
    # the rail that must be low ends 5 mV past 10% of the supply
    low = 0.1 * VDD + 0.005
    high_rail = [(0, 0), (0.5e-9, 0), (0.6e-9, VDD), (1e-9, VDD)]
    low_rail = [(0, VDD), (0.2e-9, low), (1e-9, low)]
    if rail == "q_t":
        assert not stored(high_rail, low_rail, 1)
    else:
        assert not stored(low_rail, high_rail, 0)


# waveform arithmetic

def test_edge_of_a_ramp_gives_its_delay_and_slew():
    t = np.linspace(0, 2e-9, 2001)
    ramp = np.clip((t - 1e-9) / 0.5e-9, 0, 1) * VDD
    middle, slew = edge(t, ramp, VDD, True, 0)
    assert middle == pytest.approx(1.25e-9, abs=1e-13)
    assert slew == pytest.approx(0.3e-9, abs=1e-13)
    with pytest.raises(WaveError):
        edge(t, ramp, VDD, False, 0)


def test_latest_crossing_skips_an_earlier_glitch():
    t = np.linspace(0, 1e-9, 1001)
    value = np.interp(t, [0, 0.1e-9, 0.2e-9, 0.3e-9, 0.6e-9, 1e-9], [0, 0.5, 0, 0, VDD, VDD])
    assert crossing(t, value, 0.36, True) == pytest.approx(0.072e-9, abs=1e-12)
    assert latest_crossing(t, value, 0.36, True, 0.9e-9) == pytest.approx(0.36e-9, abs=1e-12)


@pytest.mark.parametrize("text, problem", [
    ("", "rows"),
    ("0 1 2\n", "rows"),
    ("0 1 2\n1e-9 1\n", "cannot read"),
    ("0 1\n1e-9 1\n", "expected time and 2"),
    ("0 1 2\n1e-9 nan 2\n", "not finite"),
    ("0 1 2\n1e-9 x 2\n", "cannot read"),
])
def test_garbled_wave_files_fail(tmp_path, text, problem):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=problem):
        read_columns(path, 2)


def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        read_columns(tmp_path / "none.txt", 2)


# Liberty senses

def synthetic_result(form):
    """A result whose every table entry tells where it came from."""
    tables = {}
    for index, key in enumerate(("q_t_rise", "q_t_fall", "q_f_rise", "q_f_fall")):
        tables[key] = {f"{i},{j}": {"delay": 1 + index + 0.01 * (5 * i + j), "slew": 0.1 * (index + 1),
                                    "energy": [10.0 * (index + 1), 1.0], "side_ff": 0.5}
                       for i in range(5) for j in range(5)}
    return {
        "cell": "dr_nlatch_1" if form == "N" else "dr_platch_1", "vdd": VDD, "form": form,
        "slews_ns": list(ch.SLEWS_NS), "loads_ff": list(ch.LOADS_FF[1]), "data_slew_ns": 0.2,
        "tables": tables,
        "capacitance_ff": {"D_T": [0.5, 0.6], "D_F": [0.7, 0.8], "CLK": [5.0, 6.0]},
        "leakage_nw": {"clk0_d0": 0.01, "clk0_d1": 0.02, "clk1_d0": 0.03, "clk1_d1": 0.04},
        "constraints_ns": {f"{kind}_{value}": [base + 0.001 * k for k in range(5)]
                           for kind, value, base in (("setup", 0, -0.1), ("setup", 1, -0.2),
                                                     ("hold", 0, 0.3), ("hold", 1, 0.4))},
    }


@pytest.mark.parametrize("form, name", [("N", "dr_nlatch_1"), ("P", "dr_platch_1")])
def test_liberty_puts_each_table_under_its_own_pin_and_sense(tmp_path, form, name):
    cell = cells.get(*cells.split(name))
    path = liberty.write(spice.corner("tt_025C_1v80"), [(cell, synthetic_result(form), 35.0)],
                         tmp_path / "x.lib")
    body = liberty.group(path.read_text(), "cell", name)
    active = "rising" if form == "N" else "falling"

    # outputs
    for pin, index in (("Q_T", 0), ("Q_F", 2)):
        arc = liberty.timing(body, pin, f"{active}_edge")
        assert liberty.values(arc, "cell_rise")[1][2] == pytest.approx(1 + index + 0.07)
        assert liberty.values(arc, "cell_fall")[1][2] == pytest.approx(2 + index + 0.07)

    # a rise of D_T brings 1 and a rise of D_F brings 0; after the edge it is the stored value that is kept
    expected = {("D_T", "setup", "rise"): -0.2, ("D_T", "setup", "fall"): -0.1,
                ("D_F", "setup", "rise"): -0.1, ("D_F", "setup", "fall"): -0.2,
                ("D_T", "hold", "rise"): 0.3, ("D_T", "hold", "fall"): 0.4,
                ("D_F", "hold", "rise"): 0.4, ("D_F", "hold", "fall"): 0.3}
    for (pin, kind, sense), value in expected.items():
        check = liberty.timing(body, pin, f"{kind}_{active}")
        assert liberty.values(check, f"{sense}_constraint")[2][0] == pytest.approx(value + 0.002), (pin, kind, sense)

    clocked_on = liberty.attribute(liberty.group(body, "ff"), "clocked_on")
    assert clocked_on == ("CLK" if form == "N" else "!CLK")
    assert liberty.attribute(liberty.group(body, "pin", "D_T"), "rise_capacitance") == "0.0005"
    assert liberty.attribute(liberty.group(body, "pin", "D_F"), "rise_capacitance") == "0.0008"


def test_liberty_reader_fails_on_a_missing_pin():
    with pytest.raises(ValueError, match="no pin"):
        liberty.timing("pin (A) { }", "B", "rising_edge")


def test_results_are_written_as_json(tmp_path, monkeypatch):
    cell = cells.get("dr_nlatch", 1)

    class Stub:
        def __init__(self, *args, **kwargs):
            pass

        def run(self):
            return {"cell": cell.name, "transients": 3}

    monkeypatch.setattr(ch, "Characteriser", Stub)
    ch.characterise(cell, "tt_025C_1v80", tmp_path)
    written = json.loads((tmp_path / "char" / cell.name / "tt_025C_1v80" / "result.json").read_text())
    assert written == {"cell": cell.name, "transients": 3}
