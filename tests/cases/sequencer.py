import numpy as np

from measure import sequencer

VDDL = 1.8
VDD2 = 2.2
STEP = 0.05e-9
G1_DELAY = 1.2e-9
PD_DELAY = 1.5e-9
DRAIN_PEAK = 7.0
RELEASE_PEAK = 2.8
ELEMENT_PEAK = 7.0
TIMEOUT = 22.4e-9
BACKSTOP = 107.6e-9


def logic(time, rises, falls, high):
    """A level that ramps up over EDGE from each rise and down from each fall."""
    points = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    times, values = [time[0]], [0.0]
    for edge, level in points:
        times += [edge, edge + sequencer.EDGE]
        values += [values[-1], float(level)]
    times.append(time[-1])
    values.append(values[-1])
    return high * np.interp(time, times, values)


def ideal(planned, stop, extra_pulse=0, clamp_on_rise=False, runt=False, element_swing=False, delay_step=0.0,
          timeout=TIMEOUT, timeout_step=0.0, pulse_after_timeout=False, remaining_after_timeout=False,
          backstop=BACKSTOP):
    """Waveforms of a sequencer that does what the bench expects, with optional slips."""
    time = np.arange(0.0, stop, STEP)
    trig_rises, trig_falls = sequencer.trigger_edges(planned, stop)
    centre = sequencer.EDGE / 2

    def fall_after(edge):
        return trig_falls[trig_falls > edge][0]

    enable_rises = [item.enable for item in planned]
    enable_falls = [item.disable for item in planned]
    g1_rises, g1_falls, pd_rises, pd_falls, drain_starts, releases = [], [], [], [], [], []
    element = np.zeros_like(time)
    timeouts = 0
    for position, item in enumerate(planned):
        pd_delay = PD_DELAY + delay_step * position
        last = int(np.flatnonzero(trig_rises + centre < item.enable)[-1])
        passed = item.burst.passed
        if passed and extra_pulse:
            passed += extra_pulse
        previous = planned[position - 1] if position else None
        if remaining_after_timeout and previous and previous.case == item.case and previous.burst.stop:
            passed -= previous.burst.passed
        tripped = None
        if item.burst.stop:
            stopped = trig_rises[last + 1 + item.burst.after]
            if item.burst.after < 2:
                tripped = stopped + backstop
            else:
                if item.burst.stop == "low":
                    stopped = fall_after(stopped)
                tripped = stopped + timeout + timeout_step * timeouts
                timeouts += 1
        indices = list(range(last + 2, last + 2 + passed))
        if tripped is not None and pulse_after_timeout:
            indices.append(int(np.flatnonzero(trig_rises > tripped)[0]))
        for index in indices:
            rise = trig_rises[index] + G1_DELAY
            fall = fall_after(trig_rises[index]) + G1_DELAY
            if item.burst.cut and trig_rises[index] < item.disable < fall_after(trig_rises[index]):
                fall = item.disable + G1_DELAY
            if tripped is not None and rise < tripped < fall:
                fall = tripped
            if runt and index == last + 2:
                fall = rise + 0.3 * sequencer.PERIOD
            g1_rises.append(rise)
            g1_falls.append(fall)
            drain_starts.append(rise + 0.5e-9)
        if item.burst.count:
            opening = fall_after(trig_rises[last + 1])
            pd_falls.append(opening + PD_DELAY)
            releases.append(opening + PD_DELAY + 2e-9)
            if tripped is not None:
                pd_rises.append(tripped)
            elif item.burst.cut:
                pd_rises.append(item.disable + pd_delay)
            else:
                final = last + 1 + passed
                edge = trig_rises[final + 1] if clamp_on_rise else fall_after(trig_rises[final])
                pd_rises.append(edge + pd_delay)
        if passed or element_swing:
            begin = trig_rises[last + 2]
            end = begin + max(passed, 4) * sequencer.PERIOD
            envelope = np.clip((time - begin) / (4 * sequencer.PERIOD), 0, 1)
            envelope *= np.where(time > end, np.exp(-(time - end) / (3 * sequencer.PERIOD)), 1.0)
            envelope[time < begin] = 0.0
            element += ELEMENT_PEAK * envelope * np.sin(2 * np.pi * sequencer.FREQUENCY * (time - begin))

    # drain pulses, and the bump that the clamp release makes in the low phase before them
    drain = np.zeros_like(time)
    for starts, peak, width in ((drain_starts, DRAIN_PEAK, 0.5), (releases, RELEASE_PEAK, 0.3)):
        for start in starts:
            inside = (time >= start) & (time < start + width * sequencer.PERIOD)
            drain[inside] = peak * np.sin(np.pi * (time[inside] - start) / (width * sequencer.PERIOD))

    pd_high = VDD2 - logic(time, pd_falls, pd_rises, VDD2)
    return {
        "time": time,
        "v(trig)": logic(time, trig_rises, trig_falls, VDDL),
        "v(en)": logic(time, enable_rises, enable_falls, VDDL),
        "v(xdut.g1)": logic(time, g1_rises, g1_falls, VDDL),
        "v(xdut.pd)": pd_high,
        "v(d2)": drain,
        "v(elem)": element,
    }
