"""Synthetic waveforms for the trig_stuck measurement: two bursts, each with TRIG stopping."""

import numpy as np

FREQUENCY = 33e6
PERIOD = 1 / FREQUENCY
VDDL = 1.8
SAMPLES_PER_PERIOD = 200

# unequal figures, so that a case read from the wrong burst gives a wrong answer
HIGH = dict(d1_peak=0.4, d2_peak=11.3, vdd1_ma=95.0, vdd2_ma=3.0, d2_clamped=0.2)
LOW = dict(d1_peak=2.7, d2_peak=8.1, vdd1_ma=0.5, vdd2_ma=41.0, d2_clamped=0.05)


def square(time, start, cycles, duty=0.5):
    phase = (time - start) / PERIOD
    running = (phase >= 0) & (phase < cycles)
    return running & ((phase % 1.0) < duty)


def burst(time, start, case, figures):
    """TRIG runs 20 cycles from start, EN rises in cycle 2 and falls 36 periods after start."""
    trig = square(time, start, 20)
    en = (time > start + 2.1 * PERIOD) & (time < start + 36 * PERIOD)
    if case == "high":
        trig = trig | ((time >= start + 20 * PERIOD) & (time < start + 39 * PERIOD))
        stopped = start + 20 * PERIOD
    else:
        stopped = start + 19.5 * PERIOD
    disable = start + 36 * PERIOD

    stuck = (time >= stopped) & (time < disable)
    # a peak 4 periods after TRIG stops, a lower level elsewhere
    bump = np.exp(-(((time - stopped - 4 * PERIOD) / (0.3 * PERIOD)) ** 2))
    d1 = np.where(stuck, 0.5 * figures["d1_peak"] + 0.5 * figures["d1_peak"] * bump, 0.1)
    d2 = np.where(stuck, 0.5 * figures["d2_peak"] + 0.5 * figures["d2_peak"] * bump, 0.0)
    after = (time >= disable) & (time < disable + 5 * PERIOD)
    d2 = np.where(after, figures["d2_clamped"], d2)

    # supply currents settle at their figure in the last 5 periods before EN falls
    settled = (time >= disable - 5 * PERIOD) & (time < disable)
    vdd1 = np.where(settled, figures["vdd1_ma"], 7.0) * 1e-3
    vdd2 = np.where(settled, figures["vdd2_ma"], 9.0) * 1e-3
    window = (time >= start) & (time < start + 44 * PERIOD)
    return window, trig, en, d1, d2, vdd1, vdd2


def waveforms(order=("high", "low")):
    span = 44 * PERIOD
    time = np.linspace(0.0, 2 * span, int(2 * 44 * SAMPLES_PER_PERIOD) + 1)
    columns = {name: np.zeros_like(time) for name in ("v(trig)", "v(en)", "v(d1)", "v(d2)")}
    columns["i(vsup1)"] = np.zeros_like(time)
    columns["i(vsup2)"] = np.zeros_like(time)
    for number, case in enumerate(order):
        figures = HIGH if case == "high" else LOW
        window, trig, en, d1, d2, vdd1, vdd2 = burst(time, number * span, case, figures)
        columns["v(trig)"] = np.where(window, VDDL * trig, columns["v(trig)"])
        columns["v(en)"] = np.where(window, VDDL * en, columns["v(en)"])
        columns["v(d1)"] = np.where(window, d1, columns["v(d1)"])
        columns["v(d2)"] = np.where(window, d2, columns["v(d2)"])
        columns["i(vsup1)"] = np.where(window, -vdd1, columns["i(vsup1)"])
        columns["i(vsup2)"] = np.where(window, -vdd2, columns["i(vsup2)"])
    columns["v(vddl)"] = np.full_like(time, VDDL)
    return {"time": time, **columns}
