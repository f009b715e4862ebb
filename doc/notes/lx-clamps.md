# Design failure: LX nodes ringing below ground at re-clamp

While a burst runs, HP1 and HP2 feed the chokes Ldc1 and Ldc2 from VDD1 and VDD2, and the 27 pF MIM decap on each LX node carries the choke ripple. At re-clamp PD rises, both headers open and the output core clamps D1 and D2 to VSS. The chokes still carry their burst current at that moment (up to about 20 mA in Ldc2 when EN falls as M2 turns off), and the next section shows where that current went in the first cut.

## Cause

With the headers open and no other path, the choke current could only come out of the LX decap. Each LX node then rang as a lightly damped LC tank (Ldc2 with 27 pF is 257 ohm), so LX swung well below ground and the pads' ESD diodes would have conducted. The first cut gave these minima (with the EN edge of en_drop at rising edge 17, 2 ns later than in the final deck, where Ldc2 carries slightly less current):

| Run | LX1 | LX2 |
|---|---|---|
| burst, tt | -1.08 V | -0.88 V |
| en_drop, tt | -0.77 V | -2.87 V |
| en_drop, ss_cold | -0.65 V | -1.87 V |
| en_drop, ss_hot | -0.55 V | -1.65 V |
| en_drop, ff_hot | -0.88 V | -3.90 V |
| en_drop, ff_cold | -0.95 V | -4.29 V |

## Fix

power_down now has an nFET clamp from each LX node to VSS (MCLAMP1, MCLAMP2, 200 um each). With its gate at 2.0 V and LX at -0.5 V, each clamp takes 30 mA at ss_cold and 24 mA at ss_hot, so the choke current decays in Ldc/R instead of ringing. A clamp must never be on while its header conducts, because VDD would then be shorted through the header and the clamp. Each clamp therefore has its own gate (CLAMP1, CLAMP2) instead of PD:

- At wake both clamp gates fall from BUF1, which leads PD by two stages, so they are below 0.6 V 0.5 to 0.8 ns before PD reaches half of VDD2 and before either header turns on.
- At re-clamp CLAMP2 rises only after HP2_ON, an inverter on PD, has seen PD high. CLAMP2 crosses 0.6 V 1.0 to 1.9 ns after PD.
- CLAMP1 waits for HP1_ON, which an nFET on the HP1 gate (GATE1) pulls low once GATE1 is near VDD1. GATE1 has only VDD1 of drive, so CLAMP1 follows PD by 2.7 ns at ff_hot but by 15 ns at ss_cold. A fixed delay would be either too short at ss or needlessly long at ff. Ldc1 carries a few mA at most, so LX1 moves little in that time.

## Other failures met

The first clamp drive left LX1 at -0.61 V in en_drop at ss_cold. GATE1 rose so slowly through the 100 um M18 that HP1 was still fading out 20 ns after PD rose, and LX1 had rung below ground before CLAMP1 closed. M18 is now 300 um, which puts CLAMP1 15 ns after PD at ss_cold and delays PD by less than 0.2 ns.

In the same first drive, CLAMP2 fell through 0.6 V at ff_hot just as HP2 began to conduct (27 uA in HP2 at that instant). The wake edge of the clamp driver was strengthened (M24 4 um, M26 12 um, M29 30 um). HP2 now carries under 1 nA when CLAMP2 crosses 0.6 V.

## Results

These are the figures of the first clamp drive, before the changes of the next section. They come from `signoff sim signoff/yanpuls.toml burst --corner C --samples 0` and `signoff sim signoff/yanpuls.toml en_drop --corner C --samples 0` with the drawn output core extracted and the other cells as schematics. Every locked row of the burst, standby and powerup benches held in the same runs, except that standby prints "not measured" at every corner but ff_hot (see below). The en_drop deck drops EN 2 ns before TRIG rising edge 17, mid-burst.

| Corner | burst LX1 | burst LX2 | en_drop LX1 | en_drop LX2 | Ldc2 at PD rise |
|---|---|---|---|---|---|
| tt | -0.049 V | -0.100 V | -0.009 V | -0.280 V | 19.1 mA |
| ss_cold | -0.056 V | -0.096 V | -0.031 V | -0.256 V | 17.1 mA |
| ss_hot | -0.047 V | -0.128 V | -0.019 V | -0.299 V | 16.9 mA |
| ff_hot | -0.055 V | -0.117 V | -0.004 V | -0.324 V | 21.6 mA |
| ff_cold | -0.048 V | -0.097 V | -0.005 V | -0.274 V | 21.7 mA |

Shoot-through was checked on copies of the en_drop deck at every corner and of the burst deck at ff_hot and ss_cold, which also save the clamp gates and the drain currents of the headers and the clamps. At no edge do a header and a clamp carry more than 0.011 uA at once, which is off-state leakage.

At tt, ss_cold, ss_hot and ff_cold the standby figure is below 1 nA (0.13 to 0.98 nA), which signoff took for a value printed without its prefix and left unjudged. The first cut shows the same at tt (0.29 nA), so the clamps did not cause it. The standby and powerup benches now list their figures in as_printed, because both are printed in uA and can sit below 1 nA.

# Design failure: LX clamps too late and too weak for trip currents

A trigger that stops while EN is high is re-clamped, by EN or by the watchdog, with the chokes at their stuck currents: up to 24.5 mA in Ldc1 with TRIG stuck high and 46.8 mA in Ldc2 with TRIG stuck low (ff_cold), against about 20 mA at the worst EN drop. The trigger buffer now holds M1 on through such a re-clamp (doc/notes/clamp-order.md), so Ldc1 keeps its current until it has decayed through the LX1 clamp.

## Cause

Stuck high, HP1 stops conducting soon after PD rises, and the Ldc1 current takes LX1 from VDD1 through 0 V in 1.2 to 2.3 ns over the corners. CLAMP1 waited for HP1_ON, an nFET on GATE1 that tripped only near VDD1, and GATE1 had only VDD1 of drive through M18, so CLAMP1 closed about 3.5 ns after PD at ff_cold and about 15 ns after PD at ss_cold. With the first clamp drive and M1 held on, LX1 reached -1.08 V at ff_cold, and -0.81 V there even with M1 opening at once. At ss_cold it reached -0.93 V with M40 below in place, while CLAMP1 still waited for HP1_ON. Stuck low at ff_cold, HP2 opens and the 46.8 mA of Ldc2 takes LX2 through 0 V in 1.25 ns, and the 200 um MCLAMP2 left LX2 at -0.54 V.

## Fix

- M40, an nFET follower from VDD1 with its gate on PD, lifts GATE1 to PD minus a threshold as PD rises, so HP1 is off 0.2 to 0.4 ns after PD crosses half of VDD2 at every corner. With PD low or VDD2 absent M40 is off, and once GATE1 is at VDD1 it carries no current. M18 still takes GATE1 the last part of the way and holds it at VDD1 without VDD2.
- Both clamp gates now rise from HEADERS_ON, an inverter on PD (the former HP2_ON, now 6/3 um for the load of both gates). HP1_ON (M30, M31) is gone.
- MCLAMP2 is 400 um, 79 mA at LX2 = -0.5 V with its gate at 2.4 V (ff_cold) and 50 mA with 2.0 V (ss_hot). Its driver doubled (M28, M29 60 um, M26 24 um, M27 6 um) and the HEADERS_ON side of its gate (M23 8 um, M25 4 um), so CLAMP2 closes as fast as before into twice the gate.
- MCLAMP1 stays 200 um (40 mA at -0.5 V at ff_cold against 24.5 mA). Its driver is M36 12 um, M37 6 um, M38 60 um, M39 30 um, and the HEADERS_ON side of its gate M33 8 um, M35 4 um.

## Timing and overlap

Taken from copies of the trig_stuck deck as it stood before its split (see Results below), one case each, with zero-volt sources in series with both headers and both clamps, on the final power-down netlist. Times are from EN falling at the pin: the header's current falling below 1 mA for good, the clamp gate reaching 1 V, and the LX node reaching 0 V.

| Corner | stuck high: HP1 off | CLAMP1 at 1 V | LX1 at 0 V | stuck low: HP2 off | CLAMP2 at 1 V | LX2 at 0 V |
|---|---|---|---|---|---|---|
| tt | 3.03 ns | 3.96 ns | 4.59 ns | 2.76 ns | 4.40 ns | 4.73 ns |
| ss_cold | 3.78 ns | 5.20 ns | 5.79 ns | 3.44 ns | 5.75 ns | 6.64 ns |
| ss_hot | 4.02 ns | 5.39 ns | 6.27 ns | 3.63 ns | 6.00 ns | 6.64 ns |
| ff_hot | 2.71 ns | 3.34 ns | 3.94 ns | 2.41 ns | 3.74 ns | 3.73 ns |
| ff_cold | 2.44 ns | 3.08 ns | 3.60 ns | 2.22 ns | 3.43 ns | 3.48 ns |

CLAMP1 closes 0.52 to 0.88 ns before LX1 reaches 0 V. At ff_hot and ff_cold CLAMP2 reaches 1 V only as LX2 crosses 0 V, and the clamp, already conducting below 1 V, holds LX2 at -0.32 V and -0.28 V. A header that still supplies current while its clamp sinks current shorts its supply. Over the whole of both runs at every corner (wake, re-clamp and the second clamp of each case) this current peaks at 0.26 mA for HP2 and CLAMP2 (ff_cold, stuck high, 1.4 ns after PD, as CLAMP2 empties the LX2 decap while HP2 fades) and 0.08 mA for HP1 and CLAMP1, and carries at most 0.10 pC in one run. At wake it peaks at 0.06 mA.

## Results

The figures come from `signoff sim signoff/yanpuls.toml BENCH --corner C --samples 0` on the final netlists, with the drawn output core extracted and the other cells as schematics. trig_stuck is the bench as it stood before its split into trig_stuck_high and trig_stuck_low (see doc/notes/clamp-order.md). It reads the least LX voltages from the moment TRIG stops to the end of each burst's window, so through the re-clamp by EN and the release of TRIG after it, and it ran without the watchdog.

| Corner | stuck high: Ldc1 | LX1 | LX2 | stuck low: Ldc2 | LX1 | LX2 | en_drop LX1 | en_drop LX2 |
|---|---|---|---|---|---|---|---|---|
| tt | 19.3 mA | -0.289 V | -0.013 V | 29.8 mA | -0.010 V | -0.205 V | -0.001 V | -0.148 V |
| ss_cold | 9.5 mA | -0.150 V | -0.011 V | 15.1 mA | -0.010 V | -0.119 V | -0.001 V | -0.137 V |
| ss_hot | 13.4 mA | -0.257 V | -0.015 V | 16.9 mA | -0.012 V | -0.161 V | -0.001 V | -0.164 V |
| ff_hot | 22.6 mA | -0.343 V | -0.018 V | 44.0 mA | -0.012 V | -0.322 V | -0.001 V | -0.168 V |
| ff_cold | 24.5 mA | -0.305 V | -0.017 V | 46.8 mA | -0.010 V | -0.281 V | -0.001 V | -0.139 V |

The choke currents are the VDD1 and VDD2 supply currents over the last three periods before EN falls. LX1 sits lowest while M1 holds Ldc1's current in the LX1 clamp, and it recovers as that current decays. The burst reads LX1 -0.044 V and LX2 -0.051 V at tt, -0.044 V and -0.047 V at ff_cold, after its re-clamps, against -0.049 V and -0.100 V at tt with the first clamp drive; it was not rerun at the other corners. Standby at ff_hot reads 0.012 uA and powerup at ff_hot 0.088 uA (0.074 uA before), in the window with VDD2 at 0.
