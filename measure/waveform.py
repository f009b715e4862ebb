import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


SCALE = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
    "t": 1e12,
}

NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?s?",
    re.IGNORECASE,
)


def parse_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(1))
    scale = match.group(2)
    if scale:
        value *= SCALE[scale.lower()]
    return value


def column_aliases(name):
    # older ngspice releases name branch currents vsrc#branch instead of i(vsrc)
    aliases = [name]
    match = re.fullmatch(r"i\((.+)\)", name)
    if match:
        aliases.append(f"{match.group(1)}#branch")
    return aliases


def read_waveform(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = [name.lower() for name in lines[0].split()]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(
            f"{path}: first line holds numbers, not vector names "
            "(write the file with wr_vecnames set)"
        )
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    # field counts
    width = len(header)
    tokens = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header names {width}"
            )
        tokens.extend(fields)

    try:
        table = np.array(tokens, dtype=float).reshape(-1, width)
    except ValueError:
        for index, token in enumerate(tokens):
            try:
                float(token)
            except ValueError:
                row, column = divmod(index, width)
                raise MeasureError(
                    f"{path}:{row + 2}: non-numeric field {token!r} "
                    f"in column {header[column]}"
                ) from None
        raise

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(
            f"{path}:{row + 2}: {table[row, column]} in column {header[column]}"
        )

    columns = {}
    for name in names:
        matches = [
            index
            for index, found in enumerate(header)
            if found in column_aliases(name.lower())
        ]
        if not matches:
            raise MeasureError(f"{path}: column {name} not found")
        if len(matches) > 1:
            raise MeasureError(f"{path}: column {name} appears more than once")
        columns[name] = table[:, matches[0]]

    if "time" not in columns:
        raise MeasureError(f"{path}: no time column requested")
    time = columns.pop("time")
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.flatnonzero(steps < 0)[0]) + 1
        raise MeasureError(
            f"{path}:{row + 2}: time {time[row]:.9g} goes back"
        )

    # ngspice can accept several points at a breakpoint that print alike;
    # the last of them stands for that instant
    keep = np.append(steps > 0, True)
    time = time[keep]
    columns = {name: values[keep] for name, values in columns.items()}
    return Waveform(time, columns, str(path))


class Waveform:
    def __init__(self, time, columns, source="waveform"):
        self.time = np.asarray(time, dtype=float)
        self.columns = {
            name: np.asarray(values, dtype=float) for name, values in columns.items()
        }
        self.source = source
        if len(self.time) < 2:
            raise MeasureError(f"{source}: fewer than 2 samples")

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def start(self):
        return float(self.time[0])

    @property
    def end(self):
        return float(self.time[-1])

    def value_at(self, name, time):
        return np.interp(time, self.time, self[name])

    def check_span(self, start, end):
        if not start < end:
            raise MeasureError(
                f"{self.source}: empty window {start:.9g} to {end:.9g} s"
            )
        if start < self.time[0] or end > self.time[-1]:
            raise MeasureError(
                f"{self.source}: window {start:.9g} to {end:.9g} s lies outside "
                f"the data ({self.time[0]:.9g} to {self.time[-1]:.9g} s)"
            )

    def samples_in(self, start, end):
        low = np.searchsorted(self.time, start, side="left")
        high = np.searchsorted(self.time, end, side="right")
        return int(high - low)

    def window(self, start, end, *names):
        # endpoints are interpolated so that sparse steps still cover the window
        self.check_span(start, end)
        low = np.searchsorted(self.time, start, side="right")
        high = np.searchsorted(self.time, end, side="left")
        time = np.concatenate(([start], self.time[low:high], [end]))
        values = [
            np.concatenate(
                (
                    [self.value_at(name, start)],
                    self[name][low:high],
                    [self.value_at(name, end)],
                )
            )
            for name in names
        ]
        return time, values

    def maximum(self, name, start, end):
        _, (values,) = self.window(start, end, name)
        return float(values.max())

    def minimum(self, name, start, end):
        _, (values,) = self.window(start, end, name)
        return float(values.min())

    def peak_to_peak(self, name, start, end):
        _, (values,) = self.window(start, end, name)
        return float(values.max() - values.min())


def time_average(time, values):
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def crossings(time, values, level, rising=True):
    offset = np.asarray(values, dtype=float) - level
    high = offset >= 0
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before = offset[index]
    after = offset[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])
