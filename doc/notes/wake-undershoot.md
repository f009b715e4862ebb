# Wake count set by the element's envelope undershoot

`make crossings` on commit 7796654 gave wake_cycles = 19 at ff_cold_rc_high (ff devices, high passives, 0 C, highest supplies), against 5 at every other crossing and corner. The 45 % burst was the one that missed.

## Cause

The element amplitude reaches 90 % of steady by the fourth or fifth trigger cycle and overshoots to about 1.57 times steady at cycle 8, because the motional branch of the element starts with no current and the L-match sees a light load until it has built up (2 Lm / Rm is about 145 ns). The envelope then swings back below steady and reaches its least value at cycle 18, after which it settles. Cycles are counted as the wake count does, with cycle 1 the trigger cycle in which EN rises. The burst counts wake up to the last cycle under 90 % of steady, so a swing-back under 0.9 sets the count at 19 cycles. The swing-back was 0.897 of steady at ff_cold_rc_high, 0.900 to 0.926 at the other crossings, and 0.905 to 0.914 at the sign-off corners, so the wake row held at the sign-off corners with almost no margin in this one cycle.

## Fix

A linear run of the network alone (a 33 MHz sine behind 20 to 50 ohm at D2, the board network of benches/board.sp, 72 cycles) showed that the swing-back is the ring of two coupled resonances, the series resonator with the L-match and the element's motional branch. Its depth falls as the loaded Q of the series resonator rises, because the drive to the match then builds more slowly than the motional current. Scaling L0 and C0 of the resonator at the same excess reactance (ωL0 − 1/(ωC0) = 112 ohm, so the Class E load at D2 is unchanged) gave, behind 20 ohm:

| L0 (uH) | C0 (pF) | Overshoot over steady | Least swing-back over steady |
|---|---|---|---|
| 1.5 | 24.3 | 1.87 | 0.886 |
| 2.8 | 10.3 | 1.72 | 0.896 |
| 4.0 | 6.73 | 1.61 | 0.913 |
| 5.5 | 4.69 | 1.50 | 0.931 |

A larger L0 also adds its Q = 30 loss (ωL0/30, 28 ohm at 4.0 uH against 19 ohm at 2.8 uH) in series with the 227 ohm load, so it costs element amplitude and efficiency, and it slows the rise. L0 = 4.0 uH with C0 = 6.73 pF was taken (commit de5665e), and `signoff sim signoff/crossings.toml burst --corner ff_cold_rc_high --samples 0` on the extracted core then gave:

| Figure | L0 2.8 uH (commit 7796654) | L0 4.0 uH (commit de5665e) |
|---|---|---|
| Least swing-back over steady, 45 % burst | 0.897 | 0.923 |
| Overshoot over steady, 45 % burst | 1.57 | 1.48 |
| wake_cycles | 19 | 5 |
| element_peak_v (V) | 7.91 | 7.61 |
| efficiency_pct | 71.7 | 69.3 |

At the sign-off corners the same change moved element_peak_v at ss_hot from 6.38 V to 6.15 V and efficiency_pct at tt from 70.0 % to 67.9 %, and wake_cycles at ss_hot from 5 to 6, because the 55 % burst's fifth cycle now reaches 0.898 of steady (`signoff sim signoff/yanpuls.toml burst --corner ss_hot --samples 0` and `--corner tt`, commit de5665e). `make crossings` on commit de5665e met every row at every crossing, with wake 5 cycles and a least swing-back of 0.923 (ff_cold_rc_high) to 0.943 (ss_hot_rc_low) of steady.
