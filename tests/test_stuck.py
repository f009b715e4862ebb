import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import stuck as cases  # noqa: E402
from cases import synthetic  # noqa: E402
from measure import stuck  # noqa: E402
from measure.waveform import MeasureError, read_waveform  # noqa: E402


def figures_of(path):
    wave = read_waveform(path, stuck.COLUMNS)
    return dict(stuck.stuck_figures(wave, cases.FREQUENCY))


def check(figures, case, expected):
    assert figures[f"stuck_{case}_d1_peak_v"] == pytest.approx(expected["d1_peak"], rel=0.02)
    assert figures[f"stuck_{case}_d2_peak_v"] == pytest.approx(expected["d2_peak"], rel=0.02)
    assert figures[f"stuck_{case}_vdd1_ma"] == pytest.approx(expected["vdd1_ma"], rel=0.02)
    assert figures[f"stuck_{case}_vdd2_ma"] == pytest.approx(expected["vdd2_ma"], rel=0.02)
    assert figures[f"stuck_{case}_d2_clamped_v"] == pytest.approx(expected["d2_clamped"], rel=0.02)


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_known_figures_in_both_orders(tmp_path, order):
    path = synthetic.write_table(tmp_path / "trig_stuck.dat", cases.waveforms(order))
    figures = figures_of(path)
    check(figures, "high", cases.HIGH)
    check(figures, "low", cases.LOW)
    assert len(figures) == 10


def test_two_cases_alike_fail(tmp_path):
    path = synthetic.write_table(tmp_path / "trig_stuck.dat", cases.waveforms(("low", "low")))
    with pytest.raises(MeasureError, match="two bursts stop with TRIG low"):
        figures_of(path)


def test_en_never_falls_fails(tmp_path):
    columns = cases.waveforms()
    cut = columns["time"] < 44 * cases.PERIOD + 30 * cases.PERIOD
    path = synthetic.write_table(tmp_path / "trig_stuck.dat", {k: v[cut] for k, v in columns.items()})
    with pytest.raises(MeasureError, match="never falls"):
        figures_of(path)


def test_missing_file_fails(tmp_path):
    assert stuck.main(["--file", str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "trig_stuck.dat"
    path.write_text(" time v(trig)\n 0 1 2\n")
    assert stuck.main(["--file", str(path)]) == 1
