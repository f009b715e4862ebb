"""Synthetic waveforms for the stuck-trigger measurement, in the shape of the trig_stuck decks."""

import numpy as np

PERIOD = 1 / 33e6
VDDL = 1.8
VDD2 = 2.2
SAMPLES_PER_PERIOD = 100
SPAN = 28 * PERIOD
TAIL = 1.4e-6

# unequal figures, so that a figure read from the wrong burst or with a wrong sign is wrong
EN_CASE = dict(d1_peak=4.1, d2_peak=6.6, lx1_min=-0.15, lx2_min=-0.35)
WATCHDOG_HIGH = dict(d1_peak=5.2, d2_peak=7.1, lx1_min=-0.29, lx2_min=-0.06, reclamp_ns=22.6, supply_ua=0.4)
WATCHDOG_LOW = dict(d1_peak=4.6, d2_peak=8.4, lx1_min=-0.25, lx2_min=-0.38, reclamp_ns=21.1, supply_ua=0.07)

# EN falls where the long phase would have ended, as in the deck
EN_FALL_CYCLES = 20.5


def square(time, start, cycles):
    phase = (time - start) / PERIOD
    return (phase >= 0) & (phase < cycles) & ((phase % 1.0) < 0.5)


def bump(time, at, width=2e-9):
    return np.exp(-(((time - at) / width) ** 2))


def burst(time, start, kind, figures, en_fall_cycles=EN_FALL_CYCLES):
    """TRIG runs 20 cycles from start, EN rises 1 ns after rising edge 2 and PD falls with it."""
    enable = start + 2 * PERIOD + 1e-9
    if kind == "low":
        stopped = start + 19.5 * PERIOD
        trig = square(time, start, 20)
    else:
        stopped = start + 20 * PERIOD
        release = start + 24 * PERIOD if kind == "en" else np.inf
        trig = square(time, start, 20) | ((time >= stopped) & (time < release))

    if kind == "en":
        disable = start + en_fall_cycles * PERIOD
        clamp = disable + 2.5e-9
    else:
        disable = np.inf
        clamp = stopped + 1e-9 * figures["reclamp_ns"]
    en = (time > enable) & (time < disable)
    pd = (time < enable + 2e-9) | (time >= clamp)

    # a lower swing through the burst, and each figure as a peak just after the clamp
    running = (time > enable) & (time < clamp)
    d1 = 0.6 * figures["d1_peak"] * running + figures["d1_peak"] * bump(time, clamp + 4e-9)
    d2 = 0.6 * figures["d2_peak"] * running + figures["d2_peak"] * bump(time, clamp + 3e-9)
    lx1 = 1.3 * running + figures["lx1_min"] * bump(time, clamp + 5e-9)
    lx2 = 2.2 * running + figures["lx2_min"] * bump(time, clamp + 3.5e-9)

    # supply currents, split unevenly over the rails once clamped
    current = np.where(running, 10e-3, 1e-6 * figures.get("supply_ua", 0.0))
    return dict(trig=trig, en=en, pd=pd, d1=d1, d2=d2, lx1=lx1, lx2=lx2, current=current)


def waveforms(kinds, tail=TAIL, en_fall_cycles=EN_FALL_CYCLES):
    """Bursts in the order given, each 28 periods long, and a watchdog burst followed by a tail for the supply window."""
    starts = []
    stop = 0.0
    for kind in kinds:
        starts.append(stop)
        stop += SPAN if kind == "en" else SPAN + tail
    time = np.linspace(0.0, stop, int(stop / PERIOD * SAMPLES_PER_PERIOD) + 1)
    names = ("trig", "en", "pd", "d1", "d2", "lx1", "lx2", "current")
    merged = {name: np.zeros_like(time) for name in names}
    merged["pd"] = np.ones_like(time)
    for start, kind in zip(starts, kinds):
        figures = {"en": EN_CASE, "high": WATCHDOG_HIGH, "low": WATCHDOG_LOW}[kind]
        window = time >= start
        for name, values in burst(time, start, kind, figures, en_fall_cycles).items():
            merged[name] = np.where(window, values, merged[name])

    current = merged.pop("current")
    return {
        "time": time,
        "v(trig)": VDDL * merged["trig"],
        "v(en)": VDDL * merged["en"],
        "v(xdut.pd)": VDD2 * merged["pd"],
        "v(d1)": merged["d1"],
        "v(d2)": merged["d2"],
        "v(lx1)": merged["lx1"],
        "v(lx2)": merged["lx2"],
        "v(vddl)": np.full_like(time, VDDL),
        "v(vdd2)": np.full_like(time, VDD2),
        # sources deliver current as a negative branch current, and one rail reads a small reverse flow
        "i(vsupl)": -0.5 * current,
        "i(vsup1)": -0.3 * current,
        "i(vsup2)": 0.2 * current,
    }
