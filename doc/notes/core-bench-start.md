# Core bench started from a false operating point

The first version of the core bench (benches/core.sp) held LX1 and LX2 at their supplies and PD low from time zero. Its drain peaked at 13.2 V at tt, against 7.7 V in the burst.

## Cause

With FIRE high and TRIG low at the operating point, M1 is off, so D1 sits at VDD1 and M2 is on. Ldc2 then carries its full DC current, VDD2 over the choke's series resistance (about 180 mA at tt), and the first trigger turns M2 off against that current. Moving PD and the supplies to one cycle before the first trigger still let Ldc2 build up about 37 mA before that trigger, and the drain reached 10.5 V at tt and 13.4 V at ff_cold.

## Fix

The bench now follows the wake of the burst: D1 and D2 are clamped, and the supplies and PD switch half a cycle before the first trigger, as the sequencer and headers do. The drain then peaks at 7.91 V at tt and 9.34 V at ff_cold on the schematic core (`signoff sim signoff/output_core.toml core --corner C`), in line with the burst.
