# Wake count set by the element's envelope undershoot

`make crossings` gave wake_cycles = 19 at ff_cold_rc_high (ff devices, high passives, 0 C, highest supplies), against 5 at every other crossing and corner. The 45 % burst was the one that missed.

## Cause

The element amplitude reaches 90 % of steady by the third or fourth trigger cycle and overshoots to about 1.57 times steady at cycle 7, because the motional branch of the element starts with no current and the L-match sees a light load until it has built up (2 Lm / Rm is about 145 ns). The envelope then swings back below steady and reaches its least value at cycle 17, after which it settles. The burst counts wake up to the last cycle under 90 % of steady, so a swing-back under 0.9 sets the count at 19 cycles. The swing-back is 0.897 of steady at ff_cold_rc_high, 0.900 to 0.926 at the other crossings, and 0.905 to 0.911 at the sign-off corners in the runs of this change, so the wake row holds at the sign-off corners with almost no margin in this one cycle.

## Fix

None yet. A slower start of the output stage (a soft start of LX2) would reduce both the overshoot and the swing-back, but the rise to 90 % of steady now relies on the overshoot, and a first-order rise with a 145 ns constant takes about eleven cycles to reach 90 %. The case stands in signoff/pending as crossing_wake.
