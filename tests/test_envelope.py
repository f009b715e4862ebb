import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import envelope as cases  # noqa: E402
from cases import synthetic  # noqa: E402
from measure import envelope  # noqa: E402
from measure.burst import Settings  # noqa: E402
from measure.waveform import MeasureError, read_waveform  # noqa: E402

ORDERS = {
    "first_then_second": (cases.FIRST, cases.SECOND),
    "second_then_first": (cases.SECOND, cases.FIRST),
}


@pytest.fixture(scope="module", params=sorted(ORDERS))
def case(request, tmp_path_factory):
    bursts = ORDERS[request.param]
    path = synthetic.write_table(tmp_path_factory.mktemp(request.param) / "burst.dat", cases.waveforms(bursts))
    return bursts, path


def test_envelope_of_each_burst(case):
    bursts, path = case
    found = envelope.envelopes(read_waveform(path, envelope.COLUMNS), Settings())
    assert len(found) == 2
    for shape, burst in zip(bursts, found):
        assert burst.steady == pytest.approx(shape["steady"], rel=0.002)
        ratios = burst.ratios[: len(shape["ratios"])]
        assert ratios == pytest.approx(shape["ratios"], abs=0.003)
        assert burst.wake == shape["wake"]
        figures = envelope.startup(burst)
        assert figures["overshoot_cycle"] == shape["overshoot_cycle"]
        assert figures["swing_back_cycle"] == shape["swing_back_cycle"]


def test_worst_startup_in_both_orders(case):
    bursts, path = case
    figures = dict(envelope.startup_figures(read_waveform(path, envelope.COLUMNS), Settings()))
    assert figures["overshoot_v"] == pytest.approx(1.6 * cases.FIRST["steady"], rel=0.003)
    assert figures["overshoot_ratio"] == pytest.approx(1.6, rel=0.003)
    assert figures["swing_back_ratio"] == pytest.approx(0.85, rel=0.003)
    for shape, duty in zip(bursts, ("d45", "d55")):
        assert figures[f"steady_{duty}_v"] == pytest.approx(shape["steady"], rel=0.002)
        assert figures[f"overshoot_{duty}_cycle"] == shape["overshoot_cycle"]
        assert figures[f"swing_back_{duty}_cycle"] == shape["swing_back_cycle"]
        assert figures[f"wake_{duty}_cycles"] == shape["wake"]


def test_plot_draws_first_burst(case, tmp_path, capsys):
    import matplotlib.image

    bursts, path = case
    output = tmp_path / "wake.png"
    assert envelope.main(["plot", str(path), str(output)]) == 0
    assert f"wake cycle {bursts[0]['wake']}," in capsys.readouterr().out
    height, width, _ = matplotlib.image.imread(output).shape
    assert (width, height) == (600, 400)


def test_cli_prints_figures(case, capsys):
    _, path = case
    assert envelope.main(["startup", "--file", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].startswith("overshoot_ratio = 1.6")


def test_missing_reclamp_fails(tmp_path):
    columns = cases.waveforms()
    columns["v(xdut.g1)"][columns["time"] > 60 * synthetic.PERIOD] = synthetic.VDDL
    path = synthetic.write_table(tmp_path / "burst.dat", columns)
    with pytest.raises(MeasureError, match="no re-clamp"):
        envelope.envelopes(read_waveform(path, envelope.COLUMNS), Settings())


def test_missing_file_fails(tmp_path, capsys):
    assert envelope.main(["startup", "--file", str(tmp_path / "absent.dat")]) == 1
    assert envelope.main(["plot", str(tmp_path / "absent.dat"), str(tmp_path / "wake.png")]) == 1
    assert not (tmp_path / "wake.png").exists()
    assert "file not found" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "burst.dat"
    path.write_text(" time v(trig)\n 0 1 2\n")
    assert envelope.main(["startup", "--file", str(path)]) == 1
