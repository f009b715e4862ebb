import argparse
import json
import re
import sys
from pathlib import Path

from .report import run
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "sequencer" / "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}


def read_json(path):
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def metric(metrics, path, key):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise MeasureError(f"{path}: no number under {key}")
    return value


def route_violations(build):
    path = build / "logs" / STAGE / "5_2_route.json"
    metrics = read_json(path)
    drc = metric(metrics, path, "detailedroute__route__drc_errors")
    antenna = metric(metrics, path, "detailedroute__antenna__violating__nets")
    return int(drc), int(antenna)


def slacks(build):
    """Worst setup and hold slack of each corner, in ns, from the flow's timing report."""
    path = build / "timing.rpt"
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"(setup|hold) (\w+) (-?\d+(?:\.\d*)?(?:e[+-]?\d+)?)", line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
        key = (match.group(1), match.group(2))
        if key in found:
            raise MeasureError(f"{path}:{number}: {key[0]} at {key[1]} given twice")
        found[key] = float(match.group(3))
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in found:
                raise MeasureError(f"{path}: no {check} slack at the {corner} corner")
    return found


def check_derates(build):
    path = build / "results" / STAGE / "6_final.sdc"
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = path.read_text()
    for side, factor in DERATES.items():
        values = re.findall(rf"(?m)^set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", text)
        if len(values) != 1 or abs(float(values[0]) - factor) > 1e-6:
            raise MeasureError(f"{path}: the {side} derate is not {factor}")


def flow_figures(build):
    check_derates(build)
    drc, antenna = route_violations(build)
    found = slacks(build)
    figures = [
        ("route_violations", drc + antenna),
        ("setup_slack_ns", min(found["setup", corner] for corner in CORNERS)),
        ("hold_slack_ns", min(found["hold", corner] for corner in CORNERS)),
    ]
    for check in ("setup", "hold"):
        for corner in CORNERS:
            figures.append((f"{check}_slack_{corner}_ns", found[check, corner]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.flow",
        description="Routing violations and worst slack of the sequencer's stock flow.",
    )
    parser.add_argument("--build", default=str(BUILD))
    arguments = parser.parse_args(argv)
    return run("measure.flow", lambda: flow_figures(Path(arguments.build)))


if __name__ == "__main__":
    sys.exit(main())
