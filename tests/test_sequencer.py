import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from cases import sequencer as cases  # noqa: E402
from cases import synthetic  # noqa: E402
from measure import sequencer  # noqa: E402
from measure.waveform import MeasureError, read_waveform  # noqa: E402

LEVELS = sequencer.Levels(cases.VDDL, cases.VDD2)


def measured(tmp_path, **slips):
    planned, stop = sequencer.schedule()
    path = synthetic.write_table(tmp_path / "sequencer.dat", cases.ideal(planned, stop, **slips))
    wave = read_waveform(path, sequencer.COLUMNS)
    return sequencer.check_run(wave, planned, LEVELS)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return measured(tmp_path_factory.mktemp("clean"))


def test_ideal_sequence_passes(clean):
    failures, reclamps, timeouts, backstops = clean
    assert failures == []
    assert len(reclamps) == 11
    assert max(reclamps) == pytest.approx(cases.PD_DELAY, abs=0.05e-9)
    assert timeouts == pytest.approx([cases.TIMEOUT] * 5, abs=0.05e-9)
    assert backstops == pytest.approx([cases.BACKSTOP], abs=0.05e-9)


def test_extra_pulse_counts_in_every_burst(tmp_path):
    failures, _, _, _ = measured(tmp_path, extra_pulse=1)
    missed = {failure.split(":")[0] for failure in failures if "G1 passes" in failure}
    assert missed == {"n1", "n2", "en_after_fall", "n32", "n63", "en_drop", "en_again",
                      "stuck_high", "stuck_low", "timeout_again", "timeout_n63", "long_high", "missing_rise"}
    assert any(failure.startswith("n32: D2 pulses in 33 cycles") for failure in failures)


def test_reclamp_on_rising_edge_fails(tmp_path):
    failures, reclamps, _, _ = measured(tmp_path, clamp_on_rise=True)
    late = [failure for failure in failures if "PD rises" in failure]
    assert len(late) == 10
    assert max(reclamps) == pytest.approx(0.5 * sequencer.PERIOD + cases.PD_DELAY, abs=0.05e-9)


@pytest.mark.parametrize("step", [0.05e-9, -0.05e-9])
def test_latest_reclamp_in_either_order(tmp_path, step):
    failures, reclamps, _, _ = measured(tmp_path, delay_step=step)
    assert failures == []
    planned, _ = sequencer.schedule()
    delays = [cases.PD_DELAY + step * position for position, item in enumerate(planned)
              if item.burst.count and not item.burst.stop]
    assert reclamps == pytest.approx(delays, abs=0.05e-9)
    assert max(reclamps) == pytest.approx(max(delays), abs=0.05e-9)


def test_runt_pulse_fails(tmp_path):
    failures, _, _, _ = measured(tmp_path, runt=True)
    assert any("n32" in failure and "wide" in failure for failure in failures)


def test_element_swing_without_pulses_fails(tmp_path):
    failures, _, _, _ = measured(tmp_path, element_swing=True)
    assert [failure for failure in failures if failure.startswith("n0:")] == [
        next(failure for failure in failures if failure.startswith("n0:"))
    ]
    assert "element swings" in next(failure for failure in failures if failure.startswith("n0:"))


TIMED_OUT = ["stuck_high", "stuck_low", "timeout_again", "timeout_n63", "long_high", "missing_rise"]
PHASE_TRIPS = ["stuck_high", "stuck_low", "timeout_n63", "long_high", "missing_rise"]


@pytest.mark.parametrize("timeout", [16e-9, 26e-9])
def test_timeout_outside_its_window_fails(tmp_path, timeout):
    failures, _, timeouts, _ = measured(tmp_path, timeout=timeout)
    missed = [failure.split(":")[0] for failure in failures]
    assert missed == PHASE_TRIPS
    assert all("PD rises" in failure for failure in failures)
    assert timeouts == pytest.approx([timeout] * 5, abs=0.05e-9)


@pytest.mark.parametrize("backstop", [55e-9, 160e-9])
def test_backstop_outside_its_window_fails(tmp_path, backstop):
    # one passed pulse leaves no period held, so that stop is timed by the backstop
    failures, _, timeouts, backstops = measured(tmp_path, backstop=backstop)
    assert [failure.split(":")[0] for failure in failures] == ["timeout_again"]
    assert "PD rises" in failures[0]
    assert backstops == pytest.approx([backstop], abs=0.05e-9)
    assert timeouts == pytest.approx([cases.TIMEOUT] * 5, abs=0.05e-9)


def test_low_stop_is_timed_from_its_falling_edge(tmp_path):
    # read from the rising edge instead, 17.5 ns would be 32.7 ns and fail
    failures, _, timeouts, _ = measured(tmp_path, timeout=17.5e-9)
    assert failures == []
    assert timeouts == pytest.approx([17.5e-9] * 5, abs=0.05e-9)


@pytest.mark.parametrize("step", [0.7e-9, -0.7e-9])
def test_timeout_range_in_either_order(tmp_path, step):
    failures, _, timeouts, _ = measured(tmp_path, timeout=21e-9, timeout_step=step)
    assert failures == []
    wanted = [21e-9 + step * position for position in range(5)]
    assert timeouts == pytest.approx(wanted, abs=0.05e-9)
    assert min(timeouts) == pytest.approx(min(wanted), abs=0.05e-9)
    assert max(timeouts) == pytest.approx(max(wanted), abs=0.05e-9)


def test_pulse_after_timeout_fails(tmp_path):
    failures, _, _, _ = measured(tmp_path, pulse_after_timeout=True)
    missed = {failure.split(":")[0] for failure in failures if "G1 passes" in failure}
    assert missed == set(TIMED_OUT)


def test_partial_burst_after_timeout_fails(tmp_path):
    failures, _, _, _ = measured(tmp_path, remaining_after_timeout=True)
    missed = [failure for failure in failures if "G1 passes" in failure]
    assert [failure.split(":")[0] for failure in missed] == ["timeout_again", "long_high", "missing_rise"]
    assert "G1 passes 5 pulses" in missed[1]
    assert "expected 8" in missed[1]


def test_trigger_stops_high_and_low():
    planned, stop = sequencer.schedule()
    rises, falls = sequencer.trigger_edges(planned, stop)
    period = sequencer.PERIOD
    high = next(item for item in planned if item.case == "stuck_high")
    low = next(item for item in planned if item.case == "stuck_low")
    held = rises[rises < high.enable][-1] + (1 + high.burst.after) * period
    assert falls[falls > held][0] - held == pytest.approx((sequencer.STOP_CYCLES + 0.5) * period)
    assert rises[rises > held][0] - held == pytest.approx((sequencer.STOP_CYCLES + 1) * period)
    final = rises[rises < low.enable][-1] + (1 + low.burst.after) * period
    assert falls[falls > final][0] - final == pytest.approx(0.5 * period)
    assert rises[rises > final][0] - final == pytest.approx((sequencer.STOP_CYCLES + 1) * period)
    # one long high phase, and one missing rising edge, each followed by TRIG running
    long_high = next(item for item in planned if item.case == "long_high")
    missing = next(item for item in planned if item.case == "missing_rise")
    held = rises[rises < long_high.enable][-1] + (1 + long_high.burst.after) * period
    assert falls[falls > held][0] - held == pytest.approx(1.5 * period)
    assert rises[rises > held][0] - held == pytest.approx(2 * period)
    final = rises[rises < missing.enable][-1] + (1 + missing.burst.after) * period
    low = falls[falls > final][0]
    assert low - final == pytest.approx(0.5 * period)
    assert rises[rises > final][0] - low == pytest.approx(1.5 * period)
    assert rises[(rises > final) & (rises < missing.disable)].size == sequencer.RESUME_CYCLES
    # a running trigger elsewhere, with edges that alternate
    merged = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    assert all(first[1] != second[1] for first, second in zip(merged, merged[1:]))


def test_drain_counts_high_phases_only():
    period = 10.0
    time = np.linspace(0.0, 50.0, 5001)
    rises = period * np.arange(5)
    falls = rises + 0.5 * period
    # pulses in the high phases of cycles 1 and 3, a larger bump in the low phase of cycle 2
    values = np.zeros_like(time)
    for start, peak in ((10.5, 6.0), (30.5, 3.0), (26.0, 9.0)):
        inside = (time >= start) & (time < start + 3.0)
        values[inside] = peak * np.sin(np.pi * (time[inside] - start) / 3.0)
    assert sequencer.drain_cycles(time, values, rises, falls, level=2.2) == [1, 3]
    assert sequencer.drain_cycles(time, values, rises, falls, level=4.0) == [1]


def test_stimulus_sets_nb_before_each_enable():
    planned, stop = sequencer.schedule()
    text = sequencer.stimulus(planned, stop)
    assert text.count("pwl(") == 8
    assert "rtrig trig_s trig_b 50" in text
    assert "rnb5 nb5_s nb5_b 50" in text
    n63 = next(item for item in planned if item.case == "n63")
    assert n63.disable - n63.enable == pytest.approx((1 + 63 + sequencer.TAIL_CYCLES) * sequencer.PERIOD)


def test_groups_hold_every_case_once():
    names = [case.name for group in sequencer.GROUPS for case in group]
    assert sorted(names) == sorted(case.name for case in sequencer.CASES)
    assert len(names) == len(set(names))
    assert len(sequencer.GROUPS) == 4
    assert sequencer.partition(sequencer.CASES, 4) == sequencer.GROUPS


def test_groups_are_about_equally_long():
    lengths = [sum(map(sequencer.case_cycles, group)) for group in sequencer.GROUPS]
    assert sum(lengths) == sum(map(sequencer.case_cycles, sequencer.CASES))
    assert max(lengths) <= 1.1 * sum(lengths) / len(lengths)


@pytest.mark.parametrize("group", sequencer.GROUPS, ids=lambda group: group[0].name)
def test_group_schedule_is_self_consistent(group):
    planned, stop = sequencer.schedule(group)
    period = sequencer.PERIOD
    assert [item.case for item in planned] == [case.name for case in group for _ in case.bursts]
    assert stop == pytest.approx(sequencer.START + (3 + sum(map(sequencer.case_cycles, group))) * period)
    assert planned[0].enable > sequencer.START + period
    for item, following in zip(planned, planned[1:] + [None]):
        assert item.enable < item.disable
        assert item.disable < (following.enable - period if following else stop)
    rises, falls = sequencer.trigger_edges(planned, stop)
    assert rises[-1] < stop and falls[-1] < stop
    assert sequencer.stimulus(planned, stop).count("pwl(") == 8


def test_ideal_groups_pass(tmp_path):
    reclamps, timeouts, backstops = [], [], []
    for number, group in enumerate(sequencer.GROUPS):
        planned, stop = sequencer.schedule(group)
        path = synthetic.write_table(tmp_path / f"group{number}.dat", cases.ideal(planned, stop))
        wave = read_waveform(path, sequencer.COLUMNS)
        failures, group_reclamps, group_timeouts, group_backstops = sequencer.check_run(wave, planned, LEVELS)
        assert failures == []
        reclamps += group_reclamps
        timeouts += group_timeouts
        backstops += group_backstops
    assert len(reclamps) == 11
    assert timeouts == pytest.approx([cases.TIMEOUT] * 5, abs=0.05e-9)
    assert backstops == pytest.approx([cases.BACKSTOP], abs=0.05e-9)


FAKE_NGSPICE = """#!/bin/sh
echo started > started.txt
case "$PWD" in
  */group3) echo "Error: no convergence"; exit 1;;
esac
echo "Total analysis time (seconds) = 2"
"""


@pytest.fixture
def fake_chain(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{sequencer.os.environ['PATH']}")
    monkeypatch.setattr(sequencer, "assembly", lambda chain: "")
    monkeypatch.setattr(sequencer, "cosim_wrapper", lambda folder: "")
    return tmp_path / "run"


def test_failed_group_fails_the_bench(fake_chain):
    with pytest.raises(MeasureError, match="group3/chain.log: ngspice exit 1"):
        sequencer.run_chain(fake_chain, "header.spice", "netlist.spice", "model", "", "", "0.25n")
    for number in range(1, 5):
        assert (fake_chain / f"group{number}" / "started.txt").is_file()


def test_group_without_waveform_fails_the_bench(fake_chain):
    groups = sequencer.GROUPS[:2]
    with pytest.raises(MeasureError, match="group1/sequencer.dat: file not found"):
        sequencer.run_chain(fake_chain, "header.spice", "netlist.spice", "model", "", "", "0.25n", groups)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_waveform(tmp_path / "sequencer.dat", sequencer.COLUMNS)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "sequencer.dat"
    path.write_text(" time v(trig)\n 0.0 zero\n")
    with pytest.raises(MeasureError):
        read_waveform(path, sequencer.COLUMNS)


def test_enable_that_never_rises_fails(tmp_path):
    planned, stop = sequencer.schedule()
    columns = cases.ideal(planned, stop)
    columns["v(en)"] = np.zeros_like(columns["time"])
    path = synthetic.write_table(tmp_path / "sequencer.dat", columns)
    wave = read_waveform(path, sequencer.COLUMNS)
    with pytest.raises(MeasureError, match="does not rise once"):
        sequencer.check_run(wave, planned, LEVELS)


def test_reset_result_must_be_printed_once(tmp_path):
    with pytest.raises(MeasureError, match="not built"):
        sequencer.reset_test(tmp_path / "absent.vvp")
