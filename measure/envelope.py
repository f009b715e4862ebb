import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .burst import (
    STEADY_PERIODS,
    WAKE_FRACTION,
    Settings,
    element_amplitude,
    inside,
    logic_edges,
    split_bursts,
    steady_amplitudes,
    trigger_duty,
    wake_cycles,
)
from .report import resolve, run
from .waveform import MeasureError, read_waveform

COLUMNS = ("time", "v(trig)", "v(en)", "v(xdut.g1)", "v(elem)", "v(vddl)")


@dataclass
class Envelope:
    enable: float
    duty: float
    amplitudes: np.ndarray
    steady: float
    steady_first: int
    wake: int

    @property
    def ratios(self):
        return self.amplitudes / self.steady

    @property
    def cycles(self):
        return np.arange(1, len(self.amplitudes) + 1)


def burst_envelope(wave, start, end, settings):
    label = f"burst at {start:.9g} s"
    period = settings.period

    # re-clamp at the fall of the last fired pulse
    gate_rises = inside(logic_edges(wave, "v(xdut.g1)"), start, end)
    gate_falls = inside(logic_edges(wave, "v(xdut.g1)", rising=False), start, end)
    if len(gate_rises) < STEADY_PERIODS + 1:
        raise MeasureError(
            f"{label}: {len(gate_rises)} fired pulses, at least {STEADY_PERIODS + 1} are needed"
        )
    if len(gate_falls) == 0 or gate_falls[-1] < gate_rises[-1]:
        raise MeasureError(f"{label}: no re-clamp, G1 is still high at {end:.9g} s")
    clamp = float(gate_falls[-1])
    steady_start = clamp - STEADY_PERIODS * period
    if steady_start < start:
        raise MeasureError(f"{label}: steady window starts before EN")

    duty = trigger_duty(wave, start, clamp, settings)
    steady = float(steady_amplitudes(wave, clamp, period).mean())
    trigger_rises = logic_edges(wave, "v(trig)")
    wake = wake_cycles(wave, start, trigger_rises, steady_start, clamp, steady)

    # cycle 1 starts at the last TRIG rising edge at or before EN, as the wake count does
    before = np.flatnonzero(trigger_rises <= start)
    rises = trigger_rises[before[-1]:]
    rises = rises[: np.count_nonzero(rises < clamp) + 1]
    if len(rises) < 2:
        raise MeasureError(f"{label}: fewer than two TRIG rising edges up to the re-clamp")
    amplitudes = np.array(
        [element_amplitude(wave, first, second) for first, second in zip(rises[:-1], rises[1:])]
    )
    steady_first = int(np.count_nonzero(rises[:-1] < steady_start))
    return Envelope(start, duty, amplitudes, steady, steady_first, wake)


def envelopes(wave, settings):
    return [burst_envelope(wave, start, end, settings) for start, end in split_bursts(wave)]


def startup(envelope):
    ratios = envelope.ratios[: envelope.steady_first]
    if len(ratios) == 0:
        raise MeasureError(f"burst at {envelope.enable:.9g} s: no cycle before the steady window")
    peak = int(np.argmax(ratios))
    swing = peak + int(np.argmin(ratios[peak:]))
    return {
        "steady": envelope.steady,
        "overshoot": float(envelope.amplitudes[peak]),
        "overshoot_ratio": float(ratios[peak]),
        "overshoot_cycle": peak + 1,
        "swing_back_ratio": float(ratios[swing]),
        "swing_back_cycle": swing + 1,
    }


def worst_startup(bursts):
    # the largest overshoot and, separately, the deepest swing-back, each with its own cycle
    figures = [startup(envelope) for envelope in bursts]
    over = max(figures, key=lambda figure: figure["overshoot_ratio"])
    under = min(figures, key=lambda figure: figure["swing_back_ratio"])
    return {
        "steady": over["steady"],
        "overshoot": over["overshoot"],
        "overshoot_ratio": over["overshoot_ratio"],
        "overshoot_cycle": over["overshoot_cycle"],
        "swing_back_ratio": under["swing_back_ratio"],
        "swing_back_cycle": under["swing_back_cycle"],
    }


def startup_figures(wave, settings):
    bursts = envelopes(wave, settings)
    worst = worst_startup(bursts)
    figures = [
        ("overshoot_v", worst["overshoot"]),
        ("overshoot_ratio", worst["overshoot_ratio"]),
        ("swing_back_ratio", worst["swing_back_ratio"]),
    ]
    for envelope in bursts:
        suffix = f"d{math.floor(100 * envelope.duty + 0.5)}"
        figure = startup(envelope)
        figures.append((f"steady_{suffix}_v", figure["steady"]))
        figures.append((f"overshoot_{suffix}_v", figure["overshoot"]))
        figures.append((f"overshoot_{suffix}_ratio", figure["overshoot_ratio"]))
        figures.append((f"overshoot_{suffix}_cycle", figure["overshoot_cycle"]))
        figures.append((f"swing_back_{suffix}_ratio", figure["swing_back_ratio"]))
        figures.append((f"swing_back_{suffix}_cycle", figure["swing_back_cycle"]))
        figures.append((f"wake_{suffix}_cycles", envelope.wake))
    return figures


def plot(envelope, output, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(envelope.cycles, envelope.amplitudes, marker="o", markersize=3, linewidth=1.0, color="tab:blue", label="element amplitude")
    axis.axhline(envelope.steady, color="gray", linewidth=0.8, label=f"steady {envelope.steady:.2f} V")
    axis.axhline(WAKE_FRACTION * envelope.steady, color="tab:red", linestyle="--", linewidth=0.8, label="90 % of steady")
    axis.axvline(envelope.wake, color="tab:green", linestyle=":", linewidth=1.0, label=f"wake, cycle {envelope.wake}")
    axis.axvspan(envelope.steady_first + 0.5, len(envelope.amplitudes) + 0.5, color="0.9", zorder=0, label="steady window")
    axis.set_xlabel("trigger cycle from the enable edge")
    axis.set_ylabel("element amplitude (V)")
    axis.set_xlim(0, len(envelope.amplitudes) + 1)
    axis.set_ylim(bottom=0)
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.envelope",
        description="Element amplitude of each trigger cycle of a burst run.",
    )
    parser.add_argument("--frequency", type=float, default=33e6)
    commands = parser.add_subparsers(dest="command", required=True)

    drawing = commands.add_parser("plot", help="envelope of the first burst as a PNG")
    drawing.add_argument("data")
    drawing.add_argument("output")
    drawing.add_argument("--title", default="Element envelope at tt, first burst from power-down")

    figures = commands.add_parser("startup", help="overshoot and swing-back of every burst")
    figures.add_argument("--file", default="burst.dat")

    arguments = parser.parse_args(argv)
    if arguments.frequency <= 0:
        parser.error("--frequency must be positive")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    settings = Settings(frequency=arguments.frequency)

    if arguments.command == "startup":
        return run(
            "measure.envelope",
            lambda: startup_figures(read_waveform(resolve(arguments.file), COLUMNS), settings),
        )

    try:
        wave = read_waveform(resolve(arguments.data), COLUMNS)
        first = envelopes(wave, settings)[0]
    except MeasureError as error:
        print(f"measure.envelope: error: {error}", file=sys.stderr)
        return 1
    title = f"{arguments.title}, {100 * first.duty:.0f} % duty"
    plot(first, arguments.output, title)
    print(f"steady {first.steady:.4g} V, wake cycle {first.wake}, {len(first.amplitudes)} cycles plotted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
