# Core bench started from a false operating point

The first version of the core bench (benches/core.sp) held LX1 and LX2 at their supplies and PD low from time zero. Its drain peaked at 13.2 V at tt, against 7.7 V in the burst.

## Cause

With FIRE high and TRIG low at the operating point, M1 is off, so D1 sits at VDD1 and M2 is on. Ldc2 then carries its full DC current, VDD2 over the choke's series resistance (about 180 mA at tt), and the first trigger turns M2 off against that current. Moving PD and the supplies to one cycle before the first trigger still let Ldc2 build up about 37 mA before that trigger, and the drain reached 10.5 V at tt and 13.4 V at ff_cold.

## Fix

The bench now follows the wake of the burst: D1 and D2 are clamped, and the supplies and PD switch half a cycle before the first trigger, as the sequencer and headers do. The drain then peaks at 7.91 V at tt and 9.34 V at ff_cold on the schematic core (`signoff sim signoff/output_core.toml core --corner C`), in line with the burst.

## Ideal feeds replaced

The fixed bench still drove LX1 and LX2 from ramped sources at the board side of the pins and PD from an ideal source, so ideal switches stood in for the headers and the PD buffer. It now holds the power-down block's schematic as well: the supplies ramp while WAKE is low, and WAKE and FIRE rise from 50 ohm half a cycle before the first trigger, so the headers, the LX decaps and the PD buffer are the real cells. The model bench's chain (model/chain.py) was changed the same way. The drain peak at ff_cold fell from 8.71 V to 8.56 V, the same as the burst's, because the header drop and the LX decaps now sit in the feed (`signoff sim signoff/output_core.toml core --corner tt,ff_cold`, extracted core).
