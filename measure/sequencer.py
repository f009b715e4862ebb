import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from .waveform import MeasureError, crossings, read_waveform

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = 33e6
PERIOD = 1.0 / FREQUENCY
START = 150e-9
EDGE = 0.4e-9
EN_DELAY = 1e-9
GAP_CYCLES = 3
TAIL_CYCLES = 3
ZERO_CYCLES = 8

# a G1 edge belongs to the TRIG edge that it follows within this time
MATCH_TIME = 0.25 * PERIOD
WIDTH_TOLERANCE = 1e-9

# PD must rise within this time of the TRIG falling edge that ends the last
# pulse, or of EN falling, because M2 turns on at that edge and holds the drain low
RECLAMP_BOUND = 5e-9
CLAMP_BOUND = 5e-9

# the watchdog trips on a phase of 0.62 to 0.75 period, high or low, and PD
# follows within 2.5 ns, so the re-clamp is read from the last TRIG edge of
# either kind. The earliest bound is the longest ordinary phase (55 % duty and
# one point of trim shift). A stopped trigger misses STOP_CYCLES rising edges, a
# long phase or a missing rising edge one, and TRIG may then run on with EN high.
TIMEOUT_EARLIEST = 17e-9
TIMEOUT_LATEST = 0.75 * PERIOD + 2.5e-9

# a trigger that stops after one passed pulse leaves no period held, so only the
# backstop timer can trip. It restarts at each rising edge and must trip within
# two to five periods of the last one, never inside an ordinary period.
BACKSTOP_EARLIEST = 2 * PERIOD
BACKSTOP_LATEST = 5 * PERIOD
STOP_CYCLES = 5
RESUME_CYCLES = 3

# a drain pulse is D2 above VDD2 while TRIG is high. The bump at clamp release,
# the ring after M2 turns on and the ring after EN falls stay in the low phase.
DRAIN_PULSE = 1.0
DRAIN_CLAMPED = 0.5

# element, in V: the specification's peak, and the swing allowed with NB = 0
ELEMENT_MIN = 5.5
ELEMENT_QUIET = 0.1
STEADY_CYCLES = 10

COLUMNS = ("time", "v(trig)", "v(en)", "v(xdut.g1)", "v(xdut.pd)", "v(d2)", "v(elem)")


@dataclass(frozen=True)
class Burst:
    count: int
    cut: int = 0
    phase: str = "rise"
    stop: str = ""
    after: int = 0
    missing: int = STOP_CYCLES
    resume: bool = False

    @property
    def passed(self):
        return self.after if self.stop else self.cut or self.count


@dataclass(frozen=True)
class Case:
    name: str
    bursts: tuple


CASES = (
    Case("n0", (Burst(0),)),
    Case("n1", (Burst(1),)),
    Case("n2", (Burst(2),)),
    Case("en_after_fall", (Burst(2, phase="fall"),)),
    Case("n32", (Burst(32),)),
    Case("n63", (Burst(63),)),
    Case("en_drop", (Burst(32, cut=6),)),
    Case("en_again", (Burst(3), Burst(3))),
    Case("stuck_high", (Burst(32, stop="high", after=6),)),
    Case("stuck_low", (Burst(32, stop="low", after=6),)),
    Case("timeout_again", (Burst(3, stop="low", after=1, resume=True), Burst(3))),
    Case("timeout_n63", (Burst(63, stop="high", after=2),)),
    Case("long_high", (Burst(8, stop="high", after=3, missing=1, resume=True), Burst(8))),
    Case("missing_rise", (Burst(8, stop="low", after=3, missing=1, resume=True), Burst(8))),
)


@dataclass(frozen=True)
class Scheduled:
    case: str
    burst: Burst
    enable: float
    disable: float


def burst_cycles(burst):
    """TRIG periods from the rising edge before EN to the end of the burst."""
    if burst.stop:
        return 1 + burst.after + burst.missing + (RESUME_CYCLES if burst.resume else 1)
    if burst.cut:
        return 1 + burst.cut
    if burst.count:
        return 1 + burst.count + TAIL_CYCLES
    return ZERO_CYCLES


def case_cycles(case):
    return sum(burst_cycles(burst) + GAP_CYCLES for burst in case.bursts)


def schedule(cases=CASES):
    """EN edges of every burst, in seconds. Rising edge j of TRIG is at START + j*PERIOD."""
    planned = []
    edge = 2
    for case in cases:
        for burst in case.bursts:
            offset = 0.5 if burst.phase == "fall" else 0.0
            enable = START + (edge + offset) * PERIOD + EN_DELAY
            cycles = burst_cycles(burst)
            if burst.cut:
                # a quarter period into the pulse that EN cuts
                disable = START + (edge + cycles + 0.25) * PERIOD
            else:
                disable = START + (edge + cycles) * PERIOD + EN_DELAY
            planned.append(Scheduled(case.name, burst, enable, disable))
            edge += cycles + GAP_CYCLES
    stop = START + (edge + 1) * PERIOD
    return planned, stop


def partition(cases, count):
    """Cases in count groups of about equal length. The longest case goes first, each
    into the group with the fewest cycles so far, and a group keeps the order of cases."""
    totals = [0] * count
    members = [[] for _ in range(count)]
    for case in sorted(cases, key=case_cycles, reverse=True):
        shortest = totals.index(min(totals))
        members[shortest].append(case.name)
        totals[shortest] += case_cycles(case)
    return tuple(tuple(case for case in cases if case.name in names) for names in members)


GROUPS = partition(CASES, 4)


def trigger_edges(planned, stop):
    """Rising and falling edges of TRIG, in seconds, on the grid of rising edge j at
    START + j*PERIOD and 50 % duty. A trigger that stops loses as many rising and
    falling edges as the burst has missing after the rise of its last passed pulse,
    high from that rise or low from the fall that ends the pulse. One missing edge of
    each kind makes a high phase of 1.5 periods, or a missing rising edge."""
    count = int(round((stop - START) / PERIOD))
    rising = set(range(count))
    falling = set(range(count))
    for item in planned:
        burst = item.burst
        if not burst.stop:
            continue
        last = int(round((item.enable - EN_DELAY - START) / PERIOD - (0.5 if burst.phase == "fall" else 0.0)))
        final = last + 1 + burst.after
        rising -= set(range(final + 1, final + 1 + burst.missing))
        held = final if burst.stop == "high" else final + 1
        falling -= set(range(held, held + burst.missing))
    rises = START + PERIOD * np.array(sorted(rising), dtype=float)
    falls = START + PERIOD * (np.array(sorted(falling), dtype=float) + 0.5)
    return rises, falls


def pwl(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def trigger_source(rises, falls):
    points = [(0.0, 0)]
    for time, level in sorted([(edge, "{vdd}") for edge in rises] + [(edge, 0) for edge in falls]):
        previous = "{vdd}" if level == 0 else 0
        points += [(time, previous), (time + EDGE, level)]
    lines = []
    for start in range(0, len(points), 8):
        lines.append(("vtrig trig_s 0 pwl(" if start == 0 else "+ ") + pwl(points[start:start + 8]))
    return "\n".join(lines) + ")\nrtrig trig_s trig_b 50"


def stimulus(planned, stop):
    """PWL sources of TRIG, EN and NB, driven from 50 ohm. NB changes only while EN is low."""
    enable = [(0.0, 0)]
    bits = [[(0.0, 0)] for _ in range(6)]
    for item in planned:
        enable += [(item.enable, 0), (item.enable + EDGE, "{vdd}")]
        enable += [(item.disable, "{vdd}"), (item.disable + EDGE, 0)]
        change = item.enable - PERIOD
        for bit in range(6):
            level = "{vdd}" if item.burst.count >> bit & 1 else 0
            previous = bits[bit][-1][1]
            if level != previous:
                bits[bit] += [(change, previous), (change + EDGE, level)]
    lines = [trigger_source(*trigger_edges(planned, stop))]
    lines += [f"ven en_s 0 pwl({pwl(enable)})", "ren en_s en_b 50"]
    for bit in range(6):
        lines += [f"vnb{bit} nb{bit}_s 0 pwl({pwl(bits[bit])})", f"rnb{bit} nb{bit}_s nb{bit}_b 50"]
    return "\n".join(lines) + "\n"


def edges(wave, name, level, rising=True):
    return crossings(wave.time, wave[name], level, rising)


def drain_cycles(time, values, rises, falls, level):
    """Indices of the TRIG cycles in which the drain rises above level while TRIG is high."""
    found = []
    for index, rise in enumerate(rises):
        ends = falls[falls > rise]
        if len(ends) == 0:
            break
        inside = (time >= rise) & (time <= ends[0])
        if np.any(values[inside] >= level):
            found.append(index)
    return found


def cycle_amplitudes(wave, name, start, cycles):
    amplitudes = []
    for cycle in range(cycles):
        begin = start + cycle * PERIOD
        amplitudes.append(0.5 * wave.peak_to_peak(name, begin, begin + PERIOD))
    return np.array(amplitudes)


@dataclass
class Levels:
    vddl: float
    vdd2: float


def check_burst(wave, item, window_end, levels):
    """Failures of one burst, as text. Counting runs from EN rising to window_end."""
    failures = []
    burst = item.burst
    logic = 0.5 * levels.vddl

    def fail(text):
        failures.append(f"{item.case}: {text}")

    enables = edges(wave, "v(en)", logic)
    enables = enables[(enables > item.enable - PERIOD / 4) & (enables < item.enable + PERIOD / 4)]
    if len(enables) != 1:
        raise MeasureError(f"{wave.source}: EN of {item.case} does not rise once near {item.enable:.4e} s")
    enable = enables[0]
    disables = edges(wave, "v(en)", logic, rising=False)
    disables = disables[(disables > enable) & (disables < window_end)]
    if len(disables) != 1:
        raise MeasureError(f"{wave.source}: EN of {item.case} does not fall once")
    disable = disables[0]

    trig_rises = edges(wave, "v(trig)", logic)
    trig_falls = edges(wave, "v(trig)", logic, rising=False)
    before = np.flatnonzero(trig_rises < enable)
    if len(before) == 0:
        raise MeasureError(f"{wave.source}: no TRIG edge before EN of {item.case}")
    last = before[-1]
    falls_before = trig_falls[trig_falls < enable]
    after_fall = len(falls_before) > 0 and falls_before[-1] > trig_rises[last]
    if after_fall != (burst.phase == "fall"):
        raise MeasureError(f"{wave.source}: EN of {item.case} is not in the {burst.phase} phase of TRIG")

    # gated pulses, each matched to the TRIG edge it passed
    g1_rises = edges(wave, "v(xdut.g1)", logic)
    g1_falls = edges(wave, "v(xdut.g1)", logic, rising=False)
    g1_rises = g1_rises[(g1_rises > enable) & (g1_rises < window_end)]
    passed = []
    for rise in g1_rises:
        index = np.flatnonzero((trig_rises <= rise) & (trig_rises > rise - MATCH_TIME))
        if len(index) == 0:
            fail(f"G1 rises at {rise:.4e} s with no TRIG edge before it")
        else:
            passed.append(int(index[-1]))
    expected = burst.passed
    wanted = list(range(last + 2, last + 2 + expected))
    if passed != wanted:
        fail(f"G1 passes {len(passed)} pulses on TRIG edges {offsets(passed, last)}, "
             f"expected {expected} on {offsets(wanted, last)}")

    # full width, so no runt, except the pulse that EN cuts
    held = None
    if burst.stop == "high" and last + 1 + burst.after < len(trig_rises):
        held = trig_rises[last + 1 + burst.after]
    for rise in g1_rises:
        if burst.cut and rise < disable < rise + PERIOD / 2:
            continue
        fall = g1_falls[g1_falls > rise]
        trig = trig_rises[trig_rises <= rise].max()
        # the pulse that TRIG holds high ends at the watchdog's re-clamp
        if held is not None and trig == held:
            continue
        trig_fall = trig_falls[trig_falls > trig]
        if len(fall) == 0 or len(trig_fall) == 0:
            fail(f"G1 pulse at {rise:.4e} s does not end")
            continue
        width, high = fall[0] - rise, trig_fall[0] - trig
        if abs(width - high) > WIDTH_TOLERANCE:
            fail(f"G1 pulse at {rise:.4e} s is {width * 1e9:.2f} ns wide, TRIG {high * 1e9:.2f} ns")

    # drain pulses, on the same TRIG cycles as the gated pulses
    time, (drain,) = wave.window(enable, window_end, "v(d2)")
    cycles = drain_cycles(time, drain, trig_rises, trig_falls, DRAIN_PULSE * levels.vdd2)
    # the pulse that EN cuts may end before the drain rises above VDD2
    if cycles != wanted and not (burst.cut and cycles == wanted[:-1]):
        fail(f"D2 pulses in {len(cycles)} cycles, TRIG edges {offsets(cycles, last)}, "
             f"expected {expected} on {offsets(wanted, last)}")

    # clamp release and re-clamp
    pd_level = 0.5 * levels.vdd2
    releases = edges(wave, "v(xdut.pd)", pd_level, rising=False)
    releases = releases[(releases > enable) & (releases < window_end)]
    clamps = edges(wave, "v(xdut.pd)", pd_level)
    clamps = clamps[(clamps > enable) & (clamps < window_end)]
    reclamp = None
    if burst.count == 0:
        if len(releases) or len(clamps) or wave.minimum("v(xdut.pd)", enable, window_end) < pd_level:
            fail("PD moves with NB = 0")
    elif len(releases) != 1 or len(clamps) != 1:
        fail(f"PD falls {len(releases)} and rises {len(clamps)} times, expected once each")
    else:
        opening = trig_falls[(trig_falls > trig_rises[last + 1])][0]
        first = trig_rises[last + 2]
        if not opening < releases[0] < first:
            fail(f"PD falls at {releases[0]:.4e} s, outside {opening:.4e} to {first:.4e} s")
        if burst.stop:
            reference = trig_rises[last + 1 + burst.after]
            if burst.after < 2:
                earliest, bound = BACKSTOP_EARLIEST, BACKSTOP_LATEST
            else:
                if burst.stop == "low":
                    reference = trig_falls[trig_falls > reference][0]
                earliest, bound = TIMEOUT_EARLIEST, TIMEOUT_LATEST
        elif burst.cut:
            reference, earliest, bound = disable, 0.0, CLAMP_BOUND
        else:
            final = trig_rises[last + 1 + burst.count]
            reference, earliest, bound = trig_falls[trig_falls > final][0], 0.0, RECLAMP_BOUND
        reclamp = clamps[0] - reference
        if not earliest < reclamp <= bound:
            fail(f"PD rises {reclamp * 1e9:.2f} ns after its edge, "
                 f"bound {earliest * 1e9:.0f} to {bound * 1e9:.1f} ns")
        elif not burst.cut:
            held = wave.maximum("v(d2)", clamps[0] + PERIOD, window_end)
            if held > DRAIN_CLAMPED * levels.vdd2:
                fail(f"D2 reaches {held:.2f} V after the re-clamp")

    # immediate clamp on EN low
    if burst.cut and wave.value_at("v(xdut.g1)", disable + CLAMP_BOUND) > logic:
        fail(f"G1 is still high {CLAMP_BOUND * 1e9:.1f} ns after EN falls")

    # element, for amplitude only
    if burst.count == 0:
        swing = wave.peak_to_peak("v(elem)", enable, window_end)
        if swing > ELEMENT_QUIET:
            fail(f"element swings {swing:.3f} V with NB = 0")
    elif burst.count >= 32 and not burst.cut and not burst.stop:
        final = trig_rises[last + 1 + burst.count]
        amplitude = cycle_amplitudes(wave, "v(elem)", final - (STEADY_CYCLES - 1) * PERIOD, STEADY_CYCLES).min()
        if amplitude < ELEMENT_MIN:
            fail(f"element amplitude {amplitude:.2f} V before the re-clamp, at least {ELEMENT_MIN} V")
    return failures, reclamp


def offsets(indices, last):
    if not indices:
        return "none"
    shifted = [index - last for index in indices]
    if shifted == list(range(shifted[0], shifted[0] + len(shifted))):
        return f"{shifted[0]} to {shifted[-1]}" if len(shifted) > 1 else f"{shifted[0]}"
    return ", ".join(map(str, shifted))


def check_run(wave, planned, levels):
    """Failures, the re-clamp delays of the bursts that end normally, those of the
    watchdog's phase trips and those of its backstop, each in run order."""
    failures = []
    reclamps = []
    timeouts = []
    backstops = []
    for position, item in enumerate(planned):
        window_end = planned[position + 1].enable if position + 1 < len(planned) else wave.end
        found, reclamp = check_burst(wave, item, window_end, levels)
        failures += found
        if reclamp is None:
            continue
        if not item.burst.stop:
            reclamps.append(reclamp)
        elif item.burst.after < 2:
            backstops.append(reclamp)
        else:
            timeouts.append(reclamp)
    return failures, reclamps, timeouts, backstops


def read_levels(header):
    text = Path(header).read_text(errors="replace")
    found = {}
    for name in ("vdd", "vdd2"):
        values = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text)
        if not values:
            raise MeasureError(f"{header}: no .param {name}")
        found[name] = float(values[-1])
    return Levels(found["vdd"], found["vdd2"])


def assembly(chain):
    text = (ROOT / "spice" / "yanpuls.spice").read_text()
    if chain == "model":
        for cell in ("driver_stage", "output_core"):
            text, count = re.subn(rf"(?m)^(x\S+ .*) {cell}\s*$", rf"\1 {cell}_model", text)
            if count != 1:
                raise MeasureError(f"spice/yanpuls.spice: {count} instances of {cell}, expected 1")
    return text


def cosim_wrapper(folder):
    """The d_cosim sequencer with its image linked into the run folder, since
    ngspice lowers the case of a path in sim_args."""
    image = ROOT / "build" / "sequencer" / "sequencer.vvp"
    if not image.is_file():
        raise MeasureError(f"{image}: not built (make sequencer)")
    link = folder / "sequencer_image.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "spice" / "sequencer.spice").read_text()
    text, count = re.subn(r"\$ROOT/build/sequencer/sequencer\.vvp", f"./{link.name}", text)
    if count != 1:
        raise MeasureError("spice/sequencer.spice: the d_cosim image path is not found once")
    return text


def simulation_errors(text):
    pattern = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small.*|simulation\(s\) aborted.*|"
                         r"unable to open input file.*|no such command.*")
    return [match.group(0).strip() for match in pattern.finditer(text)]


def prepare_group(folder, cases, header, netlist, chain, model_lines, control_lines, step):
    planned, stop = schedule(cases)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "assembly.spice").write_text(assembly(chain))
    (folder / "sequencer.spice").write_text(cosim_wrapper(folder))
    (folder / "stimulus.spice").write_text(stimulus(planned, stop))
    template = Template((ROOT / "benches" / "sequencer" / "chain.sp").read_text())
    deck = template.substitute(
        header=header, netlist=netlist, model=model_lines, control=control_lines, root=ROOT,
        stop=f"{stop:.6e}", step=step,
    )
    (folder / "chain.sp").write_text(deck)
    (folder / "sequencer.dat").unlink(missing_ok=True)
    return planned


def group_error(folder, returncode):
    text = (folder / "chain.log").read_text(errors="replace")
    errors = simulation_errors(text)
    if returncode or errors:
        return f"{folder}/chain.log: ngspice exit {returncode}: {'; '.join(errors[:2])}"
    return None


def analysis_time(folder):
    text = (folder / "chain.log").read_text(errors="replace")
    times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    return float(times[-1]) if times else None


def run_chain(folder, header, netlist, chain, model_lines, control_lines, step, groups=GROUPS):
    """Every group in its own folder and ngspice process, side by side. Returns the
    name, schedule, waveform and CPU time of each group."""
    runs = []
    for number, cases in enumerate(groups, 1):
        name = f"group{number}"
        planned = prepare_group(folder / name, cases, header, netlist, chain, model_lines, control_lines, step)
        runs.append((name, folder / name, planned))

    # a group still running when this fails or is interrupted is killed on the way out
    processes = []
    try:
        for _, path, _ in runs:
            with open(path / "chain.log", "w") as log:
                processes.append(subprocess.Popen(["ngspice", "-b", "chain.sp"], cwd=path, stdout=log,
                                                  stderr=subprocess.STDOUT))
        returncodes = [process.wait() for process in processes]
    finally:
        for process in processes:
            if process.poll() is None:
                process.kill()
                process.wait()

    errors = [group_error(path, code) for (_, path, _), code in zip(runs, returncodes)]
    errors = [error for error in errors if error]
    if errors:
        raise MeasureError("; ".join(errors))
    return [(name, planned, read_waveform(path / "sequencer.dat", COLUMNS), analysis_time(path))
            for name, path, planned in runs]


def reset_test(image):
    image = Path(image)
    if not image.is_file():
        raise MeasureError(f"{image}: not built")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    if done.returncode or len(found) != 1:
        raise MeasureError(f"{image.name}: exit {done.returncode}, {len(found)} results: {done.stdout[-300:]}")
    return int(found[0])


RESET_IMAGES = (
    ROOT / "build" / "sequencer" / "sequencer_reset_tb.vvp",
    ROOT / "build" / "flow" / "sequencer_reset_gl.vvp",
)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.sequencer",
        description="Self-checking bench of the burst sequencer around the chain, and its reset tests.",
    )
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--chain", choices=("model", "transistors"), default="model")
    parser.add_argument("--step", default="0.25n")
    arguments = parser.parse_args(argv)
    for name in ("dir", "header", "netlist"):
        if not getattr(arguments, name):
            parser.error(f"--{name} is needed outside signoff")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        unknown = sum(reset_test(image) for image in RESET_IMAGES)
        folder = Path(arguments.dir)
        model_lines, control_lines = "", ""
        if arguments.chain == "model":
            model_lines, control_lines = model_setup(folder, arguments.header, arguments.netlist)
        levels = read_levels(arguments.header)
        groups = run_chain(folder, arguments.header, arguments.netlist, arguments.chain,
                           model_lines, control_lines, arguments.step)
        failures, reclamps, timeouts, backstops, times = [], [], [], [], []
        for name, planned, wave, cpu in groups:
            found, group_reclamps, group_timeouts, group_backstops = check_run(wave, planned, levels)
            failures += [f"{name} {failure}" for failure in found]
            reclamps += group_reclamps
            timeouts += group_timeouts
            backstops += group_backstops
            times.append(cpu)
    except MeasureError as error:
        print(f"measure.sequencer: error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"miss {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {unknown}")
    if reclamps:
        print(f"reclamp_delay_ns = {1e9 * max(reclamps):.4g}")
    if timeouts:
        print(f"timeout_reclamp_min_ns = {1e9 * min(timeouts):.4g}")
        print(f"timeout_reclamp_max_ns = {1e9 * max(timeouts):.4g}")
    if backstops:
        print(f"backstop_reclamp_max_ns = {1e9 * max(backstops):.4g}")
    if None not in times:
        print(f"chain_cpu_s = {sum(times):.4g}")
    return 0


def model_setup(folder, header, netlist):
    """Fit the chain model at the corner of the header, as the model bench does, and
    return its deck lines and control lines."""
    osdi = ROOT / "build" / "model" / "switch.osdi"
    if not osdi.is_file():
        raise MeasureError(f"{osdi}: not built (make model)")
    folder = folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    with open(folder / "characterise.log", "w") as log:
        done = subprocess.run([sys.executable, "-m", "model.characterise", str(folder)], cwd=ROOT,
                              env=environment, stdout=log, stderr=subprocess.STDOUT)
    parameters = folder / "model_params.spice"
    if done.returncode or not parameters.is_file():
        raise MeasureError(f"{folder}/characterise.log: the model fit failed (exit {done.returncode})")
    lines = f".include {parameters}\n.include {ROOT / 'model' / 'cells.spice'}"
    # gear, since trapezoidal steps ring in the pin networks of the board
    control = f"pre_osdi {osdi}\noption method=gear"
    return lines, control


if __name__ == "__main__":
    sys.exit(main())
