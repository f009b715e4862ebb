import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import records  # noqa: E402
from model.spice import SimulationError  # noqa: E402

OMEGA = 2 * math.pi * 33e6


def resonant(inductance):
    return 1 / (OMEGA**2 * inductance)


def test_presented_load_of_resonant_network():
    values = {
        "lres": 2e-6, "rres": 10.0, "cres": resonant(2e-6),
        "lmatch": 1e-12, "rmatch": 0.0, "cmatch": 1e-21, "celement": 1e-21,
        "lmotion": 100e-6, "cmotion": resonant(100e-6), "rbias": 1e15,
    }
    load = records.presented_load(values, 100.0)
    assert load.real == pytest.approx(110.0, rel=1e-3)
    assert load.imag == pytest.approx(0.0, abs=0.1)


def test_presented_load_falls_as_rm_rises():
    values = records.board_values()
    assert records.presented_load(values, 1000.0).real > records.presented_load(values, 4000.0).real
    assert values["rres"] == pytest.approx(OMEGA * values["lres"] / 30, rel=1e-3)


@pytest.mark.parametrize("factors", [(0.8, 0.9, 1.0, 1.1, 1.2), (1.2, 1.1, 1.0, 0.9, 0.8)])
def test_tuned_factor_finds_the_least(factors):
    turn_on = [(factor - 0.93) ** 2 + 0.1 for factor in factors]
    factor, inside = records.tuned_factor(list(factors), turn_on)
    assert inside
    assert factor == pytest.approx(0.93, abs=1e-6)


def test_tuned_factor_at_the_edge():
    factor, inside = records.tuned_factor([0.8, 0.9, 1.0], [3.0, 2.0, 1.0])
    assert (factor, inside) == (1.0, False)


CORE = """* core
.subckt output_core D1 D2 PD VSS
X0 D2 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X1 VSS D1 D2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=0.5
X2 D1 PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 D2 VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends output_core
"""


def test_split_scales_only_the_diffusion_on_d2(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    lines = records.split_transistor_lines(path, 3.0, 20.0)
    assert lines[0].startswith(".subckt output_core_split ")
    assert "ad=8.7 pd=60.87 as=2.9 ps=20.29" in lines[1]
    assert "ad=2.9 pd=20.29 as=17.4 ps=121.74" in lines[2]
    assert "ad=1.45 pd=10.29 as=1.45 ps=10.29" in lines[3]
    assert "l=20.0000 w=20.0000" in lines[4]
    assert lines[5] == ".ends output_core_split"


def test_split_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing\n")
    with pytest.raises(SimulationError):
        records.split_transistor_lines(path, 3.0, 20.0)


def test_mim_side_keeps_area_share():
    side = records.mim_side(0.25)
    assert (side + records.MIM_GROWTH) ** 2 == pytest.approx(0.25 * (records.MIM_SIDE + records.MIM_GROWTH) ** 2)
