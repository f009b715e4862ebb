import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cases import envelope as cases  # noqa: E402
from cases import synthetic  # noqa: E402
from measure import datasheet  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = [str(CASES / "limits.toml"), str(CASES / "core.limits.toml")]


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def arguments(tree, *extra):
    return [
        "--values", str(tree / "run" / "spec" / "values.csv"), str(tree / "core" / "spec" / "values.csv"),
        "--limits", str(tree / "limits.toml"), str(tree / "core.limits.toml"),
        *extra,
    ]


def render(tree):
    runs = [datasheet.read_values(tree / name / "spec" / "values.csv") for name in ("run", "core")]
    corners, limits = datasheet.read_limits(LIMITS)
    figures = datasheet.merge_values(runs)
    return runs, figures, corners, limits


def table_rows(text):
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return rows


def test_electrical_table(tree):
    _, figures, corners, limits = render(tree)
    text = datasheet.electrical_table(figures, corners, limits)
    assert text.splitlines()[0] == "| Figure | Limit | tt | ss_cold |"
    rows = table_rows(text)
    assert rows["Element peak (V)"] == ["at least 5.5", "7.31", "6.43"]
    assert rows["Drain peak (V)"] == ["at most 10.0", "7.48", "6.72"]
    assert rows["Wake (cycles)"] == ["at most 10", "5", "6"]
    assert rows["Standby (uA)"] == ["at most 1.0", "0.0003", "0.0123"]
    assert rows["Burst power (mW)"] == ["at most 35 at tt", "22.7", ""]
    assert rows["Trigger to peak delay (ns)"] == ["spread at most 1 (stretch)", "14.99", "15.68"]
    assert rows["LX1 least, EN falling at peak choke current (V)"] == ["at least -0.5 (own row)", "-0.009", "-0.031"]
    assert rows["Restart 0.3 us after EN falls: drain peak (V)"] == ["at most 10.0 (own row)", "7.36", "8.64"]
    assert rows["Restart 0.3 us after EN falls: fired pulses of 16"] == ["at least 16 and at most 16 (own row)", "16", "16"]
    assert rows["Core bench drain peak (V)"] == ["at most 10.0", "7.67", "6.53"]
    assert rows["Model against transistors, element amplitude (%)"] == ["at most 8", "0.15", "0.10"]
    assert rows["Sequencer hold slack, slow and fast, 5 % derate (ns)"] == ["at least 0 at tt", "0.14", ""]
    assert len(rows) == len(datasheet.ELECTRICAL)


@pytest.mark.parametrize("tt, ss, earliest, latest", [(14.0, 15.5, "14.00 at tt", "15.50 at ss_cold"), (15.5, 14.0, "14.00 at ss_cold", "15.50 at tt")])
def test_delay_spread_in_both_orders(tree, tt, ss, earliest, latest):
    _, figures, corners, limits = render(tree)
    figures[("delay_latest", "tt")] = (tt, "ns")
    figures[("delay_latest", "ss_cold")] = (ss, "ns")
    rows = table_rows(datasheet.timing_table(figures, corners, limits))
    assert rows["Trigger to peak delay, earliest corner (ns)"][0] == earliest
    assert rows["Trigger to peak delay, latest corner (ns)"][0] == latest
    assert rows["Trigger to peak delay, spread over the corners (ns)"][0] == "1.50, missed"
    assert rows["Wake under mismatch, 3 samples at ss_cold (cycles)"] == ["6 to 8", "at most 10 at ss_cold"]
    assert rows["TRIG stuck low, last edge to PD high under mismatch, 3 samples at ff_cold (ns)"] == [
        "62.4 to 64.0",
        "at least 60 and at most 152 at ff_cold",
    ]


def test_delay_spread_met(tree):
    _, figures, corners, limits = render(tree)
    figures[("delay_latest", "ss_cold")] = (15.4, "ns")
    rows = table_rows(datasheet.timing_table(figures, corners, limits))
    assert rows["Trigger to peak delay, spread over the corners (ns)"][0] == "0.41, met"


def test_netlists(tree):
    runs, *_ = render(tree)
    rows = table_rows(datasheet.netlist_table(runs))
    run, core = (str(tree / name / "spec" / "values.csv") for name in ("run", "core"))
    assert rows[run] == ["output_core", "driver_stage", "sky130_fd_sc_hd__buf_1"]
    assert rows[core] == ["output_core", "", ""]


def test_update_rewrites_regions_only(tree, capsys):
    page = tree / "page.md"
    before = page.read_text()
    assert datasheet.main(arguments(tree, "--update", str(page))) == 0
    after = page.read_text()
    assert "stale table" not in after
    assert "| Element peak (V) | at least 5.5 | 7.31 | 6.43 |" in after
    assert "<!-- generated: electrical, by make datasheet-tables (measure/datasheet.py) from " in after
    for text in ("Text before the tables.", "Text between the tables.", "Text after the tables."):
        assert after.count(text) == before.count(text) == 1
    assert after.count("<!-- end generated: ") == 3

    # a second run changes nothing
    assert datasheet.main(arguments(tree, "--update", str(page))) == 0
    assert page.read_text() == after
    assert "unchanged" in capsys.readouterr().out


def test_startup_table_picks_worst_in_both_orders(tree):
    first = tree / "bursts" / "tt"
    second = tree / "bursts" / "ss_cold"
    first.mkdir(parents=True)
    second.mkdir(parents=True)
    synthetic.write_table(first / "burst.dat", cases.waveforms((cases.FIRST, cases.SECOND)))
    synthetic.write_table(second / "burst.dat", cases.waveforms((cases.SECOND, cases.FIRST)))

    rows = table_rows(datasheet.startup_table(tree / "bursts", ["tt", "ss_cold"], datasheet.Settings()))
    assert rows["Largest amplitude at start-up (V)"] == ["9.60", "9.60"]
    assert rows["Largest amplitude over steady"] == ["1.60", "1.60"]
    assert rows["Cycle of the largest amplitude"] == ["7", "7"]
    assert rows["Steady amplitude, burst of the largest overshoot (V)"] == ["6.00", "6.00"]
    assert rows["Least amplitude after it, over steady"] == ["0.850", "0.850"]
    assert rows["Cycle of the least amplitude"] == ["11", "11"]


def test_missing_burst_fails(tree):
    with pytest.raises(MeasureError, match="file not found"):
        datasheet.startup_table(tree / "bursts", ["tt"], datasheet.Settings())


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda tree: (tree / "run" / "spec" / "values.csv").unlink(), "file not found"),
        (lambda tree: garble(tree / "run" / "spec" / "values.csv", "7.30578", "7.3o578"), "not a number"),
        (lambda tree: garble(tree / "run" / "spec" / "values.csv", "gate_peak,ss_cold,", "gate_peak,ff_cold,"), "no value of gate_peak at ss_cold"),
        (lambda tree: garble(tree / "run" / "spec" / "values.csv", "row,where,value", "row,corner,value"), "header"),
        (lambda tree: garble(tree / "run" / "spec" / "values.csv", "burst_power,tt,22.698,mW,schematic", "burst_power,tt,22.698,mW"), "fields"),
        (lambda tree: garble(tree / "run" / "spec" / "values.csv", "wake,tt,5.0", "wake,tt,5.0,cycles,schematic\nwake,tt,4.0"), "twice"),
        (lambda tree: garble(tree / "core" / "spec" / "values.csv", "core_drain_peak,tt,", "drain_peak,tt,"), "also in another run"),
        (lambda tree: garble(tree / "core.limits.toml", 'name = "ss_cold"', 'name = "ss_hot"'), "corners"),
        (lambda tree: garble(tree / "limits.toml", 'name = "lx2_en_drop"', 'name = "lx3_en_drop"'), "lx2_en_drop"),
        (lambda tree: (tree / "run" / "netlists" / "output_core.spice").write_text("* output_core\n"), "neither"),
        (lambda tree: garble(tree / "page.md", "<!-- end generated: timing -->", ""), "pair"),
        (lambda tree: garble(tree / "page.md", "netlists, by hand -->\n<!-- end generated: netlists", "startup, by hand -->\n<!-- end generated: startup"), "cannot render region startup"),
        (lambda tree: garble(tree / "page.md", "generated: netlists, by hand -->\n<!-- end generated: netlists", "generated: timing, by hand -->\n<!-- end generated: timing"), "2 times"),
        (lambda tree: (tree / "page.md").write_text("# Page\n"), "no generated region"),
    ],
)
def test_bad_input_fails_and_writes_nothing(tree, capsys, damage, message):
    page = tree / "page.md"
    other = tree / "other.md"
    other.write_text("<!-- generated: electrical, x -->\n<!-- end generated: electrical -->\n")
    damage(tree)
    before = page.read_text(), other.read_text()
    assert datasheet.main(arguments(tree, "--update", str(other), str(page))) == 1
    assert message in capsys.readouterr().err
    assert (page.read_text(), other.read_text()) == before
