import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import chain  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from model import measure  # noqa: E402


def figures_of(path):
    return measure.chain_figures(measure.read_chain(path), chain.LOGIC)


@pytest.fixture(scope="module")
def burst(tmp_path_factory):
    path = chain.write_table(tmp_path_factory.mktemp("chain") / "chain.dat", chain.chain_waveforms())
    return figures_of(path)


def test_known_figures(burst):
    assert burst["pulses"] == 32
    assert burst["element_amplitude_v"] == pytest.approx(min(chain.STEADY), rel=1e-3)
    assert burst["d1_peak_steady_v"] == pytest.approx(3.1, rel=1e-3)
    assert burst["d1_peak_burst_v"] == pytest.approx(4.2, rel=1e-3)
    assert burst["d2_peak_steady_v"] == pytest.approx(7.3, rel=1e-3)
    assert burst["d2_peak_burst_v"] == pytest.approx(7.7, rel=1e-3)
    assert burst["efficiency_pct"] == pytest.approx(chain.expected_efficiency(), rel=0.01)


def test_offset_does_not_count(tmp_path):
    columns = chain.chain_waveforms()
    columns["v(elem)"] = columns["v(elem)"] + 2.0
    figures = figures_of(chain.write_table(tmp_path / "chain.dat", columns))
    assert figures["element_amplitude_v"] == pytest.approx(min(chain.STEADY), rel=1e-3)


def test_efficiency_scales_with_supply(tmp_path):
    columns = chain.chain_waveforms(supply_current=20e-3)
    figures = figures_of(chain.write_table(tmp_path / "chain.dat", columns))
    assert figures["efficiency_pct"] == pytest.approx(chain.expected_efficiency(supply_current=20e-3), rel=0.01)


@pytest.mark.parametrize("model, transistor, error", [(7.5, 8.0, 6.25), (8.0, 7.5, 100 * 0.5 / 7.5)])
def test_error_both_orders(model, transistor, error):
    assert measure.error_pct(model, transistor) == pytest.approx(error)


def test_comparison_names_and_order(burst):
    lower = dict(burst, element_amplitude_v=burst["element_amplitude_v"] * 0.9)
    figures = dict(measure.comparison(lower, burst))
    assert figures["model_error_pct"] == pytest.approx(10.0)
    assert figures["element_amplitude_model_v"] < figures["element_amplitude_transistor_v"]
    assert list(dict(measure.comparison(lower, burst)))[0] == "model_error_pct"


@pytest.mark.parametrize("steady, whole, error", [(0.9, 1.0, 10.0), (1.0, 0.8, 20.0), (1.05, 1.0, 5.0)])
def test_d1_error_takes_the_worse(burst, steady, whole, error):
    model = dict(burst, d1_peak_steady_v=burst["d1_peak_steady_v"] * steady, d1_peak_burst_v=burst["d1_peak_burst_v"] * whole)
    assert dict(measure.comparison(model, burst))["d1_peak_error_pct"] == pytest.approx(error)


def test_unequal_pulse_counts_fail(burst):
    with pytest.raises(MeasureError):
        measure.comparison(dict(burst, pulses=31), burst)


def test_stuck_gate_fails(tmp_path):
    path = chain.write_table(tmp_path / "chain.dat", chain.chain_waveforms(g1_stuck=True))
    with pytest.raises(MeasureError):
        figures_of(path)


def test_short_burst_fails(tmp_path):
    path = chain.write_table(tmp_path / "chain.dat", chain.chain_waveforms(pulses=8))
    with pytest.raises(MeasureError):
        figures_of(path)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path / "absent.dat")
    names = tuple(name for name in chain.COLUMNS if name != "i(vmotion)")
    path = chain.write_table(tmp_path / "chain.dat", chain.chain_waveforms(), names)
    with pytest.raises(MeasureError):
        figures_of(path)


def test_garbled_file(tmp_path):
    path = chain.write_table(tmp_path / "chain.dat", chain.chain_waveforms())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures_of(path)


def tone(third_dbc, second_dbc=-60.0, cycles=40):
    time = np.linspace(0, cycles * chain.PERIOD, cycles * 400 + 1)
    phase = 2 * np.pi * chain.FREQUENCY * time
    values = 5.0 * (np.sin(phase) + 10 ** (second_dbc / 20) * np.sin(2 * phase) + 10 ** (third_dbc / 20) * np.sin(3 * phase + 1.0))
    from measure.waveform import Waveform

    return Waveform(time, {"v(elem)": values + 0.3})


@pytest.mark.parametrize("third", [-30.0, -24.0])
def test_third_harmonic(third):
    wave = tone(third)
    frequency, amplitude = measure.spectrum(wave, wave.start, wave.end)
    assert measure.harmonic_dbc(frequency, amplitude, chain.FREQUENCY, 3) == pytest.approx(third, abs=0.3)
    assert measure.harmonic_dbc(frequency, amplitude, chain.FREQUENCY, 2) == pytest.approx(-60.0, abs=1.0)


def test_fundamental_amplitude():
    wave = tone(-40.0)
    frequency, amplitude = measure.spectrum(wave, wave.start, wave.end)
    band = np.abs(frequency - chain.FREQUENCY) < 3e6
    assert amplitude[band].max() == pytest.approx(5.0, rel=0.02)


def test_spectrum_outside_data_fails():
    wave = tone(-30.0)
    with pytest.raises(MeasureError):
        measure.spectrum(wave, wave.start, wave.end + chain.PERIOD)
