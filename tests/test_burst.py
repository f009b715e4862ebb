import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import synthetic  # noqa: E402
from measure import burst  # noqa: E402
from measure.waveform import MeasureError, Waveform, read_waveform  # noqa: E402

PERIOD_NS = 1e9 * synthetic.PERIOD
WAKE = {2.0: 6, 3.0: 8}
ORDERS = {
    "first_then_second": (synthetic.FIRST, synthetic.SECOND),
    "second_then_first": (synthetic.SECOND, synthetic.FIRST),
}


def make_file(directory, bursts, duties=(0.45, 0.55), name="burst.dat", rm="2000"):
    columns = synthetic.burst_waveforms(bursts, duties)
    (directory / burst.RM_FILE).write_text(f"{rm}\n")
    return synthetic.write_table(directory / name, columns)


def figures_of(path, **options):
    wave = read_waveform(path, burst.COLUMNS)
    return dict(burst.burst_figures(wave, burst.Settings(**options)))


@pytest.fixture(scope="module", params=sorted(ORDERS))
def case(request, tmp_path_factory):
    bursts = ORDERS[request.param]
    path = make_file(tmp_path_factory.mktemp(request.param), bursts)
    return bursts, path, figures_of(path)


def close(value, target):
    return value == pytest.approx(target, rel=0.01)


def test_worst_figures(case):
    bursts, _, figures = case
    first, second = (synthetic.expected(b, d) for b, d in zip(bursts, (0.45, 0.55)))

    assert close(figures["element_peak_v"], min(first["element_peak_v"], second["element_peak_v"]))
    assert close(figures["efficiency_pct"], min(first["efficiency_pct"], second["efficiency_pct"]))
    for name in ("drain_peak_v", "gate_peak_v", "supply_power_mw", "lx1_ripple_v", "lx2_ripple_v", "drain_at_turn_on_v"):
        assert close(figures[name], max(first[name], second[name])), name
    for name in ("lx1_min_v", "lx2_min_v"):
        assert close(figures[name], min(first[name], second[name])), name
    assert figures["delay_ns"] == pytest.approx(0.5 * (first["delay_ns"] + second["delay_ns"]), abs=0.3)
    assert figures["wake_cycles"] == 8
    assert figures["fired_pulses"] == 32

    for index in range(12):
        drain = max(first["drain_profile"][index], second["drain_profile"][index])
        gate = max(first["gate_profile"][index], second["gate_profile"][index])
        assert close(figures[f"drain_peak_p{index + 1:02d}_v"], drain), index
        assert close(figures[f"gate_peak_p{index + 1:02d}_v"], gate), index


def test_per_burst_figures(case):
    bursts, _, figures = case
    for spec, duty in zip(bursts, (0.45, 0.55)):
        suffix = f"d{round(100 * duty)}"
        target = synthetic.expected(spec, duty)
        assert figures[f"duty_{suffix}_pct"] == pytest.approx(100 * duty, abs=0.2)
        assert figures[f"fired_pulses_{suffix}"] == spec["pulses"]
        assert figures[f"wake_cycles_{suffix}"] == WAKE[spec["tau_cycles"]]
        assert figures[f"delay_{suffix}_ns"] == pytest.approx(target["delay_ns"], abs=0.3)
        for name in ("element_peak", "drain_peak", "gate_peak", "lx1_ripple", "lx2_ripple", "drain_at_turn_on", "lx1_min", "lx2_min"):
            assert close(figures[f"{name}_{suffix}_v"], target[f"{name}_v"]), name
        assert close(figures[f"efficiency_{suffix}_pct"], target["efficiency_pct"])
        assert close(figures[f"supply_power_{suffix}_mw"], target["supply_power_mw"])


def test_element_offset_is_not_amplitude(case):
    bursts, _, figures = case
    least = min(spec["amplitude"] for spec in bursts)
    assert figures["element_peak_v"] < least + 0.1 * synthetic.OFFSET


def test_cli_prints_figures(case):
    _, path, figures = case
    result = subprocess.run(
        [sys.executable, "-m", "measure.burst", "--file", str(path)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?[0-9.]+(e[+-]\d+)?", line) for line in lines)
    printed = dict(line.split(" = ") for line in lines)
    assert set(printed) == set(figures)
    assert float(printed["element_peak_v"]) == pytest.approx(figures["element_peak_v"], rel=1e-5)


def test_delay_from_other_edge(tmp_path):
    early = dict(synthetic.FIRST, delay_cycles=-0.2)
    path = make_file(tmp_path, (early, dict(early, amplitude=3.4)))
    assert figures_of(path)["delay_ns"] == pytest.approx(0.8 * PERIOD_NS, abs=0.3)


def turn_on_wave(crossing_ns):
    time = np.linspace(0.0, 20e-9, 2001)
    d2 = np.where(time < 10e-9, 2.0, 0.2)
    d1 = np.clip((time - crossing_ns * 1e-9) / 1e-9 + 0.5, 0.0, 1.0) * 2.0
    return Waveform(time, {"v(d1)": d1, "v(d2)": d2})


@pytest.mark.parametrize("crossing_ns, drain", [(9.0, 2.0), (11.0, 0.2)])
def test_turn_on_before_and_after_drain_edge(crossing_ns, drain):
    wave = turn_on_wave(crossing_ns)
    assert burst.drain_at_turn_on(wave, 1e-9, 19e-9, 1.0) == pytest.approx(drain)


def test_turn_on_missing_fails():
    with pytest.raises(MeasureError, match="never rises"):
        burst.drain_at_turn_on(turn_on_wave(9.0), 1e-9, 19e-9, 2.5)


def wake_wave(amplitudes):
    period = 1.0
    time = np.linspace(0.0, len(amplitudes) * period, 200 * len(amplitudes) + 1)
    cycle = np.minimum((time // period).astype(int), len(amplitudes) - 1)
    elem = 1.1 + np.asarray(amplitudes)[cycle] * np.sin(2 * np.pi * time / period)
    rises = np.arange(len(amplitudes) + 1) * period
    return Waveform(time, {"v(elem)": elem}), rises


@pytest.mark.parametrize(
    "amplitudes, cycles",
    [
        ([0.1, 0.5, 0.95, 1.0, 1.0, 1.0, 1.0], 3),
        ([0.1, 0.5, 0.95, 0.8, 0.95, 1.0, 1.0], 5),
        ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 1),
        ([0.1, 0.5, 0.95, 1.0, 0.8, 1.0, 1.0], 8),
    ],
)
def test_wake_cycles(amplitudes, cycles):
    # steady window from 5 to 7, so cycles 1 to 5 are judged and 7 + 1 means never settled
    wave, rises = wake_wave(amplitudes)
    assert burst.wake_cycles(wave, 0.2, rises, 5.0, 7.0, 1.0) == cycles


def test_steady_amplitudes_cover_ten_periods():
    levels = [0.5, 0.9, 1.0, 1.0, 0.7, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.2]
    wave, _ = wake_wave(levels)
    amplitudes = burst.steady_amplitudes(wave, 11.0, 1.0)
    assert amplitudes == pytest.approx(levels[10:0:-1], rel=1e-3)
    assert amplitudes.min() == pytest.approx(0.7, rel=1e-3)


def test_too_few_pulses_fail(tmp_path):
    short = dict(synthetic.FIRST, pulses=8)
    path = make_file(tmp_path, (short, synthetic.SECOND))
    with pytest.raises(MeasureError, match="8 fired pulses"):
        figures_of(path)


def test_missing_reclamp_fails(tmp_path):
    columns = synthetic.burst_waveforms((synthetic.FIRST, synthetic.SECOND))
    plans, _ = synthetic.layout((synthetic.FIRST, synthetic.SECOND), (0.45, 0.55))
    cut = columns["time"] < plans[1]["fired"][20] + 0.2 * synthetic.PERIOD
    path = synthetic.write_table(tmp_path / "burst.dat", {name: values[cut] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="no re-clamp"):
        figures_of(path)


def test_equal_duties_fail(tmp_path):
    path = make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND), duties=(0.45, 0.45))
    with pytest.raises(MeasureError, match="duty 45"):
        figures_of(path)


def test_wrong_frequency_fails(tmp_path):
    path = make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND))
    with pytest.raises(MeasureError, match="MHz"):
        figures_of(path, frequency=30e6)


def test_default_file_in_signoff_dir(tmp_path, monkeypatch, capsys):
    make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert burst.main([]) == 0
    assert "element_peak_d45_v = " in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "column"])
def test_broken_files_fail(tmp_path, monkeypatch, capsys, damage):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = tmp_path / "burst.dat"
    if damage != "missing":
        lines = [" " + " ".join(burst.COLUMNS)] + [" ".join(["1e-9"] * len(burst.COLUMNS))] * 3
        lines[2] = " ".join(["2e-9"] * len(burst.COLUMNS))
        lines[3] = " ".join(["3e-9"] * len(burst.COLUMNS))
        if damage == "empty":
            lines = []
        elif damage == "garbled":
            lines[2] = lines[2].replace("2e-9", "2e-9x", 1)
        elif damage == "column":
            lines[0] = lines[0].replace("v(elem)", "v(element)")
        path.write_text("\n".join(lines) + "\n")
    assert burst.main(["--file", str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "measure.burst: error:" in output.err


def test_cli_missing_file_exit_status(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "measure.burst", "--file", str(tmp_path / "absent.dat")],
        cwd=ROOT, capture_output=True, text=True, check=False,
        env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"},
    )
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""


def test_duty_of_next_burst_before_its_enable_is_left_out(tmp_path):
    # the transistor bench starts each burst's TRIG two cycles before its EN
    columns = synthetic.burst_waveforms((synthetic.FIRST, synthetic.SECOND), lead=2)
    path = synthetic.write_table(tmp_path / "burst.dat", columns)
    figures = figures_of(path)
    assert figures["duty_d45_pct"] == pytest.approx(45.0, abs=0.05)
    assert figures["duty_d55_pct"] == pytest.approx(55.0, abs=0.05)


def test_lx_dip_before_reclamp_is_left_out():
    time = np.linspace(0.0, 100e-9, 1001)
    lx = np.where((time > 20e-9) & (time < 30e-9), -2.0, 2.2)
    lx[time > 60e-9] = -0.4
    wave = Waveform(time, {"v(lx1)": lx, "v(lx2)": 0.5 * lx})
    minima = burst.lx_minima(wave, 50e-9, 100e-9)
    assert minima["lx1_min"] == pytest.approx(-0.4)
    assert minima["lx2_min"] == pytest.approx(-0.2)


def reclamp_columns(d1_running=4.0, d1_clamp=5.2, d2_running=7.5, d2_clamp=6.1, **options):
    """The re-clamp waveforms with D1 and D2: pulses up to d1_running and d2_running while
    EN is high, then one flyback of d1_clamp and d2_clamp 3 ns after EN falls."""
    columns = synthetic.reclamp_waveforms(**options)
    time = columns["time"]
    enable = columns["v(en)"] > 0.5 * synthetic.VDDL
    drop = time[np.flatnonzero(enable)[-1]]
    gate = columns["v(xdut.g1)"] / synthetic.VDDL
    d1 = np.where(enable, d1_running * (1 - gate), 0.0)
    d1 += d1_clamp * np.exp(-(((time - drop - 3e-9) / 1e-9) ** 2))
    columns["v(d1)"] = d1
    d2 = np.where(enable, d2_running * gate, 0.0)
    d2 += d2_clamp * np.exp(-(((time - drop - 3e-9) / 1e-9) ** 2))
    columns["v(d2)"] = d2
    return columns


def reclamp_file(directory, **options):
    return synthetic.write_table(directory / "en_drop.dat", reclamp_columns(**options))


def reclamp_of(path):
    return dict(burst.reclamp_figures(read_waveform(path, burst.RECLAMP_COLUMNS)))


RECLAMP_FIGURES = {"lx1_min_v", "lx2_min_v", "choke2_at_clamp_ma", "d1_after_en_peak_v", "d2_after_en_peak_v"}


@pytest.mark.parametrize("lx1, lx2", [(-0.2, -0.45), (-0.45, -0.2)])
def test_reclamp_figures(tmp_path, lx1, lx2):
    figures = reclamp_of(reclamp_file(tmp_path, lx1_dip=lx1, lx2_dip=lx2, current=19e-3))
    assert set(figures) == RECLAMP_FIGURES
    assert close(figures["lx1_min_v"], lx1)
    assert close(figures["lx2_min_v"], lx2)
    # the current falls 2 mA a ns, so another edge than the PD rise reads far off
    assert figures["choke2_at_clamp_ma"] == pytest.approx(19.0, abs=0.05)


@pytest.mark.parametrize("running, clamp", [(4.0, 5.2), (5.2, 4.0)])
def test_reclamp_d1_from_en_falling(tmp_path, running, clamp):
    # D1 of the running burst before EN falls is left out, whichever is larger
    figures = reclamp_of(reclamp_file(tmp_path, d1_running=running, d1_clamp=clamp))
    assert figures["d1_after_en_peak_v"] == pytest.approx(clamp, rel=0.01)


@pytest.mark.parametrize("running, clamp", [(7.5, 6.1), (6.1, 7.5)])
def test_reclamp_d2_from_en_falling(tmp_path, running, clamp):
    figures = reclamp_of(reclamp_file(tmp_path, d2_running=running, d2_clamp=clamp))
    assert figures["d2_after_en_peak_v"] == pytest.approx(clamp, rel=0.01)


def test_reclamp_without_pd_rise_fails(tmp_path):
    with pytest.raises(MeasureError, match="PD never rises"):
        reclamp_of(reclamp_file(tmp_path, pd_rise=False))


def test_reclamp_without_pulses_fails(tmp_path):
    columns = reclamp_columns()
    columns["v(xdut.g1)"] = np.zeros_like(columns["time"])
    path = synthetic.write_table(tmp_path / "en_drop.dat", columns)
    with pytest.raises(MeasureError, match="no fired pulse"):
        reclamp_of(path)


def test_reclamp_cli(tmp_path):
    path = reclamp_file(tmp_path, lx1_dip=-0.25, lx2_dip=-0.4)
    result = subprocess.run(
        [sys.executable, "-m", "measure.burst", "--file", str(path), "--reclamp"],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == RECLAMP_FIGURES
    assert float(printed["lx2_min_v"]) == pytest.approx(-0.4, rel=0.01)
    assert float(printed["d1_after_en_peak_v"]) == pytest.approx(5.2, rel=0.01)


@pytest.mark.parametrize("damage", ["column", "d1", "garbled"])
def test_reclamp_broken_files_fail(tmp_path, monkeypatch, capsys, damage):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = reclamp_file(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "column":
        lines[0] = lines[0].replace("i(lchoke2)", "i(lchoke1)")
    elif damage == "d1":
        lines[0] = lines[0].replace("v(d1)", "v(d2)")
    else:
        lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert burst.main(["--file", str(path), "--reclamp"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "measure.burst: error:" in output.err


def printed_efficiency(path, *options):
    result = subprocess.run(
        [sys.executable, "-m", "measure.burst", "--file", str(path), *options],
        cwd=ROOT, capture_output=True, text=True, check=False,
        env={key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_RM", "SIGNOFF_CM")},
    )
    if result.returncode != 0:
        return None, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    return float(printed["efficiency_pct"]), result.stderr


@pytest.mark.parametrize("rm", [1600.0, 2400.0])
def test_efficiency_uses_the_deck_rm(tmp_path, rm):
    path = make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND), rm=f"{rm:g}")
    nominal = figures_of(path)["efficiency_pct"]
    efficiency, error = printed_efficiency(path)
    assert efficiency is not None, error
    # power in Rm scales with Rm at the same motional current
    assert efficiency == pytest.approx(nominal * rm / 2000.0, rel=1e-4)


def test_rm_option_must_match_the_deck(tmp_path):
    path = make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND), rm="1600")
    efficiency, error = printed_efficiency(path, "--rm", "1600")
    assert efficiency is not None, error
    efficiency, error = printed_efficiency(path, "--rm", "2000")
    assert efficiency is None
    assert "simulated Rm 1600" in error


def test_rm_option_without_deck_value(tmp_path):
    path = make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND))
    (tmp_path / burst.RM_FILE).unlink()
    nominal = figures_of(path)["efficiency_pct"]
    efficiency, error = printed_efficiency(path, "--rm", "1000")
    assert efficiency == pytest.approx(0.5 * nominal, rel=1e-4), error


@pytest.mark.parametrize("text", [None, "", "2k", "abc", "1600 2000", "-1600", "0", "nan", "inf"])
def test_missing_or_garbled_rm_fails(tmp_path, monkeypatch, capsys, text):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_RM", raising=False)
    path = make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND))
    if text is None:
        (tmp_path / burst.RM_FILE).unlink()
    else:
        (tmp_path / burst.RM_FILE).write_text(text + "\n")
    assert burst.main(["--file", str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert burst.RM_FILE in output.err


@pytest.mark.parametrize("value", ["0", "-2000", "nan"])
def test_rm_option_must_be_positive(tmp_path, value):
    path = make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND))
    efficiency, error = printed_efficiency(path, f"--rm={value}")
    assert efficiency is None
    assert "--rm must be positive" in error


@pytest.mark.parametrize("swept, passes", [("1600.0", True), ("1600", True), ("2000.0", False), ("1.6k", False)])
def test_signoff_parameter_must_match_the_deck(tmp_path, monkeypatch, capsys, swept, passes):
    make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND), rm="1600")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RM", swept)
    monkeypatch.chdir(ROOT)
    assert burst.main([]) == (0 if passes else 1)
    output = capsys.readouterr()
    if passes:
        assert "efficiency_pct = " in output.out
    else:
        assert output.out == ""
        assert "SIGNOFF_RM" in output.err or "signoff set rm" in output.err


@pytest.mark.parametrize(
    "written, swept, passes",
    [("1.53e-13", "1.53e-13", True), ("1.69e-13", "1.69e-13", True), ("1.61e-13", "1.53e-13", False),
     ("1.53e-13", "1.61e-13", False), (None, "1.53e-13", False), ("0.153p", "1.53e-13", False),
     ("1.53e-13", "0.153p", False)],
)
def test_signoff_cm_must_match_the_deck(tmp_path, monkeypatch, capsys, written, swept, passes):
    make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND))
    if written is not None:
        (tmp_path / burst.CM_FILE).write_text(written + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RM", raising=False)
    monkeypatch.setenv("SIGNOFF_CM", swept)
    monkeypatch.chdir(ROOT)
    assert burst.main([]) == (0 if passes else 1)
    output = capsys.readouterr()
    if passes:
        assert "efficiency_pct = " in output.out
    else:
        assert output.out == ""
        assert "SIGNOFF_CM" in output.err or "Cm" in output.err


def test_cm_is_not_read_unless_swept(tmp_path, monkeypatch, capsys):
    make_file(tmp_path, (synthetic.FIRST, synthetic.SECOND))
    (tmp_path / burst.CM_FILE).write_text("garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RM", raising=False)
    monkeypatch.delenv("SIGNOFF_CM", raising=False)
    monkeypatch.chdir(ROOT)
    assert burst.main([]) == 0, capsys.readouterr().err


def test_reclamp_needs_no_rm(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = reclamp_file(tmp_path)
    assert not (tmp_path / burst.RM_FILE).exists()
    assert burst.main(["--file", str(path), "--reclamp"]) == 0

