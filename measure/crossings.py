import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from .waveform import MeasureError

# "name = number" as a post prints it, and as ngspice prints a meas (with "at=" after it)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_rows(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            rows.append({**row, "bench": bench, "figure_name": figure})
    return rows


def printed_figures(folder):
    # a post prints into post.log, a deck's own meas into run.log; both count
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def figure_value(figures, name, where):
    texts = figures.get(name)
    if not texts:
        raise MeasureError(f"{where}: {name} is not printed")
    values = set()
    for text in texts:
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{where}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{where}: {name} = {text} is not finite")
        values.add(value)
    if len(values) > 1:
        raise MeasureError(f"{where}: {name} is printed with different values {sorted(values)}")
    return values.pop()


def run_folder(runs, bench, corner, setting=None):
    # signoff sim --at rm=1600 runs corner tt in the folder tt_rm_1600.0, and with
    # --at cm=1.53e-13 --at rm=2400 in tt_cm_1.53e-13_rm_2400.0 (parameters by name)
    name = corner + "".join(f"_{parameter}_{value!r}" for parameter, value in sorted(setting or ()))
    where = f"{bench} at {corner}{setting_text(setting)}"
    folders = [Path(folder) / "spec" / bench / name for folder in runs]
    found = [folder for folder in folders if folder.is_dir()]
    if not found:
        raise MeasureError(f"{where}: no run folder {' or '.join(map(str, folders))}")
    if len(found) > 1:
        raise MeasureError(f"{where}: run folders {' and '.join(map(str, found))} both hold it")
    return found[0]


def setting_text(setting):
    return "" if setting is None else " with " + case_text(setting)


def case_text(setting):
    return ", ".join(f"{name} = {value:g}" for name, value in setting)


def parse_setting(text):
    setting = []
    for part in text.split(","):
        name, equals, value = part.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise argparse.ArgumentTypeError(f"{text!r}: {part!r} is not NAME=VALUE")
        try:
            number = float(value)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise argparse.ArgumentTypeError(f"{text!r}: {value!r} is not finite")
        if name in dict(setting):
            raise argparse.ArgumentTypeError(f"{text!r}: {name} is given twice")
        setting.append((name, number))
    return tuple(setting)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    return text


def bound(row, corner):
    return not row.get("corners") or corner in row["corners"]


def judge(row, corner, value):
    if not bound(row, corner):
        return "not bound"
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    verdict = "met" if met else "**missed**"
    if row.get("stretch"):
        verdict += " (stretch)"
    return verdict


def tree_text(path):
    lines = Path(path).read_text().splitlines()
    commit, changes = lines[0].strip(), [line for line in lines[1:] if line.strip()]
    if not changes:
        return f"commit {commit}"
    return f"commit {commit} with uncommitted changes ({', '.join(line.split()[-1] for line in changes)})"


def table(arguments):
    rows = [
        row
        for row in read_rows(arguments.limits)
        if row["bench"] in arguments.benches and "samples" not in row
    ]
    missing_benches = set(arguments.benches) - {row["bench"] for row in rows}
    errors = [f"{bench}: no row reads a figure of this bench" for bench in sorted(missing_benches)]

    worst_rows = []
    for name in arguments.worst or []:
        found = [row for row in rows if row["name"] == name]
        if not found:
            raise MeasureError(f"--worst {name}: no row of that name reads these benches")
        if ("min" in found[0]) == ("max" in found[0]):
            raise MeasureError(f"--worst {name}: the row needs a least or a most limit, not both")
        worst_rows.append(found[0])

    lines = []
    if arguments.tree:
        lines += [f"Tree: {tree_text(arguments.tree)}.", ""]
    settings = arguments.at or [None]
    cases = []
    for index, setting in enumerate(settings):
        if setting is not None:
            if index:
                lines.append("")
            lines += [f"With {case_text(setting)}:", ""]
        case_lines, cells = corner_table(arguments, rows, setting, errors)
        lines += case_lines
        cases.append((setting, cells))

    if worst_rows:
        lines += ["", "Worst bound corner of each case:", ""]
        lines += worst_table(arguments.corners, worst_rows, cases)

    print("\n".join(lines))
    for error in errors:
        print(f"crossings: error: {error}", file=sys.stderr)
    return 1 if errors else 0


def corner_table(arguments, rows, setting, errors):
    cells = {}
    for bench in arguments.benches:
        for corner in arguments.corners:
            where = f"{bench} at {corner}{setting_text(setting)}"
            try:
                figures = printed_figures(run_folder(arguments.runs, bench, corner, setting))
            except MeasureError as error:
                errors.append(str(error))
                continue
            for row in rows:
                if row["bench"] != bench:
                    continue
                try:
                    value = figure_value(figures, row["figure_name"], where)
                except MeasureError as error:
                    errors.append(str(error))
                    continue
                cells[row["name"], corner] = value

    lines = ["| Row | Figure | Limit | " + " | ".join(arguments.corners) + " |"]
    lines.append("|---|---|---|" + "---|" * len(arguments.corners))
    for row in rows:
        entries = []
        for corner in arguments.corners:
            value = cells.get((row["name"], corner))
            if value is None:
                entries.append("**no figure**")
                continue
            verdict = judge(row, corner, value)
            entries.append(f"{value:.4g} {verdict}")
            if verdict == "**missed**":
                errors.append(f"{row['name']} missed at {corner}{setting_text(setting)}: {value:.4g}, {limit_text(row)}")
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(entries) + " |")

    delays = [cells[name, corner] for (name, corner) in cells if name == "delay_latest"]
    if delays:
        lines += ["", f"Delay spread over these corners: {max(delays) - min(delays):.3f} ns."]
    return lines, cells


def worst_table(corners, rows, cases):
    lines = ["| Case | " + " | ".join(f"{row['name']} ({limit_text(row)})" for row in rows) + " |"]
    lines.append("|---|" + "---|" * len(rows))
    for setting, cells in cases:
        entries = []
        for row in rows:
            judged = [corner for corner in corners if bound(row, corner)]
            found = [(cells[row["name"], corner], corner) for corner in judged if (row["name"], corner) in cells]
            if not found or len(found) < len(judged):
                entries.append("**no figure**")
                continue
            # the first corner in the given order wins a tie
            pick = min if "min" in row else max
            value, corner = pick(found, key=lambda item: item[0])
            verdict = judge(row, corner, value)
            entries.append(f"{value:.4g} at {corner}" + ("" if verdict.startswith("met") else f" {verdict}"))
        name = "nominal" if setting is None else case_text(setting)
        lines.append(f"| {name} | " + " | ".join(entries) + " |")
    return lines


def samples(arguments):
    rows = [row for row in read_rows(arguments.limits) if row["bench"] == arguments.bench and "samples" in row]
    folders = {"nominal": Path(arguments.runs) / "spec" / arguments.bench / arguments.corner}
    for index in range(1, arguments.count + 1):
        folders[index] = Path(arguments.runs) / "spec" / arguments.bench / f"{arguments.corner}_sample_{index}"

    errors = []
    values = {name: {} for name in arguments.figures}
    for key, folder in folders.items():
        where = f"{arguments.bench} at {arguments.corner}" + ("" if key == "nominal" else f" sample {key}")
        if not folder.is_dir():
            errors.append(f"{where}: no run folder {folder}")
            continue
        figures = printed_figures(folder)
        for name in arguments.figures:
            try:
                values[name][key] = figure_value(figures, name, where)
            except MeasureError as error:
                errors.append(str(error))

    lines = []
    if arguments.tree:
        lines += [f"Tree: {tree_text(arguments.tree)}.", ""]
    lines.append("| Figure | Nominal | Samples | Mean | Standard deviation | Least | Most |")
    lines.append("|---|---|---|---|---|---|---|")
    for name in arguments.figures:
        drawn = [value for key, value in values[name].items() if key != "nominal"]
        nominal = values[name].get("nominal")
        nominal_text = "**no figure**" if nominal is None else f"{nominal:.5g}"
        if len(drawn) < 2:
            lines.append(f"| {name} | {nominal_text} | {len(drawn)} | | | | |")
            continue
        lines.append(
            f"| {name} | {nominal_text} | {len(drawn)} | {statistics.mean(drawn):.5g} | "
            f"{statistics.stdev(drawn):.3g} | {min(drawn):.5g} | {max(drawn):.5g} |"
        )

    # each sample against the mismatch rows, kept in the statistics whether it meets them or not
    for row in rows:
        name = row["figure_name"]
        if name not in values:
            continue
        misses = [
            f"sample {key} ({value:g})"
            for key, value in values[name].items()
            if key != "nominal" and judge(row, arguments.corner, value).startswith("**missed")
        ]
        verdict = "every sample meets it" if not misses else "missed by " + ", ".join(misses)
        lines += ["", f"Row {row['name']} ({limit_text(row)}): {verdict}."]

    print("\n".join(lines))
    for error in errors:
        print(f"crossings: error: {error}", file=sys.stderr)
    return 1 if errors else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    commands = parser.add_subparsers(dest="command", required=True)

    table_parser = commands.add_parser("table", help="row figures at each corner against their limits")
    table_parser.add_argument(
        "--runs", nargs="+", required=True, help="the --out folders of signoff sim, each run in exactly one"
    )
    table_parser.add_argument("--limits", nargs="+", required=True)
    table_parser.add_argument("--benches", nargs="+", required=True)
    table_parser.add_argument("--corners", nargs="+", required=True)
    table_parser.add_argument("--tree", help="git commit and status, one line each")
    table_parser.add_argument(
        "--at", nargs="+", type=parse_setting, metavar="NAME=VALUE[,NAME=VALUE]",
        help="one table for each case that signoff sim --at ran, its parameters joined by commas",
    )
    table_parser.add_argument(
        "--worst", nargs="+", metavar="ROW",
        help="rows summed up at their worst bound corner, one line for each case",
    )
    table_parser.set_defaults(action=table)

    samples_parser = commands.add_parser("samples", help="statistics of a mismatch run")
    samples_parser.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    samples_parser.add_argument("--limits", nargs="+", required=True)
    samples_parser.add_argument("--bench", required=True)
    samples_parser.add_argument("--corner", required=True)
    samples_parser.add_argument("--count", type=int, required=True)
    samples_parser.add_argument("--figures", nargs="+", required=True)
    samples_parser.add_argument("--tree", help="git commit and status, one line each")
    samples_parser.set_defaults(action=samples)

    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
