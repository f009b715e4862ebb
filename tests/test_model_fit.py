import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterise, fit, switch  # noqa: E402
from model.spice import SimulationError  # noqa: E402

from cases.switch import KNOWN  # noqa: E402


def channel_grid(p):
    gate = np.tile(np.arange(0, 5.51, 0.05), 5)
    drain = np.repeat([0.02, 0.1, 0.3, 1.0, 3.0], len(gate) // 5)
    return gate, drain, switch.channel_current(p, gate, drain)


def test_channel_recovers_known_switch():
    gate, drain, current = channel_grid(KNOWN)
    found = dict(switch.defaults(), **fit.channel(gate, drain, current))
    assert found["vth"] == pytest.approx(KNOWN["vth"], abs=0.02)
    for vgs in (1.5, 3.0, 4.5):
        assert switch.on_resistance(found, vgs) == pytest.approx(switch.on_resistance(KNOWN, vgs), rel=0.02)


def test_channel_sees_a_doubled_switch():
    gate, drain, current = channel_grid(KNOWN)
    single = dict(switch.defaults(), **fit.channel(gate, drain, current))
    double = dict(switch.defaults(), **fit.channel(gate, drain, 2 * current))
    assert switch.on_resistance(single, 4.0) / switch.on_resistance(double, 4.0) == pytest.approx(2.0, rel=0.02)


def test_channel_without_current_fails():
    gate, drain, current = channel_grid(KNOWN)
    with pytest.raises(fit.FitError):
        fit.channel(gate, drain, 0 * current)
    current[7] = np.nan
    with pytest.raises(fit.FitError):
        fit.channel(gate, drain, current)
    with pytest.raises(fit.FitError):
        fit.channel(gate, drain[:-1], current)


def test_diode_recovers_known_junction():
    vds = np.arange(-0.9, 0.001, 0.02)
    current = switch.diode_current(KNOWN, vds, 27.0)
    found = fit.diode(vds, current, 27.0)
    assert found["is"] == pytest.approx(KNOWN["is"], rel=0.01)
    assert found["nj"] == pytest.approx(KNOWN["nj"], rel=0.01)


def test_diode_with_reversed_sign_fails():
    vds = np.arange(-0.9, 0.001, 0.02)
    with pytest.raises(fit.FitError):
        fit.diode(vds, -switch.diode_current(KNOWN, vds, 27.0), 27.0)


def test_drain_charge_recovers_known_junction():
    vds = np.arange(-0.3, 10.51, 0.2)
    found = dict(switch.defaults(), **fit.drain_charge(vds, switch.drain_capacitance(KNOWN, vds)))
    for volts in (0.0, 2.2, 8.0):
        assert switch.drain_capacitance(found, volts) == pytest.approx(switch.drain_capacitance(KNOWN, volts), rel=0.01)
    assert found["cj"] == pytest.approx(KNOWN["cj"], rel=0.1)


def test_gate_charge_recovers_known_switch():
    gate = np.tile(np.arange(0, 5.51, 0.25), 8)
    drain = np.repeat([0.05, 0.25, 0.5, 1, 2, 3, 5, 8], len(gate) // 8)
    total = switch.gate_capacitance(KNOWN, gate, drain)
    gate_drain = switch.gate_drain_capacitance(KNOWN, gate, drain)
    found = dict(switch.defaults(), **fit.gate_charge(gate, drain, total, gate_drain))
    assert found["kgd"] == pytest.approx(KNOWN["kgd"], rel=0.05)
    on = dict(vgs=4.5, vds=0.05)
    off = dict(vgs=0.0, vds=7.0)
    for bias in (on, off):
        assert switch.gate_capacitance(found, **bias) == pytest.approx(switch.gate_capacitance(KNOWN, **bias), rel=0.01)
        assert switch.gate_drain_capacitance(found, **bias) == pytest.approx(switch.gate_drain_capacitance(KNOWN, **bias), rel=0.02)


def test_gate_charge_keeps_source_and_drain_apart():
    gate = np.tile(np.arange(0, 5.51, 0.25), 8)
    drain = np.repeat([0.05, 0.25, 0.5, 1, 2, 3, 5, 8], len(gate) // 8)
    total = switch.gate_capacitance(KNOWN, gate, drain)
    gate_drain = switch.gate_drain_capacitance(KNOWN, gate, drain)
    found = dict(switch.defaults(), **fit.gate_charge(gate, drain, total, gate_drain))
    assert found["cgd0"] == pytest.approx(KNOWN["cgd0"], rel=0.05)
    assert found["cgs0"] == pytest.approx(KNOWN["cgs0"], rel=0.05)


def test_empty_capacitance_fails():
    with pytest.raises(fit.FitError):
        fit.drain_charge([], [])
    with pytest.raises(fit.FitError):
        fit.gate_drain_charge([1.0, 2.0], [0.0, 0.0], [0.0, 0.0])


def ac_lines(values):
    return "\n".join(f"ac m2_drain {k} " + " ".join(f"{v:g}" for v in row) for k, row in enumerate(values))


def test_read_ac_garbled_and_incomplete():
    grids = {"m2_drain": characterise.M2_DRAIN}
    _, readings = characterise.deck(characterise.CORE, "header", "netlist", grids, [])
    rows = np.full((len(characterise.M2_DRAIN), len(readings)), 1e-12)
    tables = characterise.read_ac(ac_lines(rows), characterise.CORE, grids, readings)
    assert tables["m2_drain"].cell("d2", "d2")[0] == pytest.approx(1e-12)
    with pytest.raises(SimulationError):
        characterise.read_ac(ac_lines(rows[:-1]), characterise.CORE, grids, readings)
    garbled = ac_lines(rows).replace("1e-12", "1x-12", 1)
    with pytest.raises(SimulationError):
        characterise.read_ac(garbled, characterise.CORE, grids, readings)


def test_parameter_file_says_generated():
    parameters = {device: switch.defaults() for device in characterise.DEVICES}
    lines = characterise.parameter_lines(parameters, "tt")
    assert lines[0].startswith("* generated by python3 -m model.characterise")
    assert len(lines) == 1 + len(characterise.DEVICES) * len(switch.PARAMETERS)
    assert ".param m2_vth=0.8" in lines
