import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import switch  # noqa: E402

from cases.switch import KNOWN  # noqa: E402

BIASES = ((0.0, 5.0), (0.9, 0.05), (2.0, 1.0), (4.5, 0.1), (4.5, 3.0), (0.0, -0.6), (0.0, -0.3))


def deck(osdi):
    card = " ".join(f"{name}={value:g}" for name, value in KNOWN.items())
    lines = [
        "* smooth switch against its python equations",
        f".model sw smooth_switch {card}",
        "n1 d g 0 sw",
        "vg g 0 dc 0 ac 1",
        "vd d 0 dc 0",
        "n2 d2 g2 0 sw",
        "vg2 g2 0 dc 0",
        "vd2 d2 0 dc 0 ac 1",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
    ]
    for index, (vgs, vds) in enumerate(BIASES):
        lines += [
            f"alter vg dc = {vgs:g}", f"alter vd dc = {vds:g}",
            f"alter vg2 dc = {vgs:g}", f"alter vd2 dc = {vds:g}",
            "op",
            "let drain = -i(vd)",
            f"echo \"current {index} $&drain\"",
            "ac lin 1 1e6 1e6",
            "let gate = imag(-i(vg))/6.283185307e6",
            "let miller = imag(i(vg2))/6.283185307e6",
            "let output = imag(-i(vd2))/6.283185307e6",
            f"echo \"charge {index} $&gate $&miller $&output\"",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    osdi = folder / "switch.osdi"
    subprocess.run(["openvaf", "-o", str(osdi), str(ROOT / "model" / "switch.va")], check=True, capture_output=True)
    (folder / "switch.sp").write_text(deck(osdi))
    result = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, capture_output=True, text=True, check=True)
    rows = {index: [] for index in range(len(BIASES))}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] in (["current"], ["charge"]):
            rows[int(fields[1])] += [float(field) for field in fields[2:]]
    assert all(len(row) == 4 for row in rows.values())
    return rows


@pytest.mark.parametrize("index", range(len(BIASES)))
def test_verilog_a_matches_equations(readings, index):
    vgs, vds = BIASES[index]
    current, gate, miller, output = readings[index]
    expected = switch.channel_current(KNOWN, vgs, vds) + switch.diode_current(KNOWN, vds, 27.0)
    assert current == pytest.approx(float(expected), rel=1e-3, abs=1e-12)
    assert gate == pytest.approx(float(switch.gate_capacitance(KNOWN, vgs, vds)), rel=1e-3)
    assert miller == pytest.approx(float(switch.gate_drain_capacitance(KNOWN, vgs, vds)), rel=1e-3)

    # the drain sees its own charge, the gate-drain part and nothing of the gate-source part
    drain = switch.drain_capacitance(KNOWN, vds) + switch.gate_drain_capacitance(KNOWN, vgs, vds)
    assert output == pytest.approx(float(drain), rel=1e-3)


def test_switch_is_on_and_off(readings):
    on = readings[BIASES.index((4.5, 0.1))][0] / 0.1
    off = readings[BIASES.index((0.0, 5.0))][0] / 5.0
    assert on > 1e6 * off
