import math

import numpy as np

FREQUENCY = 33e6
PERIOD = 1 / FREQUENCY
RM = 2000.0
VDDL = 1.8
VDD1 = 3.3
VDD2 = 5.0
EDGE = 0.3e-9
OFFSET = 1.1
LEAD_CYCLES = 3
TAIL_CYCLES = 12
SAMPLES_PER_PERIOD = 150

COLUMNS = (
    "time",
    "v(trig)",
    "v(en)",
    "v(xdut.g1)",
    "v(d1)",
    "v(d2)",
    "v(lx1)",
    "v(lx2)",
    "v(elem)",
    "v(vddl)",
    "v(vdd1)",
    "v(vdd2)",
    "i(vsupl)",
    "i(vsup1)",
    "i(vsup2)",
    "i(vmotion)",
)

# two bursts with unequal figures, so that every worst pick has a side to get wrong
FIRST = dict(
    amplitude=3.0,
    tau_cycles=2.0,
    delay_cycles=0.2,
    pulses=32,
    drain=(7.4, 8.0, 7.0, 6.8, 6.6, 6.4, 6.3, 6.2, 6.1, 6.1, 6.0, 6.0),
    drain_steady=6.0,
    gate=(3.6, 3.5, 3.4, 3.4, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3),
    gate_steady=3.3,
    motion_current=1.5e-3,
    supply_currents=(50e-6, 0.4e-3, 0.9e-3),
    lx1_ripple=0.10,
    lx2_ripple=0.40,
    lx1_dip=-0.30,
    lx2_dip=-0.90,
)

SECOND = dict(
    amplitude=3.4,
    tau_cycles=3.0,
    delay_cycles=0.3,
    pulses=32,
    drain=(6.6, 7.0, 7.6, 7.2, 6.8, 6.5, 6.4, 6.3, 6.2, 6.1, 6.1, 6.0),
    drain_steady=5.8,
    gate=(3.4, 3.7, 3.5, 3.3, 3.3, 3.2, 3.2, 3.2, 3.2, 3.2, 3.2, 3.2),
    gate_steady=3.2,
    motion_current=1.8e-3,
    supply_currents=(50e-6, 0.5e-3, 1.0e-3),
    lx1_ripple=0.15,
    lx2_ripple=0.30,
    lx1_dip=-0.60,
    lx2_dip=-0.40,
)

# the LX nodes ring below ground for a few periods once the headers open at the re-clamp
DIP_DELAY = 0.2 * PERIOD
DIP_WIDTH = 3 * PERIOD


def ramps(time, rises, falls):
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / EDGE + 0.5, 0, 1)
        level -= np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return level


def humps(time, starts, width, peaks):
    level = np.zeros_like(time)
    for start, peak in zip(starts, peaks):
        low, high = np.searchsorted(time, [start, start + width])
        level[low:high] += peak * np.sin(np.pi * (time[low:high] - start) / width)
    return level


def profile(burst, count):
    peaks = list(burst["drain"]) + [burst["drain_steady"]] * (count - len(burst["drain"]))
    gates = list(burst["gate"]) + [burst["gate_steady"]] * (count - len(burst["gate"]))
    return peaks[:count], gates[:count]


def layout(bursts, duties):
    cycle = LEAD_CYCLES
    plans = []
    for burst, duty in zip(bursts, duties):
        first = (cycle + 0.5) * PERIOD
        pulses = burst["pulses"]
        fired = first + PERIOD * np.arange(1, pulses + 1)
        clamp = fired[-1] + duty * PERIOD
        plans.append(
            dict(
                burst=burst,
                duty=duty,
                first_cycle=cycle,
                enable=first + 0.1 * PERIOD,
                fired=fired,
                clamp=clamp,
                disable=clamp + 2 * PERIOD,
            )
        )
        cycle += pulses + TAIL_CYCLES
    return plans, cycle


def dip(time, clamp, least):
    phase = np.clip((time - clamp - DIP_DELAY) / DIP_WIDTH, 0, 1)
    return least * np.sin(np.pi * phase)


def burst_waveforms(bursts, duties=(0.45, 0.55), seed=7, lead=0):
    # lead: trigger cycles at a burst's duty before its EN, as in the transistor bench
    plans, cycles = layout(bursts, duties)
    stop = cycles * PERIOD
    rng = np.random.default_rng(seed)
    steps = PERIOD / SAMPLES_PER_PERIOD * rng.uniform(0.5, 1.5, int(1.2 * cycles * SAMPLES_PER_PERIOD))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]

    # trigger, duty set by the burst that owns the cycle
    rises = (np.arange(cycles) + 0.5) * PERIOD
    duty_of_cycle = np.full(cycles, duties[0])
    for plan in plans:
        duty_of_cycle[max(plan["first_cycle"] - lead, 0):] = plan["duty"]
    trig = VDDL * ramps(time, rises, rises + duty_of_cycle * PERIOD)

    enable = VDDL * ramps(time, [p["enable"] for p in plans], [p["disable"] for p in plans])
    gate_drive = np.zeros_like(time)
    d1 = np.zeros_like(time)
    d2 = np.zeros_like(time)
    lx1 = np.full_like(time, VDD1)
    lx2 = np.full_like(time, VDD2)
    envelope = np.zeros_like(time)
    motion = np.zeros_like(time)
    currents = [np.zeros_like(time) for _ in range(3)]

    ends = [p["enable"] for p in plans[1:]] + [math.inf]
    for plan, end in zip(plans, ends):
        burst = plan["burst"]
        duty = plan["duty"]
        fired = plan["fired"]
        gate_drive += VDDL * ramps(time, fired, fired + duty * PERIOD)

        drains, gates = profile(burst, len(fired))
        d2 += humps(time, fired, (duty + 0.1) * PERIOD, drains)
        d1 += humps(time, fired - (1 - duty) * PERIOD, (1 - duty) * PERIOD, gates)

        # element envelope, 1 - exp from EN, decay after the re-clamp
        tau = burst["tau_cycles"] * PERIOD
        rising = (time >= plan["enable"]) & (time <= plan["clamp"])
        settled = 1 - math.exp(-(plan["clamp"] - plan["enable"]) / tau)
        falling = (time > plan["clamp"]) & (time < end)
        shape = np.zeros_like(time)
        shape[rising] = 1 - np.exp(-(time[rising] - plan["enable"]) / tau)
        shape[falling] = settled * np.exp(-(time[falling] - plan["clamp"]) / (2 * PERIOD))
        phase = 2 * np.pi * (time - rises[0] - burst["delay_cycles"] * PERIOD) / PERIOD
        envelope += burst["amplitude"] * shape * np.cos(phase)
        motion += burst["motion_current"] * shape * np.sin(phase)

        active = (time >= plan["enable"]) & (time < plan["disable"])
        for index, value in enumerate(burst["supply_currents"]):
            currents[index][active] = -value
        ripple = np.sin(2 * np.pi * time / PERIOD + 0.3)
        powered = (time >= plan["enable"]) & (time < plan["clamp"] + DIP_DELAY)
        lx1[powered] += 0.5 * burst["lx1_ripple"] * ripple[powered] - 0.02
        lx2[powered] += 0.5 * burst["lx2_ripple"] * ripple[powered] - 0.05
        clamped = (time >= plan["clamp"] + DIP_DELAY) & (time < end)
        lx1[clamped] = dip(time[clamped], plan["clamp"], burst["lx1_dip"])
        lx2[clamped] = dip(time[clamped], plan["clamp"], burst["lx2_dip"])

    return {
        "time": time,
        "v(trig)": trig,
        "v(en)": enable,
        "v(xdut.g1)": gate_drive,
        "v(d1)": d1,
        "v(d2)": d2,
        "v(lx1)": lx1,
        "v(lx2)": lx2,
        "v(elem)": OFFSET + envelope,
        "v(vddl)": np.full_like(time, VDDL),
        "v(vdd1)": np.full_like(time, VDD1),
        "v(vdd2)": np.full_like(time, VDD2),
        "i(vsupl)": currents[0],
        "i(vsup1)": currents[1],
        "i(vsup2)": currents[2],
        "i(vmotion)": motion,
    }


def expected(burst, duty):
    # turn-on: d1 crosses 1 V early in its hump, while the previous d2 hump still decays
    gate_width = (1 - duty) * PERIOD
    drain_width = (duty + 0.1) * PERIOD
    crossing = gate_width / math.pi * math.asin(1.0 / burst["gate_steady"])
    turn_on = burst["drain_steady"] * math.sin(math.pi * (duty * PERIOD + crossing) / drain_width)

    voltages = (VDDL, VDD1, VDD2)
    power = sum(v * i for v, i in zip(voltages, burst["supply_currents"]))
    delivered = 0.5 * RM * burst["motion_current"] ** 2
    drains, gates = profile(burst, 12)
    return {
        "element_peak_v": burst["amplitude"],
        "drain_peak_v": max(burst["drain"] + (burst["drain_steady"],)),
        "gate_peak_v": max(burst["gate"] + (burst["gate_steady"],)),
        "efficiency_pct": 100 * delivered / (VDD2 * burst["supply_currents"][2]),
        "supply_power_mw": 1e3 * power,
        "delay_ns": 1e9 * (burst["delay_cycles"] % 1) * PERIOD,
        "lx1_ripple_v": burst["lx1_ripple"],
        "lx2_ripple_v": burst["lx2_ripple"],
        "lx1_min_v": burst["lx1_dip"],
        "lx2_min_v": burst["lx2_dip"],
        "drain_at_turn_on_v": turn_on,
        "drain_profile": drains,
        "gate_profile": gates,
    }


def reclamp_waveforms(lx1_dip=-0.2, lx2_dip=-0.35, current=19e-3, pulses=12, pd_rise=True):
    # EN falls in the middle of pulse N; G1 drops with it and PD rises 2 ns later
    stop = (pulses + 14) * PERIOD
    time = np.linspace(0.0, stop, int(stop / PERIOD * SAMPLES_PER_PERIOD) + 1)
    enable = 2.1 * PERIOD
    fired = (np.arange(pulses) + 4.5) * PERIOD
    drop = fired[-1] + 0.3 * PERIOD
    clamp = drop + 2e-9

    gate = VDDL * ramps(time, fired, np.append(fired[:-1] + 0.45 * PERIOD, drop))
    pd = VDD2 * (1 - ramps(time, [enable + 1.6 * PERIOD], [clamp if pd_rise else math.inf]))

    # the Ldc2 current falls through the clamp edge, so only the PD crossing reads current
    slope = -2e-3 / 1e-9
    choke = current + slope * (time - clamp)

    lx1 = np.full_like(time, VDD1)
    lx2 = np.full_like(time, VDD2)
    clamped = time >= drop + DIP_DELAY
    lx1[clamped] = dip(time[clamped], drop, lx1_dip)
    lx2[clamped] = dip(time[clamped], drop, lx2_dip)

    return {
        "time": time,
        "v(en)": VDDL * ramps(time, [enable], [drop]),
        "v(xdut.g1)": gate,
        "v(xdut.pd)": pd,
        "v(lx1)": lx1,
        "v(lx2)": lx2,
        "v(vddl)": np.full_like(time, VDDL),
        "v(vdd2)": np.full_like(time, VDD2),
        "i(lchoke2)": choke,
    }


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, table, fmt="% .9e", delimiter=" ", header=header, comments="")
    return path
