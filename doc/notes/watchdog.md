# Trigger watchdog

The sequencer is clocked by TRIG, so a trigger that stops while EN is high would hold the macro awake, drawing 24.5 mA from VDD1 with TRIG stuck high or 46.8 mA from VDD2 with TRIG stuck low (ff_cold). A single malformed phase does harm sooner: one high phase of 1.5 periods took D1 to 8.06 V and D2 to 13.6 V at ff_cold, one missing rising edge took D2 to 10.78 V, and an extra pulse of 6 ns 0.2 period after a falling edge took D2 to 11.77 V (design review, fourth round). The watchdog (xschem/watchdog.sch) therefore watches every phase of TRIGD, high and low, against the trigger's previous period, and arms the trigger buffer only once a fraction of the period has passed since the last passed pulse fell.

When a phase passes about two thirds of the previous period, the watchdog sets a latch whose output TIMEOUT clears the sequencer like EN low and closes the TRIG gate. WAKE falls, PD rises and the chain is clamped in the order of the power-down block. The latch holds TIMEOUT until EN falls, so a trigger that resumes starts no pulse until EN falls and rises again, and the burst after that is a full one. An RC timer, the first design of this block, stays as the backstop for a trigger that stops before a period has been measured.

## Ports

| Pin | Direction | Function |
|---|---|---|
| TRIGD | in | trigger behind the TRIG gate |
| EN | in | enable pin, low clears the latch |
| WAKE | in | the sequencer's WAKE, high runs the watchdog |
| TIMEOUT | out | latched timeout, to the sequencer and the TRIG gate |
| ARM | out | to the trigger buffer, high lets the next rising edge pass |
| VDDL, VSS | supply | logic rail |

## Why a ratio of two ramps

An ordinary high phase lasts up to 0.56 period (55 % duty and one point of duty shift from a later delay trim), and D1 passes its 5.5 V rating after about 27.4 ns of high phase at ff_cold, because M1 stays on and the Ldc1 current grows. The trip must come between these, with PD high before 27.4 ns. An RC timer cannot hold that window: res_high_po and MIM move an RC product 1.65 times between low and high passives at one temperature, so a timer at 19 ns at ff_cold reads about 31 ns at the crossing of high passives (finding 28). Every time constant in this block therefore appears in a ratio. Matched capacitors charged through matched resistors of the same poly hold the previous period as a voltage, and a phase ramp charged through a shorter resistor meets that voltage after a fixed fraction of the period, whatever the sheet resistance and the MIM density. Both ramps charge toward VDDL from zero, so the exponential cancels and the fraction is the ratio of the resistor lengths.

## Circuit

| Part | Devices | Function |
|---|---|---|
| Pass | x1, x2 | PASS = TRIGD and ARM and WAKE, the pulse that the trigger buffer passes |
| Period toggle | x5, x6 | Q toggles on each rising edge of PASS, reset while WAKE is low |
| Leg timing | x7, m75 to m78, x20, x21 | Q_LATER follows Q by 1.5 to 3 ns. Leg A charges while Q_LATER is low and leg B while it is high, so each charges for exactly one period that starts after its reset |
| Period legs | r2, r3, c2, c3, m36, m37, m88, m89 | 538 um of res_high_po_0p69 into 0.4 pF each |
| Period reset | x9 to x11, m40, m42 | SWAP, between the edges of Q_LATE and Q_LATER, empties the leg that is about to charge, once the reference mux has moved to the other leg |
| Reference mux | m48 to m51 | REF is the leg that holds the last whole period. It goes on charging for the delay of Q_LATER, which ends long before any phase ramp comes near it |
| Phase ramps | r4, r7, c4, c6, m38, m67, m44, m45, m90, m91 | the high ramp charges while PASS is high, the low ramp from the fall of the passed pulse, each through 309 um (0.574 of r2) |
| Arm ramp | r5, c5, m39, m46, m92 | from the fall of the passed pulse, through 173 um (0.322 of r2) |
| Dump switches | m88 to m92 | each resistor's current goes to VSS while its ramp is not charging, so the feed node stays near the ramp's start and no charge is dumped onto the ramp when its switch closes |
| Comparators | m52 to m74, r6 | three PMOS-input comparators on a mirror of about 22 uA that WAKE turns on. The input pairs are lvt devices, 8 um by 0.5 um |
| Second stages | m79 to m87, x26 to x28 | an NMOS gain stage with a PMOS load from the same mirror, so the logic gets a full swing |
| Trip | x18, x23 to x25, x16, x17 | TRIP_NOW when either phase ramp passes REF, taken only once WATCH is set, and ORed with the backstop into the TIMEOUT latch |
| First period | x12 to x14 | VALID rises on the second passed edge, when a whole period is held. Until then FIRST forces ARM high |
| Arm latch | x15 | ARM follows the arm comparator while TRIGD is low and holds while it is high, so a rising edge passes whole or not at all |
| Backstop timer | m1 to m25, r1, c1 | the RC timer: empties at each rising edge, trips 77 to 143 ns after the last one |
| TIMEOUT latch | m26 to m35 | two NOR gates, set by SET and cleared by EN low, so the latch powers up clear |

The legs' RC is about 110 ns at tt, so the held period sits near 0.25 VDDL. The feed switches are NMOS, which pass that with margin at the lowest VDDL, and they are all 2 um so the legs stay matched. The resistors carry current whenever the block is awake, about 60 uA from VDDL in all, and none asleep, when every feed and dump switch is off.

The resistor ratios sit below the fractions, because the comparator, its second stage and the latch add 0.07 to 0.13 period to the trip and 0.04 to 0.10 period to the arm, most at ss_cold. That delay is the largest part of the spread over the corners. The arm ratio puts the arm between dropping every edge up to 0.35 period after the passed pulse fell and passing the shortest ordinary low phase (0.44 period).

## Results

The block bench benches/watchdog.sp drives TRIGD and WAKE through sky130_fd_sc_hd__buf_4 from 50 ohm, with TIMEOUT into the sequencer's input cell and 25 fF, and ARM into 10 fF. It runs three enables: eight periods at 55 % duty and then TRIGD stuck high; eight at 45 % duty and then stuck low; one pulse and then stuck high, before a period is held, which only the backstop can catch. WAKE falls 40 ns after each stop, as the sequencer lets it. The trip fraction is the phase from its last edge to TIMEOUT at VDDL/2 over the mean period, and the arm fraction is the time from each fall of a passed pulse to ARM at VDDL/2 over the period, from the third passed pulse on.

Each corner was run with `signoff sim signoff/yanpuls.toml watchdog --corner CORNER --samples 0`, the mismatch lines with `--samples 8`, and the crossings with `signoff sim signoff/crossings.toml watchdog --corner CROSSING --samples 0`, on the circuit of the commit that adds this table (r4 and r7 309 um, r5 173 um).

| Figure | Window | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| trip_high_fraction | 0.62 to 0.75 | 0.671 | 0.696 | 0.693 | 0.661 | 0.664 |
| trip_low_fraction | 0.62 to 0.75 | 0.666 | 0.694 | 0.687 | 0.659 | 0.662 |
| trip_high_ns at 33 MHz | | 20.33 | 21.09 | 20.99 | 20.03 | 20.12 |
| trip_low_ns at 33 MHz | | 20.18 | 21.04 | 20.83 | 19.96 | 20.06 |
| arm_earliest_fraction | at least 0.35 | 0.384 | 0.410 | 0.403 | 0.362 | 0.373 |
| arm_latest_fraction | at most 0.44 | 0.391 | 0.417 | 0.410 | 0.378 | 0.382 |
| backstop_ns | | 104.9 | 142.7 | 139.8 | 78.3 | 76.9 |
| latched_ua, TIMEOUT held with WAKE low | | 0.0093 | 0.0112 | 0.0150 | 0.0118 | 0.0092 |
| idle_ua, EN, WAKE and TRIGD low | | 0.0044 | 0.0043 | 0.0053 | 0.0059 | 0.0039 |

| Figure, 8 mismatch samples | ff_cold | ss_cold |
|---|---|---|
| trip_high_fraction | 0.650 to 0.679 (sigma 0.010) | 0.676 to 0.732 (sigma 0.018) |
| trip_low_fraction | 0.642 to 0.679 (sigma 0.011) | 0.656 to 0.724 (sigma 0.020) |
| arm_earliest_fraction | 0.357 to 0.389 | 0.386 to 0.440 |
| arm_latest_fraction | 0.370 to 0.399 | 0.392 to 0.4435 |

| Crossing | trip_high | trip_low | arm earliest | arm latest |
|---|---|---|---|---|
| ss_cold_hv | 0.665 | 0.663 | 0.384 | 0.390 |
| ff_hot_lv | 0.678 | 0.670 | 0.379 | 0.393 |
| ss_cold_rc_low | 0.705 | 0.704 | 0.416 | 0.423 |
| ss_hot_rc_low | 0.695 | 0.697 | 0.405 | 0.417 |
| ff_cold_rc_high | 0.648 | 0.649 | 0.362 | 0.373 |
| ff_hot_rc_high | 0.658 | 0.649 | 0.372 | 0.375 |

At 30 and 36 MHz (`--at tcycle=3.333e-8,2.778e-8`) the trip fractions read 0.655 to 0.703 and the arming 0.362 to 0.423 at ss_cold and ff_hot.

The trip moves little over the corners and crossings, because the period and the phase are held on the same kind of resistor and capacitor. What spread is left comes from the decision time of the comparator, its second stage and the logic, which is longest at ss_cold, and from the comparator offset over the ramp slope under mismatch. The arming is the tight figure. Its spread over the corners (0.362 at ff_hot to 0.417 at ss_cold) and under mismatch fills the window of 0.35 to 0.44, and the samples at ss_cold reach 0.4435. With r5 at 171 um the samples at ff_hot read 0.3458 to 0.3747 (earliest) and at ss_cold 0.3826 to 0.4402 (latest), both just outside. Doubling the arm comparator's tail and second stage (r5 171 um) moved ss_cold by 0.002 and ff_hot by 0.004 only, because the comparator is not the larger part of the delay. These are the three recorded attempts on the arming under mismatch, and the row at ff_cold, the corner that CI samples, is met. The trip at ff_cold, about 20.1 ns from the last edge, leaves PD high about 5 ns before D1 would pass 5.5 V in a high phase that ends just after the trip.

In the macro the block's 92 transistors and 26 kit cells, about seven times the RC timer's device count, make every transistor run of the pulser slower: a burst at tt took 1411 s of one core against 509 s with the RC timer in its place, the TRIG gate present in both (`signoff sim signoff/yanpuls.toml burst --corner tt --samples 0`, same tree, run side by side). The element, drain and gate peaks agreed within 0.001 V, and the supply power rose from 21.92 to 22.35 mW, the ramp resistors' current. Replacing the five ramp resistors by ideal resistors did not change the block bench's run time (85 s against 92 s), so the cost lies in the devices and their switching, not in the kit's voltage-dependent resistor model. A largest time step of 0.2 ns in the burst, en_drop and stuck-trigger decks, tried to win back time, made ngspice write time points that print alike at ten digits (2.3621212126e-06 twice in the burst at tt, CI run on a clean clone of commit b99a93e), which the waveform reader refuses, so every burst of that run failed its measurement, and those decks went back to 50 ps. The same repeated points came at 50 ps with KLU, four rows at 2.1969697 us where the second burst starts (burst at ss_hot and three mismatch samples at ss_cold, CI run on a clean clone of commit ce617c8, stopped before its end), so the waveform reader now keeps the last row of a repeated time and fails only on time that goes back. With that, the burst, en_drop and stuck-trigger decks hold 0.2 ns again, with the figures compared in the note Sign-off run time.

Where the time goes was read on the first 0.6 us of the burst deck at tt, five runs of the tree of commit 232e5a2 side by side, each with one part of the block taken out and its outputs held by sources (scratch copies, not kept). The whole macro took 191 s, 173 s without the comparators and their second stages, 165 s without the ramps and their switches, 164 s without the backstop, and 104 s without the 26 kit cells, against 54 s with the block replaced by two resistors (another set of five runs side by side, where the whole macro took 166 s). The kit cells' 176 transistors are therefore the largest part of the block's cost, and own logic with fewer devices is the next step to make the long benches cheaper. Two runs side by side of the same 0.6 us with and without `.option klu` took 176 s and 256 s, with 87517 and 87491 iterations, and the stuck-low deck at tt about 7.3 and 9.3 minutes with the same figures. KLU was nevertheless taken out of every deck again. In the CI run of commit ce617c8 the standby run at tt passed its 20 minute time-out with KLU (380 s without it, side by side), and in that of commit fc45691 the burst at ff_hot stopped at 254.5 ns on a time step too small at the branch of the sequencer's output bridge (a.xdut.xsequencer.aout), where the default solver runs through. Both CI runs were stopped before their end. Run times on this machine also depend on how many runs share it: the same deck took 187 s alone and 295 s with three others beside it.

## Design failures

### Mirror bias too slow to wake

The first bias ran the comparators' mirror from a much smaller current, and it did not settle within the first periods after WAKE rose, so the comparators of the first periods decided late. The mirror now runs at about 15 uA from r6 and the WAKE switch m53. No figure of the first bias was kept.

### Feed switch that could not pass the ramp

A first cut charged the ramps to a larger fraction of VDDL. An NMOS feed switch with its gate at VDDL passes only VDDL less a body-affected threshold, which clipped the ramp top at the slow corners and moved the trip late there. The RC was raised until the ramps stay near 0.3 VDDL.

### Period leg not fully emptied

The reset pulse of the period legs was first too short to empty the 0.4 pF leg, so the next held period read long and the trip came late. Two own inverters at L = 1 (m75 to m78) now set a pulse of about 1 ns, and the 4 um reset switches empty the leg within it.

### Delay cell that leaked

The reset pulse was first timed by sky130_fd_sc_hd__dlygate4sd3_1, which drew 0.3 uA asleep at ss_hot, a third of the whole macro's standby budget. The own inverters replaced it.

### Pull-up on the comparator outputs

The comparator outputs were first held high while asleep by a PFET to VDDL, which fed the input pair through the output node and drew current asleep. They are now held low by NMOS devices on WAKEB (m65, m66, m74).

### False trip on the first period

While no period is held, REF is an empty leg, and the trip comparator's output recovers from that state only within the second period. Before the WATCH latch, that recovery tripped the watchdog as VALID rose. WATCH is now set only once the trip comparator reads low with a period held.

### Wider input pair that would not recover

Input pairs of 16 um by 1 um cut the offset further, but their gate capacitance slowed the arm comparator's recovery after each reset, so the arm fraction read 1.0 and every ordinary edge but the first was dropped. The pairs are 8 um by 0.5 um.

### Comparator outputs that never reached a logic level

The first cut fed the logic straight from the comparators' first stages. A PMOS-input stage with an NMOS mirror load swings its output only up to its tail node, about the ramp voltage plus one PMOS gate-source voltage. With the ramps near 0.45 V and VDDL at 1.98 V, the high-phase comparator's output stood at 1.01 V, at the threshold of the NAND behind it, so TRIP_NOW sat between levels and WATCH was never set. At the crossing ff_hot_rc_high (fast devices, high passives, VDDL 1.98 V, 70 C) the block never tripped on the stuck-high phase, and at ff_cold_rc_high it tripped at 0.624 of the period against 0.690 at ff_cold. Both runs were `signoff sim signoff/crossings.toml watchdog --corner CROSSING --samples 0` on commit 82f0d06. Each comparator now has a second stage (m79 to m87) with a full swing.

### Charge step from the feed node

With the second stages in, the trip still moved with the passives: 0.663 at ff_hot_rc_high and 0.732 at ss_cold_rc_low, on the same commit with the second stages added. The debug run at ff_cold_rc_high showed each phase ramp jumping by about 65 mV as its feed switch closed, worth about 3 ns of ramp. While a switch is open no current flows in its resistor, so the resistor's own capacitance and the switch junction charge to VDDL, and the switch dumps that charge onto the ramp. The period legs hid their step, because their reset pulse came after their switch closed. The step in time grows with the resistor's length times its capacitance, so it was largest with high passives, and it grew when the resistors were lengthened by 1.3 to lower the ramps. Each resistor now steers its current to a dump switch while its ramp is not charging (m88 to m92), and the legs charge from one edge of Q_LATER to the next, after their reset. The trip then moved up to 0.74 to 0.80 of the period over the corners and the three crossings, which is the comparator delay alone, and the ratios were lowered to 0.574 and 0.322.
