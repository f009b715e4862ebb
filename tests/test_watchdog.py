import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import synthetic  # noqa: E402
from cases import watchdog as cases  # noqa: E402
from measure import watchdog  # noqa: E402
from measure.waveform import MeasureError, read_waveform  # noqa: E402


def figures_of(tmp_path, **options):
    path = synthetic.write_table(tmp_path / "watchdog.dat", cases.waveforms(**options))
    return dict(watchdog.watchdog_figures(read_waveform(path, watchdog.COLUMNS)))


def test_nominal_fractions(tmp_path):
    figures = figures_of(tmp_path)
    nominal = cases.NOMINAL
    assert figures["trip_high_ns"] == pytest.approx(1e9 * nominal["trip_high"], abs=0.05)
    assert figures["trip_low_ns"] == pytest.approx(1e9 * nominal["trip_low"], abs=0.05)
    assert figures["trip_high_fraction"] == pytest.approx(nominal["trip_high"] / cases.PERIOD, abs=0.002)
    assert figures["trip_low_fraction"] == pytest.approx(nominal["trip_low"] / cases.PERIOD, abs=0.002)
    assert figures["arm_earliest_fraction"] == pytest.approx(nominal["arm"] - nominal["arm_spread"], abs=0.003)
    assert figures["arm_latest_fraction"] == pytest.approx(nominal["arm"] + nominal["arm_spread"], abs=0.003)
    assert figures["backstop_ns"] == pytest.approx(1e9 * nominal["backstop"], abs=0.05)
    assert figures["latched_ua"] == pytest.approx(-1e6 * nominal["latched"], rel=0.01)
    assert figures["idle_ua"] == pytest.approx(-1e6 * nominal["idle"], rel=0.01)
    assert figures["running_high_timeout_v"] < 0.01


def test_late_trip_reads_late(tmp_path):
    figures = figures_of(tmp_path, trip_high=24e-9, trip_low=25e-9)
    assert figures["trip_high_fraction"] == pytest.approx(24e-9 / cases.PERIOD, abs=0.002)
    assert figures["trip_low_fraction"] == pytest.approx(25e-9 / cases.PERIOD, abs=0.002)


def test_missing_enable_fails(tmp_path):
    with pytest.raises(MeasureError, match="2 enables"):
        figures_of(tmp_path, enables=2)


def test_trip_on_the_wrong_phase_fails(tmp_path):
    with pytest.raises(MeasureError, match="trips on a high phase"):
        figures_of(tmp_path, low_case_trips_high=True)


def test_late_arm_reads_late(tmp_path):
    figures = figures_of(tmp_path, arm=0.9)
    assert figures["arm_latest_fraction"] == pytest.approx(0.92, abs=0.003)


def test_arm_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="ARM never rises"):
        figures_of(tmp_path, arm=100.0)
