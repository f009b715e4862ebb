import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from .report import resolve, run
from .waveform import MeasureError, crossings, read_waveform, time_average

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

# the re-clamp alone, for a bench that drops EN in the middle of a burst
RECLAMP_COLUMNS = (
    "time",
    "v(en)",
    "v(xdut.g1)",
    "v(xdut.pd)",
    "v(d1)",
    "v(d2)",
    "v(lx1)",
    "v(lx2)",
    "v(vddl)",
    "v(vdd2)",
    "i(lchoke2)",
)

SUPPLIES = (
    ("v(vddl)", "i(vsupl)"),
    ("v(vdd1)", "i(vsup1)"),
    ("v(vdd2)", "i(vsup2)"),
)

# the burst deck writes the motional resistance and capacitance it simulated beside its data
RM_FILE = "burst_rm.txt"
CM_FILE = "burst_cm.txt"
RM_TOLERANCE = 1e-6

STEADY_PERIODS = 10
PROFILE_PULSES = 12
WAKE_FRACTION = 0.9
FREQUENCY_TOLERANCE = 0.01

# name, unit and the rule that picks the worst burst
FIGURES = (
    ("element_peak", "v", "least"),
    ("drain_peak", "v", "largest"),
    ("gate_peak", "v", "largest"),
    ("efficiency", "pct", "least"),
    ("wake_cycles", "", "largest"),
    ("supply_power", "mw", "largest"),
    ("delay", "ns", "mean"),
    ("lx1_ripple", "v", "largest"),
    ("lx2_ripple", "v", "largest"),
    ("drain_at_turn_on", "v", "largest"),
    ("lx1_min", "v", "least"),
    ("lx2_min", "v", "least"),
)


@dataclass
class Settings:
    frequency: float = 33e6
    rm: float = 2000.0
    pulses: int = 32
    turn_on: float = 1.0

    @property
    def period(self):
        return 1.0 / self.frequency


def figure_name(base, unit, suffix=""):
    parts = [base]
    if suffix:
        parts.append(suffix)
    if unit:
        parts.append(unit)
    return "_".join(parts)


def logic_edges(wave, name, rising=True):
    return crossings(wave.time, wave[name], 0.5 * wave["v(vddl)"], rising)


def inside(edges, start, end):
    return edges[(edges >= start) & (edges < end)]


def split_bursts(wave):
    enables = logic_edges(wave, "v(en)")
    if len(enables) == 0:
        raise MeasureError(f"{wave.source}: EN never rises")
    ends = np.append(enables[1:], wave.end)
    return list(zip(enables, ends))


def trigger_duty(wave, start, end, settings):
    rises = inside(logic_edges(wave, "v(trig)"), start, end)
    falls = logic_edges(wave, "v(trig)", rising=False)
    duties = []
    periods = []
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if len(between) != 1:
            continue
        duties.append((between[0] - first) / (second - first))
        periods.append(second - first)
    if not duties:
        raise MeasureError(f"burst at {start:.9g} s: no complete TRIG cycle")

    # the pause after a burst is not a trigger cycle
    periods = np.array(periods)
    running = np.abs(periods / np.median(periods) - 1) < 0.1
    duties = np.array(duties)[running]
    periods = periods[running]

    frequency = 1.0 / np.mean(periods)
    if abs(frequency / settings.frequency - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(
            f"burst at {start:.9g} s: TRIG runs at {frequency / 1e6:.4g} MHz, "
            f"not {settings.frequency / 1e6:.4g} MHz (see --frequency)"
        )
    return float(np.mean(duties))


def element_amplitude(wave, start, end):
    return 0.5 * wave.peak_to_peak("v(elem)", start, end)


def steady_amplitudes(wave, clamp, period):
    return np.array(
        [
            element_amplitude(wave, clamp - k * period, clamp - (k - 1) * period)
            for k in range(1, STEADY_PERIODS + 1)
        ]
    )


def wake_cycles(wave, enable, trigger_rises, steady_start, clamp, steady):
    before = np.flatnonzero(trigger_rises <= enable)
    if len(before) == 0:
        raise MeasureError(f"burst at {enable:.9g} s: no TRIG rising edge before EN")
    rises = trigger_rises[before[-1]:]

    # cycles that start before the steady window
    count = int(np.count_nonzero(rises < steady_start))
    if count == 0 or count >= len(rises):
        raise MeasureError(f"burst at {enable:.9g} s: TRIG cycles do not reach the steady window")
    amplitudes = np.array(
        [element_amplitude(wave, rises[k], rises[k + 1]) for k in range(count)]
    )

    settled = amplitudes >= WAKE_FRACTION * steady
    if not settled[-1]:
        return int(np.count_nonzero(rises < clamp)) + 1
    unsettled = np.flatnonzero(~settled)
    if len(unsettled) == 0:
        return 1
    return int(unsettled[-1]) + 2


def delay(wave, trigger_rises, steady_start, clamp, period):
    edges = trigger_rises[(trigger_rises >= steady_start) & (trigger_rises <= clamp)]
    if len(edges) == 0:
        raise MeasureError(f"steady window at {steady_start:.9g} s: no TRIG rising edge")
    delays = []
    for edge in edges:
        time, (values,) = wave.window(edge, edge + period, "v(elem)")
        index = int(np.argmax(values[:-1]))
        delays.append(time[index] - edge)
    return float(np.mean(delays))


def drain_at_turn_on(wave, start, end, threshold):
    turn_on = inside(crossings(wave.time, wave["v(d1)"], threshold), start, end)
    if len(turn_on) == 0:
        raise MeasureError(
            f"window at {start:.9g} s: v(d1) never rises through {threshold:g} V"
        )
    return float(np.max(wave.value_at("v(d2)", turn_on)))


def lx_minima(wave, clamp, end):
    # from the re-clamp to the next EN edge, where the headers are open and the chokes still carry current
    return {
        "lx1_min": wave.minimum("v(lx1)", clamp, end),
        "lx2_min": wave.minimum("v(lx2)", clamp, end),
    }


def average_power(wave, voltage, current, start, end):
    time, (volts, amps) = wave.window(start, end, voltage, current)
    return time_average(time, -volts * amps)


def efficiency(wave, start, end, rm):
    time, (motion,) = wave.window(start, end, "i(vmotion)")
    delivered = rm * time_average(time, motion**2)
    drawn = average_power(wave, "v(vdd2)", "i(vsup2)", start, end)
    if drawn <= 0:
        raise MeasureError(
            f"window at {start:.9g} s: VDD2 delivers no power ({drawn:.4g} W)"
        )
    return 100.0 * delivered / drawn


def supply_power(wave, start, end):
    return sum(
        average_power(wave, voltage, current, start, end)
        for voltage, current in SUPPLIES
    )


def pulse_peaks(wave, name, edges, period):
    peaks = []
    for edge in edges[:PROFILE_PULSES]:
        _, (values,) = wave.window(edge - period / 2, edge + period / 2, name)
        peaks.append(float(values[:-1].max()))
    return peaks


def measure_burst(wave, start, end, settings):
    period = settings.period
    label = f"burst at {start:.9g} s"

    # fired pulses and re-clamp
    gate_rises = inside(logic_edges(wave, "v(xdut.g1)"), start, end)
    gate_falls = inside(logic_edges(wave, "v(xdut.g1)", rising=False), start, end)
    if len(gate_rises) < STEADY_PERIODS + 1:
        raise MeasureError(
            f"{label}: {len(gate_rises)} fired pulses, at least "
            f"{STEADY_PERIODS + 1} are needed"
        )
    if len(gate_falls) == 0 or gate_falls[-1] < gate_rises[-1]:
        raise MeasureError(f"{label}: no re-clamp, G1 is still high at {end:.9g} s")
    if len(gate_rises) < PROFILE_PULSES:
        raise MeasureError(
            f"{label}: {len(gate_rises)} fired pulses, the pulse profile needs "
            f"{PROFILE_PULSES}"
        )
    clamp = float(gate_falls[-1])

    # the duty of this burst's own cycles: TRIG of the next burst may start before its EN
    duty = trigger_duty(wave, start, clamp, settings)
    steady_start = clamp - STEADY_PERIODS * period
    if steady_start < start:
        raise MeasureError(f"{label}: steady window starts before EN")

    # element
    amplitudes = steady_amplitudes(wave, clamp, period)
    steady = float(amplitudes.mean())
    trigger_rises = logic_edges(wave, "v(trig)")

    return {
        **lx_minima(wave, clamp, end),
        "duty": duty,
        "fired_pulses": int(len(gate_rises)),
        "element_peak": float(amplitudes.min()),
        "drain_peak": wave.maximum("v(d2)", start, end),
        "gate_peak": wave.maximum("v(d1)", start, end),
        "efficiency": efficiency(wave, steady_start, clamp, settings.rm),
        "wake_cycles": wake_cycles(
            wave, start, trigger_rises, steady_start, clamp, steady
        ),
        "supply_power": 1e3 * supply_power(wave, steady_start, clamp),
        "delay": 1e9 * delay(wave, trigger_rises, steady_start, clamp, period),
        "lx1_ripple": wave.peak_to_peak("v(lx1)", steady_start, clamp),
        "lx2_ripple": wave.peak_to_peak("v(lx2)", steady_start, clamp),
        "drain_at_turn_on": drain_at_turn_on(
            wave, steady_start, clamp, settings.turn_on
        ),
        "drain_profile": pulse_peaks(wave, "v(d2)", gate_rises, period),
        "gate_profile": pulse_peaks(wave, "v(d1)", gate_rises, period),
    }


def worst(values, rule):
    if rule == "least":
        return min(values)
    if rule == "largest":
        return max(values)
    return float(np.mean(values))


def burst_figures(wave, settings):
    bursts = [measure_burst(wave, start, end, settings) for start, end in split_bursts(wave)]

    figures = []
    for base, unit, rule in FIGURES:
        figures.append((figure_name(base, unit), worst([b[base] for b in bursts], rule)))

    # fired pulses furthest from the expected count, the lower count on a tie
    counts = [b["fired_pulses"] for b in bursts]
    figures.append(
        ("fired_pulses", min(counts, key=lambda count: (-abs(count - settings.pulses), count)))
    )

    for profile, base in (("drain_profile", "drain_peak"), ("gate_profile", "gate_peak")):
        for index in range(PROFILE_PULSES):
            name = figure_name(base, "v", f"p{index + 1:02d}")
            figures.append((name, max(b[profile][index] for b in bursts)))

    # per burst, named by the measured duty
    suffixes = [f"d{math.floor(100 * b['duty'] + 0.5)}" for b in bursts]
    for suffix in set(suffixes):
        if suffixes.count(suffix) > 1:
            raise MeasureError(f"{suffixes.count(suffix)} bursts round to TRIG duty {suffix[1:]}%")
    for burst, suffix in zip(bursts, suffixes):
        figures.append((figure_name("duty", "pct", suffix), 100 * burst["duty"]))
        figures.append((figure_name("fired_pulses", "", suffix), burst["fired_pulses"]))
        for base, unit, _ in FIGURES:
            figures.append((figure_name(base, unit, suffix), burst[base]))
    return figures


def reclamp_figures(wave, windows=None):
    lx1 = []
    lx2 = []
    currents = []
    gates = []
    drains = []
    disables = logic_edges(wave, "v(en)", rising=False)
    for start, end in windows or split_bursts(wave):
        label = f"burst at {start:.9g} s"
        gate_rises = inside(logic_edges(wave, "v(xdut.g1)"), start, end)
        gate_falls = inside(logic_edges(wave, "v(xdut.g1)", rising=False), start, end)
        if len(gate_rises) == 0:
            raise MeasureError(f"{label}: no fired pulse")
        if len(gate_falls) == 0 or gate_falls[-1] < gate_rises[-1]:
            raise MeasureError(f"{label}: no re-clamp, G1 is still high at {end:.9g} s")
        clamp = float(gate_falls[-1])

        pd_rises = crossings(wave.time, wave["v(xdut.pd)"], 0.5 * wave["v(vdd2)"])
        pd_rises = inside(pd_rises, gate_rises[-1], end)
        if len(pd_rises) == 0:
            raise MeasureError(f"{label}: PD never rises after the last pulse")

        # output gate and drain from EN falling to the end of the window
        disable = inside(disables, start, end)
        if len(disable) == 0:
            raise MeasureError(f"{label}: EN never falls")

        minima = lx_minima(wave, clamp, end)
        lx1.append(minima["lx1_min"])
        lx2.append(minima["lx2_min"])
        currents.append(1e3 * float(wave.value_at("i(lchoke2)", pd_rises[0])))
        gates.append(wave.maximum("v(d1)", float(disable[0]), end))
        drains.append(wave.maximum("v(d2)", float(disable[0]), end))

    return [
        ("lx1_min_v", min(lx1)),
        ("lx2_min_v", min(lx2)),
        ("choke2_at_clamp_ma", max(currents)),
        ("d1_after_en_peak_v", max(gates)),
        ("d2_after_en_peak_v", max(drains)),
    ]


def read_rm(path):
    return read_element(path, "Rm", "resistance")


def read_element(path, name, quantity):
    path = resolve(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found, the burst deck writes the element's {name} there")
    fields = path.read_text(errors="replace").split()
    if len(fields) != 1:
        raise MeasureError(f"{path}: one value of {name} expected, found {len(fields)}")
    try:
        value = float(fields[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} {fields[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: {name} {fields[0]} is not a positive {quantity}")
    return value


def agree(value, other):
    return abs(value - other) <= RM_TOLERANCE * max(abs(value), abs(other))


def element_rm(data, given):
    beside = resolve(data).with_name(RM_FILE)
    if given is None:
        rm = read_rm(beside)
    else:
        rm = given
        simulated = read_rm(beside) if beside.is_file() else given
        if not agree(rm, simulated):
            raise MeasureError(f"--rm {given:g} but the deck simulated Rm {simulated:g} ({beside})")

    # a deck that sets its own .param rm after signoff's would run the wrong element
    swept = os.environ.get("SIGNOFF_RM")
    if swept is not None:
        try:
            expected = float(swept)
        except ValueError:
            raise MeasureError(f"SIGNOFF_RM={swept!r} is not a number") from None
        if not agree(rm, expected):
            raise MeasureError(f"signoff set rm = {swept} but the deck simulated Rm {rm:g}")
    return rm


def check_cm(data):
    # nothing to compare unless signoff moved cm
    swept = os.environ.get("SIGNOFF_CM")
    if swept is None:
        return
    try:
        expected = float(swept)
    except ValueError:
        raise MeasureError(f"SIGNOFF_CM={swept!r} is not a number") from None
    cm = read_element(resolve(data).with_name(CM_FILE), "Cm", "capacitance")
    if not agree(cm, expected):
        raise MeasureError(f"signoff set cm = {swept} but the deck simulated Cm {cm:g}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.burst",
        description="Burst figures of the pulser testbench output.",
    )
    parser.add_argument("--file", default="burst.dat")
    parser.add_argument("--frequency", type=float, default=33e6)
    parser.add_argument(
        "--rm",
        type=float,
        help=f"Rm of the element in ohm, by default read from {RM_FILE} beside the data",
    )
    parser.add_argument("--pulses", type=int, default=32)
    parser.add_argument("--turn-on", type=float, default=1.0)
    parser.add_argument(
        "--reclamp",
        action="store_true",
        help="only the LX minima, the Ldc2 current and the D1 and D2 peaks at the re-clamp",
    )
    arguments = parser.parse_args(argv)
    if arguments.rm is not None and not (math.isfinite(arguments.rm) and arguments.rm > 0):
        parser.error("--rm must be positive")
    if arguments.frequency <= 0 or arguments.pulses <= 0:
        parser.error("--frequency and --pulses must be positive")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    def compute():
        if arguments.reclamp:
            return reclamp_figures(read_waveform(resolve(arguments.file), RECLAMP_COLUMNS))
        wave = read_waveform(resolve(arguments.file), COLUMNS)
        check_cm(arguments.file)
        settings = Settings(
            frequency=arguments.frequency,
            rm=element_rm(arguments.file, arguments.rm),
            pulses=arguments.pulses,
            turn_on=arguments.turn_on,
        )
        return burst_figures(wave, settings)

    return run("measure.burst", compute)


if __name__ == "__main__":
    sys.exit(main())
