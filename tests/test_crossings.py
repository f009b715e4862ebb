import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import crossings  # noqa: E402

LIMITS = """
[[spec]]
name = "element_peak"
figure = "burst.element_peak_v"
min = 5.5
unit = "V"

[[spec]]
name = "wake"
figure = "burst.wake_cycles"
max = 10
unit = "cycles"

[[spec]]
name = "burst_power"
figure = "burst.supply_power_mw"
max = 35
unit = "mW"
corners = ["tt"]
"""

# element peak, wake and power of each run folder
RUNS = {
    "tt_rm_1600.0": (6.11, 22, 19.1),
    "ss_hot_rm_1600.0": (5.28, 22, 15.0),
    "tt_rm_2400.0": (7.90, 5, 23.0),
    "ss_hot_rm_2400.0": (6.90, 6, 18.0),
}


def write_runs(root, runs=RUNS):
    for folder, (peak, wake, power) in runs.items():
        path = root / "runs" / "spec" / "burst" / folder
        path.mkdir(parents=True)
        (path / "post.log").write_text(
            f"element_peak_v = {peak}\nwake_cycles = {wake}\nsupply_power_mw = {power}\n"
        )
    limits = root / "limits.toml"
    limits.write_text(LIMITS)
    tree = root / "tree.txt"
    tree.write_text("0123abc\n M benches/board.sp\n")
    return root / "runs", limits, tree


def table_of(root, capsys, at=("rm=1600", "rm=2400"), corners=("tt", "ss_hot")):
    runs, limits, tree = write_runs(root)
    arguments = ["table", "--runs", str(runs), "--limits", str(limits), "--benches", "burst",
                 "--corners", *corners, "--tree", str(tree)]
    if at:
        arguments += ["--at", *at]
    status = crossings.main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def tables(text):
    # rows of each table under its heading, without the header lines
    found = {}
    heading = None
    for line in text.splitlines():
        if line.startswith("With "):
            heading = line
            found[heading] = []
        elif line.startswith("| ") and not line.startswith("| Row "):
            found[heading].append(line)
    return found


def test_one_table_for_each_setting(tmp_path, capsys):
    status, out, err = table_of(tmp_path, capsys)
    assert status == 1
    assert err.splitlines() == [
        "crossings: error: element_peak missed at ss_hot with rm = 1600: 5.28, at least 5.5 V",
        "crossings: error: wake missed at tt with rm = 1600: 22, at most 10 cycles",
        "crossings: error: wake missed at ss_hot with rm = 1600: 22, at most 10 cycles",
    ]
    assert out.startswith("Tree: commit 0123abc with uncommitted changes (benches/board.sp).")

    found = tables(out)
    assert list(found) == ["With rm = 1600:", "With rm = 2400:"]
    assert found["With rm = 1600:"] == [
        "| element_peak | burst.element_peak_v | at least 5.5 V | 6.11 met | 5.28 **missed** |",
        "| wake | burst.wake_cycles | at most 10 cycles | 22 **missed** | 22 **missed** |",
        "| burst_power | burst.supply_power_mw | at most 35 mW at tt | 19.1 met | 15 not bound |",
    ]
    assert found["With rm = 2400:"][:2] == [
        "| element_peak | burst.element_peak_v | at least 5.5 V | 7.9 met | 6.9 met |",
        "| wake | burst.wake_cycles | at most 10 cycles | 5 met | 6 met |",
    ]


def test_settings_in_the_other_order(tmp_path, capsys):
    status, out, err = table_of(tmp_path, capsys, at=("rm=2400", "rm=1600"))
    assert status == 1
    assert "missed at tt with rm = 1600" in err
    found = tables(out)
    assert list(found) == ["With rm = 2400:", "With rm = 1600:"]
    assert found["With rm = 2400:"][1] == "| wake | burst.wake_cycles | at most 10 cycles | 5 met | 6 met |"
    assert found["With rm = 1600:"][1] == "| wake | burst.wake_cycles | at most 10 cycles | 22 **missed** | 22 **missed** |"


def test_setting_without_runs_fails(tmp_path, capsys):
    status, out, err = table_of(tmp_path, capsys, at=("rm=1800",))
    assert status == 1
    assert "**no figure**" in out
    assert "burst at tt with rm = 1800: no run folder" in err
    assert "tt_rm_1800.0" in err


def test_plain_corner_folders_are_not_settings(tmp_path, capsys):
    status, _, err = table_of(tmp_path, capsys, at=())
    assert status == 1
    assert "burst at tt: no run folder" in err


def test_garbled_figure_fails(tmp_path, capsys):
    runs, limits, _ = write_runs(tmp_path)
    log = runs / "spec" / "burst" / "ss_hot_rm_2400.0" / "post.log"
    log.write_text(log.read_text().replace("wake_cycles = 6", "wake_cycles = six"))
    status = crossings.main(["table", "--runs", str(runs), "--limits", str(limits), "--benches", "burst",
                             "--corners", "tt", "ss_hot", "--at", "rm=2400"])
    err = capsys.readouterr().err
    assert status == 1
    assert "wake_cycles = six is not a number" in err


@pytest.mark.parametrize("text", ["rm", "rm=", "=1600", "rm=1.6k", "rm=nan", "1rm=1600"])
def test_garbled_setting_fails(tmp_path, capsys, text):
    runs, limits, _ = write_runs(tmp_path)
    with pytest.raises(SystemExit) as error:
        crossings.main(["table", "--runs", str(runs), "--limits", str(limits), "--benches", "burst",
                        "--corners", "tt", "--at", text])
    assert error.value.code == 2
    assert "--at" in capsys.readouterr().err


def test_every_bound_row_met_passes(tmp_path, capsys):
    status, out, err = table_of(tmp_path, capsys, at=("rm=2400",))
    assert status == 0, err
    assert err == ""
    # power beyond its own corner is printed but not judged
    assert tables(out)["With rm = 2400:"][2] == "| burst_power | burst.supply_power_mw | at most 35 mW at tt | 23 met | 18 not bound |"


def test_stretch_miss_does_not_fail(tmp_path, capsys):
    runs, limits, _ = write_runs(tmp_path)
    limits.write_text(LIMITS.replace('corners = ["tt"]', 'stretch = true').replace("max = 35", "max = 20"))
    status = crossings.main(["table", "--runs", str(runs), "--limits", str(limits), "--benches", "burst",
                             "--corners", "tt", "ss_hot", "--at", "rm=2400"])
    output = capsys.readouterr()
    assert status == 0, output.err
    assert "| 23 **missed** (stretch) | 18 met (stretch) |" in output.out



# element peak, wake and power at two parameters, in the folders signoff names by parameter
CM_RUNS = {
    "tt_cm_1.53e-13_rm_2400.0": (8.40, 5, 26.0),
    "ss_hot_cm_1.53e-13_rm_2400.0": (7.10, 12, 20.0),
    "tt_cm_1.69e-13_rm_2000.0": (6.50, 6, 22.0),
    "ss_hot_cm_1.69e-13_rm_2000.0": (5.60, 7, 17.0),
}


def cm_table(root, capsys, at, worst=None, runs=None):
    first, limits, tree = write_runs(root / "rm")
    second, _, _ = write_runs(root / "cm", CM_RUNS)
    arguments = ["table", "--runs", *(runs or (str(first), str(second))), "--limits", str(limits),
                 "--benches", "burst", "--corners", "tt", "ss_hot", "--tree", str(tree), "--at", *at]
    if worst:
        arguments += ["--worst", *worst]
    status = crossings.main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


@pytest.mark.parametrize("case", ["cm=1.53e-13,rm=2400", "rm=2400,cm=1.53e-13"])
def test_two_parameters_in_either_order(tmp_path, capsys, case):
    status, out, err = cm_table(tmp_path, capsys, ("rm=2400", case))
    assert status == 1
    name = case.replace("=", " = ").replace(",", ", ")
    assert err.splitlines() == [f"crossings: error: wake missed at ss_hot with {name}: 12, at most 10 cycles"]
    found = tables(out)
    assert list(found) == ["With rm = 2400:", f"With {name}:"]
    assert found[f"With {name}:"][:2] == [
        "| element_peak | burst.element_peak_v | at least 5.5 V | 8.4 met | 7.1 met |",
        "| wake | burst.wake_cycles | at most 10 cycles | 5 met | 12 **missed** |",
    ]


def test_run_in_two_folders_fails(tmp_path, capsys):
    write_runs(tmp_path / "again", CM_RUNS)
    folders = [str(tmp_path / name / "runs") for name in ("cm", "rm", "again")]
    status, _, err = cm_table(tmp_path, capsys, ("cm=1.69e-13,rm=2000",), runs=folders)
    assert status == 1
    assert "burst at tt with cm = 1.69e-13, rm = 2000: run folders" in err
    assert "both hold it" in err


def test_case_in_no_folder_names_every_folder(tmp_path, capsys):
    status, out, err = cm_table(tmp_path, capsys, ("cm=1.53e-13,rm=2000",))
    assert status == 1
    assert "**no figure**" in out
    assert "rm/runs/spec/burst/tt_cm_1.53e-13_rm_2000.0 or " in err
    assert "cm/runs/spec/burst/tt_cm_1.53e-13_rm_2000.0" in err


def worst_lines(text):
    lines = text.split("Worst bound corner of each case:\n\n", 1)[1].splitlines()
    return lines[2:]


def test_worst_corner_of_each_case(tmp_path, capsys):
    status, out, err = cm_table(tmp_path, capsys, ("rm=1600", "cm=1.69e-13,rm=2000", "rm=2400"),
                                worst=("element_peak", "wake", "burst_power"))
    assert status == 1
    assert out.split("Worst bound corner of each case:\n\n", 1)[1].splitlines()[0] == (
        "| Case | element_peak (at least 5.5 V) | wake (at most 10 cycles) | burst_power (at most 35 mW at tt) |"
    )
    # least element peak and most wake, whichever corner comes first; power at tt alone
    assert worst_lines(out) == [
        "| rm = 1600 | 5.28 at ss_hot **missed** | 22 at tt **missed** | 19.1 at tt |",
        "| cm = 1.69e-13, rm = 2000 | 5.6 at ss_hot | 7 at ss_hot | 22 at tt |",
        "| rm = 2400 | 6.9 at ss_hot | 6 at ss_hot | 23 at tt |",
    ]


def test_worst_corner_in_the_other_corner_order(tmp_path, capsys):
    first, limits, tree = write_runs(tmp_path / "rm")
    status = crossings.main(["table", "--runs", str(first), "--limits", str(limits), "--benches", "burst",
                             "--corners", "ss_hot", "tt", "--at", "rm=2400", "rm=1600",
                             "--worst", "wake", "element_peak"])
    out = capsys.readouterr().out
    assert status == 1
    assert worst_lines(out) == [
        "| rm = 2400 | 6 at ss_hot | 6.9 at ss_hot |",
        "| rm = 1600 | 22 at ss_hot **missed** | 5.28 at ss_hot **missed** |",
    ]


def test_worst_with_a_missing_figure(tmp_path, capsys):
    runs, limits, _ = write_runs(tmp_path)
    log = runs / "spec" / "burst" / "tt_rm_2400.0" / "post.log"
    log.write_text(log.read_text().replace("wake_cycles = 5\n", ""))
    status = crossings.main(["table", "--runs", str(runs), "--limits", str(limits), "--benches", "burst",
                             "--corners", "tt", "ss_hot", "--at", "rm=2400", "--worst", "wake", "element_peak"])
    output = capsys.readouterr()
    assert status == 1
    assert "wake_cycles is not printed" in output.err
    assert worst_lines(output.out) == ["| rm = 2400 | **no figure** | 6.9 at ss_hot |"]


@pytest.mark.parametrize("row, message", [("drain_peak", "no row of that name"), ("pulses", "not both")])
def test_worst_of_an_unusable_row_fails(tmp_path, capsys, row, message):
    runs, limits, _ = write_runs(tmp_path)
    limits.write_text(LIMITS + '\n[[spec]]\nname = "pulses"\nfigure = "burst.wake_cycles"\nmin = 0\nmax = 32\n')
    status = crossings.main(["table", "--runs", str(runs), "--limits", str(limits), "--benches", "burst",
                             "--corners", "tt", "--at", "rm=2400", "--worst", row])
    assert status == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text", ["rm=2400,rm=2000", "rm=2400,", "rm=2400,cm", "rm=2400,cm=0.153p", ",rm=2400"])
def test_garbled_case_fails(tmp_path, capsys, text):
    runs, limits, _ = write_runs(tmp_path)
    with pytest.raises(SystemExit) as error:
        crossings.main(["table", "--runs", str(runs), "--limits", str(limits), "--benches", "burst",
                        "--corners", "tt", "--at", text])
    assert error.value.code == 2
    assert "--at" in capsys.readouterr().err
