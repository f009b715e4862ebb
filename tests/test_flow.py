import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from cases import flow as cases  # noqa: E402
from measure import flow  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

SLACKS = {("setup", "slow"): 8.79, ("hold", "slow"): 0.70, ("setup", "fast"): 10.7, ("hold", "fast"): 0.14}


def figures(folder):
    return dict(flow.flow_figures(folder))


def test_known_report(tmp_path):
    found = figures(cases.write_build(tmp_path, SLACKS))
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(8.79)
    assert found["hold_slack_ns"] == pytest.approx(0.14)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.70)


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_in_either_order(tmp_path, worse):
    better = "fast" if worse == "slow" else "slow"
    slacks = {("setup", worse): -0.25, ("setup", better): 1.5, ("hold", worse): 0.3, ("hold", better): -0.05}
    found = figures(cases.write_build(tmp_path, slacks))
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(-0.05)


def test_violations_add_up(tmp_path):
    found = figures(cases.write_build(tmp_path, SLACKS, drc=3, antenna=2))
    assert found["route_violations"] == 5


def test_missing_report_fails(tmp_path):
    cases.write_build(tmp_path, SLACKS)
    (tmp_path / "timing.rpt").unlink()
    with pytest.raises(MeasureError, match="not found"):
        flow.flow_figures(tmp_path)


def test_missing_corner_fails(tmp_path):
    slacks = {key: value for key, value in SLACKS.items() if key != ("hold", "fast")}
    with pytest.raises(MeasureError, match="no hold slack at the fast corner"):
        flow.flow_figures(cases.write_build(tmp_path, slacks))


def test_garbled_report_fails(tmp_path):
    cases.write_build(tmp_path, SLACKS)
    (tmp_path / "timing.rpt").write_text("setup slow 8.79\nhold slow INF\n")
    with pytest.raises(MeasureError, match="unreadable"):
        flow.flow_figures(tmp_path)


def test_missing_derate_fails(tmp_path):
    sdc = cases.SDC.replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(MeasureError, match="late derate"):
        flow.flow_figures(cases.write_build(tmp_path, SLACKS, sdc=sdc))


def test_missing_route_metric_fails(tmp_path):
    cases.write_build(tmp_path, SLACKS)
    (tmp_path / "logs" / flow.STAGE / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(MeasureError, match="no number"):
        flow.flow_figures(tmp_path)
