import numpy as np

FREQUENCY = 33e6
PERIOD = 1 / FREQUENCY
LOGIC = 1.8
VDD2 = 2.2
RM = 2000.0
SAMPLES_PER_PERIOD = 200
LEAD_CYCLES = 2
TAIL_CYCLES = 3
EDGE = 0.3e-9
OFFSET = 0.7

COLUMNS = ("time", "v(trig)", "v(g1)", "v(d1)", "v(d2)", "v(elem)", "v(vdd2_b)", "i(vsup2)", "i(vmotion)")

# last ten cycles before the re-clamp, oldest first; the least is the element amplitude
STEADY = (7.9, 8.0, 7.8, 8.1, 7.7, 8.0, 7.9, 8.0, 7.95, 7.85)


def ramps(time, rises, falls, high):
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)
    return high * level


def humps(time, starts, width, peaks):
    values = np.zeros_like(time)
    for start, peak in zip(starts, peaks):
        inside = (time >= start) & (time <= start + width)
        values[inside] = peak * np.sin(np.pi * (time[inside] - start) / width)
    return values


def chain_waveforms(pulses=32, d1_first=4.2, d1_steady=3.1, d2_first=7.7, d2_steady=7.3,
                    supply_current=10e-3, motion_current=1.8e-3, g1_stuck=False):
    count = (LEAD_CYCLES + pulses + TAIL_CYCLES) * SAMPLES_PER_PERIOD
    time = np.arange(count + 1) * PERIOD / SAMPLES_PER_PERIOD
    starts = (LEAD_CYCLES + np.arange(pulses)) * PERIOD
    trig = ramps(time, starts, starts + 0.45 * PERIOD, LOGIC)
    falls = starts + 0.45 * PERIOD + 1e-9
    if g1_stuck:
        falls[-1] = time[-1] + PERIOD
    g1 = ramps(time, starts + 1e-9, falls, LOGIC)

    # d1 peaks while g1 is low, d2 while d1 is low
    d1_peaks = np.full(pulses, d1_steady)
    d1_peaks[0] = d1_first
    d1 = humps(time, starts + 0.5 * PERIOD, 0.5 * PERIOD, d1_peaks)
    d2_peaks = np.full(pulses, d2_steady)
    d2_peaks[1] = d2_first
    d2 = humps(time, starts + 0.05 * PERIOD, 0.45 * PERIOD, d2_peaks)

    # element: a sine whose amplitude is set cycle by cycle, ramping up to STEADY
    envelope = np.zeros_like(time)
    clamp = falls[-1]
    for k in range(LEAD_CYCLES + pulses + TAIL_CYCLES):
        cycle_start = clamp - (LEAD_CYCLES + pulses + TAIL_CYCLES - k) * PERIOD
        back = LEAD_CYCLES + pulses + TAIL_CYCLES - k
        if 1 <= back <= 10:
            amplitude = STEADY[10 - back]
        elif back > 10:
            amplitude = 5.0 + 3.0 * np.exp(-back / 8)
        else:
            amplitude = 3.0
        envelope[(time >= cycle_start) & (time < cycle_start + PERIOD)] = amplitude
    phase = 2 * np.pi * FREQUENCY * (time - clamp)
    element = OFFSET + envelope * np.sin(phase)

    return {
        "time": time,
        "v(trig)": trig,
        "v(g1)": g1,
        "v(d1)": d1,
        "v(d2)": d2,
        "v(elem)": element,
        "v(vdd2_b)": np.full_like(time, VDD2),
        "i(vsup2)": np.full_like(time, -supply_current),
        "i(vmotion)": motion_current * np.sin(phase),
    }


def expected_efficiency(supply_current=10e-3, motion_current=1.8e-3):
    return 100 * RM * motion_current**2 / 2 / (VDD2 * supply_current)


def write_table(path, columns, names=COLUMNS):
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as output:
        output.write(" ".join(names) + "\n")
        np.savetxt(output, table, fmt="%.9e")
    return path
