import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waveform import (  # noqa: E402
    MeasureError,
    Waveform,
    crossings,
    parse_number,
    read_waveform,
    time_average,
)

HEADER = " time            v(a)            i(vsup1)\n"
ROWS = [
    " 0.000000000e+00  0.000000000e+00  1.000000000e-06\n",
    " 1.000000000e-09  1.000000000e+00  2.000000000e-06\n",
    " 3.000000000e-09  3.000000000e+00  4.000000000e-06\n",
]
NAMES = ("time", "v(a)", "i(vsup1)")


def write(tmp_path, text, name="wave.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path, HEADER + "".join(ROWS))
    wave = read_waveform(path, ("time", "i(vsup1)", "v(a)"))
    assert wave.time.tolist() == [0.0, 1e-9, 3e-9]
    assert wave["v(a)"].tolist() == [0.0, 1.0, 3.0]
    assert wave["i(vsup1)"].tolist() == [1e-6, 2e-6, 4e-6]


def test_branch_name_alias(tmp_path):
    path = write(tmp_path, HEADER.replace("i(vsup1)", "vsup1#branch") + "".join(ROWS))
    wave = read_waveform(path, NAMES)
    assert wave["i(vsup1)"][-1] == 4e-6


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (HEADER, "no data rows"),
        ("".join(ROWS), "numbers"),
        (HEADER + ROWS[0] + " 1e-9 1.0\n" + ROWS[2], "2 fields"),
        (HEADER + ROWS[0] + " 1e-9 1.0 2e-6 5\n" + ROWS[2], "4 fields"),
        (HEADER + ROWS[0] + " 1e-9 1.O 2e-6\n" + ROWS[2], "non-numeric"),
        (HEADER + ROWS[0] + " 1e-9 nan 2e-6\n" + ROWS[2], "nan"),
        (HEADER + ROWS[0] + ROWS[2] + ROWS[1], "goes back"),
        (HEADER + ROWS[0] + "\n" + ROWS[1], "0 fields"),
        (HEADER.replace("v(a)", "v(b)") + "".join(ROWS), r"column v\(a\) not found"),
    ],
)
def test_bad_files_fail(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError, match=message):
        read_waveform(path, NAMES)


def test_repeated_time_keeps_the_last_row(tmp_path):
    repeated = " 1.000000000e-09  1.500000000e+00  2.000000000e-06\n"
    path = write(tmp_path, HEADER + ROWS[0] + ROWS[1] + repeated + ROWS[2])
    wave = read_waveform(path, NAMES)
    assert len(wave.time) == 3
    assert wave["v(a)"][1] == 1.5


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_waveform(tmp_path / "absent.dat", NAMES)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert crossings(time, values, 0.5).tolist() == [0.25, 3.5]
    assert crossings(time, values, 0.5, rising=False).tolist() == [2.75]


def test_crossings_follow_moving_level():
    time = np.array([0.0, 1.0])
    assert crossings(time, np.array([0.0, 2.0]), np.array([1.5, 0.5])).tolist() == [0.5]


def test_time_average_weights_steps():
    time = np.array([0.0, 0.1, 0.2, 0.3, 2.0])
    values = time.copy()
    assert time_average(time, values) == pytest.approx(1.0)


def test_window_interpolates_ends():
    wave = Waveform([0.0, 1.0, 2.0], {"v": [0.0, 10.0, 0.0]})
    time, (values,) = wave.window(0.5, 1.75, "v")
    assert time.tolist() == [0.5, 1.0, 1.75]
    assert values.tolist() == [5.0, 10.0, 2.5]
    with pytest.raises(MeasureError, match="outside"):
        wave.window(-0.1, 1.0, "v")


@pytest.mark.parametrize(
    "text, value",
    [("1.5u", 1.5e-6), ("2e-6", 2e-6), ("3n", 3e-9), ("10us", 1e-5), ("1meg", 1e6), ("4m", 4e-3), ("0.5", 0.5)],
)
def test_spice_numbers(text, value):
    assert parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1x", "nan", "1.5uu"])
def test_bad_spice_numbers(text):
    with pytest.raises(MeasureError):
        parse_number(text)


def test_plot_writes_png(tmp_path):
    from cases import synthetic
    from measure import plot

    columns = synthetic.burst_waveforms((synthetic.FIRST, synthetic.SECOND))
    data = synthetic.write_table(tmp_path / "burst.dat", columns)
    output = tmp_path / "burst.png"
    assert plot.main([str(data), str(output), "--start", "0.1u", "--end", "1u"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_missing_file_fails(tmp_path):
    from measure import plot

    assert plot.main([str(tmp_path / "absent.dat"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
