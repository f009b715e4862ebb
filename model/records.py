import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.burst import drain_at_turn_on
from measure.report import render
from measure.waveform import MeasureError, parse_number

from . import fit, switch
from .chain import Chain
from .measure import FREQUENCY, chain_figures, edges, harmonic_dbc, read_chain, spectrum
from .spice import BOARD, SimulationError
from .spice import run as run_deck

RESISTANCES = (1000.0, 1250.0, 1500.0, 2000.0, 2500.0, 3000.0, 4000.0)
SHARES = (0.05, 0.1, 0.2, 0.35, 0.5, 0.6)
ANCHORS = (0.2, 0.5)
CHOKE_FACTORS = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
MIM_SIDE = 30.0
MIM_UNITS = 5
MIM_GROWTH = 0.15
TURN_ON = 1.0


class Run:
    """The tt folder of the model bench: corner header, cells and fitted parameters."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.parameters = self.folder / "model_params.spice"
        for path in (self.header, self.netlist, self.parameters):
            if not path.is_file():
                raise SimulationError(f"{path}: file not found (run the model bench at tt first)")
        self.values = {}
        for line in self.parameters.read_text().splitlines():
            match = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
            if match:
                self.values[match.group(1)] = float(match.group(2))
        self.logic = self.header_parameter("vdd")
        self.supply = self.header_parameter("vdd2")

    def header_parameter(self, name):
        match = re.search(rf"^\.param {name}=(\S+)", self.header.read_text(), re.MULTILINE)
        if not match:
            raise SimulationError(f"{self.header}: no .param {name}")
        return float(match.group(1))

    def device(self, name):
        values = {key: self.values.get(f"{name}_{key}") for key in switch.PARAMETERS}
        missing = [key for key, value in values.items() if value is None]
        if missing:
            raise SimulationError(f"{self.parameters}: no {name}_{missing[0]}")
        return values


def board_values():
    """Values of the board network, from benches/board.sp."""
    text = BOARD.read_text()
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = parse_number(value)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "rlc" and not line.startswith("*"):
            value = fields[3]
            if value.startswith("{"):
                expression = value.strip("{}")
                values[fields[0]] = float(eval(expression, {"__builtins__": {}}, dict(values)))
            else:
                values[fields[0]] = parse_number(value)
    return values


def presented_load(values, rm, frequency=FREQUENCY):
    """Impedance that the series resonator, the L-match and the element present at the drain."""
    omega = 2 * math.pi * frequency

    def inductor(name):
        return 1j * omega * values[name] + values[f"r{name[1:]}"]

    motion = 1j * omega * values["lmotion"] + 1 / (1j * omega * values["cmotion"]) + rm
    shunt = 1 / (1j * omega * (values["cmatch"] + values["celement"]) + 1 / motion + 1 / values["rbias"])
    return inductor("lres") + 1 / (1j * omega * values["cres"]) + inductor("lmatch") + shunt


def load_record(run, folder, image):
    values = board_values()
    rows = []
    for rm in RESISTANCES:
        chain = Chain(model=True, alters=[f"alter rmotion = {rm:g}"])
        data, _ = chain.simulate(folder, run.header, run.netlist, run.parameters, name=f"rm_{rm:g}")
        figures = chain_figures(read_chain(data), run.logic, rm=rm)
        load = presented_load(values, rm)
        rows.append((rm, load.real, load.imag, figures["efficiency_pct"], figures["element_amplitude_v"]))

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = np.array(rows)
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100, sharey=True)
    for axis, column, label in ((axes[0], 0, "Rm (kohm)"), (axes[1], 1, "load at the drain (ohm)")):
        scale = 1e-3 if column == 0 else 1.0
        axis.plot(table[:, column] * scale, table[:, 3], "o-", color="tab:blue")
        axis.set_xlabel(label)
        axis.grid(alpha=0.3)
        twin = axis.twinx()
        twin.plot(table[:, column] * scale, table[:, 4], "s--", color="tab:red")
        twin.set_ylim(0, 1.1 * table[:, 4].max())
        if column == 1:
            twin.set_ylabel("element amplitude (V)", color="tab:red")
        else:
            twin.set_yticklabels([])
    axes[0].set_ylabel("efficiency (%)", color="tab:blue")
    axes[0].set_ylim(0, 100)
    figure.suptitle("Model, tt: efficiency and element amplitude against the load", fontsize=10)
    figure.tight_layout()
    figure.savefig(image)

    figures = []
    for rm, resistance, reactance, efficiency, amplitude in rows:
        tag = f"rm{rm:g}"
        figures += [
            (f"load_{tag}_ohm", resistance),
            (f"reactance_{tag}_ohm", reactance),
            (f"efficiency_{tag}_pct", efficiency),
            (f"element_amplitude_{tag}_v", amplitude),
        ]
    return figures


def steady_window(wave, logic):
    falls = edges(wave, "v(g1)", 0.5 * logic, rising=False)
    if len(falls) == 0:
        raise MeasureError(f"{wave.source}: G1 never falls")
    clamp = float(falls[-1])
    return clamp - 10 / FREQUENCY, clamp


def harmonics(wave, logic):
    start, end = steady_window(wave, logic)
    frequency, amplitude = spectrum(wave, start, end)
    return {order: harmonic_dbc(frequency, amplitude, FREQUENCY, order) for order in (2, 3, 5)}


def spectrum_record(run, folder, image):
    chain = Chain(model=True, tail=600e-9)
    data, _ = chain.simulate(folder, run.header, run.netlist, run.parameters, name="burst")
    wave = read_chain(data)
    model = harmonics(wave, run.logic)
    transistor = harmonics(read_chain(run.folder / "transistor" / "chain.dat"), run.logic)
    frequency, amplitude = spectrum(wave, wave.start, wave.end)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    shown = frequency <= 200e6
    level = 20 * np.log10(np.maximum(amplitude[shown] / amplitude[shown].max(), 1e-9))
    axis.plot(frequency[shown] / 1e6, level, linewidth=0.8, color="tab:blue")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("element, whole run (dB re 33 MHz line)")
    axis.set_ylim(-90, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model, tt: 32-pulse burst at the element; steady H3 {model[3]:.1f} dBc", fontsize=10)
    figure.tight_layout()
    figure.savefig(image)

    figures = []
    for order in (2, 3, 5):
        figures.append((f"h{order}_model_dbc", model[order]))
        figures.append((f"h{order}_transistor_dbc", transistor[order]))
    return figures


def mim_side(fraction):
    return (MIM_SIDE + MIM_GROWTH) * math.sqrt(fraction) - MIM_GROWTH


def split_transistor_lines(netlist, scale, side):
    """The extracted core with every drain diffusion on D2 scaled and the MIM units resized."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt output_core .*?^\.ends[^\n]*", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{netlist}: no output_core")
    lines = []
    scaled = 0
    for line in match.group(0).splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            line = line.replace("output_core", "output_core_split", 1)
        elif "nfet_g5v0d10v5" in line:
            drain, source = fields[1], fields[3]
            for terminal, node in (("d", drain), ("s", source)):
                if node == "D2":
                    line = re.sub(rf"\b(a{terminal}|p{terminal})=(\S+)", lambda m: f"{m.group(1)}={float(m.group(2)) * scale:.6g}", line)
                    scaled += 1
        elif "cap_mim_m3_1" in line and fields[1] == "D2":
            line = re.sub(r"\bl=\S+ w=\S+", f"l={side:.4f} w={side:.4f}", line)
        elif line.startswith(".ends"):
            line = ".ends output_core_split"
        lines.append(line)
    if scaled == 0:
        raise SimulationError(f"{netlist}: no drain diffusion on D2")
    return lines + [""]


JUNCTION_SCALE = 20.0
JUNCTION_VOLTS = [round(v, 3) for v in np.arange(-0.3, 10.51, 0.2)]


def junction_curve(run, folder):
    """The scalable drain diffusion on D2, from the extracted core and a copy with every D2 diffusion scaled."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        "* drain diffusion of the output core",
        f".include {run.header}",
        f".include {run.netlist}",
        *split_transistor_lines(run.netlist, JUNCTION_SCALE, MIM_SIDE),
        "vbias bias 0 0",
        "xnominal 0 d2_nominal 0 0 output_core",
        "vnominal d2_nominal bias dc 0 ac 1",
        "xscaled 0 d2_scaled 0 0 output_core_split",
        "vscaled d2_scaled bias dc 0 ac 1",
        ".control",
        "set num_threads=1",
    ]
    for index, volts in enumerate(JUNCTION_VOLTS):
        lines += [
            f"alter vbias dc = {volts:g}",
            "ac lin 1 1e6 1e6",
            "let nominal = imag(-i(vnominal))/6.283185307e6",
            "let scaled = imag(-i(vscaled))/6.283185307e6",
            f"echo \"junction {index} $&nominal $&scaled\"",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    deck = folder / "junction.sp"
    deck.write_text("\n".join(lines))
    text, _ = run_deck(deck)
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["junction"] and len(fields) == 4:
            rows[int(fields[1])] = (float(fields[2]), float(fields[3]))
    if sorted(rows) != list(range(len(JUNCTION_VOLTS))):
        raise SimulationError(f"{deck}: {len(rows)} of {len(JUNCTION_VOLTS)} junction points")
    nominal = np.array([rows[k][0] for k in range(len(JUNCTION_VOLTS))])
    scaled = np.array([rows[k][1] for k in range(len(JUNCTION_VOLTS))])
    return np.array(JUNCTION_VOLTS), (scaled - nominal) / (JUNCTION_SCALE - 1)


class Split:
    """Cp2 held at its value at VDD2 while the drain diffusion grows and the MIM shrinks."""

    def __init__(self, run, folder):
        volts, capacitance = junction_curve(run, folder)
        self.junction = dict(switch.defaults(), **fit.drain_charge(volts, capacitance))
        self.curve = (volts, capacitance)
        self.run = run
        self.mim = MIM_UNITS * 2e-15 * (MIM_SIDE + MIM_GROWTH) ** 2
        self.diffusion = float(switch.drain_capacitance(self.junction, run.supply))
        m2 = run.device("m2")
        self.total = self.mim + float(switch.drain_capacitance(m2, run.supply))
        self.nominal_share = self.diffusion / self.total

    def design(self, share):
        scale = share * self.total / self.diffusion
        remaining = self.mim - (scale - 1) * self.diffusion
        if remaining <= 0:
            raise SimulationError(f"a junction share of {share:g} leaves no MIM")
        return scale, mim_side(remaining / self.mim)

    def model_lines(self, scale, side):
        extra = dict(switch.defaults(), kon=0.0)
        m2 = self.run.device("m2")
        for name in ("cds", "cj"):
            extra[name] = (scale - 1) * self.junction[name]
        extra.update(vj=self.junction["vj"], mj=self.junction["mj"], nj=m2["nj"], **{"is": (scale - 1) * m2["is"]})
        card = " ".join(f"{name}={value:.6g}" for name, value in extra.items())
        return [
            f".model diffusion_split smooth_switch {card}",
            ".subckt output_core_split D1 D2 PD VSS",
            "nm2 D2 D1 VSS m2_switch",
            "ndiffusion D2 VSS VSS diffusion_split",
            "nm3 D2 PD VSS m3_switch",
            "nm4 D1 PD VSS m4_switch",
            f"xc2 D2 VSS sky130_fd_pr__cap_mim_m3_1 W={side:.4f} L={side:.4f} MF={MIM_UNITS} m={MIM_UNITS}",
            ".ends output_core_split",
            "",
        ]


def chokes(factor):
    return [f"alter lchoke2 = {1.78e-6 * factor:.6g}", f"alter rchoke2 = {2 * math.pi * FREQUENCY * 1.78e-6 * factor / 30:.6g}"]


def split_point(run, folder, lines, core, model, factor, name):
    chain = Chain(model=model, core=core, lines=lines, alters=chokes(factor))
    data, _ = chain.simulate(folder, run.header, run.netlist, run.parameters, name=name)
    wave = read_chain(data)
    figures = chain_figures(wave, run.logic)
    start, end = steady_window(wave, run.logic)
    figures["turn_on_v"] = drain_at_turn_on(wave, start, end, TURN_ON)
    return figures


def tuned_factor(factors, turn_on):
    """Choke factor where the drain at turn-on is least, by a parabola through the least three."""
    index = int(np.argmin(turn_on))
    if index in (0, len(factors) - 1):
        return float(factors[index]), False
    x = np.array(factors[index - 1:index + 2])
    y = np.array(turn_on[index - 1:index + 2])
    a, b, _ = np.polyfit(x, y, 2)
    return float(-b / (2 * a)) if a > 0 else float(factors[index]), True


def split_record(run, folder, image):
    split = Split(run, Path(folder) / "junction")
    rows = []
    for share in (split.nominal_share,) + SHARES:
        scale, side = split.design(share)
        lines = split.model_lines(scale, side)
        sweep = [split_point(run, folder, lines, "output_core_split", True, factor, f"split_{share:.3f}_{factor:g}") for factor in CHOKE_FACTORS]
        factor, inside = tuned_factor(CHOKE_FACTORS, [point["turn_on_v"] for point in sweep])
        nominal = sweep[CHOKE_FACTORS.index(1.0)]
        tuned = sweep[int(np.argmin([abs(f - factor) for f in CHOKE_FACTORS]))]
        rows.append(dict(share=share, scale=scale, side=side, factor=factor, inside=inside, nominal=nominal, tuned=tuned))

    anchors = []
    for share in ANCHORS:
        scale, side = split.design(share)
        transistor = split_point(run, folder, split_transistor_lines(run.netlist, scale, side), "output_core_split", False, 1.0, f"anchor_{share:g}")
        model = split_point(run, folder, split.model_lines(scale, side), "output_core_split", True, 1.0, f"anchor_model_{share:g}")
        anchors.append(dict(share=share, transistor=transistor, model=model))

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shares = np.array([100 * row["share"] for row in rows])
    figure, axes = plt.subplots(1, 3, figsize=(6.4, 4), dpi=100)
    axes[0].plot(shares, [row["nominal"]["d2_peak_steady_v"] for row in rows], "o-", label="Ldc2 1.78 uH")
    axes[0].plot(shares, [row["tuned"]["d2_peak_steady_v"] for row in rows], "s--", label="tuned")
    axes[0].plot([100 * a["share"] for a in anchors], [a["transistor"]["d2_peak_steady_v"] for a in anchors], "kx", markersize=9, label="transistors")
    axes[0].set_ylabel("steady drain peak (V)")
    axes[1].plot(shares, [1.78 * row["factor"] for row in rows], "o-")
    axes[1].set_ylabel("Ldc2 at least turn-on voltage (uH)")
    axes[2].plot(shares, [row["nominal"]["efficiency_pct"] for row in rows], "o-")
    axes[2].plot(shares, [row["tuned"]["efficiency_pct"] for row in rows], "s--")
    axes[2].plot([100 * a["share"] for a in anchors], [a["transistor"]["efficiency_pct"] for a in anchors], "kx", markersize=9)
    axes[2].set_ylabel("efficiency (%)")
    for axis in axes:
        axis.set_xlabel("junction share (%)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("Model, tt, with two extracted-core variants: Cp2 split", fontsize=10)
    figure.tight_layout()
    figure.savefig(image)

    figures = [(f"diffusion_{name}", float(value)) for name, value in split.junction.items() if name in ("cds", "cj", "vj", "mj")]
    figures.append(("diffusion_at_vdd2_f", split.diffusion))
    figures.append(("cp2_at_vdd2_f", split.total))
    for row in rows:
        tag = f"s{round(1000 * row['share']):03d}"
        figures += [
            (f"junction_scale_{tag}", row["scale"]),
            (f"mim_side_{tag}_um", row["side"]),
            (f"ldc2_tuned_{tag}_uh", 1.78 * row["factor"]),
            (f"ldc2_tuned_inside_{tag}", int(row["inside"])),
            (f"drain_peak_{tag}_v", row["nominal"]["d2_peak_steady_v"]),
            (f"drain_peak_burst_{tag}_v", row["nominal"]["d2_peak_burst_v"]),
            (f"turn_on_{tag}_v", row["nominal"]["turn_on_v"]),
            (f"efficiency_{tag}_pct", row["nominal"]["efficiency_pct"]),
            (f"element_amplitude_{tag}_v", row["nominal"]["element_amplitude_v"]),
            (f"drain_peak_tuned_{tag}_v", row["tuned"]["d2_peak_steady_v"]),
            (f"efficiency_tuned_{tag}_pct", row["tuned"]["efficiency_pct"]),
        ]
    for anchor in anchors:
        tag = f"s{round(1000 * anchor['share']):03d}"
        for kind in ("transistor", "model"):
            for name in ("d2_peak_steady_v", "efficiency_pct", "element_amplitude_v", "turn_on_v"):
                base, unit = name.rsplit("_", 1)
                figures.append((f"anchor_{tag}_{base}_{kind}_{unit}", anchor[kind][name]))
    return figures


RECORDS = {"load": load_record, "spectrum": spectrum_record, "cp2-split": split_record}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.records", description="Records of the model at tt.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--run", type=Path, required=True, help="the model bench's tt run folder")
    parser.add_argument("--out", type=Path, required=True, help="folder for the record's runs")
    parser.add_argument("--image", type=Path, required=True)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run = Run(arguments.run)
        arguments.out.mkdir(parents=True, exist_ok=True)
        text = render(RECORDS[arguments.record](run, arguments.out, arguments.image))
    except (SimulationError, MeasureError, fit.FitError) as error:
        print(f"model.records: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
