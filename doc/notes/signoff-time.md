# Sign-off run time

.ci/run on a clean clone of commit ed11489 passed in 6546 s (109 minutes), nearly twice the 60 minutes that CI may take on 8 cores with nothing else running. No log of that run is kept, so the time of each bench was read afterwards, one corner at a time, in scratch clones of ed11489 with seven to ten simulations side by side, about the load of a sign-off run (`signoff sim signoff/yanpuls.toml BENCH --corner tt --samples 0 -j 1`). A simulation on this machine runs two to four times slower with the cores shared than alone (the trigger gate's bench took 8 minutes beside nine others and 2 minutes beside two), so only times taken under the same load are compared here.

## Causes and fixes

**The trigger gate's bench ran past its time-out under load.** benches/trig_delay.sp ran 2.04 us with a largest step of 10 ps, and at tt beside nine other runs it passed its 5 minute time-out in `signoff sim`, which then runs a bench again with three times the time-out (its message: patience = 3 triples every time-out). A sign-off run does not run it, because no row reads it (the CI run below notes "not run, as no row uses them: trig_delay"), so it cost CI nothing. Its largest step is now 20 ps and its time-out 15 minutes, for the runs made while working. At tt the 20 ps run reads every delay within 0.3 ps of the 10 ps run (rise 0.1926 against 0.1924 ns, fall 0.2306 against 0.2304 ns, edges within 1.7 ps). A 50 ps step moved the rise delay by 4.3 ps and the edges by 10 ps, too much for the trim steps of 0.1 to 0.25 ns that this cell will carry, so 20 ps was taken.

**The transistor decks stepped at 50 ps through their idle parts.** The burst, en_drop and stuck-trigger decks held a largest step of 50 ps over their whole run, including the time asleep before EN, between the bursts and after a re-clamp, where nothing limits the step but that bound. A 0.2 ns bound had been tried before and had failed only in the waveform reader, which refused the repeated time points that ngspice then writes; the reader now keeps the last row of a repeated time (commit a7559af). The four decks now hold 0.2 ns.

| Burst figure | tt, 50 ps | tt, 0.2 ns | ff_cold, 50 ps | ff_cold, 0.2 ns |
|---|---|---|---|---|
| element peak (V) | 7.0683 | 7.0667 | 8.0474 | 8.0458 |
| drain peak (V) | 7.2740 | 7.2723 | 8.5690 | 8.5692 |
| gate peak (V) | 4.6390 | 4.6390 | 4.8955 | 4.8956 |
| efficiency (%) | 67.985 | 68.018 | 67.958 | 67.996 |
| supply power (mW) | 22.345 | 22.334 | 28.725 | 28.709 |
| delay (ns) | 15.316 | 15.329 | 14.837 | 14.823 |
| wake (cycles) | 5 | 5 | 5 | 5 |
| run time, minutes of wall time | 15.4 | 11.5 | 13.5 | 10.5 |

The two tt runs did not share the same load (the 0.2 ns run had more beside it), and the two ff_cold runs did. The stuck-low deck at tt read the same figures within 5 mV and 0.02 ns at 50 ps, 0.2 ns and 0.5 ns (D2 peak 7.1793, 7.1806 and 7.1839 V; re-clamp 23.096, 23.082 and 23.091 ns) and took 5.7, 4.2 and 3.7 minutes side by side. The burst at 0.5 ns was no faster than at 0.2 ns (11.1 against 11.5 minutes at tt, 10.0 against 10.5 at ff_cold) and read the efficiency 0.12 points higher, so 0.2 ns was taken. The stuck-high and en_drop decks at 0.2 ns were run at tt, where every row was met (stuck-high: gate 4.39 V, drain 7.26 V, re-clamp 23.07 ns; en_drop: gate 2.39 V, LX2 -0.146 V), and were not compared with 50 ps.

**Two faults reran long benches.** A fault reruns the bench of the row it names at every corner. R1 of the driver stage named gate_peak, five bursts of about 12 minutes each. The model bench (about a minute a corner) misses model_gate_drive with the fault in place, by 16.4 % at tt and 17.3 % at ff_hot, but at ss_cold its characterisation stops on the M1 diode fit, and signoff counts a crash as no catch. The fault now names driver_gate, a project row on a new bench, benches/driver.sp: the core bench's circuit, the driver stage into the core and the board network from the clamped state, at 55 % duty, where the output-switch gate peaks (the burst's gate peak is worst at 55 %). With the fault in place it read the gate peak at 5.89 V at ff_cold and ff_hot, against 5.5 V; at 45 % duty, the core bench's duty, it read 5.26 and 5.28 V and would not have caught it. The core and driver decks share their body, benches/core_drive.inc. The VDD2 header on the complement of PD named standby (about 4 minutes a corner); it now names powerup (under 2 minutes), which read 80.3 mA at tt with the fault in place. The sequencer that closes one period late named sequencer_bench, whose four co-simulated groups take about 36 minutes of CPU; it is now caught by the sequencer's own Icarus bench (`make sequencer-check`), which fails in seconds with "33 pulses passed" for each burst of 32.

**The two configurations ran one after the other.** signoff/output_core.toml took 99 s alone on one core. .ci/run now starts it on one core beside signoff/yanpuls.toml on eight.

## Times under load, after these changes

Minutes of wall time for one run at tt, seven to ten runs side by side, and the runs of each bench in one sign-off run (corners, mismatch samples and fault reruns):

| Bench | Minutes | Runs | Sum |
|---|---|---|---|
| burst (0.2 ns) | 11.5 | 13 | 150 |
| trig_stuck_high (0.2 ns) | 8.3 | 5 | 42 |
| trig_stuck_low (0.2 ns) | 4.2 | 13 | 55 |
| standby_trig | 8.7 | 5 | 44 |
| standby | 3.7 | 5 | 19 |
| en_drop (0.2 ns) | 3.1 | 5 | 16 |
| powerup | 1.7 | 10 | 17 |
| model | 1.0 | 5 | 5 |
| driver (16 pulses; 0.3 minutes with five side by side) | about 1 | 10 | 10 |
| watchdog | 0.85 | 13 | 11 |
| sequencer (four groups) | 36 of CPU | 1 | 36 |

The sum is about 405 minutes, or about 51 minutes on eight cores, before the build, `make test` (52 s) and the time when fewer runs than cores are left. The slow corners take longer than tt, so this is a lower bound. The burst is the slowest bench and the largest part, and its mismatch row at ss_cold alone runs it eight times.

## Tried and not taken

- KLU with the 0.2 ns step: the burst at tt took 10.6 minutes against 11.5 without it, and the burst at ff_hot had not finished after 20 minutes, where it took 12.9 without KLU, and was stopped. KLU had already stopped the burst at ff_hot on a time step too small with a 50 ps step (the note Trigger watchdog).
- Gear integration: at a 0.5 ns step the burst at tt stopped at 2.665 us on a time step too small at the VDDL pin's inductor; at 0.2 ns it took 10.4 minutes with the figures within 0.3 % of the trapezoidal run (supply power 22.283 against 22.345 mW). It was not run at the other corners and not taken.
- Device bypass (`option bypass=1`) on the first 0.6 us of the burst at tt: 191.7 s against 198.7 s, with 12 % more iterations.
- Looser Newton tolerances (`.option abstol=1e-10 vntol=1e-5`, against the defaults of 1e-12 A and 1e-6 V) in the burst, en_drop and stuck-trigger decks, each run beside the unchanged deck under the same load on scratch clones of commit 360bf72 (`signoff sim signoff/yanpuls.toml BENCH --corner CORNER --samples 0 -j 1`): the burst took 13.7 against 15.1 minutes at tt, 13.6 against 14.7 at ff_hot and 14.8 against 15.6 at ss_cold; trig_stuck_low 7.5 against 8.5, trig_stuck_high 11.2 against 12.1 and en_drop 6.9 against 7.0 minutes at tt. Every figure stayed within 0.03 % and 2 mV, the re-clamp within 0.02 ns, the stuck-low supply within 2 % (0.00203 against 0.00199 uA), and the delay moved by 18 ps at ff_hot and 8 ps at ss_cold. Over the four decks' share of a sign-off run that is about 3 minutes of the 71, which leaves CI over 60 minutes, so the defaults stay.
- The watchdog's own gates in place of its 26 kit cells: the cells hold 176 transistors, and the same functions in own static gates with reset would still need about 135 by a count of the gates (not drawn), so the step cost would fall by under a tenth.

## The CI run after these changes

.ci/run on a clean clone of commit f03fd6a, with an empty HOME and nothing else running, ended SIGNOFF PASS for both configurations in 4285 s (71.4 minutes): the build and `make test` about 2 minutes, the spec check of signoff/yanpuls.toml 3765 s, its three faults 383 s, and signoff/output_core.toml (134 s of spec, beside it on one core) within that. It is 38 minutes shorter than the run of ed11489 and still over the 60 minutes. The table gives each bench's runs, read from the times of each run's files in the run's build folder (the command line to the last file written), and the span from the first start to the last end:

| Bench | Runs | Sum of run times (min) | Longest run (min) | Span |
|---|---|---|---|---|
| burst | 13 | 204.8 | 19.3 | 02:47 to 03:21 |
| trig_stuck_low | 13 | 62.5 | 5.5 | 03:36 to 03:50 |
| standby_trig | 5 | 59.7 | 12.7 | 03:20 to 03:36 |
| trig_stuck_high | 5 | 43.3 | 9.9 | 03:33 to 03:43 |
| en_drop | 5 | 31.3 | 6.7 | 03:18 to 03:25 |
| standby | 5 | 24.8 | 5.2 | 03:02 to 03:13 |
| sequencer (four ngspice runs inside) | 1 | 18.0 of wall time | 18.0 | 03:17 to 03:35 |
| watchdog | 13 | 17.9 | 1.8 | 03:25 to 03:34 |
| powerup | 5 | 12.3 | 2.7 | 03:08 to 03:15 |
| model | 5 | 7.4 | 1.7 | 03:15 to 03:18 |
| driver | 5 | 2.9 | 0.7 | 03:17 to 03:18 |

With the sequencer's four runs the spec check held about 540 core-minutes in 63 minutes, so the eight cores were busy throughout. The runs took about a third longer than in the measurements above (the burst 15.8 minutes on average against 11.5), so those measurements put the lower bound too low. The burst is the slowest bench: 13 runs, eight of them mismatch samples at ss_cold, about 40 % of the whole. What is left to reach 60 minutes lies in the cost of each time step of the macro, of which the watchdog is about two thirds (the note Trigger watchdog), or in fewer or shorter transistor runs.

## The CI run of commit 923a688

.ci/run on a clean clone of commit 923a688 (no circuit or sign-off bench changed since f03fd6a), with an empty HOME and nothing else running, ended SIGNOFF PASS for both configurations in 4734 s (79 minutes): `make test` 308 passed, the spec check of signoff/yanpuls.toml 51 of 51 in 4207 s, its three faults in 402 s, signoff/output_core.toml 2 of 2 in 117 s. Read in the same way as above:

| Bench | Runs | Sum of run times (min) | Longest run (min) |
|---|---|---|---|
| burst | 13 | 206.3 | 21.6 |
| standby_trig | 5 | 86.3 | 18.1 |
| trig_stuck_low | 13 | 61.3 | 6.1 |
| trig_stuck_high | 5 | 54.1 | 11.6 |
| en_drop | 5 | 38.6 | 8.2 |
| standby | 5 | 26.7 | 5.9 |
| sequencer | 1 | 24.4 of wall time | 24.4 |
| watchdog | 13 | 22.5 | 2.0 |
| powerup | 5 | 12.2 | 2.7 |
| model | 5 | 7.7 | 1.8 |
| driver | 5 | 3.4 | 0.7 |

The sum, about 544 core-minutes, is that of the run of f03fd6a, yet the spec check took 442 s longer: standby_trig took 86 against 60 core-minutes, trig_stuck_high 54 against 43 and the sequencer 24 against 18 minutes, and the burst as before. The same benches on the same circuits thus vary by about a tenth from one CI run to the next on this machine, and the 60 minutes are further off than the run of f03fd6a showed.

## The CI run of commit 6e0e04b

The en_drop bench now raises EN again 0.3 us after it falls and runs a second burst of 16 (the note Restart after a short pause). .ci/run on a clean clone of commit 6e0e04b, with an empty HOME and nothing else running, ended SIGNOFF PASS for both configurations in 3886 s (65 minutes): `make test` 320 passed, the spec check of signoff/yanpuls.toml 56 of 56 in 3367 s, its three faults in 367 s, signoff/output_core.toml 2 of 2 in 144 s. Read from the run folders as above (each run's command file to its last file written):

| Bench | Runs | Sum of run times (min) | Longest run (min) |
|---|---|---|---|
| burst | 13 | 158 | 13 |
| en_drop | 5 | 62 | 13 |
| trig_stuck_low | 13 | 55 | 5 |
| standby_trig | 5 | 54 | 13 |
| trig_stuck_high | 5 | 38 | 8 |
| standby | 5 | 20 | 4 |
| watchdog | 13 | 11 | 1 |
| powerup | 5 | 9 | 2 |
| driver | 5 | 2 | 0.5 |

The en_drop bench took 23 to 31 core-minutes more than in the runs of f03fd6a and 923a688, and the other benches listed here about a quarter less than in the run of 923a688 on the same circuits (347 against 471 core-minutes), so the whole run was shorter than the two before it. The run-to-run spread of this machine is larger than the added bench, and the run stays over the 60 minutes.

.ci/run on a clean clone of commit bd26091, whose circuits and benches are those of 6e0e04b, ended SIGNOFF PASS for both configurations in 3489 s (58 minutes): `make test` 320 passed, the spec check 56 of 56 in 3039 s, its faults in 320 s, signoff/output_core.toml 2 of 2 in 134 s. The two runs differ by 397 s on the same tree, so the 60 minutes are met without margin.

.ci/run on a clean clone of commit 82129bb, whose circuits and benches are again those of 6e0e04b (the commits after bd26091 change documents only), ended SIGNOFF PASS for both configurations in 3642 s (61 minutes), with nothing else running and an empty HOME: `make test` 320 passed, the spec check 56 of 56 in 3186 s, its faults in 284 s, signoff/output_core.toml 2 of 2 in 140 s. Both configurations' spec/values.csv are byte for byte those of the run of bd26091. Three runs of the same circuits and benches took 3489 to 3886 s, so the 60 minutes are met in one run of three.
