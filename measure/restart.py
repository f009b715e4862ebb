import argparse
import sys

from .burst import RECLAMP_COLUMNS, inside, logic_edges, reclamp_figures
from .report import resolve, run
from .stuck import through_clamp
from .waveform import MeasureError, read_waveform

COLUMNS = (
    "time",
    "v(en)",
    "v(xdut.g1)",
    "v(d1)",
    "v(d2)",
    "v(lx1)",
    "v(lx2)",
    "v(elem)",
    "v(vddl)",
)

PERIOD = 1 / 33e6


def fired(wave, start, end, label):
    rises = inside(logic_edges(wave, "v(xdut.g1)"), start, end)
    falls = inside(logic_edges(wave, "v(xdut.g1)", rising=False), start, end)
    if len(rises) == 0:
        raise MeasureError(f"{label}: no fired pulse")
    if len(falls) == 0 or falls[-1] < rises[-1]:
        raise MeasureError(f"{label}: G1 is still high at {end:.9g} s")
    return int(len(rises))


def en_edges(wave):
    enables = logic_edges(wave, "v(en)")
    disables = logic_edges(wave, "v(en)", rising=False)
    if len(enables) != 2:
        raise MeasureError(f"{wave.source}: EN rises {len(enables)} times, a restart needs 2")
    first, second = (float(edge) for edge in enables)
    between = inside(disables, first, second)
    if len(between) != 1:
        raise MeasureError(f"{wave.source}: EN falls {len(between)} times between its rising edges")
    pause = float(between[0])
    if len(inside(disables, second, wave.end)):
        raise MeasureError(f"{wave.source}: EN falls again after {second:.9g} s")
    return first, pause, second


def restart_figures(wave):
    first, pause, second = en_edges(wave)

    # element amplitude left over the last trigger period before EN rises again
    left = 0.5 * wave.peak_to_peak("v(elem)", max(pause, second - PERIOD), second)

    return [
        ("first_pulses", fired(wave, first, second, f"burst at {first:.9g} s")),
        ("en_low_ns", 1e9 * (second - pause)),
        ("element_left_v", left),
        ("restart_pulses", fired(wave, second, wave.end, f"burst at {second:.9g} s")),
        *through_clamp(wave, "restart", second, wave.end),
    ]


def with_reclamp(wave):
    # the first burst's re-clamp is read up to the second EN rise, where the restart's window begins
    first, _, second = en_edges(wave)
    return reclamp_figures(wave, [(first, second)]) + restart_figures(wave)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.restart",
        description="Gate, drain and LX figures of the second of two bursts with EN low between them.",
    )
    parser.add_argument("--file", default="restart.dat")
    parser.add_argument(
        "--reclamp",
        action="store_true",
        help="also the re-clamp figures of measure.burst --reclamp for the first burst",
    )
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)

    def compute():
        if arguments.reclamp:
            columns = COLUMNS + tuple(name for name in RECLAMP_COLUMNS if name not in COLUMNS)
            return with_reclamp(read_waveform(resolve(arguments.file), columns))
        return restart_figures(read_waveform(resolve(arguments.file), COLUMNS))

    return run("measure.restart", compute)


if __name__ == "__main__":
    sys.exit(main())
