from dataclasses import dataclass, field
from pathlib import Path

from .spice import BOARD, CELLS, osdi_file, run

COLUMNS = ("time", "v(trig)", "v(g1)", "v(d1)", "v(d2)", "v(elem)", "v(lx2_b)", "i(vsup2)", "i(vmotion)")


@dataclass
class Chain:
    """One burst of the chain from the clamped state: trigger buffer, driver stage, output core, board."""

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
            ".param tcycle={1/fop} tedge=0.4n tstart=50n",
            ".param twake={tstart - 0.5*tcycle}",
            f".param tclamp={{tstart + {self.pulses - 1}*tcycle + {self.duty}*tcycle + 1n}}",
            "",
            "xtrig trig fire g1 vddl vss trig_buffer",
            f"xdriver g1 d1 vss {driver}",
            f"xoutput d1 d2 pd vss {core}",
            "cwire_d1 d1 vss 30f",
            "cwire_d2 d2 vss 40f",
            "cwire_pd pd vss 20f",
            "",
            "* headers close and pd falls half a cycle before the first trigger; pd rises as the last pulse ends",
            "vsupl vddl_b 0 {vdd}",
            "vsup1 lx1_b 0 pwl(0 0 {twake} 0 {twake + 2n} {vdd1})",
            "vsup2 lx2_b 0 pwl(0 0 {twake} 0 {twake + 2n} {vdd2})",
            "vfire fire 0 {vdd}",
            "vpd pd 0 pwl(0 {vdd2} {twake} {vdd2} {twake + tedge} 0 {tclamp} 0 {tclamp + tedge} {vdd2})",
            f"vtrig trig_s 0 pulse(0 {{vdd}} {{tstart}} {{tedge}} {{tedge}} {{{self.duty}*tcycle - tedge}} {{tcycle}} {self.pulses})",
            "rtrig trig_s trig_b 50",
            "",
            "ren en_b 0 50",
            *(f"rnb{k} nb{k}_b 0 50" for k in range(6)),
            "rvdd1 vdd1_b 0 1k",
            "rvdd2 vdd2_b 0 1k",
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
        stop = 50e-9 + self.pulses / 33e6 + self.tail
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
