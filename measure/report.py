import math
import os
import sys
from pathlib import Path

from .waveform import MeasureError


def resolve(path):
    path = Path(path)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not path.is_absolute():
        return Path(base) / path
    return path


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def render(figures):
    lines = []
    seen = set()
    for name, value in figures:
        if name in seen:
            raise MeasureError(f"figure {name} computed twice")
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite ({value})")
        seen.add(name)
        lines.append(f"{name} = {format_value(value)}")
    return "\n".join(lines)


def run(program, compute):
    # print nothing unless every figure is there, so a failed run leaves no partial list
    try:
        text = render(compute())
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0
