import argparse
import sys

import numpy as np

from .burst import logic_edges
from .report import resolve, run
from .stuck import SUPPLY_WINDOW
from .waveform import MeasureError, read_waveform, time_average

COLUMNS = ("time", "v(trigd)", "v(en)", "v(wake)", "v(timeout)", "v(arm)", "v(vddl)", "i(vsupl)")

# the first two passed pulses fall while no period is held, and every edge is armed then
HELD_FROM = 2


def enables(wave):
    rises = logic_edges(wave, "v(en)")
    falls = logic_edges(wave, "v(en)", rising=False)
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"{wave.source}: EN rises at {rise:.9g} s and never falls")
        spans.append((float(rise), float(later[0])))
    if len(spans) != 3:
        raise MeasureError(f"{wave.source}: {len(spans)} enables, the bench drives 3")
    return spans


def trip(wave, start, end):
    rises = logic_edges(wave, "v(timeout)")
    rises = rises[(rises > start) & (rises < end)]
    if len(rises) == 0:
        raise MeasureError(f"{wave.source}: TIMEOUT never rises between {start:.9g} and {end:.9g} s")
    return float(rises[0])


def last_edge(wave, start, tripped):
    rises = logic_edges(wave, "v(trigd)")
    falls = logic_edges(wave, "v(trigd)", rising=False)
    rises = rises[(rises > start) & (rises < tripped)]
    falls = falls[(falls > start) & (falls < tripped)]
    if len(rises) == 0:
        raise MeasureError(f"{wave.source}: TRIGD never rises before the trip at {tripped:.9g} s")
    if len(falls) and falls[-1] > rises[-1]:
        return "low", float(falls[-1])
    return "high", float(rises[-1])


def period(wave, start, end):
    rises = logic_edges(wave, "v(trigd)")
    rises = rises[(rises > start) & (rises < end)]
    if len(rises) < 3:
        raise MeasureError(f"{wave.source}: fewer than 3 TRIGD rising edges between {start:.9g} and {end:.9g} s")
    return float(np.mean(np.diff(rises)))


def arming(wave, start, stopped, cycle):
    # the arm instant after every fall of a passed pulse once a period is held
    wakes = logic_edges(wave, "v(wake)")
    wakes = wakes[(wakes > start) & (wakes < stopped)]
    if len(wakes) == 0:
        raise MeasureError(f"{wave.source}: WAKE never rises between {start:.9g} and {stopped:.9g} s")
    falls = logic_edges(wave, "v(trigd)", rising=False)
    falls = falls[(falls > wakes[0]) & (falls < stopped)][HELD_FROM:]
    if len(falls) == 0:
        raise MeasureError(f"{wave.source}: no TRIGD fall with a period held before {stopped:.9g} s")
    arms = logic_edges(wave, "v(arm)")
    fractions = []
    for fall in falls:
        later = arms[arms > fall]
        if len(later) == 0:
            raise MeasureError(f"{wave.source}: ARM never rises after the fall at {fall:.9g} s")
        fractions.append((later[0] - fall) / cycle)
    return fractions


def supply(wave, start):
    time, (current,) = wave.window(start, start + SUPPLY_WINDOW, "i(vsupl)")
    return 1e6 * abs(time_average(time, current))


def watchdog_figures(wave):
    (high_on, high_off), (low_on, low_off), (first_on, first_off) = enables(wave)
    figures = []
    arms = []
    for case, (start, end) in (("high", (high_on, high_off)), ("low", (low_on, low_off))):
        tripped = trip(wave, start, end)
        kind, stopped = last_edge(wave, start, tripped)
        if kind != case:
            raise MeasureError(f"{wave.source}: the enable at {start:.9g} s trips on a {kind} phase, the bench stops {case}")
        cycle = period(wave, start, stopped)
        arms += arming(wave, start, stopped, cycle)
        figures.append((f"trip_{case}_ns", 1e9 * (tripped - stopped)))
        figures.append((f"trip_{case}_fraction", (tripped - stopped) / cycle))
        figures.append((f"running_{case}_timeout_v", wave.maximum("v(timeout)", start, stopped)))

    figures.append(("arm_earliest_fraction", min(arms)))
    figures.append(("arm_latest_fraction", max(arms)))

    # a trigger that stops high before a period is held meets the backstop timer
    tripped = trip(wave, first_on, first_off)
    kind, stopped = last_edge(wave, first_on, tripped)
    if kind != "high":
        raise MeasureError(f"{wave.source}: the third enable trips on a {kind} phase, the bench stops high")
    figures.append(("backstop_ns", 1e9 * (tripped - stopped)))

    # latched with WAKE low and EN high, then asleep at the end of the run
    figures.append(("latched_ua", supply(wave, high_off - SUPPLY_WINDOW - 5e-9)))
    figures.append(("idle_ua", supply(wave, wave.end - SUPPLY_WINDOW)))
    return figures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.watchdog",
        description="Trip and arming fractions of the watchdog block bench.",
    )
    parser.add_argument("--file", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)

    def compute():
        return watchdog_figures(read_waveform(resolve(arguments.file), COLUMNS))

    return run("measure.watchdog", compute)


if __name__ == "__main__":
    sys.exit(main())
