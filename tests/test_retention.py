# Retention run
import math
from pathlib import Path

import pytest

from etsdr import cells, spice
from etsdr.bench import retention
from etsdr.bench.context import BenchError, Context
from etsdr.bench.retention import Reading

STAND_INS = Path(__file__).resolve().parent / "cases" / "margins_ideal_latches.spice"
VDD = 1.8


def context(tmp_path, text):
    cell = cells.get("dr_nlatch", 1)
    return Context(cell, spice.corner("tt_025C_1v80"), f".param vdd={VDD}\n.temp 25\n", text, tmp_path)


def leaky(resistance):
    """The ideal latches with both outputs of the N-form one drained to VGND."""
    return STAND_INS.read_text().replace("rclk_low=1e15 rclk_high=1e15 rleak=1e15",
                                         f"rclk_low=1e15 rclk_high=1e15 rleak={resistance}", 1)


def test_held_output_decays_as_calculated(tmp_path):
    # The output is released when X precharges, 26 ps into the falling edge, and read 500 ns later at
    # the rising edge. It floats on 20 fF and the partner's 1 fF input, drained by 50 Mohm.
    print("retention of the ideal N-form latch with 50 Mohm on its outputs")
    readings = retention.measure(context(tmp_path, leaky("50meg")))
    hold = retention.HOLD - 26e-12
    expected = VDD * 50e6 / (50e6 + 1e3) * math.exp(-hold / (50e6 * 21e-15))
    held_high = [r for r in readings if r.node in ("Q_T", "Q_F") and r.level == 1]
    assert len(held_high) == 2
    for reading in held_high:
        assert reading.volts == pytest.approx(expected, rel=0.005)

    text, passed = retention.report([("dr_nlatch_1", readings)], "ss_125C_1v60")
    assert not passed
    assert f"| dr_nlatch_1 | Q_T | 1 | {100 * expected / VDD:.2f}" in text
    assert "| dr_nlatch_1 | X_T | 1 | 100.00 | 0.00 | PASS |" in text


def test_clean_latch_passes(tmp_path):
    readings = retention.measure(context(tmp_path, STAND_INS.read_text()))
    assert len(readings) == 8
    text, passed = retention.report([("dr_nlatch_1", readings)], "ss_125C_1v60")
    assert passed
    assert text.count("PASS |") == 8


def reading(node, level, volts):
    return Reading("dr_nlatch_1", node, level, volts, VDD)


def test_bound_just_past_ten_percent():
    _, passed = retention.report([("dr_nlatch_1", [reading("Q_T", 1, 0.899 * VDD)])], "ss_125C_1v60")
    assert not passed
    _, passed = retention.report([("dr_nlatch_1", [reading("Q_T", 1, 0.901 * VDD)])], "ss_125C_1v60")
    assert passed
    _, passed = retention.report([("dr_nlatch_1", [reading("Q_F", 0, 0.101 * VDD)])], "ss_125C_1v60")
    assert not passed


def test_worst_reading_in_both_orders():
    low, high = reading("Q_T", 1, 1.70), reading("Q_T", 1, 1.75)
    assert retention.worst([low, high]) == [low]
    assert retention.worst([high, low]) == [low]


def test_failed_run_fails_the_report():
    text, passed = retention.report([("dr_nlatch_1", BenchError("ngspice exited with 1"))], "ss_125C_1v60")
    assert not passed
    assert "dr_nlatch_1: the run failed" in text


def test_missing_node_label_raises(tmp_path):
    text = STAND_INS.read_text().replace("x_t", "y_t")
    with pytest.raises(BenchError):
        retention.measure(context(tmp_path, text))
