import argparse
import sys

from .report import resolve
from .waveform import MeasureError, parse_number, read_waveform


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot", description="Drain and element voltage of a burst run, as a PNG.")
    parser.add_argument("data")
    parser.add_argument("output")
    parser.add_argument("--start", default="0.15u")
    parser.add_argument("--end", default="1.4u")
    parser.add_argument("--title", default="Burst at tt, 45 % TRIG duty")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        wave = read_waveform(resolve(arguments.data), ("time", "v(d2)", "v(elem)", "v(en)"))
        start, end = parse_number(arguments.start), parse_number(arguments.end)
        wave.check_span(start, end)
    except MeasureError as error:
        print(f"measure.plot: error: {error}", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, (drain, element, enable) = wave.window(start, end, "v(d2)", "v(elem)", "v(en)")
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    axes[0].plot(1e6 * time, drain, linewidth=0.6, color="tab:red")
    axes[0].set_ylabel("D2 (V)")
    axes[0].axhline(10.0, color="gray", linestyle="--", linewidth=0.8)
    axes[1].plot(1e6 * time, element, linewidth=0.6, color="tab:blue")
    axes[1].plot(1e6 * time, enable, linewidth=0.8, color="gray")
    axes[1].set_ylabel("element, EN (V)")
    axes[1].set_xlabel("time (us)")
    axes[0].set_title(arguments.title, fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
