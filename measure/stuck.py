import argparse
import sys

import numpy as np

from .report import resolve, run
from .burst import logic_edges
from .waveform import MeasureError, crossings, read_waveform, time_average

COLUMNS = (
    "time",
    "v(trig)",
    "v(en)",
    "v(xdut.pd)",
    "v(d1)",
    "v(d2)",
    "v(lx1)",
    "v(lx2)",
    "v(vddl)",
    "v(vdd2)",
    "i(vsupl)",
    "i(vsup1)",
    "i(vsup2)",
)

SUPPLY_CURRENTS = ("i(vsupl)", "i(vsup1)", "i(vsup2)")

# the watchdog may trip once a phase passes 0.62 period, so EN that falls later
# no longer reads the clamp order of EN low
PERIOD = 1 / 33e6
TRIP_EARLIEST = 0.62 * PERIOD

# supply current of the clamped macro, EN still high
SUPPLY_DELAY = 1e-6
SUPPLY_WINDOW = 0.25e-6


def last_edge(wave, enable, end):
    rises = logic_edges(wave, "v(trig)")
    falls = logic_edges(wave, "v(trig)", rising=False)
    rises = rises[(rises > enable) & (rises < end)]
    falls = falls[(falls > enable) & (falls < end)]
    if len(rises) == 0:
        raise MeasureError(f"burst at {enable:.9g} s: TRIG never rises while EN is high")
    if len(falls) and falls[-1] > rises[-1]:
        return "low", float(falls[-1])
    return "high", float(rises[-1])


def clamp_rise(wave, stopped, end):
    rises = crossings(wave.time, wave["v(xdut.pd)"], 0.5 * wave["v(vdd2)"])
    rises = rises[(rises > stopped) & (rises < end)]
    return float(rises[0]) if len(rises) else None


def through_clamp(wave, prefix, start, end):
    return [
        (f"{prefix}_d1_peak_v", wave.maximum("v(d1)", start, end)),
        (f"{prefix}_d2_peak_v", wave.maximum("v(d2)", start, end)),
        (f"{prefix}_lx1_min_v", wave.minimum("v(lx1)", start, end)),
        (f"{prefix}_lx2_min_v", wave.minimum("v(lx2)", start, end)),
    ]


def supply_current(wave, start):
    end = start + SUPPLY_WINDOW
    time, currents = wave.window(start, end, *SUPPLY_CURRENTS)
    # each supply's mean taken alone, since what rings between them cancels no leakage
    return sum(abs(time_average(time, values)) for values in currents)


def stuck_case(wave, enable, disable, end):
    case, stopped = last_edge(wave, enable, disable)
    clamp = clamp_rise(wave, stopped, end)

    # EN falling before the watchdog's clamp: the clamp order of EN low
    if disable < end and (clamp is None or disable < clamp):
        if disable - stopped >= TRIP_EARLIEST:
            raise MeasureError(
                f"burst at {enable:.9g} s: EN falls {1e9 * (disable - stopped):.4g} ns after "
                f"TRIG stops with PD still low, past the watchdog's earliest trip at "
                f"{1e9 * TRIP_EARLIEST:.4g} ns"
            )
        return f"stuck_{case}_en", through_clamp(wave, f"stuck_{case}_en", enable, end)

    if clamp is None:
        raise MeasureError(f"TRIG stopped at {stopped:.9g} s: PD never rises before {end:.9g} s")
    prefix = f"stuck_{case}"
    settled = clamp + SUPPLY_DELAY
    if settled + SUPPLY_WINDOW > disable:
        raise MeasureError(
            f"burst at {enable:.9g} s: the supply window at {settled:.9g} s is not inside "
            f"the burst with EN high"
        )
    figures = through_clamp(wave, prefix, enable, end)
    figures.append((f"{prefix}_reclamp_ns", 1e9 * (clamp - stopped)))
    figures.append((f"{prefix}_supply_ua", 1e6 * supply_current(wave, settled)))
    return prefix, figures


def stuck_figures(wave):
    enables = logic_edges(wave, "v(en)")
    disables = logic_edges(wave, "v(en)", rising=False)
    if len(enables) == 0:
        raise MeasureError(f"{wave.source}: EN never rises")
    bounds = np.append(enables[1:], wave.end)
    figures = []
    seen = []
    for enable, end in zip(enables, bounds):
        later = disables[(disables > enable) & (disables < end)]
        disable = float(later[0]) if len(later) else end
        name, found = stuck_case(wave, enable, disable, end)
        if name in seen:
            raise MeasureError(f"{wave.source}: two bursts of the kind {name}")
        seen.append(name)
        figures.extend(found)
    return figures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.stuck",
        description="Gate, drain, LX and supply figures when TRIG stops with EN high, through the re-clamp.",
    )
    parser.add_argument("--file", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)

    def compute():
        wave = read_waveform(resolve(arguments.file), COLUMNS)
        return stuck_figures(wave)

    return run("measure.stuck", compute)


if __name__ == "__main__":
    sys.exit(main())
