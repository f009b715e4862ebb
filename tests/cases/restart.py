"""Synthetic waveforms for the restart measurement, in the shape of the restart deck."""

import numpy as np

PERIOD = 1 / 33e6
VDDL = 1.8
SAMPLES_PER_PERIOD = 100
EDGE = 0.3e-9

FIRST_PULSES = 13
RESTART_PULSES = 32
EN_LOW_CYCLES = 6.0

# each window has its own extreme, unequal to the others, so a figure read from the wrong window is wrong
FIRST = dict(d1_peak=5.3, d2_peak=9.6, lx1_min=-0.45, lx2_min=-0.48)
PAUSE = dict(d1_peak=2.4, d2_peak=1.3, lx1_min=-0.02, lx2_min=-0.17)
RESTART = dict(d1_peak=4.6, d2_peak=8.9, lx1_min=-0.21, lx2_min=-0.33)
ELEMENT_LEFT = 2.3
CHOKE2_AT_CLAMP = 19e-3
VDD2 = 2.2
ELEMENT_DECAY = 145e-9


def bump(time, at, width=2e-9):
    return np.exp(-(((time - at) / width) ** 2))


def level(time, start, end, edge=EDGE):
    return np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - end) / edge + 0.5, 0, 1)


def pulses(time, first, count):
    return sum(level(time, first + k * PERIOD, first + (k + 0.45) * PERIOD) for k in range(count))


def extremes(time, at, figures):
    return {
        "d1": figures["d1_peak"] * bump(time, at),
        "d2": figures["d2_peak"] * bump(time, at + 1e-9),
        "lx1": figures["lx1_min"] * bump(time, at + 2e-9),
        "lx2": figures["lx2_min"] * bump(time, at + 3e-9),
    }


def en_rises(first_pulses=FIRST_PULSES, en_low_cycles=EN_LOW_CYCLES):
    enable = 2 * PERIOD + 1e-9
    return enable, enable + (first_pulses + 2.5 + en_low_cycles) * PERIOD


def waveforms(first_pulses=FIRST_PULSES, restart_pulses=RESTART_PULSES, en_low_cycles=EN_LOW_CYCLES):
    """EN rises at 2 periods, falls after the first burst and rises again en_low_cycles later."""
    enable, second = en_rises(first_pulses, en_low_cycles)
    first = enable + 2 * PERIOD
    pause = second - en_low_cycles * PERIOD
    restart = second + 2 * PERIOD
    stop = restart + (restart_pulses + 4) * PERIOD
    time = np.linspace(0.0, stop, int(stop / PERIOD * SAMPLES_PER_PERIOD) + 1)

    en = level(time, enable, pause) + level(time, second, np.inf)
    # PD edges of 1 ns span a few samples, so its crossing interpolates exactly
    clamped = level(time, -1.0, enable + 2e-9, 1e-9) + level(time, pause + 2.5e-9, second + 27e-9, 1e-9)
    clamped += level(time, restart + restart_pulses * PERIOD, np.inf, 1e-9)

    # Ldc2 holds its peak for 0.5 ns either side of the PD rise and falls 2 mA a ns beyond,
    # so a read at another edge is far off
    away = np.clip(np.abs(time - (pause + 2.5e-9)) - 0.5e-9, 0.0, None)
    choke = np.clip(CHOKE2_AT_CLAMP - 2e6 * away, 0.0, None)
    g1 = pulses(time, first, first_pulses) + pulses(time, restart, restart_pulses)

    nodes = {name: np.zeros_like(time) for name in ("d1", "d2", "lx1", "lx2")}
    for at, figures in ((first + 5 * PERIOD, FIRST), (pause + PERIOD, PAUSE), (restart + 3 * PERIOD, RESTART)):
        for name, values in extremes(time, at, figures).items():
            nodes[name] += values

    # the element rings down after the pause and holds ELEMENT_LEFT over the last period before EN rises again
    ringing = np.sin(2 * np.pi * time / PERIOD)
    decay = np.maximum(np.exp(-(time - (second - PERIOD)) / ELEMENT_DECAY), 1.0)
    elem = np.where(time < pause, 4.0 * ringing, ELEMENT_LEFT * decay * ringing)

    return {
        "time": time,
        "v(en)": VDDL * en,
        "v(xdut.g1)": VDDL * g1,
        "v(d1)": nodes["d1"],
        "v(d2)": nodes["d2"],
        "v(lx1)": nodes["lx1"],
        "v(lx2)": nodes["lx2"],
        "v(elem)": elem,
        "v(vddl)": np.full_like(time, VDDL),
        "v(xdut.pd)": VDD2 * clamped,
        "v(vdd2)": np.full_like(time, VDD2),
        "i(lchoke2)": choke,
    }
