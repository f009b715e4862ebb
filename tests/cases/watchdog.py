import numpy as np

PERIOD = 1 / 33e6
VDDL = 1.8
EDGE = 0.2e-9
STEP = 0.05e-9
END = 2.23e-6

# enables as in the block bench: stuck high at 55 %, stuck low at 45 %, stuck high before a period is held
EN_ON = (120e-9, 782.4e-9, 1444.8e-9)
START = (150e-9, 812.4e-9, 1474.8e-9)
PULSES = 8
WAKE_AFTER_STOP = 40e-9
EN_AFTER_STOP = 340e-9

NOMINAL = dict(trip_high=20.5e-9, trip_low=20.2e-9, arm=0.38, arm_spread=0.02, backstop=105e-9,
               latched=-11e-9, idle=-4e-9)


def ramp(time, changes):
    level = np.zeros_like(time)
    for when, value in changes:
        later = np.clip((time - when) / EDGE, 0.0, 1.0)
        level = level + (value - level) * later
    return level


def burst(start, duty, pulses):
    edges = []
    for index in range(pulses):
        rise = start + index * PERIOD
        edges += [(rise, VDDL), (rise + duty * PERIOD, 0.0)]
    return edges


def waveforms(trip_high=None, trip_low=None, arm=None, arm_spread=None, backstop=None,
              latched=None, idle=None, enables=3, low_case_trips_high=False):
    values = dict(NOMINAL)
    for name, value in (("trip_high", trip_high), ("trip_low", trip_low), ("arm", arm),
                        ("arm_spread", arm_spread), ("backstop", backstop),
                        ("latched", latched), ("idle", idle)):
        if value is not None:
            values[name] = value
    time = np.arange(0.0, END, STEP)
    trig, en, wake, timeout, arm_edges = [], [], [], [], []

    # stuck high, then stuck low
    for case, (on, start, duty) in enumerate(zip(EN_ON[:2], START[:2], (0.55, 0.45))):
        edges = burst(start, duty, PULSES)
        if case == 0:
            stop = start + PULSES * PERIOD
            edges.append((stop, VDDL))
            trip = stop + values["trip_high"]
            release = stop + WAKE_AFTER_STOP + 20e-9
        elif low_case_trips_high:
            stop = start + (PULSES - 1) * PERIOD
            edges = edges[:-1]
            trip = stop + values["trip_high"]
            release = None
        else:
            stop = edges[-1][0]
            trip = stop + values["trip_low"]
            release = None
        trig += edges
        if release is not None:
            trig.append((release, 0.0))
        en += [(on, VDDL), (stop + EN_AFTER_STOP, 0.0)]
        wake += [(start + (1 + duty) * PERIOD, VDDL), (stop + WAKE_AFTER_STOP, 0.0)]
        timeout += [(trip, VDDL), (stop + WAKE_AFTER_STOP + 1e-9, 0.0)]

        # arm falls with each rise and rises a fraction of the period after each fall
        for index, (when, level) in enumerate(edges):
            if level > 0:
                arm_edges.append((when + 0.3e-9, 0.0))
            elif when < trip:
                spread = values["arm_spread"] * (index % 3 - 1)
                arm_edges.append((when + (values["arm"] + spread) * PERIOD, VDDL))

    # one pulse, then stuck high with no period held
    if enables == 3:
        on, start = EN_ON[2], START[2]
        trig += [(start, VDDL), (start + 0.5 * PERIOD, 0.0), (start + PERIOD, VDDL),
                 (start + 300e-9, 0.0)]
        stop = start + PERIOD
        en += [(on, VDDL), (start + 350e-9, 0.0)]
        wake += [(start - 0.5 * PERIOD, VDDL), (start + 300e-9, 0.0)]
        timeout += [(stop + values["backstop"], VDDL), (start + 301e-9, 0.0)]

    supply = np.where(time < EN_ON[2] + 400e-9, values["latched"], values["idle"])
    return {
        "time": time,
        "v(trigd)": ramp(time, sorted(trig)),
        "v(en)": ramp(time, en),
        "v(wake)": ramp(time, wake),
        "v(timeout)": ramp(time, timeout),
        "v(arm)": ramp(time, [(0.0, VDDL)] + sorted(arm_edges)),
        "v(vddl)": np.full_like(time, VDDL),
        "i(vsupl)": supply,
    }
