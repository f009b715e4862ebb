import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit, switch
from .spice import CELLS, SimulationError, corner_files, environment, read_table, run

FREQUENCY = 1e6
DEVICES = ("m1", "m2", "m3", "m4")


@dataclass(frozen=True)
class Fixture:
    cell: str
    ports: tuple
    passives: str
    passive_ports: tuple


DRIVER = Fixture("driver_stage", ("g1", "d1"), "driver_stage_passives", ("g1", "d1"))
CORE = Fixture("output_core", ("d1", "d2", "pd"), "output_core_passives", ("d2",))


def steps(start, stop, step):
    return [round(value, 6) for value in np.arange(start, stop + 0.5 * step, step)]


# bias grids: the gate charge over the swing of each gate, the drain charge over the swing of each drain
M2_GATE = [{"d1": g, "d2": d, "pd": 0.0} for d in (0.05, 0.25, 0.5, 1, 2, 3, 5, 8) for g in steps(0, 5.5, 0.25)]
M2_DRAIN = [{"d1": 0.0, "d2": d, "pd": 0.0} for d in steps(-0.3, 10.5, 0.2)]
CLAMP_GATE = [{"d1": d, "d2": d, "pd": g} for d in (0.05, 1.0, 3.0) for g in steps(0, 2.6, 0.2)]
M1_GATE = [{"g1": g, "d1": d} for d in (0.05, 0.25, 0.5, 1, 2, 4) for g in steps(0, 2.0, 0.1)]
M1_DRAIN = [{"g1": 0.0, "d1": d} for d in steps(-0.3, 5.5, 0.2)]

CHANNEL_DRAIN = (0.02, 0.1, 0.3, 1.0, 3.0)
CLAMP_DRAIN = (0.02, 0.1, 0.5)


@dataclass(frozen=True)
class Sweep:
    name: str
    port: str
    start: float
    stop: float
    step: float
    fixed: dict


def core_sweeps():
    sweeps = [Sweep(f"m2_channel_{k}", "d1", 0, 5.5, 0.05, {"d2": v, "pd": 0.0}) for k, v in enumerate(CHANNEL_DRAIN)]
    sweeps += [Sweep(f"m3_channel_{k}", "pd", 0, 2.6, 0.05, {"d1": 0.0, "d2": v}) for k, v in enumerate(CLAMP_DRAIN)]
    sweeps += [Sweep(f"m4_channel_{k}", "pd", 0, 2.6, 0.05, {"d1": v, "d2": 0.0}) for k, v in enumerate(CLAMP_DRAIN)]
    sweeps.append(Sweep("m2_diode", "d2", -0.9, 0, 0.02, {"d1": 0.0, "pd": 0.0}))
    return sweeps


def driver_sweeps():
    sweeps = [Sweep(f"m1_channel_{k}", "g1", 0, 2.0, 0.02, {"d1": v}) for k, v in enumerate(CHANNEL_DRAIN)]
    sweeps.append(Sweep("m1_diode", "d1", -0.9, 0, 0.02, {"g1": 0.0}))
    return sweeps


def copies(fixture):
    for driven in fixture.ports:
        yield f"cell_{driven}", fixture.cell, fixture.ports, driven
    for driven in fixture.passive_ports:
        yield f"passive_{driven}", fixture.passives, fixture.passive_ports, driven


def probe(copy, port):
    return f"vprobe_{copy}_{port}"


def deck(fixture, header, netlist, grids, sweeps):
    lines = [
        f"* {fixture.cell} at its ports, bias grids and sweeps",
        f".include {header}",
        f".include {netlist}",
        f".include {CELLS}",
        "",
    ]
    for port in fixture.ports:
        lines.append(f"vbias_{port} bias_{port} 0 0")
    for copy, subckt, ports, driven in copies(fixture):
        lines.append(f"x{copy} {' '.join(f'{copy}_{p}' for p in ports)} 0 {subckt}")
        for port in ports:
            stimulus = " ac 1" if port == driven else ""
            lines.append(f"{probe(copy, port)} {copy}_{port} bias_{port} dc 0{stimulus}")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # capacitance matrix at each bias point
    readings = [(copy, port) for copy, _, ports, _ in copies(fixture) for port in ports]
    for grid, points in grids.items():
        for index, point in enumerate(points):
            for port in fixture.ports:
                lines.append(f"alter vbias_{port} dc = {point[port]:g}")
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            names = []
            for copy, port in readings:
                name = f"c_{copy}_{port}"
                lines.append(f"let {name} = imag(-i({probe(copy, port)}))/{2 * np.pi * FREQUENCY:.9g}")
                names.append(f"$&{name}")
            lines.append(f"echo \"ac {grid} {index} {' '.join(names)}\"")
            lines.append("destroy all")

    # currents into every port of the first cell copy and its passives
    first = f"cell_{fixture.ports[0]}"
    currents = [f"i({probe(first, port)})" for port in fixture.ports]
    currents += [f"i({probe(f'passive_{fixture.passive_ports[0]}', port)})" for port in fixture.passive_ports]
    for sweep in sweeps:
        for port in fixture.ports:
            value = sweep.fixed.get(port, 0.0)
            lines.append(f"alter vbias_{port} dc = {value:g}")
        lines.append(f"dc vbias_{sweep.port} {sweep.start:g} {sweep.stop:g} {sweep.step:g}")
        lines.append(f"wrdata {sweep.name}.dat {' '.join(currents)}")
        lines.append("destroy all")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), readings


def read_ac(text, fixture, grids, readings):
    values = {grid: np.full((len(points), len(readings)), np.nan) for grid, points in grids.items()}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0] != "ac" or fields[1] not in values:
            continue
        if len(fields) != 3 + len(readings):
            raise SimulationError(f"{fixture.cell}: garbled line {line!r}")
        try:
            values[fields[1]][int(fields[2])] = [float(field) for field in fields[3:]]
        except ValueError:
            raise SimulationError(f"{fixture.cell}: garbled line {line!r}") from None
    tables = {}
    for grid, table in values.items():
        if not np.all(np.isfinite(table)):
            raise SimulationError(f"{fixture.cell}: grid {grid} incomplete")
        columns = {reading: table[:, k] for k, reading in enumerate(readings)}
        biases = {port: np.array([point[port] for point in grids[grid]]) for port in fixture.ports}
        tables[grid] = Capacitances(biases, columns)
    return tables


class Capacitances:
    """C[port][driven]: charge into port per volt on driven, from the AC current."""

    def __init__(self, biases, columns):
        self.biases = biases
        self.columns = columns

    def bias(self, port):
        return self.biases[port]

    def cell(self, port, driven):
        return self.columns[(f"cell_{driven}", port)]

    def mutual(self, port, driven):
        return -self.cell(port, driven)

    def passive(self, port, driven):
        return self.columns[(f"passive_{driven}", port)]


def read_sweep(directory, fixture, sweep):
    first = f"cell_{fixture.ports[0]}"
    names = ["v-sweep"] + [f"i({probe(first, port)})" for port in fixture.ports]
    names += [f"i({probe(f'passive_{fixture.passive_ports[0]}', port)})" for port in fixture.passive_ports]
    table = read_table(directory / f"{sweep.name}.dat", names)
    expected = len(steps(sweep.start, sweep.stop, sweep.step))
    if len(table["v-sweep"]) != expected:
        raise SimulationError(f"{sweep.name}: {len(table['v-sweep'])} points, {expected} expected")
    into = {port: -table[f"i({probe(first, port)})"] for port in fixture.ports}
    passive = {port: -table[f"i({probe(f'passive_{fixture.passive_ports[0]}', port)})"] for port in fixture.passive_ports}
    return table["v-sweep"], into, passive


def simulate(directory, fixture, grids, sweeps):
    header, netlist = corner_files()
    text, readings = deck(fixture, header, netlist, grids, sweeps)
    path = directory / f"characterise_{fixture.cell}.sp"
    path.write_text(text)
    log, _ = run(path)
    capacitances = read_ac(log, fixture, grids, readings)
    currents = {sweep.name: read_sweep(directory, fixture, sweep) for sweep in sweeps}
    return capacitances, currents


def fitted(device, function, *data):
    try:
        return function(*data)
    except fit.FitError as error:
        raise fit.FitError(f"{device}: {error}") from None


def named(sweeps, prefix):
    return [sweep for sweep in sweeps if sweep.name.startswith(prefix)]


def channel_data(currents, sweeps, drain, subtract=False):
    gate, drain_voltage, current = [], [], []
    for sweep in sweeps:
        swept, into, passive = currents[sweep.name]
        value = into[drain]
        if subtract:
            value = value - passive[drain]
        gate.append(swept)
        drain_voltage.append(np.full_like(swept, sweep.fixed[drain]))
        current.append(value)
    return np.concatenate(gate), np.concatenate(drain_voltage), np.concatenate(current)


def characterise(directory, temperature):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    parameters = {device: switch.defaults() for device in DEVICES}

    # output core: m2 and its clamps
    core_grids = {"m2_gate": M2_GATE, "m2_drain": M2_DRAIN, "clamp_gate": CLAMP_GATE}
    sweeps = core_sweeps()
    capacitances, currents = simulate(directory, CORE, core_grids, sweeps)

    m2 = parameters["m2"]
    m2.update(fitted("m2", fit.channel, *channel_data(currents, named(sweeps, "m2_channel"), "d2")))
    swept, into, _ = currents["m2_diode"]
    m2.update(fitted("m2", fit.diode, swept, into["d2"] - switch.channel_current(m2, 0.0, swept), temperature))

    m3 = parameters["m3"]
    gate, drain, current = channel_data(currents, named(sweeps, "m3_channel"), "d2")
    m3.update(fitted("m3", fit.channel, gate, drain, current - switch.channel_current(m2, 0.0, drain)))
    parameters["m4"].update(fitted("m4", fit.channel, *channel_data(currents, named(sweeps, "m4_channel"), "d1")))

    grid = capacitances["m2_gate"]
    gate, drain = grid.bias("d1"), grid.bias("d2")
    total = grid.cell("d1", "d1") - grid.mutual("pd", "d1")
    m2.update(fitted("m2", fit.gate_charge, gate, drain, total, grid.mutual("d1", "d2")))

    grid = capacitances["m2_drain"]
    drain = grid.bias("d2")
    residual = grid.cell("d2", "d2") - grid.mutual("d1", "d2") - grid.mutual("pd", "d2") - grid.passive("d2", "d2")
    m2.update(fitted("m2", fit.drain_charge, drain, residual))

    grid = capacitances["clamp_gate"]
    gate = grid.bias("pd")
    m4_gate_drain = grid.mutual("pd", "d1")
    m3.update(fitted("m3", fit.gate_charge, gate, grid.bias("d2"), grid.cell("pd", "pd") - m4_gate_drain, grid.mutual("pd", "d2")))
    parameters["m4"].update(fitted("m4", fit.gate_drain_charge, gate, grid.bias("d1"), m4_gate_drain))

    # driver stage: m1, with r1, cp1 and the g1 wire taken out
    driver_grids = {"m1_gate": M1_GATE, "m1_drain": M1_DRAIN}
    sweeps = driver_sweeps()
    capacitances, currents = simulate(directory, DRIVER, driver_grids, sweeps)

    m1 = parameters["m1"]
    m1.update(fitted("m1", fit.channel, *channel_data(currents, named(sweeps, "m1_channel"), "d1", subtract=True)))
    swept, into, passive = currents["m1_diode"]
    m1.update(fitted("m1", fit.diode, swept, into["d1"] - passive["d1"] - switch.channel_current(m1, 0.0, swept), temperature))

    grid = capacitances["m1_gate"]
    total = grid.cell("g1", "g1") - grid.passive("g1", "g1")
    m1.update(fitted("m1", fit.gate_charge, grid.bias("g1"), grid.bias("d1"), total, grid.mutual("g1", "d1")))

    grid = capacitances["m1_drain"]
    residual = grid.cell("d1", "d1") - grid.mutual("g1", "d1") - grid.passive("d1", "d1")
    m1.update(fitted("m1", fit.drain_charge, grid.bias("d1"), residual))
    return parameters


def parameter_lines(parameters, corner):
    lines = [f"* generated by python3 -m model.characterise at corner {corner}; do not edit"]
    for device in DEVICES:
        for name in switch.PARAMETERS:
            lines.append(f".param {device}_{name}={parameters[device][name]:.6g}")
    return lines


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.characterise",
        description="Fit the smooth-switch parameters of the driver stage and the output core at the corner of $SIGNOFF_HEADER.",
    )
    parser.add_argument("directory", type=Path)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        corner = environment("SIGNOFF_CORNER")
        temperature = float(environment("SIGNOFF_TEMP"))
        parameters = characterise(arguments.directory, temperature)
        lines = parameter_lines(parameters, corner)
    except (SimulationError, fit.FitError) as error:
        print(f"model.characterise: error: {error}", file=sys.stderr)
        return 1
    (arguments.directory / "model_params.spice").write_text("\n".join(lines) + "\n")
    for line in lines[1:]:
        name, value = line.split()[1].split("=")
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
