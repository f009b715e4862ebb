# Tuning of the output stage and the driver damping

The first full run missed two rows at ff_hot: the drain peak read 10.11 V (limit 10.0) on the 45 % burst and the gate peak 5.62 V (limit 5.5) on the 55 % burst, where the gate peak is the first D1 swing after wake. With the burst duty measured over each burst's own cycles, the same circuit read 10.11 V and 5.67 V. The output stage then had 7.27 pF of MIM in Cp2 and Ldc2 of 2.04 uH, so ω²·Ldc2·Cp2 was about 0.70 and ωCp2·R about 0.37 at the 227 ohm that the match and the inductor losses present to the drain.

Each attempt below changed one thing on a copy of the tree and ran `signoff sim signoff/yanpuls.toml burst --corner CORNER --samples 0` on the schematic. Figures are the worse of the 45 % and 55 % bursts.

## Attempt 1: one element at a time, ff_hot

| Change | Drain peak (V) | Gate peak (V) | Element peak (V) | Efficiency (%) | Drain at M2 turn-on, 45 / 55 % (V) |
|---|---|---|---|---|---|
| none | 10.11 | 5.67 | 7.54 | 63.3 | not kept / 3.32 |
| Cp2 five MIM units (9.09 pF) | 9.03 | 5.67 | 7.96 | 68.7 | 0.08 / 1.81 |
| Cp2 three MIM units (5.45 pF) | 11.33 | 5.66 | 6.47 | 54.8 | 1.73 / 5.01 |
| Ldc2 1.8 uH | 10.62 | 5.67 | 7.46 | 61.4 | 0.51 / 3.65 |
| Ldc2 2.4 uH | 9.41 | 5.67 | 7.58 | 65.2 | 0.24 / 2.89 |
| L0 2.8 uH | 9.62 | 5.67 | 7.53 | 62.4 | 0.54 / 3.64 |
| L0 3.0 uH | 10.46 | 5.67 | 7.52 | 64.1 | 0.22 / 2.96 |

The drain peak follows ωCp2·R, which was well below the finite-feed value of 0.456. Five MIM units bring it to 0.46 and remove 1.1 V of drain peak. The gate peak does not move with the output network.

## Attempt 2: five Cp2 units, then the driver and the finite-feed point, ff_hot

| Change on top of five Cp2 units | Drain peak (V) | Gate peak (V) | Element peak (V) | Efficiency (%) |
|---|---|---|---|---|
| Ldc2 1.78 uH (ω²·Ldc2·Cp2 = 0.745) | 9.54 | 5.67 | 8.11 | 67.4 |
| Ldc2 1.78 uH and L0 2.8 uH (X = 0.5 R) | 9.05 | 5.67 | 8.12 | 66.9 |
| R1 3.6 kohm (L = 10 um) | 9.10 | 5.33 | 7.99 | 68.9 |
| R1 2.6 kohm (L = 7 um) | 9.14 | 4.97 | 8.02 | 69.0 |
| Cp1 three MIM units | 9.06 | 5.39 | 7.90 | 68.4 |
| Ldc1 4 uH | 9.59 | 6.09 | 8.01 | 68.9 |

A lower R1 damps the first D1 swing, whose excess over the steady swing comes from Ldc1 starting its first on-phase at zero current. The element peak does not fall with the lower R1.

## Attempt 3: the chosen set at three corners

Five Cp2 units, Ldc2 1.78 uH, L0 2.8 uH and R1 2.6 kohm.

| Corner | Drain peak (V) | Gate peak (V) | Element peak (V) | Efficiency (%) | Drain at M2 turn-on, 45 / 55 % (V) |
|---|---|---|---|---|---|
| tt | 7.74 | 4.68 | 7.35 | 68.9 | 0.26 / 1.70 |
| ss_cold | 6.73 | 4.18 | 6.48 | 69.6 | 0.52 / 1.30 |
| ff_hot | 9.05 | 4.97 | 8.21 | 67.4 | 0.09 / 2.28 |

R1 at 1.9 kohm (L = 5 um) gave 4.59 V of gate peak at ff_hot with the same drain and element figures. The chosen set keeps the output stage at the finite-feed point (ω²·Ldc2·Cp2 = 0.745, ωCp2·R = 0.46, X = 0.5 R) and leaves 0.95 V of drain margin and 0.53 V of gate margin at ff_hot. The drain still sits 1.3 to 2.3 V above ground when M2 turns on in the 55 % burst.

## LX2 ripple

The chosen set reads 0.105 V p-p of LX2 ripple at ff_hot, just over the 0.1 V budget of the plan (no row of the specification reads it). Raising the LX2 decap from 15 to 18 MIM units (27 to 33 pF) moved it to 0.1053 V in the same ff_hot burst, so the ripple current returns through HP2 and the VDD2 pin rather than the decap, whose reactance at 33 MHz is about 30 times the header's on-resistance. The decap stays at 15 units. A wider HP2 is the lever if the budget is to be met.
