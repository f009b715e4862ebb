import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import synthetic  # noqa: E402
from measure import supply  # noqa: E402


def standby_columns():
    # dense steps before 1 us and sparse after, so a plain sample mean would be wrong
    time = np.concatenate((np.linspace(0.0, 1e-6, 201), np.linspace(1.05e-6, 2e-6, 20)))
    vdd2_current = np.where(time < 1.1e-6, 1e-6, 3e-6)
    ramp = 2e-6 * time / 2e-6
    return {
        "time": time,
        "v(vddl)": np.full_like(time, 1.8),
        "v(vdd1)": np.full_like(time, 3.3),
        "v(vdd2)": np.full_like(time, 5.0),
        "i(vsupl)": np.full_like(time, -0.2e-6),
        "i(vsup1)": -ramp,
        "i(vsup2)": -vdd2_current,
    }


@pytest.fixture()
def standby(tmp_path):
    return synthetic.write_table(tmp_path / "standby.dat", standby_columns())


def run(capsys, *arguments):
    status = supply.main(list(arguments))
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, output.err


@pytest.mark.parametrize("order", [("0.2u:0.8u", "1.2u:1.8u"), ("1.2u:1.8u", "0.2u:0.8u")])
def test_window_currents(standby, capsys, order):
    status, figures, _ = run(capsys, "--file", str(standby), "--window", order[0], "--window", order[1], "--name", "idd_standby")
    assert status == 0
    low, high = ("w1", "w2") if order[0].startswith("0.2") else ("w2", "w1")
    assert figures["idd_standby"] == pytest.approx(0.2 + 1.5 + 3.0, rel=1e-3)
    assert figures[f"idd_standby_{low}"] == pytest.approx(0.2 + 0.5 + 1.0, rel=1e-3)
    assert figures[f"idd_standby_{high}"] == pytest.approx(0.2 + 1.5 + 3.0, rel=1e-3)
    assert figures[f"idd_standby_{low}_vddl"] == pytest.approx(0.2, rel=1e-3)
    assert figures[f"idd_standby_{low}_vdd1"] == pytest.approx(0.5, rel=1e-3)
    assert figures[f"idd_standby_{high}_vdd2"] == pytest.approx(3.0, rel=1e-3)


def test_time_weighted_average(standby, capsys):
    status, figures, _ = run(capsys, "--file", str(standby), "--window", "0:2u", "--name", "idd")
    assert status == 0
    assert figures["idd_w1_vdd1"] == pytest.approx(1.0, rel=1e-3)


def test_reverse_current_counts_as_magnitude(tmp_path, capsys):
    columns = standby_columns()
    columns["i(vsup1)"] = np.full_like(columns["time"], 0.4e-6)
    path = synthetic.write_table(tmp_path / "standby.dat", columns)
    status, figures, _ = run(capsys, "--file", str(path), "--window", "0.2u:0.8u", "--name", "idd")
    assert status == 0
    assert figures["idd_w1_vdd1"] == pytest.approx(-0.4, rel=1e-3)
    assert figures["idd"] == pytest.approx(0.2 + 0.4 + 1.0, rel=1e-3)


@pytest.mark.parametrize(
    "window, message",
    [
        ("1.5u:2.5u", "outside"),
        ("0.8u:0.2u", "does not end after"),
        ("1.01u:1.02u", "fewer than 2 samples"),
        ("1u", "START:END"),
        ("0.2x:0.8u", "not a number"),
    ],
)
def test_bad_windows_fail(standby, capsys, window, message):
    status, figures, error = run(capsys, "--file", str(standby), "--window", window, "--name", "idd")
    assert status == 1
    assert figures == {}
    assert message in error


def test_relative_file_under_signoff_dir(standby, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(standby.parent))
    monkeypatch.chdir(ROOT)
    status, figures, _ = run(capsys, "--file", standby.name, "--window", "0.2u:0.8u", "--name", "idd")
    assert status == 0
    assert figures["idd"] == pytest.approx(1.7, rel=1e-3)


def test_missing_column_fails(tmp_path, capsys):
    columns = standby_columns()
    del columns["i(vsup2)"]
    path = synthetic.write_table(tmp_path / "standby.dat", columns)
    status, _, error = run(capsys, "--file", str(path), "--window", "0.2u:0.8u", "--name", "idd")
    assert status == 1
    assert "i(vsup2) not found" in error


def test_cli_exit_status(standby):
    command = [sys.executable, "-m", "measure.supply", "--file", str(standby), "--name", "idd", "--window"]
    good = subprocess.run(command + ["0.2u:0.8u"], cwd=ROOT, capture_output=True, text=True, check=False)
    assert good.returncode == 0, good.stderr
    assert good.stdout.splitlines()[0].startswith("idd = 1.7")
    bad = subprocess.run(command + ["3u:4u"], cwd=ROOT, capture_output=True, text=True, check=False)
    assert bad.returncode != 0
    assert bad.stdout == ""
