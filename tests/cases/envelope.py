"""Bursts whose element amplitude is set cycle by cycle, for the start-up envelope."""

import numpy as np

from cases import synthetic

# amplitude over steady for the first cycles from the enable edge, steady afterwards
FIRST = dict(
    steady=6.0,
    ratios=(0.2, 0.5, 0.8, 1.1, 1.3, 1.45, 1.6, 1.5, 1.3, 1.1, 0.98, 0.94, 0.93, 0.95, 0.97, 0.99),
    overshoot_cycle=7,
    swing_back_cycle=13,
    wake=4,
)
SECOND = dict(
    steady=7.0,
    ratios=(0.1, 0.3, 0.6, 0.95, 1.2, 1.4, 1.3, 1.1, 0.95, 0.88, 0.85, 0.87, 0.92, 0.97),
    overshoot_cycle=6,
    swing_back_cycle=11,
    wake=13,
)


def waveforms(envelopes=(FIRST, SECOND), duties=(0.45, 0.55)):
    bursts = (synthetic.FIRST, synthetic.SECOND)
    columns = synthetic.burst_waveforms(bursts, duties)
    plans, cycles = synthetic.layout(bursts, duties)
    time = columns["time"]
    rises = (np.arange(cycles + 1) + 0.5) * synthetic.PERIOD

    # the amplitude steps at each TRIG rising edge, where the sine passes through zero
    amplitude = np.zeros(cycles)
    for plan, envelope in zip(plans, envelopes):
        first = plan["first_cycle"]
        last = first + plan["burst"]["pulses"] + 1
        ratios = np.ones(last - first)
        ratios[: len(envelope["ratios"])] = envelope["ratios"]
        amplitude[first:last] = envelope["steady"] * ratios
        amplitude[last:last + 3] = envelope["steady"] * np.array([0.5, 0.25, 0.1])
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, cycles - 1)
    inside = time >= rises[0]
    phase = 2 * np.pi * (time - rises[0]) / synthetic.PERIOD
    columns["v(elem)"] = synthetic.OFFSET + np.where(inside, amplitude[index], 0.0) * np.sin(phase)
    return columns
