import numpy as np

from measure.burst import STEADY_PERIODS, steady_amplitudes
from measure.waveform import MeasureError, crossings, read_waveform, time_average

from .chain import COLUMNS

FREQUENCY = 33e6
RM = 2000.0


def edges(wave, name, level, rising=True):
    return crossings(wave.time, wave[name], level, rising)


def chain_figures(wave, logic, rm=RM, frequency=FREQUENCY):
    """Figures of one chain burst: steady element amplitude, D1 and D2 peaks, efficiency."""
    period = 1.0 / frequency
    rises = edges(wave, "v(g1)", 0.5 * logic)
    falls = edges(wave, "v(g1)", 0.5 * logic, rising=False)
    if len(rises) < STEADY_PERIODS + 1:
        raise MeasureError(f"{wave.source}: {len(rises)} pulses at G1, at least {STEADY_PERIODS + 1} are needed")
    if len(falls) == 0 or falls[-1] < rises[-1]:
        raise MeasureError(f"{wave.source}: G1 is still high at the end")
    clamp = float(falls[-1])
    steady = clamp - STEADY_PERIODS * period
    if steady < rises[0]:
        raise MeasureError(f"{wave.source}: the steady window starts before the first pulse")

    amplitudes = steady_amplitudes(wave, clamp, period)
    time, (motion,) = wave.window(steady, clamp, "i(vmotion)")
    delivered = rm * time_average(time, motion**2)
    time, (supply, current) = wave.window(steady, clamp, "v(vdd2_b)", "i(vsup2)")
    drawn = time_average(time, -supply * current)
    if drawn <= 0:
        raise MeasureError(f"{wave.source}: VDD2 delivers no power in the steady window")
    return {
        "pulses": len(rises),
        "element_amplitude_v": float(amplitudes.min()),
        "d1_peak_steady_v": wave.maximum("v(d1)", steady, clamp),
        "d1_peak_burst_v": wave.maximum("v(d1)", wave.start, wave.end),
        "d2_peak_steady_v": wave.maximum("v(d2)", steady, clamp),
        "d2_peak_burst_v": wave.maximum("v(d2)", wave.start, wave.end),
        "efficiency_pct": 100.0 * delivered / drawn,
    }


def read_chain(path):
    return read_waveform(path, COLUMNS)


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError(f"transistor amplitude {transistor:g} V is not positive")
    return 100.0 * abs(model - transistor) / transistor


def comparison(model, transistor):
    """Both runs' figures side by side, the two errors first."""
    if model["pulses"] != transistor["pulses"]:
        raise MeasureError(f"{model['pulses']} pulses in the model run against {transistor['pulses']} on transistors")
    figures = [("model_error_pct", error_pct(model["element_amplitude_v"], transistor["element_amplitude_v"]))]

    # the gate drive: the worse of the steady and the whole-burst d1 peak
    figures.append(("d1_peak_error_pct", max(
        error_pct(model["d1_peak_steady_v"], transistor["d1_peak_steady_v"]),
        error_pct(model["d1_peak_burst_v"], transistor["d1_peak_burst_v"]),
    )))
    for name in ("element_amplitude_v", "d1_peak_steady_v", "d1_peak_burst_v", "d2_peak_steady_v", "d2_peak_burst_v", "efficiency_pct"):
        base, unit = name.rsplit("_", 1)
        figures.append((f"{base}_model_{unit}", model[name]))
        figures.append((f"{base}_transistor_{unit}", transistor[name]))
    return figures


def spectrum(wave, start, end, points=1 << 16):
    """Amplitude spectrum of v(elem) over a window, resampled evenly, with a Hann window."""
    wave.check_span(start, end)
    time = np.linspace(start, end, points, endpoint=False)
    values = wave.value_at("v(elem)", time)
    values = values - values.mean()
    window = np.hanning(points)
    amplitude = 2.0 * np.abs(np.fft.rfft(values * window)) / window.sum()
    frequency = np.fft.rfftfreq(points, time[1] - time[0])
    return frequency, amplitude


def harmonic_dbc(frequency, amplitude, fundamental, order, width=0.3):
    """Level of one harmonic against the fundamental, each the peak within width times the fundamental."""
    def peak(centre):
        band = np.abs(frequency - centre) <= 0.5 * width * fundamental
        if not np.any(band):
            raise MeasureError(f"no spectrum line near {centre / 1e6:.4g} MHz")
        return float(np.max(amplitude[band]))

    carrier = peak(fundamental)
    if carrier <= 0:
        raise MeasureError("no fundamental")
    return 20.0 * np.log10(peak(order * fundamental) / carrier)
