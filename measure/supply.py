import argparse
import re
import sys

from .report import resolve, run
from .waveform import MeasureError, parse_number, read_waveform, time_average

COLUMNS = (
    "time",
    "v(vddl)",
    "v(vdd1)",
    "v(vdd2)",
    "i(vsupl)",
    "i(vsup1)",
    "i(vsup2)",
)

SUPPLIES = (
    ("vddl", "i(vsupl)"),
    ("vdd1", "i(vsup1)"),
    ("vdd2", "i(vsup2)"),
)


def parse_window(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise MeasureError(f"window {text!r} is not START:END")
    start, end = (parse_number(part) for part in parts)
    if not start < end:
        raise MeasureError(f"window {text!r} does not end after it starts")
    return start, end


def drawn_currents(wave, start, end):
    wave.check_span(start, end)
    if wave.samples_in(start, end) < 2:
        raise MeasureError(
            f"{wave.source}: window {start:.9g} to {end:.9g} s holds fewer than 2 samples"
        )
    currents = {}
    for supply, current in SUPPLIES:
        time, (values,) = wave.window(start, end, current)
        currents[supply] = -time_average(time, values)
    return currents


def supply_figures(wave, windows, name):
    totals = []
    details = []
    for number, (start, end) in enumerate(windows, start=1):
        currents = drawn_currents(wave, start, end)
        total = 1e6 * sum(abs(value) for value in currents.values())
        totals.append(total)
        details.append((f"{name}_w{number}", total))
        for supply, value in currents.items():
            details.append((f"{name}_w{number}_{supply}", 1e6 * value))
    return [(name, max(totals))] + details


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.supply",
        description="Average supply current of the standby and power-up testbenches, in uA.",
    )
    parser.add_argument("--file", required=True)
    parser.add_argument("--window", action="append", required=True, metavar="START:END")
    parser.add_argument("--name", required=True)
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", arguments.name):
        parser.error(f"--name {arguments.name!r} is not a figure name")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)

    def compute():
        windows = [parse_window(text) for text in arguments.window]
        wave = read_waveform(resolve(arguments.file), COLUMNS)
        return supply_figures(wave, windows, arguments.name)

    return run("measure.supply", compute)


if __name__ == "__main__":
    sys.exit(main())
