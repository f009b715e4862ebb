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

The figures below come from `signoff sim signoff/yanpuls.toml burst --corner C --samples 0` and `signoff sim signoff/yanpuls.toml en_drop --corner C --samples 0` with the drawn output core extracted and the other cells as schematics. Every locked row of the burst, standby and powerup benches held in the same runs, except that standby prints "not measured" at every corner but ff_hot (see below). The en_drop deck drops EN 2 ns before TRIG rising edge 17, mid-burst.

| Corner | burst LX1 | burst LX2 | en_drop LX1 | en_drop LX2 | Ldc2 at PD rise |
|---|---|---|---|---|---|
| tt | -0.049 V | -0.100 V | -0.009 V | -0.280 V | 19.1 mA |
| ss_cold | -0.056 V | -0.096 V | -0.031 V | -0.256 V | 17.1 mA |
| ss_hot | -0.047 V | -0.128 V | -0.019 V | -0.299 V | 16.9 mA |
| ff_hot | -0.055 V | -0.117 V | -0.004 V | -0.324 V | 21.6 mA |
| ff_cold | -0.048 V | -0.097 V | -0.005 V | -0.274 V | 21.7 mA |

Shoot-through was checked on copies of the en_drop deck at every corner and of the burst deck at ff_hot and ss_cold, which also save the clamp gates and the drain currents of the headers and the clamps. At no edge do a header and a clamp carry more than 0.011 uA at once, which is off-state leakage.

At tt, ss_cold, ss_hot and ff_cold the standby figure is below 1 nA (0.13 to 0.98 nA), which signoff took for a value printed without its prefix and left unjudged. The first cut shows the same at tt (0.29 nA), so the clamps did not cause it. The standby and powerup benches now list their figures in as_printed, because both are printed in uA and can sit below 1 nA.
