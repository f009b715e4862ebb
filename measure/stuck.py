import argparse
import sys

import numpy as np

from .report import resolve, run
from .burst import logic_edges
from .waveform import MeasureError, read_waveform, time_average

COLUMNS = (
    "time",
    "v(trig)",
    "v(en)",
    "v(d1)",
    "v(d2)",
    "v(vddl)",
    "i(vsup1)",
    "i(vsup2)",
)

SETTLED_PERIODS = 3


def stuck_case(wave, enable, disable, period):
    rises = logic_edges(wave, "v(trig)")
    falls = logic_edges(wave, "v(trig)", rising=False)
    rises = rises[(rises > enable) & (rises < disable)]
    falls = falls[(falls > enable) & (falls < disable)]
    if len(rises) == 0:
        raise MeasureError(f"burst at {enable:.9g} s: TRIG never rises while EN is high")
    # the last edge before EN falls names the case
    last_rise = rises[-1]
    last_fall = falls[-1] if len(falls) else -np.inf
    if last_rise > last_fall:
        case, stopped = "high", last_rise
    else:
        case, stopped = "low", last_fall
    settled = disable - SETTLED_PERIODS * period
    if settled <= stopped + period:
        raise MeasureError(
            f"burst at {enable:.9g} s: EN falls {1e9 * (disable - stopped):.4g} ns after TRIG "
            f"stops, less than {SETTLED_PERIODS + 1} periods"
        )
    after = disable + SETTLED_PERIODS * period
    wave.check_span(stopped, after)

    figures = [
        (f"stuck_{case}_d1_peak_v", wave.maximum("v(d1)", stopped, disable)),
        (f"stuck_{case}_d2_peak_v", wave.maximum("v(d2)", stopped, disable)),
    ]
    for supply, current in (("vdd1", "i(vsup1)"), ("vdd2", "i(vsup2)")):
        time, (values,) = wave.window(settled, disable, current)
        figures.append((f"stuck_{case}_{supply}_ma", -1e3 * time_average(time, values)))
    figures.append((f"stuck_{case}_d2_clamped_v", wave.maximum("v(d2)", disable + period, after)))
    return case, figures


def stuck_figures(wave, frequency):
    period = 1.0 / frequency
    enables = logic_edges(wave, "v(en)")
    disables = logic_edges(wave, "v(en)", rising=False)
    if len(enables) == 0:
        raise MeasureError(f"{wave.source}: EN never rises")
    figures = []
    cases = []
    for enable in enables:
        later = disables[disables > enable]
        if len(later) == 0:
            raise MeasureError(f"{wave.source}: EN rises at {enable:.9g} s and never falls")
        case, found = stuck_case(wave, enable, later[0], period)
        if case in cases:
            raise MeasureError(f"{wave.source}: two bursts stop with TRIG {case}")
        cases.append(case)
        figures.extend(found)
    if sorted(cases) != ["high", "low"]:
        raise MeasureError(f"{wave.source}: cases {cases}, expected one stuck high and one stuck low")
    return figures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.stuck",
        description="Gate, drain and supply figures while TRIG is stuck high or low with EN high.",
    )
    parser.add_argument("--file", default="trig_stuck.dat")
    parser.add_argument("--frequency", type=float, default=33e6)
    arguments = parser.parse_args(argv)
    if arguments.frequency <= 0:
        parser.error("--frequency must be positive")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)

    def compute():
        wave = read_waveform(resolve(arguments.file), COLUMNS)
        return stuck_figures(wave, arguments.frequency)

    return run("measure.stuck", compute)


if __name__ == "__main__":
    sys.exit(main())
