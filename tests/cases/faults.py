"""Synthetic waveforms for the trigger fault measurement, in the shape of the trig_faults deck."""

import numpy as np

PERIOD = 1 / 33e6
VDDL = 1.8
STEP = 0.1e-9
G1_DELAY = 0.4e-9

# TRIG from START, EN 1 ns after rising edge 0, eight pulses from rising edge 2, the pattern at edge 10
START = 10e-9
ENABLE = START + 1e-9
PATTERN_EDGE = 10
ORDINARY_END = START + (PATTERN_EDGE - 0.5) * PERIOD

# an extra pulse of 3 ns, 0.2 period after the falling edge of pattern period 10
EXTRA_START = START + (PATTERN_EDGE + 0.7) * PERIOD
EXTRA_WIDTH = 3e-9
LAST_EDGE = START + (PATTERN_EDGE + 1) * PERIOD
SHORT_END = LAST_EDGE + 6 * PERIOD

# unequal peaks, and a higher D1 and D2 and a lower LX before the pattern that must not count
PEAKS = dict(gate=5.7, drain=11.3, lx1=-0.42, lx2=-0.17)
BEFORE = dict(gate=7.0, drain=13.0, lx1=-0.9, lx2=-0.8)

# a trip inside the pattern window, and the clamped macro's current a microsecond later
TRIP = START + (PATTERN_EDGE + 0.9) * PERIOD
SUPPLY_UA = 0.37
TRIP_END = TRIP + 1.3e-6


def bump(time, at, width=4e-9):
    return np.exp(-(((time - at) / width) ** 2))


def level(time, highs):
    values = np.zeros_like(time)
    for begin, end in highs:
        values[(time >= begin) & (time < end)] = 1.0
    return values


def trigger_highs(end, extra=True):
    count = int((end - START) / PERIOD) + 1
    highs = [(START + k * PERIOD, START + (k + 0.5) * PERIOD) for k in range(count)]
    if extra:
        highs.append((EXTRA_START, EXTRA_START + EXTRA_WIDTH))
    return sorted(highs)


def waveforms(extra_passes=True, trip=False, extra=True, order=(1.0, 0.8), end=None, disable=None):
    """TRIG with its extra pulse, G1 following each passed high phase while EN is high, and
    the peaks of the pattern as two bumps each, the larger first or second as order gives."""
    if end is None:
        end = TRIP_END if trip else SHORT_END + 2e-9
    if disable is None:
        disable = end
    time = np.arange(0.0, end, STEP)
    highs = trigger_highs(end, extra)

    # G1 from rising edge 2 to the trip
    passed = []
    for begin, stop in highs:
        if begin < START + 1.5 * PERIOD or begin > disable or (trip and begin > TRIP):
            continue
        if begin == EXTRA_START and not extra_passes:
            continue
        passed.append((begin + G1_DELAY, stop + G1_DELAY))

    # an ordinary swing, the peaks before the pattern and the two bumps of each figure inside it
    burst = level(time, [(ENABLE, disable)])
    first, second = EXTRA_START + 5e-9, EXTRA_START + 40e-9
    early = ORDINARY_END - 20e-9
    columns = {}
    for name, node, swing in (("gate", "v(d1)", 3.0), ("drain", "v(d2)", 6.0), ("lx1", "v(lx1)", 1.3), ("lx2", "v(lx2)", 2.2)):
        peak = PEAKS[name]
        base = swing * burst if name.startswith("lx") else 0.5 * swing * burst
        columns[node] = (
            base
            + (BEFORE[name] - base) * bump(time, early)
            + (order[0] * peak - base) * bump(time, first)
            + (order[1] * peak - base) * bump(time, second)
        )

    timeout = level(time, [(TRIP, end)]) if trip else np.zeros_like(time)
    # the clamped macro settles half a microsecond after the trip
    settled = time > TRIP + 0.5e-6 if trip else np.zeros_like(time, dtype=bool)
    current = np.where(settled, 1e-6 * SUPPLY_UA, 12e-3) * (time > ENABLE)
    return {
        "time": time,
        "v(trig)": VDDL * level(time, highs),
        "v(en)": VDDL * burst,
        "v(xdut.g1)": VDDL * level(time, passed),
        "v(xdut.timeout)": VDDL * timeout,
        **columns,
        "v(vddl)": np.full_like(time, VDDL),
        # sources deliver current as a negative branch current, and one rail reads a small reverse flow
        "i(vsupl)": -0.5 * current,
        "i(vsup1)": -0.3 * current,
        "i(vsup2)": 0.2 * current,
    }


# block run: the grid of measure.faults, the long high phase from its pattern edge
BLOCK_START = 100e-9
TRIP_DELAY = 21.3e-9


def block_run(trip_delay=TRIP_DELAY, early=None, end=None):
    """TRIG on the macro bench's grid with its long high phase, and TIMEOUT rising trip_delay after
    that phase's rising edge, or at early, or never when trip_delay is None."""
    edge = BLOCK_START + PATTERN_EDGE * PERIOD
    if end is None:
        end = edge + 60e-9
    time = np.arange(0.0, end, STEP)
    highs = [(BLOCK_START + k * PERIOD, BLOCK_START + (k + 0.5) * PERIOD) for k in range(PATTERN_EDGE)]
    highs.append((edge, end))
    trip = early if early is not None else (None if trip_delay is None else edge + trip_delay)
    timeout = level(time, [(trip, end)]) if trip is not None else np.zeros_like(time)
    return {
        "time": time,
        "v(trig)": VDDL * level(time, highs),
        "v(timeout)": VDDL * timeout,
        "v(vddl)": np.full_like(time, VDDL),
    }
