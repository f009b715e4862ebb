import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import faults as cases  # noqa: E402
from cases import synthetic  # noqa: E402
from measure import faults  # noqa: E402
from measure.waveform import MeasureError, Waveform, read_waveform  # noqa: E402


def figures_of(tmp_path, columns):
    path = synthetic.write_table(tmp_path / "trig_faults.dat", columns)
    wave = read_waveform(path, faults.COLUMNS)
    return dict(faults.fault_figures(wave, cases.ORDINARY_END, cases.EXTRA_START, cases.LAST_EDGE, cases.SHORT_END))


@pytest.mark.parametrize("order", [(1.0, 0.8), (0.8, 1.0)])
def test_peaks_after_the_pattern_in_both_orders(tmp_path, order):
    figures = figures_of(tmp_path, cases.waveforms(order=order))
    assert figures["gate_peak_v"] == pytest.approx(cases.PEAKS["gate"], rel=0.01)
    assert figures["drain_peak_v"] == pytest.approx(cases.PEAKS["drain"], rel=0.01)
    assert figures["lx1_min_v"] == pytest.approx(cases.PEAKS["lx1"], rel=0.01)
    assert figures["lx2_min_v"] == pytest.approx(cases.PEAKS["lx2"], rel=0.01)


def test_passed_extra_pulse_drops_nothing(tmp_path):
    figures = figures_of(tmp_path, cases.waveforms(extra_passes=True))
    assert figures["dropped"] == 0
    assert figures["tripped"] == 0
    assert "trip_supply_ua" not in figures


def test_extra_pulse_without_g1_is_dropped(tmp_path):
    figures = figures_of(tmp_path, cases.waveforms(extra_passes=False))
    assert figures["dropped"] == 1


def test_edges_with_en_low_are_not_dropped(tmp_path):
    # EN falls before the extra pulse, so neither it nor the next ordinary edge gives G1
    figures = figures_of(tmp_path, cases.waveforms(disable=cases.EXTRA_START - 1e-9))
    assert figures["dropped"] == 0


def test_late_g1_is_no_pulse_of_that_edge():
    # TRIG rises at 5 and 35 ns, G1 at 15 ns (too late for the first) and 35.4 ns
    time = np.arange(0.0, 60e-9, 0.1e-9)
    trig = ((time >= 5e-9) & (time < 20e-9)) | ((time >= 35e-9) & (time < 50e-9))
    gate = ((time >= 15e-9) & (time < 20e-9)) | ((time >= 35.4e-9) & (time < 50.4e-9))
    columns = {"v(trig)": 1.8 * trig, "v(xdut.g1)": 1.8 * gate, "v(vddl)": np.full_like(time, 1.8)}
    rises, passed = faults.passed_edges(Waveform(time, columns))
    assert rises == pytest.approx([5e-9, 35e-9], abs=0.1e-9)
    assert list(passed) == [False, True]


def test_trip_gives_the_supply_a_microsecond_later(tmp_path):
    # the ordinary edge after the trip gives no G1 pulse and is not counted
    figures = figures_of(tmp_path, cases.waveforms(trip=True))
    assert figures["tripped"] == 1
    assert figures["dropped"] == 0
    assert figures["trip_supply_ua"] == pytest.approx(cases.SUPPLY_UA, rel=0.01)


def test_run_too_short_after_a_trip_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the data"):
        figures_of(tmp_path, cases.waveforms(trip=True, end=cases.TRIP + 1.1e-6))


def test_run_ending_early_without_a_trip_fails(tmp_path):
    with pytest.raises(MeasureError, match="no trip"):
        figures_of(tmp_path, cases.waveforms(end=cases.SHORT_END - 20e-9))


def test_burst_not_running_at_the_pattern_fails(tmp_path):
    columns = cases.waveforms()
    early = columns["time"] < cases.START + 5.5 * cases.PERIOD
    columns["v(xdut.g1)"] = np.where(early, 0.0, columns["v(xdut.g1)"])
    with pytest.raises(MeasureError, match="5 G1 pulses"):
        figures_of(tmp_path, columns)


def test_long_high_phase_plan():
    plan = faults.plan(5)
    edge = faults.grid(faults.PATTERN_EDGE)
    assert plan.start == pytest.approx(edge)
    assert (edge, pytest.approx(edge + 1.5 * faults.PERIOD)) in plan.highs
    assert plan.last_edge == pytest.approx(edge + 2 * faults.PERIOD)
    assert plan.short_end == pytest.approx(plan.last_edge + 6 * faults.PERIOD)


def test_missing_edge_keeps_the_grid():
    plan = faults.plan(10)
    rises = np.array([begin for begin, _ in plan.highs])
    edge = faults.grid(faults.PATTERN_EDGE)
    assert np.min(np.abs(rises - edge)) > 0.9 * faults.PERIOD
    assert np.min(np.abs(rises - (edge + faults.PERIOD))) < 1e-15
    assert plan.start == pytest.approx(edge - 0.5 * faults.PERIOD)


def test_late_extra_pulse_runs_into_the_next_edge():
    plan = faults.plan(16)
    edge = faults.grid(faults.PATTERN_EDGE)
    begin = edge + 0.85 * faults.PERIOD
    assert (pytest.approx(begin), pytest.approx(edge + 1.5 * faults.PERIOD)) in plan.highs
    assert plan.start == pytest.approx(begin)


def test_phase_after_the_trip_needs_the_trip_time():
    with pytest.raises(MeasureError, match="trip time"):
        faults.plan(8)
    plan = faults.plan(8, trip=100e-9)
    edge = faults.grid(faults.PATTERN_EDGE)
    assert (edge, pytest.approx(edge + 101.5e-9)) in plan.highs


def test_en_patterns():
    edge = faults.grid(faults.PATTERN_EDGE)
    falling = faults.plan(18)
    assert falling.enable[-1] == (pytest.approx(edge + 1.5 * faults.PERIOD), 0)
    assert (edge, pytest.approx(edge + 1.5 * faults.PERIOD + 5e-9)) in falling.highs
    glitch = faults.plan(19)
    assert glitch.enable[1:] == [(pytest.approx(edge + 5e-9), 0), (pytest.approx(edge + 8e-9), 1)]


def test_long_low_phase_moves_the_train():
    edge = faults.grid(faults.PATTERN_EDGE)
    low = faults.plan(23)
    assert (edge, pytest.approx(edge + 0.5 * faults.PERIOD)) in low.highs
    later = [begin for begin, _ in low.highs if begin > edge]
    assert later[0] == pytest.approx(edge + 1.1 * faults.PERIOD)
    assert low.start == pytest.approx(edge + 0.5 * faults.PERIOD)
    assert faults.describe(23) == "pattern 23: one low phase of 0.6 periods"


def test_stimulus_times_increase():
    for number in faults.PATTERNS:
        times = [time for time, _ in faults.trigger_points(faults.plan(number, trip=100e-9).highs)]
        assert np.all(np.diff(times) > 0), number


@pytest.mark.parametrize("text", [None, "x", "2.5", "25"])
def test_bad_pattern_fails(tmp_path, monkeypatch, text):
    monkeypatch.delenv("SIGNOFF_PATTERN", raising=False)
    arguments = ["--reread", "--dir", str(tmp_path)]
    if text is not None:
        arguments += ["--pattern", text]
    assert faults.main(arguments) == 1


def test_missing_file_fails(tmp_path):
    assert faults.main(["--reread", "--dir", str(tmp_path), "--pattern", "12"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "trig_faults.dat").write_text(" time v(trig)\n 0 1 2\n")
    assert faults.main(["--reread", "--dir", str(tmp_path), "--pattern", "12"]) == 1



def test_trip_time_from_the_long_phase(tmp_path):
    synthetic.write_table(tmp_path / "trip.dat", cases.block_run())
    assert faults.trip_time(tmp_path) == pytest.approx(cases.TRIP_DELAY, abs=0.15e-9)


def test_block_run_without_a_trip_fails(tmp_path):
    synthetic.write_table(tmp_path / "trip.dat", cases.block_run(trip_delay=None))
    with pytest.raises(MeasureError, match="never rose"):
        faults.trip_time(tmp_path)


def test_trip_before_the_long_phase_fails(tmp_path):
    early = cases.BLOCK_START + (cases.PATTERN_EDGE - 3.2) * cases.PERIOD
    synthetic.write_table(tmp_path / "trip.dat", cases.block_run(early=early))
    with pytest.raises(MeasureError, match="before the long high phase"):
        faults.trip_time(tmp_path)


def test_trigger_charge_cancels_in_the_supply_window(tmp_path):
    # a spike of 2 mA for 1 ns at every TRIG edge, of either sign, averages to zero over whole periods
    columns = cases.waveforms(trip=True)
    time = columns["time"]
    phase = np.mod(time - cases.START, cases.PERIOD)
    ripple = 2e-3 * ((phase < 1e-9).astype(float) - ((phase >= 0.5 * cases.PERIOD) & (phase < 0.5 * cases.PERIOD + 1e-9)))
    columns["i(vsup2)"] = columns["i(vsup2)"] + ripple
    figures = figures_of(tmp_path, columns)
    assert figures["trip_supply_ua"] == pytest.approx(cases.SUPPLY_UA, rel=0.03)


def test_phase_after_the_trip_from_the_block_run(tmp_path):
    synthetic.write_table(tmp_path / "trip.dat", cases.block_run())
    plan = faults.plan(8, trip=faults.trip_time(tmp_path))
    edge = faults.grid(faults.PATTERN_EDGE)
    assert (edge, pytest.approx(edge + cases.TRIP_DELAY + 1.5e-9, abs=0.15e-9)) in plan.highs


def test_decks_have_every_value(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    for number in faults.PATTERNS:
        text = faults.deck_text(faults.plan(number, trip=20e-9), header, netlist, 1.8)
        assert "${" not in text, number
        assert "stop when time > $&tail_end" in text
        assert text.splitlines()[0].startswith("* yanpuls")
