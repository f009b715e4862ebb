import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .burst import Settings
from .envelope import COLUMNS as ENVELOPE_COLUMNS
from .envelope import envelopes, worst_startup
from .waveform import MeasureError, read_waveform

COMMAND = "make datasheet-tables"
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Row:
    label: str
    spec: str
    decimals: int
    limit: str = ""
    own: bool = False


ELECTRICAL = (
    Row("Element peak (V)", "element_peak", 2),
    Row("Drain peak (V)", "drain_peak", 2),
    Row("Gate peak (V)", "gate_peak", 2),
    Row("Efficiency (%)", "efficiency", 1),
    Row("Wake (cycles)", "wake", 0),
    Row("Standby (uA)", "standby", 4),
    Row("Power-up, worst window (uA)", "powerup", 3),
    Row("Burst power (mW)", "burst_power", 1),
    Row("Trigger to peak delay (ns)", "delay_latest", 2, limit="spread at most 1 (stretch)"),
    Row("LX1 least after re-clamp (V)", "lx1_reclamp", 2, own=True),
    Row("LX2 least after re-clamp (V)", "lx2_reclamp", 2, own=True),
    Row("LX1 least, EN falling at peak choke current (V)", "lx1_en_drop", 3, own=True),
    Row("LX2 least, EN falling at peak choke current (V)", "lx2_en_drop", 2, own=True),
    Row("Gate peak from EN falling at peak choke current (V)", "gate_en_drop", 2, own=True),
    Row("Drain peak from EN falling at peak choke current (V)", "drain_en_drop", 2, own=True),
    Row("Restart 0.3 us after EN falls: gate peak (V)", "restart_gate", 2, own=True),
    Row("Restart 0.3 us after EN falls: drain peak (V)", "restart_drain", 2, own=True),
    Row("Restart 0.3 us after EN falls: LX1 least (V)", "restart_lx1", 2, own=True),
    Row("Restart 0.3 us after EN falls: LX2 least (V)", "restart_lx2", 2, own=True),
    Row("Restart 0.3 us after EN falls: fired pulses of 16", "restart_pulses", 0, own=True),
    Row("Fired pulses in a burst of 32", "burst_pulses", 0, own=True),
    Row("TRIG stuck high, EN falling first: gate peak (V)", "stuck_high_en_gate", 2, own=True),
    Row("TRIG stuck high, EN falling first: drain peak (V)", "stuck_high_en_drain", 2, own=True),
    Row("TRIG stuck high, EN falling first: LX1 least (V)", "stuck_high_en_lx1", 2, own=True),
    Row("TRIG stuck high, EN falling first: LX2 least (V)", "stuck_high_en_lx2", 2, own=True),
    Row("TRIG stuck high, watchdog: gate peak (V)", "stuck_high_gate", 2, own=True),
    Row("TRIG stuck high, watchdog: drain peak (V)", "stuck_high_drain", 2, own=True),
    Row("TRIG stuck high, watchdog: LX1 least (V)", "stuck_high_lx1", 2, own=True),
    Row("TRIG stuck high, watchdog: LX2 least (V)", "stuck_high_lx2", 2, own=True),
    Row("TRIG stuck high, last edge to PD high (ns)", "stuck_high_reclamp", 1, own=True),
    Row("TRIG stuck high, supply 1 us after the re-clamp (uA)", "stuck_high_supply", 4, own=True),
    Row("TRIG stuck low, watchdog: gate peak (V)", "stuck_low_gate", 2, own=True),
    Row("TRIG stuck low, watchdog: drain peak (V)", "stuck_low_drain", 2, own=True),
    Row("TRIG stuck low, watchdog: LX1 least (V)", "stuck_low_lx1", 2, own=True),
    Row("TRIG stuck low, watchdog: LX2 least (V)", "stuck_low_lx2", 2, own=True),
    Row("TRIG stuck low, last edge to PD high (ns)", "stuck_low_reclamp", 1, own=True),
    Row("TRIG stuck low, supply 1 us after the re-clamp (uA)", "stuck_low_supply", 4, own=True),
    Row("Core bench drain peak (V)", "core_drain_peak", 2),
    Row("Model against transistors, element amplitude (%)", "model_agreement", 2),
    Row("Model against transistors, D1 peak (%)", "model_gate_drive", 2, own=True),
    Row("Sequencer bench failures", "sequencer_bench", 0),
    Row("Sequencer unknown outputs after reset", "sequencer_reset", 0),
    Row("Sequencer routing violations", "flow_violations", 0),
    Row("Sequencer setup slack, slow and fast, 5 % derate (ns)", "flow_setup", 2),
    Row("Sequencer hold slack, slow and fast, 5 % derate (ns)", "flow_hold", 2),
)

# the stretch goal of the delay rows is a spread, which no single row carries
DELAY_SPREAD_GOAL = 1.0

REGION = re.compile(r"<!-- generated: (?P<name>[a-z]+),[^>]*-->\n(?P<body>.*?)<!-- end generated: (?P=name) -->", re.DOTALL)
BEGIN = re.compile(r"<!-- generated: ([a-z]+),")
END = re.compile(r"<!-- end generated: ([a-z]+) -->")


@dataclass
class Limit:
    name: str
    low: float | None
    high: float | None
    corners: list | None
    stretch: bool

    def text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low}")
        if self.high is not None:
            parts.append(f"at most {self.high}")
        text = " and ".join(parts)
        if self.corners:
            text += " at " + ", ".join(self.corners)
        if self.stretch:
            text += " (stretch)"
        return text


@dataclass
class Values:
    path: Path
    figures: dict
    netlists: set


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(VALUE_HEADER)}")

    figures = {}
    netlists = set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(VALUE_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: value {text!r} of {row} at {where} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value {text!r} of {row} at {where} is not finite")
        key = (row, where)
        if key in figures and figures[key][0] != value:
            raise MeasureError(f"{path}:{number}: {row} at {where} given twice with different values")
        figures[key] = (value, unit)
        netlists.add(netlist)
    if not figures:
        raise MeasureError(f"{path}: no values")
    return Values(path, figures, netlists)


def merge_values(runs):
    merged = {}
    for values in runs:
        for key, figure in values.figures.items():
            if key in merged:
                raise MeasureError(f"{values.path}: row {key[0]} at {key[1]} is also in another run")
            merged[key] = figure
    return merged


def read_limits(paths):
    corners = None
    limits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: file not found")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None

        names = [corner["name"] for corner in data.get("corner", [])]
        if names:
            if corners is not None and names != corners:
                raise MeasureError(f"{path}: corners {names} differ from {corners}")
            corners = names
        for spec in data.get("spec", []):
            name = spec["name"]
            if name in limits:
                raise MeasureError(f"{path}: row {name} is defined twice")
            limits[name] = Limit(name, spec.get("min"), spec.get("max"), spec.get("corners"), spec.get("stretch", False))
    if not corners:
        raise MeasureError("no [[corner]] in the limits files")
    return corners, limits


def row_limit(row, limits):
    if row.spec not in limits:
        raise MeasureError(f"row {row.spec} is in no limits file")
    text = row.limit or limits[row.spec].text()
    if row.own:
        text += " (own row)"
    return text


def table_line(cells):
    return "|" + "|".join(f" {cell} " if cell else " " for cell in cells) + "|"


def electrical_table(figures, corners, limits):
    lines = [
        "| Figure | Limit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for row in ELECTRICAL:
        bound = row_limit(row, limits)
        where = limits[row.spec].corners or corners
        cells = []
        for corner in corners:
            if corner not in where:
                cells.append("")
                continue
            if (row.spec, corner) not in figures:
                raise MeasureError(f"no value of {row.spec} at {corner}")
            cells.append(f"{figures[(row.spec, corner)][0]:.{row.decimals}f}")
        lines.append(table_line([row.label, bound, *cells]))
    return "\n".join(lines) + "\n"


def corner_values(figures, spec, corners):
    missing = [corner for corner in corners if (spec, corner) not in figures]
    if missing:
        raise MeasureError(f"no value of {spec} at {', '.join(missing)}")
    return {corner: figures[(spec, corner)][0] for corner in corners}


def mismatch_samples(figures, limits, name):
    samples = sorted(value for (spec, _), (value, _) in figures.items() if spec == name)
    if not samples:
        raise MeasureError(f"no value of {name}")
    if name not in limits:
        raise MeasureError(f"row {name} is in no limits file")
    return samples, limits[name]


def timing_table(figures, corners, limits):
    delays = corner_values(figures, "delay_latest", corners)
    earliest = min(delays, key=delays.get)
    latest = max(delays, key=delays.get)
    spread = delays[latest] - delays[earliest]

    samples, mismatch = mismatch_samples(figures, limits, "wake_mismatch")
    where = ", ".join(mismatch.corners or corners)
    spread_text = "met" if spread <= DELAY_SPREAD_GOAL else "missed"
    wake = f"{samples[0]:.0f}" if samples[0] == samples[-1] else f"{samples[0]:.0f} to {samples[-1]:.0f}"

    reclamps, reclamp_limit = mismatch_samples(figures, limits, "stuck_low_reclamp_mismatch")
    reclamp_where = ", ".join(reclamp_limit.corners or corners)

    lines = [
        "| Figure | Value | Limit |",
        "|---|---|---|",
        f"| Wake under mismatch, {len(samples)} samples at {where} (cycles) | {wake} | {mismatch.text()} |",
        f"| TRIG stuck low, last edge to PD high under mismatch, {len(reclamps)} samples at {reclamp_where} (ns) "
        f"| {reclamps[0]:.1f} to {reclamps[-1]:.1f} | {reclamp_limit.text()} |",
        f"| Trigger to peak delay, earliest corner (ns) | {delays[earliest]:.2f} at {earliest} | |",
        f"| Trigger to peak delay, latest corner (ns) | {delays[latest]:.2f} at {latest} | |",
        f"| Trigger to peak delay, spread over the corners (ns) | {spread:.2f}, {spread_text} | at most {DELAY_SPREAD_GOAL:g} (stretch) |",
    ]
    return "\n".join(lines) + "\n"


def startup_table(bursts, corners, settings):
    worst = {}
    for corner in corners:
        path = Path(bursts) / corner / "burst.dat"
        wave = read_waveform(path, ENVELOPE_COLUMNS)
        worst[corner] = worst_startup(envelopes(wave, settings))

    rows = (
        ("Steady amplitude, burst of the largest overshoot (V)", "steady", "{:.2f}"),
        ("Largest amplitude at start-up (V)", "overshoot", "{:.2f}"),
        ("Largest amplitude over steady", "overshoot_ratio", "{:.2f}"),
        ("Cycle of the largest amplitude", "overshoot_cycle", "{:d}"),
        ("Least amplitude after it, over steady", "swing_back_ratio", "{:.3f}"),
        ("Cycle of the least amplitude", "swing_back_cycle", "{:d}"),
    )
    lines = [
        "| Figure | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for label, key, pattern in rows:
        lines.append(f"| {label} | " + " | ".join(pattern.format(worst[c][key]) for c in corners) + " |")
    return "\n".join(lines) + "\n"


def netlist_kinds(values_path):
    # a run folder keeps the netlists it simulated, and a drawn cell appears there as its extraction
    folder = Path(values_path).resolve().parents[1] / "netlists"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no netlist folder beside the values")
    extracted = []
    schematic = []
    kit = []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            cell = path.name[: -len(".schematic.spice")]
            (kit if cell.startswith("sky130_") else schematic).append(cell)
            continue
        with path.open(errors="replace") as handle:
            first = handle.readline()
        if "extracted" not in first.lower():
            raise MeasureError(f"{path}: neither a schematic netlist nor an extraction")
        extracted.append(path.stem)
    if not extracted and not schematic:
        raise MeasureError(f"{folder}: no netlist")
    return extracted, schematic, kit


def netlist_table(runs):
    lines = [
        "| Values | Extracted from the layout | Schematic | Kit cells |",
        "|---|---|---|---|",
    ]
    for values in runs:
        extracted, schematic, kit = netlist_kinds(values.path)
        lines.append(table_line([str(values.path), ", ".join(extracted), ", ".join(schematic), ", ".join(kit)]))
    return "\n".join(lines) + "\n"


def marker(name, sources):
    return f"<!-- generated: {name}, by {COMMAND} (measure/datasheet.py) from {' '.join(sources)}; edit the generator, not this region -->"


def update(text, regions, sources, path):
    begins = BEGIN.findall(text)
    ends = END.findall(text)
    if not begins:
        raise MeasureError(f"{path}: no generated region")
    for name in set(begins):
        if begins.count(name) > 1:
            raise MeasureError(f"{path}: region {name} appears {begins.count(name)} times")
    if sorted(begins) != sorted(ends):
        raise MeasureError(f"{path}: begin and end markers do not pair up")
    unknown = [name for name in begins if name not in regions]
    if unknown:
        raise MeasureError(f"{path}: cannot render region {', '.join(unknown)} from the given inputs")

    def replace(match):
        name = match.group("name")
        # blank lines around the table, so that no renderer reads a marker as one of its rows
        return f"{marker(name, sources[name])}\n\n{regions[name]()}\n<!-- end generated: {name} -->"

    result, count = REGION.subn(replace, text)
    if count != len(begins):
        raise MeasureError(f"{path}: {len(begins) - count} region(s) without a matching end")
    return result


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.datasheet",
        description="Tables of the datasheet and the README from sign-off runs.",
    )
    parser.add_argument("--values", nargs="+", required=True, help="spec/values.csv of each sign-off run")
    parser.add_argument("--limits", nargs="+", required=True, help="the configurations and limits files of those runs")
    parser.add_argument("--bursts", help="spec/burst of the sign-off run, for the start-up table")
    parser.add_argument("--frequency", type=float, default=33e6)
    parser.add_argument("--update", nargs="*", default=[], help="files whose generated regions are rewritten")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        runs = [read_values(path) for path in arguments.values]
        figures = merge_values(runs)
        corners, limits = read_limits(arguments.limits)
        settings = Settings(frequency=arguments.frequency)
        values = [str(path) for path in arguments.values]

        regions = {
            "electrical": lambda: electrical_table(figures, corners, limits),
            "timing": lambda: timing_table(figures, corners, limits),
            "netlists": lambda: netlist_table(runs),
        }
        sources = {"electrical": values, "timing": values, "netlists": values}
        if arguments.bursts:
            regions["startup"] = lambda: startup_table(arguments.bursts, corners, settings)
            sources["startup"] = [f"{arguments.bursts}/CORNER/burst.dat"]

        if not arguments.update:
            for name, render in regions.items():
                print(f"{marker(name, sources[name])}\n{render()}")
            return 0

        # every file is rendered before any is written, so a failure leaves both untouched
        rendered = {}
        for path in arguments.update:
            path = Path(path)
            if not path.is_file():
                raise MeasureError(f"{path}: file not found")
            rendered[path] = update(path.read_text(), regions, sources, path)
    except MeasureError as error:
        print(f"measure.datasheet: error: {error}", file=sys.stderr)
        return 1

    for path, text in rendered.items():
        if path.read_text() != text:
            path.write_text(text)
            print(f"measure.datasheet: {path} updated")
        else:
            print(f"measure.datasheet: {path} unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
