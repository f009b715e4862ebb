import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import stuck as cases  # noqa: E402
from cases import synthetic  # noqa: E402
from measure import stuck  # noqa: E402
from measure.waveform import MeasureError, read_waveform  # noqa: E402


def figures_of(path):
    return dict(stuck.stuck_figures(read_waveform(path, stuck.COLUMNS)))


def write(tmp_path, kinds, **options):
    return synthetic.write_table(tmp_path / "trig_stuck.dat", cases.waveforms(kinds, **options))


def check_clamp(figures, prefix, expected):
    assert figures[f"{prefix}_d1_peak_v"] == pytest.approx(expected["d1_peak"], rel=0.01)
    assert figures[f"{prefix}_d2_peak_v"] == pytest.approx(expected["d2_peak"], rel=0.01)
    assert figures[f"{prefix}_lx1_min_v"] == pytest.approx(expected["lx1_min"], rel=0.01)
    assert figures[f"{prefix}_lx2_min_v"] == pytest.approx(expected["lx2_min"], rel=0.01)


def check_watchdog(figures, prefix, expected):
    check_clamp(figures, prefix, expected)
    assert figures[f"{prefix}_reclamp_ns"] == pytest.approx(expected["reclamp_ns"], abs=0.2)
    assert figures[f"{prefix}_supply_ua"] == pytest.approx(expected["supply_ua"], rel=0.01)


@pytest.mark.parametrize("kinds", [("en", "high"), ("high", "en")])
def test_stuck_high_deck_in_both_orders(tmp_path, kinds):
    figures = figures_of(write(tmp_path, kinds))
    check_clamp(figures, "stuck_high_en", cases.EN_CASE)
    check_watchdog(figures, "stuck_high", cases.WATCHDOG_HIGH)
    assert len(figures) == 10


def test_stuck_low_is_timed_from_the_falling_edge(tmp_path):
    figures = figures_of(write(tmp_path, ("low",)))
    check_watchdog(figures, "stuck_low", cases.WATCHDOG_LOW)
    assert len(figures) == 6


def test_two_bursts_of_one_kind_fail(tmp_path):
    with pytest.raises(MeasureError, match="two bursts of the kind stuck_low"):
        figures_of(write(tmp_path, ("low", "low")))


def test_clamp_that_never_comes_fails(tmp_path):
    columns = cases.waveforms(("high",))
    columns["v(xdut.pd)"] = np.where(columns["time"] > 3 * cases.PERIOD, 0.0, columns["v(xdut.pd)"])
    path = synthetic.write_table(tmp_path / "trig_stuck.dat", columns)
    with pytest.raises(MeasureError, match="PD never rises"):
        figures_of(path)


def test_run_too_short_for_the_supply_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="supply window"):
        figures_of(write(tmp_path, ("low",), tail=0.8e-6))


@pytest.mark.parametrize("cycles", [20.55, 20.6])
def test_en_falling_short_of_the_trip_reads_the_en_clamp(tmp_path, cycles):
    figures = figures_of(write(tmp_path, ("en", "high"), en_fall_cycles=cycles))
    check_clamp(figures, "stuck_high_en", cases.EN_CASE)


@pytest.mark.parametrize("cycles", [20.64, 20.9])
def test_en_falling_past_the_earliest_trip_fails(tmp_path, cycles):
    # TRIG stops at 20 periods, so EN at 20.64 is 0.64 period into the long phase
    with pytest.raises(MeasureError, match="earliest trip"):
        figures_of(write(tmp_path, ("en", "high"), en_fall_cycles=cycles))


def test_missing_file_fails(tmp_path):
    assert stuck.main(["--file", str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "trig_stuck.dat"
    path.write_text(" time v(trig)\n 0 1 2\n")
    assert stuck.main(["--file", str(path)]) == 1
