from dataclasses import dataclass, field
from pathlib import Path

from .spice import BOARD, CELLS, osdi_file, run

COLUMNS = ("time", "v(trig)", "v(g1)", "v(d1)", "v(d2)", "v(elem)", "v(vdd2_b)", "i(vsup2)", "i(vmotion)")


@dataclass
class Chain:
    """One burst of the chain from the clamped state: trigger buffer, driver stage, output core, power-down block, board."""

    model: bool
    pulses: int = 32
    duty: float = 0.45
    tail: float = 20e-9
    step: float = 50e-12
    driver: str = ""
    core: str = ""
    # extra deck lines (variant cells, parameters) and control lines run before tran (alter)
    lines: list = field(default_factory=list)
    alters: list = field(default_factory=list)

    def cells(self):
        driver = self.driver or ("driver_stage_model" if self.model else "driver_stage")
        core = self.core or ("output_core_model" if self.model else "output_core")
        return driver, core

    def deck(self, header, netlist, parameters=None):
        driver, core = self.cells()
        kind = "smooth-switch model" if self.model else "transistors"
        lines = [
            f"* yanpuls chain, {self.pulses} pulses at {100 * self.duty:g} % duty, {kind}",
            f".include {header}",
            f".include {netlist}",
        ]
        if self.model:
            lines += [f".include {parameters}", f".include {CELLS}"]
        lines += [f".include {BOARD}", ""]
        lines += self.lines
        lines += [
            ".param tcycle={1/fop} tedge=0.4n tstart=150n",
            ".param twake={tstart - 0.5*tcycle}",
            f".param tclamp={{tstart + {self.pulses - 1}*tcycle + {self.duty}*tcycle + 1n}}",
            "",
            "xtrig trig fire vddl pd g1 vddl vss trig_buffer",
            f"xdriver g1 d1 vss {driver}",
            f"xoutput d1 d2 pd vss {core}",
            "cwire_d1 d1 vss 30f",
            "cwire_d2 d2 vss 40f",
            "cwire_pd pd vss 20f",
            "xpower wake pd lx1 lx2 vddl vdd1 vdd2 vss power_down",
            "",
            "* supplies ramped while wake is low; wake and fire rise half a cycle before the first trigger",
            "* and fall as the last pulse ends, as the sequencer moves them, each from 50 ohm",
            "vsupl vddl_b 0 pwl(0 0 50n {vdd})",
            "vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})",
            "vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})",
            "vwake wake_s 0 pwl(0 0 {twake} 0 {twake + tedge} {vdd} {tclamp} {vdd} {tclamp + tedge} 0)",
            "rwake wake_s wake 50",
            "vfire fire_s 0 pwl(0 0 {twake} 0 {twake + tedge} {vdd} {tclamp} {vdd} {tclamp + tedge} 0)",
            "rfire fire_s fire 50",
            f"vtrig trig_s 0 pulse(0 {{vdd}} {{tstart}} {{tedge}} {{tedge}} {{{self.duty}*tcycle - tedge}} {{tcycle}} {self.pulses})",
            "rtrig trig_s trig_b 50",
            "",
            "ren en_b 0 50",
            *(f"rnb{k} nb{k}_b 0 50" for k in range(6)),
            "",
            ".control",
        ]
        if self.model:
            lines.append(f"pre_osdi {osdi_file()}")
        lines.append("set num_threads=1")

        # the trapezoidal rule rings in the 16 GHz pin networks of the board. Gear takes a quarter of the steps for the same figures.
        if self.model:
            lines.append("option method=gear")
        lines += self.alters
        stop = 150e-9 + self.pulses / 33e6 + self.tail
        signals = " ".join(COLUMNS[1:])
        lines += [
            f"save {signals}",
            f"tran {self.step:g} {stop:.6g} 0 {self.step:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata chain.dat {signals}",
            ".endc",
            "",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def simulate(self, directory, header, netlist, parameters=None, name=None):
        directory = Path(directory)
        directory.mkdir(parents=True, exist_ok=True)
        name = name or ("model" if self.model else "transistor")
        folder = directory / name
        folder.mkdir(exist_ok=True)
        deck = folder / "chain.sp"
        deck.write_text(self.deck(header, netlist, parameters))
        _, seconds = run(deck)
        return folder / "chain.dat", seconds
