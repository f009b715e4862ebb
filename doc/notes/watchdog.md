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

An ordinary high phase lasts up to 0.56 period (55 % duty and one point of duty shift from a later delay trim), and D1 passes its 5.5 V rating after about 27.4 ns of high phase at ff_cold, because M1 stays on and the Ldc1 current grows. The trip must come between these, with PD high before 27.4 ns. An RC timer cannot hold that window: res_high_po and MIM move an RC product 1.65 times between low and high passives at one temperature, so a timer at 19 ns at ff_cold reads about 31 ns at the crossing of high passives (finding 28). Every time constant in this block therefore appears in a ratio. Matched capacitors charged through matched resistors of the same poly hold the previous period as a voltage, and a phase ramp charged through a resistor of 0.66 times the length meets that voltage after 0.66 of the period, whatever the sheet resistance and the MIM density.

## Circuit

| Part | Devices | Function |
|---|---|---|
| Pass | x1, x2 | PASS = TRIGD and ARM and WAKE, the pulse that the trigger buffer passes |
| Period toggle | x5, x6 | Q toggles on each rising edge of PASS, reset while WAKE is low |
| Period legs | r2, r3, c2, c3, m36, m37 | c2 charges while Q is low and c3 while Q is high, each for one whole period from VDDL through 414 um of res_high_po_0p69 |
| Period reset | x7, x9 to x11, m75 to m78, m40, m42 | a pulse of about 1 ns after each toggle empties the leg that is about to charge, once the reference mux has moved to the other leg |
| Reference mux | m48 to m51 | REF is the leg that holds the last whole period |
| Phase ramps | r4, r7, c4, c6, m38, m67, m44, m45 | the high ramp charges while PASS is high, the low ramp from the fall of the passed pulse, each through 273 um (0.66 of r2) |
| Arm ramp | r5, c5, m39, m46 | from the fall of the passed pulse, through 148 um (0.357 of r2) |
| Comparators | m52 to m74, r6 | three PMOS-input comparators on a 15 uA mirror that WAKE turns on. The input pairs are lvt devices, 8 um by 0.5 um |
| Trip | x18, x23 to x25, x16, x17 | TRIP_NOW when either phase ramp passes REF, taken only once WATCH is set, and ORed with the backstop into the TIMEOUT latch |
| First period | x12 to x14 | VALID rises on the second passed edge, when a whole period is held. Until then FIRST forces ARM high |
| Arm latch | x15 | ARM follows the arm comparator while TRIGD is low and holds while it is high, so a rising edge passes whole or not at all |
| Backstop timer | m1 to m25, r1, c1 | the RC timer: empties at each rising edge, trips 77 to 143 ns after the last one |
| TIMEOUT latch | m26 to m35 | two NOR gates, set by SET and cleared by EN low, so the latch powers up clear |

The ramps stay near 0.3 VDDL, because the period legs' RC is about 85 ns. The feed switches are NMOS, which pass that voltage with margin at the lowest VDDL, and they are all 2 um so the legs stay matched. Every resistor carries current only while its ramp charges, so the block draws only leakage asleep and with TIMEOUT latched.

The arm threshold of 0.357 sits where an extra edge up to 0.35 period after the passed pulse fell is dropped and the shortest ordinary low phase (0.44 period) passes. The comparator and the latch add 0.01 to 0.05 period, which the sizing of r5 allows for.

## Results

The block bench benches/watchdog.sp drives TRIGD and WAKE through sky130_fd_sc_hd__buf_4 from 50 ohm, with TIMEOUT into the sequencer's input cell and 25 fF, and ARM into 10 fF. It runs three enables: eight periods at 55 % duty and then TRIGD stuck high; eight at 45 % duty and then stuck low; one pulse and then stuck high, before a period is held, which only the backstop can catch. WAKE falls 40 ns after each stop, as the sequencer lets it. The trip fraction is the phase from its last edge to TIMEOUT at VDDL/2 over the mean period, and the arm fraction is the time from each fall of a passed pulse to ARM at VDDL/2 over the period, from the third passed pulse on.

Each corner was run with `signoff sim signoff/yanpuls.toml watchdog --corner CORNER --samples 0` on commit 9221132 with the block bench's largest time step raised from 50 to 100 ps as in the commit after it, and the mismatch lines with `--samples 8` at ff_cold and ss_cold on the same tree.

| Figure | Window | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| trip_high_fraction | 0.62 to 0.75 | 0.676 | 0.699 | 0.678 | 0.675 | 0.690 |
| trip_low_fraction | 0.62 to 0.75 | 0.673 | 0.694 | 0.680 | 0.670 | 0.685 |
| trip_high_ns at 33 MHz | | 20.47 | 21.19 | 20.55 | 20.47 | 20.91 |
| trip_low_ns at 33 MHz | | 20.41 | 21.04 | 20.59 | 20.30 | 20.76 |
| arm_earliest_fraction | at least 0.35 | 0.381 | 0.412 | 0.398 | 0.370 | 0.377 |
| arm_latest_fraction | at most 0.44 | 0.391 | 0.416 | 0.405 | 0.386 | 0.392 |
| backstop_ns | | 104.9 | 142.7 | 139.8 | 78.2 | 76.9 |
| latched_ua, TIMEOUT held with WAKE low | | 0.0101 | 0.0105 | 0.0132 | 0.0117 | 0.0083 |
| idle_ua, EN, WAKE and TRIGD low | | 0.0044 | 0.0043 | 0.0054 | 0.0055 | 0.0039 |

| Figure, 8 mismatch samples | ff_cold | ss_cold |
|---|---|---|
| trip_high_fraction | 0.674 to 0.707 (sigma 0.013) | 0.668 to 0.729 (sigma 0.024) |
| trip_low_fraction | 0.664 to 0.695 (sigma 0.010) | 0.658 to 0.721 (sigma 0.019) |
| arm_earliest_fraction | 0.368 to 0.385 | 0.397 to 0.423 |
| arm_latest_fraction | 0.382 to 0.398 | 0.403 to 0.430 |

The trip moves little over the corners, because the period and the phase are held on the same kind of resistor and capacitor. What spread is left comes from the comparator's offset over the ramp slope and from the decision time of the comparator and the latch, which is longest at ss_cold. The same decision time makes the arm fraction the tightest figure, 0.430 at most against 0.44 in the samples at ss_cold. The trip at ff_cold, 20.9 ns from the last edge, leaves PD about 4 ns before D1 would pass 5.5 V in a high phase that ends just after the trip.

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
