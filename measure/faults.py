import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from .burst import inside, logic_edges
from .report import run
from .sequencer import cosim_wrapper, pwl, simulation_errors
from .stuck import SUPPLY_CURRENTS, SUPPLY_DELAY
from .waveform import MeasureError, read_waveform, time_average

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trig_faults.sp"

FREQUENCY = 33e6
PERIOD = 1.0 / FREQUENCY
EDGE = 0.4e-9
START = 100e-9
EN_DELAY = 1e-9
FIRED_PULSES = 8
RESUME_PERIODS = 6

# EN comes 1 ns after rising edge 0, so pulses pass from rising edge 2 and the pattern
# takes the place of rising edge 2 + FIRED_PULSES
PATTERN_EDGE = 2 + FIRED_PULSES
ORDINARY_END = START + (PATTERN_EDGE - 0.5) * PERIOD

# the supply window after a trip holds whole trigger periods, so the charge that TRIG
# couples into the supplies cancels
SUPPLY_WINDOW = 8 * PERIOD
TRIP_TAIL = SUPPLY_DELAY + SUPPLY_WINDOW + 10e-9

# a G1 rising edge belongs to the latest TRIG rising edge before it, within this time
MATCH_TIME = 0.25 * PERIOD

# the block run ends a long high phase that has not tripped the watchdog by then, past the backstop
TRIP_LIMIT = 200e-9

COLUMNS = (
    "time",
    "v(trig)",
    "v(en)",
    "v(xdut.g1)",
    "v(xdut.timeout)",
    "v(d1)",
    "v(d2)",
    "v(lx1)",
    "v(lx2)",
    "v(vddl)",
    "i(vsupl)",
    "i(vsup1)",
    "i(vsup2)",
)

TRIP_COLUMNS = ("time", "v(trig)", "v(timeout)", "v(vddl)")

# number: kind and its values, in seconds or in periods
PATTERNS = {
    1: ("high", 0.6),
    2: ("high", 0.7),
    3: ("high", 0.8),
    4: ("high", 1.0),
    5: ("high", 1.5),
    6: ("high", 3.0),
    7: ("after_trip", 0.5e-9),
    8: ("after_trip", 1.5e-9),
    9: ("after_trip", 2.5e-9),
    10: ("missing",),
    11: ("extra", 2e-9, 0.05),
    12: ("extra", 2e-9, 0.2),
    13: ("extra", 2e-9, 0.35),
    14: ("extra", 6e-9, 0.05),
    15: ("extra", 6e-9, 0.2),
    16: ("extra", 6e-9, 0.35),
    17: ("low_glitch", 2e-9),
    18: ("en_falling", 1.5, 5e-9),
    19: ("en_glitch", 5e-9, 3e-9),
    # one period 5, 6 or 10 % long, or 5 % short: the next ordinary rising edge comes half a
    # period after the odd phase ends, so the train behind it is moved in time
    20: ("high", 0.55),
    21: ("high", 0.56),
    22: ("low", 0.55),
    23: ("low", 0.6),
    24: ("high", 0.45),
}


@dataclass
class Plan:
    title: str
    highs: list
    enable: list
    start: float
    last_edge: float
    short_end: float

    @property
    def long_end(self):
        return self.short_end + TRIP_TAIL


def grid(index):
    return START + index * PERIOD


def train(first, stop):
    count = int(np.ceil((stop - first) / PERIOD)) + 1
    return [(first + k * PERIOD, first + (k + 0.5) * PERIOD) for k in range(count)]


def merge(highs):
    # TRIG is the OR of the train and the pattern, so phases that meet become one
    merged = []
    for begin, end in sorted(highs):
        if merged and begin <= merged[-1][1] + EDGE:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((begin, end))
    return merged


def describe(number, trip=None):
    kind, *values = PATTERNS[number]
    if kind == "high":
        return f"pattern {number}: one high phase of {values[0]:g} periods"
    if kind == "after_trip":
        return (f"pattern {number}: one high phase ending {1e9 * values[0]:g} ns after "
                f"the trip time of {1e9 * trip:.4g} ns")
    if kind == "low":
        return f"pattern {number}: one low phase of {values[0]:g} periods"
    if kind == "missing":
        return f"pattern {number}: one missing rising edge"
    if kind == "extra":
        return (f"pattern {number}: an extra pulse of {1e9 * values[0]:g} ns, "
                f"{values[1]:g} period after a falling edge")
    if kind == "low_glitch":
        return f"pattern {number}: a low glitch of {1e9 * values[0]:g} ns inside a high phase"
    if kind == "en_falling":
        return f"pattern {number}: EN falling {values[0]:g} periods into a high phase"
    return f"pattern {number}: EN low for {1e9 * values[1]:g} ns inside a high phase"


def plan(number, trip=None):
    if number not in PATTERNS:
        raise MeasureError(f"pattern {number} is not one of 1 to {len(PATTERNS)}")
    kind, *values = PATTERNS[number]
    if kind == "after_trip" and trip is None:
        raise MeasureError(f"pattern {number} needs the trip time of the corner")

    edge = grid(PATTERN_EDGE)
    highs = [(grid(k), grid(k) + 0.5 * PERIOD) for k in range(PATTERN_EDGE)]
    enable = [(grid(0) + EN_DELAY, 1)]
    ordinary = (edge, edge + 0.5 * PERIOD)

    # first pattern edge, and the first ordinary rising edge after the pattern
    if kind in ("high", "after_trip"):
        width = values[0] * PERIOD if kind == "high" else trip + values[0]
        highs.append((edge, edge + width))
        start, resume = edge, edge + width + 0.5 * PERIOD
    elif kind == "low":
        highs.append(ordinary)
        start, resume = edge + 0.5 * PERIOD, edge + (0.5 + values[0]) * PERIOD
    elif kind == "missing":
        start, resume = edge - 0.5 * PERIOD, edge + PERIOD
    elif kind == "extra":
        width, offset = values
        begin = edge + (0.5 + offset) * PERIOD
        highs += [ordinary, (begin, begin + width)]
        start, resume = begin, edge + PERIOD
    elif kind == "low_glitch":
        middle = edge + 0.25 * PERIOD
        highs += [(edge, middle - 0.5 * values[0]), (middle + 0.5 * values[0], edge + 0.5 * PERIOD)]
        start, resume = middle - 0.5 * values[0], edge + PERIOD
    elif kind == "en_falling":
        disable = edge + values[0] * PERIOD
        highs.append((edge, disable + values[1]))
        enable.append((disable, 0))
        start, resume = edge, edge + 2 * PERIOD
    else:
        highs.append(ordinary)
        enable += [(edge + values[0], 0), (edge + values[0] + values[1], 1)]
        start, resume = edge + values[0], edge + PERIOD

    short_end = resume + RESUME_PERIODS * PERIOD
    highs += train(resume, short_end + TRIP_TAIL)
    return Plan(describe(number, trip), merge(highs), enable, start, resume, short_end)


def level_points(changes):
    points = [(0.0, 0)]
    level = 0
    for time, new in changes:
        if new == level or time < points[-1][0] + EDGE:
            raise MeasureError(f"a change at {time:.9g} s comes within an edge of the last or keeps the level")
        points += [(time, "{vdd}" if level else 0), (time + EDGE, "{vdd}" if new else 0)]
        level = new
    return points


def source_lines(name, plus, minus, points):
    lines = []
    for first in range(0, len(points), 8):
        opening = f"{name} {plus} {minus} pwl(" if first == 0 else "+ "
        lines.append(opening + pwl(points[first:first + 8]))
    lines[-1] += ")"
    return lines


def trigger_points(highs):
    changes = []
    for begin, end in highs:
        changes += [(begin, 1), (end, 0)]
    return level_points(changes)


def stimulus(plan):
    lines = source_lines("vtrig", "trig_s", "0", trigger_points(plan.highs))
    lines.append("rtrig trig_s trig_b 50")
    lines += source_lines("ven", "en_s", "0", level_points(plan.enable))
    lines.append("ren en_s en_b 50")
    return "\n".join(lines) + "\n"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(deck):
    # every stop of a deck prints "simulation interrupted" and a stale "Too many iterations without
    # convergence", so neither counts as a failure here
    log = deck.with_suffix(".log")
    before = child_seconds()
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = child_seconds() - before
    errors = simulation_errors(log.read_text(errors="replace"))
    if done.returncode or errors:
        raise MeasureError(f"{log}: ngspice exit {done.returncode}: {'; '.join(errors[:2])}")
    return seconds


def trip_block(directory, header, netlist, vdd):
    """Simulate the TRIG gate, the sequencer, the watchdog and the trigger buffer on the grid of
    the macro bench, through a long TRIG high phase until TIMEOUT rises. Returns the CPU seconds
    of the run; trip_time reads the result."""
    edge = grid(PATTERN_EDGE)
    highs = [(grid(k), grid(k) + 0.5 * PERIOD) for k in range(PATTERN_EDGE)]
    highs.append((edge, edge + TRIP_LIMIT))

    lines = [
        "* yanpuls trigger path without the output chain, a long TRIG high phase in a running burst",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".include sequencer.spice",
        "",
        "vsupl vddl 0 pwl(0 0 50n {vdd})",
        "",
        "* trigger and enable from 50 ohm through their pins",
        *source_lines("vtrig", "trig_s", "0", trigger_points(highs)),
        "rtrig trig_s trig_b 50",
        "ltrig_pin trig trig_b 0.5n",
        "ctrig_pin trig 0 0.2p",
        *source_lines("ven", "en_s", "0", level_points([(grid(0) + EN_DELAY, 1)])),
        "ren en_s en_b 50",
        "len_pin en en_b 0.5n",
        "cen_pin en 0 0.2p",
        "vnb nb 0 {vdd}",
        "",
        "* the assembly's trigger path and its wire loads, with the output chain running (PD low)",
        "xtrig_delay trig en timeout trigd vddl 0 trig_delay",
        "xsequencer trigd en nb nb nb nb nb nb timeout wake fire vddl 0 sequencer_io",
        "xwatchdog trigd en wake timeout arm vddl 0 watchdog",
        "xtrig trigd fire arm 0 g1 vddl 0 trig_buffer",
        "cwire_trig trig 0 10f",
        "cwire_trigd_watchdog trigd 0 10f",
        "cwire_timeout timeout 0 20f",
        "cg1 g1 0 0.6p",
        "",
        ".control",
        "set num_threads=1",
        "save v(trig) v(timeout) v(vddl)",
        f"stop when v(timeout) > {0.75 * vdd:.6g}",
        f"tran 50p {edge + TRIP_LIMIT:.6e} 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata trip.dat v(trig) v(timeout) v(vddl)",
        "quit",
        ".endc",
        "",
        ".end",
    ]
    deck = directory / "trip.sp"
    deck.write_text("\n".join(lines) + "\n")
    (directory / "trip.dat").unlink(missing_ok=True)
    return simulate(deck)


def trip_time(directory):
    """The TRIG pin's rising edge to TIMEOUT at VDDL/2 in the long high phase of the block run."""
    edge = grid(PATTERN_EDGE)
    wave = read_waveform(directory / "trip.dat", TRIP_COLUMNS)
    trips = inside(logic_edges(wave, "v(timeout)"), grid(0), wave.end)
    if len(trips) == 0:
        raise MeasureError(f"{wave.source}: TIMEOUT never rose within {1e9 * TRIP_LIMIT:g} ns of a long high phase")
    rises = logic_edges(wave, "v(trig)")
    rises = rises[rises < trips[0]]
    if len(rises) == 0 or abs(rises[-1] - edge) > 0.25 * PERIOD:
        raise MeasureError(f"{wave.source}: TIMEOUT rose at {trips[0]:.9g} s, before the long high phase")
    return float(trips[0] - rises[-1])


def supply_current(wave, start):
    time, currents = wave.window(start, start + SUPPLY_WINDOW, *SUPPLY_CURRENTS)
    return sum(abs(time_average(time, values)) for values in currents)


def first_trip(wave, enable):
    trips = inside(logic_edges(wave, "v(xdut.timeout)"), enable, wave.end)
    return float(trips[0]) if len(trips) else None


def passed_edges(wave):
    """TRIG rising edges, and for each whether G1 rose after it, before the next one and within MATCH_TIME."""
    rises = logic_edges(wave, "v(trig)")
    gates = logic_edges(wave, "v(xdut.g1)")
    owners = np.searchsorted(rises, gates, side="right") - 1
    owned = owners >= 0
    owners, gates = owners[owned], gates[owned]
    close = gates - rises[owners] <= MATCH_TIME
    passed = np.zeros(len(rises), dtype=bool)
    passed[owners[close]] = True
    return rises, passed


def dropped_edges(wave, start, last_edge, stop):
    """TRIG rising edges from the first pattern edge to the first ordinary edge after the
    pattern that gave no G1 pulse, leaving out those with EN low or after the trip."""
    rises, passed = passed_edges(wave)
    chosen = (rises >= start) & (rises < last_edge + 0.25 * PERIOD) & (rises < stop)
    enabled = wave.value_at("v(en)", rises) > 0.5 * wave.value_at("v(vddl)", rises)
    chosen &= enabled
    return int(np.count_nonzero(chosen & ~passed))


def fault_figures(wave, ordinary_end, start, last_edge, short_end):
    enables = logic_edges(wave, "v(en)")
    if len(enables) == 0:
        raise MeasureError(f"{wave.source}: EN never rises")
    enable = float(enables[0])
    if not enable < ordinary_end <= start < wave.end:
        raise MeasureError(
            f"{wave.source}: the pattern at {start:.9g} s does not lie between EN rising "
            f"at {enable:.9g} s and the end at {wave.end:.9g} s"
        )

    # the burst must be running when the pattern starts
    fired = len(inside(logic_edges(wave, "v(xdut.g1)"), enable, ordinary_end))
    if fired != FIRED_PULSES:
        raise MeasureError(
            f"{wave.source}: {fired} G1 pulses before {ordinary_end:.9g} s, "
            f"{FIRED_PULSES} expected"
        )

    trip = first_trip(wave, enable)
    if trip is None and wave.end < short_end - 1e-12:
        raise MeasureError(
            f"{wave.source}: the run ends at {wave.end:.9g} s with no trip, before {short_end:.9g} s"
        )

    figures = [
        ("gate_peak_v", wave.maximum("v(d1)", start, wave.end)),
        ("drain_peak_v", wave.maximum("v(d2)", start, wave.end)),
        ("lx1_min_v", wave.minimum("v(lx1)", start, wave.end)),
        ("lx2_min_v", wave.minimum("v(lx2)", start, wave.end)),
        ("tripped", int(trip is not None)),
        ("dropped", dropped_edges(wave, start, last_edge, np.inf if trip is None else trip)),
    ]
    if trip is not None:
        figures.append(("trip_supply_ua", 1e6 * supply_current(wave, trip + SUPPLY_DELAY)))
    return figures


def pattern_number(text):
    if text is None:
        raise MeasureError("no pattern given (--pattern or SIGNOFF_PATTERN)")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"pattern {text!r} is not a number") from None
    if value != int(value) or int(value) not in PATTERNS:
        raise MeasureError(f"pattern {text!r} is not one of 1 to {len(PATTERNS)}")
    return int(value)


def deck_text(plan, header, netlist, vdd):
    return Template(DECK.read_text()).substitute(
        title=plan.title,
        header=header,
        netlist=netlist,
        root=ROOT,
        periods=RESUME_PERIODS,
        tail=f"{TRIP_TAIL:.6e}",
        half=f"{0.5 * vdd:.6g}",
        short=f"{plan.short_end:.6e}",
        long=f"{plan.long_end:.6e}",
    )


def measure_run(directory, number):
    figures = []
    trip = None
    if PATTERNS[number][0] == "after_trip":
        trip = trip_time(directory)
        figures.append(("trip_time_ns", 1e9 * trip))
    chosen = plan(number, trip)
    wave = read_waveform(directory / "trig_faults.dat", COLUMNS)
    return figures + fault_figures(wave, ORDINARY_END, chosen.start, chosen.last_edge, chosen.short_end)


def run_pattern(directory, header, netlist, vdd, number):
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: file not found")
    directory.mkdir(parents=True, exist_ok=True)

    (directory / "sequencer.spice").write_text(cosim_wrapper(directory))
    seconds = 0.0
    trip = None
    if PATTERNS[number][0] == "after_trip":
        seconds += trip_block(directory, header, netlist, vdd)
        trip = trip_time(directory)

    chosen = plan(number, trip)
    (directory / "stimulus.spice").write_text(stimulus(chosen))
    deck = directory / "trig_faults.sp"
    deck.write_text(deck_text(chosen, header, netlist, vdd))
    (directory / "trig_faults.dat").unlink(missing_ok=True)
    seconds += simulate(deck)
    return measure_run(directory, number) + [("cpu_s", seconds)]


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.faults",
        description="Simulate the macro with one malformed TRIG pattern in a running burst and print its figures.",
    )
    parser.add_argument("--pattern", default=os.environ.get("SIGNOFF_PATTERN"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--reread", action="store_true", help="measure the data already in --dir, simulating nothing")
    arguments = parser.parse_args(argv)
    needed = ("dir",) if arguments.reread else ("dir", "header", "netlist", "vdd")
    for name in needed:
        if getattr(arguments, name) is None:
            parser.error(f"--{name} is not given and its SIGNOFF variable is not set")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)

    def compute():
        number = pattern_number(arguments.pattern)
        directory = Path(arguments.dir)
        if arguments.reread:
            return measure_run(directory, number)
        return run_pattern(directory, Path(arguments.header), Path(arguments.netlist), float(arguments.vdd), number)

    return run("measure.faults", compute)


if __name__ == "__main__":
    sys.exit(main())
