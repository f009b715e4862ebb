import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import restart as cases  # noqa: E402
from cases import synthetic  # noqa: E402
from measure import restart  # noqa: E402
from measure.waveform import MeasureError, read_waveform  # noqa: E402


def figures_of(tmp_path, columns):
    path = synthetic.write_table(tmp_path / "restart.dat", columns)
    return dict(restart.restart_figures(read_waveform(path, restart.COLUMNS)))


def check_window(figures, prefix, expected):
    assert figures[f"{prefix}_d1_peak_v"] == pytest.approx(expected["d1_peak"], rel=0.01)
    assert figures[f"{prefix}_d2_peak_v"] == pytest.approx(expected["d2_peak"], rel=0.01)
    assert figures[f"{prefix}_lx1_min_v"] == pytest.approx(expected["lx1_min"], rel=0.01)
    assert figures[f"{prefix}_lx2_min_v"] == pytest.approx(expected["lx2_min"], rel=0.01)


def test_window_of_the_second_burst(tmp_path):
    figures = figures_of(tmp_path, cases.waveforms())
    check_window(figures, "restart", cases.RESTART)
    assert figures["first_pulses"] == cases.FIRST_PULSES
    assert figures["restart_pulses"] == cases.RESTART_PULSES
    assert len(figures) == 8


def test_reclamp_of_the_first_burst_beside_the_restart(tmp_path):
    path = synthetic.write_table(tmp_path / "en_drop.dat", cases.waveforms())
    columns = restart.COLUMNS + ("v(xdut.pd)", "v(vdd2)", "i(lchoke2)")
    figures = dict(restart.with_reclamp(read_waveform(path, columns)))
    check_window(figures, "restart", cases.RESTART)
    # from EN falling: the pause's own extremes, never those of either burst
    assert figures["d1_after_en_peak_v"] == pytest.approx(cases.PAUSE["d1_peak"], rel=0.01)
    assert figures["d2_after_en_peak_v"] == pytest.approx(cases.PAUSE["d2_peak"], rel=0.01)
    assert figures["choke2_at_clamp_ma"] == pytest.approx(1e3 * cases.CHOKE2_AT_CLAMP, abs=0.05)
    assert len(figures) == 13


def test_reclamp_cli(tmp_path):
    path = synthetic.write_table(tmp_path / "en_drop.dat", cases.waveforms())
    result = subprocess.run(
        [sys.executable, "-m", "measure.restart", "--file", str(path), "--reclamp"],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["restart_d2_peak_v"]) == pytest.approx(cases.RESTART["d2_peak"], rel=0.01)
    assert float(printed["lx2_min_v"]) < 0


@pytest.mark.parametrize("cycles", [2.0, 10.0])
def test_en_low_time(tmp_path, cycles):
    figures = figures_of(tmp_path, cases.waveforms(en_low_cycles=cycles))
    assert figures["en_low_ns"] == pytest.approx(1e9 * cycles * cases.PERIOD, abs=0.05)


def test_element_left_is_half_its_swing_before_en_rises(tmp_path):
    figures = figures_of(tmp_path, cases.waveforms())
    assert figures["element_left_v"] == pytest.approx(cases.ELEMENT_LEFT, rel=0.05)


def test_unequal_bursts_in_both_orders(tmp_path):
    figures = figures_of(tmp_path, cases.waveforms(first_pulses=32, restart_pulses=13))
    assert (figures["first_pulses"], figures["restart_pulses"]) == (32, 13)


def test_single_en_rise_fails(tmp_path):
    columns = cases.waveforms()
    _, second = cases.en_rises()
    columns["v(en)"] = np.where(columns["time"] > second - cases.PERIOD, 0.0, columns["v(en)"])
    with pytest.raises(MeasureError, match="EN rises 1 times"):
        figures_of(tmp_path, columns)


def test_en_falling_after_the_restart_fails(tmp_path):
    columns = cases.waveforms()
    late = columns["time"] > columns["time"][-1] - cases.PERIOD
    columns["v(en)"] = np.where(late, 0.0, columns["v(en)"])
    with pytest.raises(MeasureError, match="EN falls again"):
        figures_of(tmp_path, columns)


def test_second_burst_without_re_clamp_fails(tmp_path):
    columns = cases.waveforms()
    late = columns["time"] > columns["time"][-1] - 2 * cases.PERIOD
    columns["v(xdut.g1)"] = np.where(late, cases.VDDL, columns["v(xdut.g1)"])
    with pytest.raises(MeasureError, match="G1 is still high"):
        figures_of(tmp_path, columns)


def test_missing_column_fails(tmp_path):
    columns = cases.waveforms()
    del columns["v(elem)"]
    with pytest.raises(MeasureError, match=r"column v\(elem\) not found"):
        figures_of(tmp_path, columns)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "restart.dat"
    path.write_text("time v(en)\n0 nan\n")
    with pytest.raises(MeasureError):
        read_waveform(path, restart.COLUMNS)
    assert restart.main(["--file", str(tmp_path / "absent.dat")]) == 1
