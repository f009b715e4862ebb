Design review
=============

The plan was reviewed before design work started, by reading only, for ordinary operation, limits and mode changes, and the budgets. A second reading of the plan against the specification added three cases, a review of the first cut added findings 10 to 15, and a third round on the signed-off macro and the modes beyond the specification added findings 16 to 22. All rounds are kept below with what the design does about each case and the run that covers it. Figures are simulated with xschem leaf cells, kit standard cells around the sequencer and the sequencer in d_cosim, and come from ``signoff run signoff/yanpuls.toml`` on commit fa3eb7f, with the drawn output core extracted and the other blocks as schematics, unless another run is named. In that run the standby and powerup benches hold the sequencer as its routed kit cells, and the burst benches hold it in d_cosim.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Output stage sized with infinite-choke constants: Cp2 4.2 pF, Ldc2 4.1 uH, R 210 ohm gives ωCp·R = 0.18. Tuned for zero-voltage switching the drain reaches 11.0 to 11.8 V at ff_hot; detuned below 10 V, M2 hard-switches 4 to 7 V.
     - high
     - Finite-feed point with the real device. Cp2 is 9.1 pF of MIM plus about 0.35 pF of M2 drain junction and 0.3 pF of pad and wiring, 9.7 pF in all. Ldc2 1.78 uH puts ω²·Ldc2·Cp2 at 0.745, the match and the inductor losses present about 227 ohm (ωCp2·R = 0.46), and L0 2.8 uH left X = 0.5 R. L0 is now 4.0 uH with 6.73 pF at the same excess reactance (case G below).
     - Row drain_peak: 8.56 V at ff_cold, 45 % burst. The burst prints the drain at M2 turn-on: 0.44 V at 45 % and 1.35 V at 55 % duty at tt.
   * - 2
     - Element budget counted only the network loss. With a 67 % chain at 2.0 V the element gets 5.1 to 5.4 V.
     - high
     - Budget from the power in Rm with every loss. The burst runs from power-down at the lowest supplies.
     - Row element_peak: 6.15 V at ss_hot and 6.18 V at ss_cold.
   * - 3
     - Wake budget missed the half cycle between WAKE and the first gated edge. EN just after a rising edge gives 10.06 cycles.
     - high
     - Synchronizer on the rising then the falling edge of TRIG. The first fired edge comes 2.0 periods after EN at worst.
     - Row wake: 5 or 6 cycles at every corner. Row wake_mismatch: 6 cycles in all 8 samples at ss_cold. ``make burst-en-falling`` (EN just after a falling edge, tt): 5 cycles. The sequencer bench checks the first G1 pulse after EN at both phases.
   * - 4
     - First gate swing after wake overshoots, because Ldc1 enters its first on-phase at 0 mA instead of about -2 mA. 5.2 to 5.7 V at ff_hot.
     - high
     - R1 lowered from 5.4 to 2.6 kohm, which damps the first swing. The first swing is 1.29 times the steady one at ff_hot. The tuning attempts are kept in the note on output tuning.
     - Row gate_peak: 4.94 V at ff_hot, first swing of the 55 % burst. The burst prints the gate peak of pulses 1 to 12.
   * - 5
     - Drain overshoot at start-up. With X = 1.15 R the element overshoots 1.37 times and the drain 1.15 times steady.
     - high
     - X = 0.5 R. The drain peak is judged over the whole burst.
     - Row drain_peak. At ff_cold the drain peaks at pulse 9 with 8.56 V against 8.48 V at pulse 12.
   * - 6
     - TRIG stopping while EN is high is never re-clamped. Stuck high: drain past 10 V. Stuck low: about 40 mA from VDD2 at ff_hot until EN falls.
     - high
     - Input rules in the pin table of the README (duty 45 to 55 %, TRIG runs until one cycle after the N-th pulse, EN low while VDDL ramps). The missing-trigger watchdog of finding 20 now clamps a stopped trigger within 2 to 5 periods.
     - Before the watchdog, ``make trig-stuck`` at ss_cold, ff_hot and ff_cold (table below): the drain stayed under 10 V, and stuck low drew 46.8 mA from VDD2 at ff_cold. Now the rows of the trig_stuck_high and trig_stuck_low benches at every corner (third review).
   * - 7
     - VDD2 absent leaves HP1 on, so HP1 and the clamps pass 0.3 mA through R1, or 27 mA if G1 idles high.
     - medium
     - The inverter that drives the HP1 gate sits on VDD1 and takes PDB, which is low without VDD2, so HP1 is off. G1 is low whenever FIRE is low.
     - Row powerup, window with VDD2 at 0: at most 0.074 uA over the corners, with the sequencer's routed cells on VDDL.
   * - 8
     - Standby cannot see the sequencer. With TRIG running the flops draw 17 to 19 uA, and d_cosim reports none of it.
     - medium
     - Power-down is defined with TRIG low. The standby and powerup benches hold the flow's routed netlist of the sequencer as kit-cell transistors on VDDL (second review, case 3).
     - Row standby with TRIG and EN low: 0.011 uA at ff_hot, the sequencer's cells included.
   * - 9
     - LX decaps too small for the choke ripple and the kick.
     - low
     - 27 pF of MIM on each LX. The LX1 ripple meets the 0.1 V p-p budget of the plan. LX2 reads 0.105 V at ff_hot, and 20 % more decap did not move it, because HP2 and the VDD2 pin carry the ripple current. No row reads the ripple.
     - The burst prints both ripples: LX1 0.078 V at ff_cold, LX2 0.105 V at ff_hot. The kick when EN falls with the chokes carrying their burst current is finding 11 below.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The element has no DC path, so the step of the D2 average at wake leaves about 1 V of offset on it, and a peak taken from zero hides a low 33 MHz amplitude.
     - high
     - The element amplitude is half the peak-to-peak voltage of each trigger cycle, in element_peak_v and in wake_cycles. A 1 Mohm bias resistor, 500 times the load, is the element's DC path in the board network.
     - Test test_element_offset_is_not_amplitude on a sine with an offset. Row element_peak.
   * - 2
     - A trigger at 55 % duty lengthens the Ldc1 ramp and breaks the gate limit, and 45 % shortens the D2 off time and breaks the drain limit, while a burst at 50 % passes both.
     - high
     - The burst bench runs a 45 % and a 55 % burst from power-down at every corner and prints the worse of the two for each row.
     - Rows drain_peak (worst at 45 %) and gate_peak (worst at 55 %). The burst prints the duty it measured at the TRIG pin: 45.0 % and 55.0 %.
   * - 3
     - d_cosim draws no supply current, so standby and powerup leave out the sequencer's leakage.
     - medium
     - The stock flow's routed netlist, written as SPICE of the kit cells (54 cells, 744 transistors), replaces the d_cosim sequencer in the standby and powerup decks, with EN and TRIG low in the measured windows. Both decks keep a 1 ns step outside the pulses.
     - Rows standby (0.011 uA at ff_hot) and powerup (0.074 uA at ff_hot) at every corner.

Review of the first cut
-----------------------

The first cut's figures and waveforms were reviewed by reading only, on the parts still to build. Findings 10 and 11 come from the first cut's waveforms at ff_hot and from runs at ff and 0 C. Findings 13 to 15 belong to the model and the sequencer's benches, which were built after this review to the rules in their rows.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 10
     - ff_hot is not the drain-peak corner. At ff, 0 C and the highest supplies the output stage loses least, and the first cut's drain reached 9.15 V against 9.05 V at ff_hot.
     - medium
     - Corner ff_cold added to the corners of every row.
     - Every row at ff_cold. Row drain_peak on the extracted core: 8.56 V at ff_cold, the highest of the five corners. Row core_drain_peak at ff_cold: 8.56 V.
   * - 11
     - LX nodes ring below ground at re-clamp. The headers open while D2 is clamped, so the LX decap and the choke current ring through Ldc2 (257 ohm). With EN falling as M2 turns off, LX2 reached -2.87 V at tt and -4.29 V at ff_cold, and the pads' ESD diodes would conduct.
     - medium
     - nFET clamps of 200 um from LX1 and LX2 to VSS, each on its own gate, which turns on only after its header has turned off and turns off at wake before PD falls. They take 30 mA at -0.5 V at ss_cold. The HP1 gate pull-up was widened to 300 um, so that HP1 turns off within 15 ns at ss_cold. The note on the LX clamps has the sizes and the shoot-through check.
     - Rows lx1_reclamp and lx2_reclamp (burst) and lx1_en_drop and lx2_en_drop (bench en_drop, EN falling 2 ns before a TRIG rising edge mid-burst, with 17 to 22 mA in Ldc2), at least -0.5 V at every corner. Worst: -0.33 V on LX2 in en_drop at ff_hot.
   * - 12
     - HP1 on whenever VDD2 is absent, because PD from a VDD2 buffer sits at 0 V.
     - high on paper
     - Already built. The inverter that drives the HP1 gate sits on VDD1 and takes PDB, the VDD2-domain complement of PD, so a missing VDD2 reads as clamped.
     - Row powerup, window with VDD2 at 0: 0.074 uA worst over the corners.
   * - 13
     - Pulses counted at the element cannot tell N from N+1, because the element rings on after the last pulse (81, 66 and 54 % of steady) and overshoots 1.8 times at start-up.
     - medium
     - The sequencer's bench counts gated pulses at G1, each matched to the TRIG edge it passed, and drain pulses at D2 (D2 above VDD2 while TRIG is high), times the re-clamp on PD from the falling edge that ends pulse N, and uses the element only for amplitude (at least 5.5 V for N = 32 and 63) and for N = 0 (under 0.1 V peak to peak).
     - Row sequencer_bench: 0 failures over N = 0, 1, 2, 32 and 63, EN just after a rising and just after a falling TRIG edge, EN falling mid-burst and EN raised again after a burst, on the model at tt. The planted logic fault (the burst closing one period late) gives 21 failures (doc/notes/sequencer-flow.md).
   * - 14
     - A model without the M2 gate load detunes the driver. The M2 gate is about 1.4 pF beside 3 pF of Cp1, so without it D1 rings 1.21 times faster and peaks about 21 % higher.
     - medium
     - Each smooth switch carries a gate charge Qg(Vgs, Vds) with its gate-drain part, fitted to block runs of the cell at the same corner, and the model bench prints the D1 peak of both the model and the transistors beside model_error_pct. With the M2 gate charge set to zero the model's steady D1 peak read 11 % high at tt (doc/model.md).
     - Row model_agreement: at most 0.18 % at every corner. Own row model_gate_drive on the D1 peak, steady and over the burst: at most 0.28 %.
   * - 15
     - The transistor-level sequencer makes the standby and powerup decks long, at several hundred kit transistors against about 80 in the chain.
     - low
     - The transistor sequencer sits only in the short standby and powerup decks, which keep a 1 ns step outside the pulses. A 5 ns step cut the standby deck's CPU time by about 30 % but moved its ff_hot figure from 0.0112 to 0.0066 uA, so the 1 ns step stays. Every other bench keeps the sequencer in d_cosim.
     - Rows standby and powerup at every corner. Run alone with ``signoff sim``, standby took 80 to 110 s and powerup 35 to 52 s of ngspice time per corner (doc/notes/sequencer-flow.md), against about 15 s and 8 s with d_cosim.

Found while designing
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - A
     - The first cut missed the drain limit (10.11 V) and the gate limit (5.62 V) at ff_hot, with ωCp2·R at 0.37 and R1 at 5.4 kohm.
     - high
     - Cp2, Ldc2, L0 and R1 retuned in three recorded attempts.
     - Rows drain_peak and gate_peak. The note on output tuning.
   * - B
     - In the 55 % burst the drain is 1.3 to 2.3 V above ground when M2 turns on.
     - low
     - None. Efficiency is 67.2 % or more at every corner in that burst.
     - The burst prints drain_at_turn_on_d55_v.
   * - C
     - The element node overshoots at start-up. With the series resonator at 2.8 uH its amplitude reached 12.1 V at tt and 13.5 V at ff_hot around the eighth cycle, about 1.55 times steady, because the motional branch takes about 145 ns (2 Lm / Rm) to build its current, and until then the match sees a light load. With 4.0 uH it reaches 11.1 V at tt and 12.3 V at ff_hot, about 1.47 times steady.
     - medium
     - No row of the specification bounds the element voltage. The figure goes into the datasheet.
     - Read from the burst waveforms of the sign-off run at every corner, tabulated in the datasheet's start-up section (``make datasheet-tables``).
   * - D
     - Each burst's duty was averaged over two cycles of the next burst, which was read as a stretch by the pin network, and a compensation moved both bursts 0.56 % off their duty.
     - medium
     - The duty is taken between a burst's EN edge and its re-clamp, and the compensation is removed.
     - Test test_duty_of_next_burst_before_its_enable_is_left_out.
   * - E
     - R1 was drawn in the schematic at W = 1 um, which is none of the kit's res_high_po widths (0.35, 0.69, 1.41, 2.85 and 5.73 um).
     - low
     - R1 is res_high_po_1p41 with L = 10.2 um, 2.60 kohm at tt as before.
     - Row gate_peak: 4.95 V at ff_hot and 4.93 V at ff_cold on the schematic core, against 4.97 V at ff_hot before, from ``signoff sim signoff/yanpuls.toml burst --corner C --samples 0``.
   * - F
     - output_core held ideal wire-load capacitors (60 fF on D2, 50 fF on D1, 30 fF on PD), which LVS refuses and which the drawn core would carry twice.
     - low
     - The core's own wiring comes from the extraction (780 fF in all, 621 fF of it from D2 to VSS). The runs between the blocks and to the pads stay as estimates in the assembly (30 fF on D1, 40 fF on D2, 20 fF on PD).
     - Row core_drain_peak and every row of the pulser on the extracted core.
   * - G
     - At the crossing ff_cold_rc_high the element envelope swung back to 0.897 of steady at cycle 18, after its start-up overshoot, so the burst counted 19 wake cycles in the 45 % burst. At the sign-off corners the same cycle sat at 0.905 to 0.914.
     - medium
     - The series resonator was raised from 2.8 uH and 10.3 pF to 4.0 uH and 6.73 pF at the same excess reactance, which damps the ring between the L-match and the motional branch. It costs about 4 % of element amplitude and 2 points of efficiency, and wake reads 6 cycles at ss_cold and ss_hot. The note on the wake undershoot has the figures.
     - ``make crossings`` (doc/crossings.md): wake 5 cycles at every crossing, least swing-back 0.923 of steady. Least swing-back at the sign-off corners 0.932 to 0.936.
   * - H
     - The core bench and the model bench fed LX1 and LX2 from ramped ideal sources at the board side of the pins and drove PD and FIRE from ideal sources, so ideal switches stood in for the headers and the PD buffer beside the rows core_drain_peak and model_agreement.
     - medium
     - Both benches hold the power-down block's schematic. The supplies ramp while WAKE is low, WAKE and FIRE come from 50 ohm in place of the sequencer's pin buffers, and the headers, LX decaps and PD buffer are the real cells. Efficiency in the model bench is now taken from the VDD2 supply, as in the burst.
     - Row core_drain_peak: 8.56 V at ff_cold, against 8.71 V with the ideal feeds. Row model_agreement at every corner. The note on the core bench's start.

TRIG stuck after pulse 16
-------------------------

Before the watchdog, ``make trig-stuck`` ran a burst of 32 in which TRIG stops high after rising edge 17, and one in which it stops low after pulse 16. EN fell 16 periods later. Currents are averaged over the last three periods before EN falls, and the clamped drain is the highest D2 between one and three periods after. The figures come from ``make trig-stuck`` on commit de5665e, with the drawn output core extracted and the other blocks as schematics. The bench read D1 only until EN fell, which hid finding 16. It has since been replaced by the benches trig_stuck_high and trig_stuck_low, in which the watchdog ends the burst.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ff_cold
   * - Stuck high, highest gate D1 (V)
     - 2.25
     - 2.18
     - 2.17
   * - Stuck high, highest drain D2 (V)
     - 5.98
     - 8.44
     - 8.49
   * - Stuck high, VDD1 current (mA)
     - 9.49
     - 22.7
     - 24.5
   * - Stuck high, drain after EN falls (V)
     - 0.12
     - 0.11
     - 0.09
   * - Stuck low, highest gate D1 (V)
     - 2.99
     - 3.55
     - 3.55
   * - Stuck low, highest drain D2 (V)
     - 5.90
     - 7.26
     - 7.75
   * - Stuck low, VDD2 current (mA)
     - 15.1
     - 44.0
     - 46.8
   * - Stuck low, drain after EN falls (V)
     - 0.21
     - 0.23
     - 0.23

Third review
------------

Two findings came from runs outside CI on the signed-off tree of commit 1654098 (the stuck-trigger bench with D1 read through the EN fall, and the burst with the element's Rm 20 % low), and a reading of the plan's new parts (clamp order, delay trim, missing-trigger watchdog, element spread, model speed) added five. Figures of this round come from ``signoff run signoff/yanpuls.toml`` in .ci/run on a clean clone of commit d050d8c, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 16
     - TRIG stuck high for 16 periods charges Ldc1 to 24.5 mA at ff_cold. EN low took G1 down at once while PD rose 2.2 to 2.8 ns later, so M1 opened before the D1 clamp M4 closed and D1 reached 8.03 V at ff_cold and 5.10 V at ss_cold, about 2.5 ns after EN. The bench read D1 only until EN fell.
     - high
     - M4 (30 um) saturates at 4 to 7 mA, so closing it first is not enough. The trigger buffer holds a G1 pulse that is high when FIRE falls until it reads PD high from PD itself, and holds a pulse that has lasted longer than an ordinary trigger pulse until TRIG falls, so that Ldc1 loses its current through M1 and the LX1 clamp. No pulse starts once FIRE is low (doc/notes/clamp-order.md).
     - Rows stuck_high_en_gate (EN falling 1.5 periods after TRIG stops high), stuck_high_gate and stuck_low_gate, D1 over the whole burst through both clamps: at most 4.64 (ff_hot) V. Row gate_en_drop: at most 2.35 (tt) V.
   * - 17
     - With Rm 1.6 kohm the wake read 21 to 22 cycles at every corner (envelope 1.66 times steady, swing-back to 0.86 near cycle 19) and the element 5.28 V at ss_hot.
     - medium
     - Three recorded attempts at the network (doc/notes/element-spread.md). Each met the wake and the element peak at Rm 1.6 kohm or came within a small margin, but each also missed a row that the signed-off network meets: the efficiency at tt (58.0 % and 63.2 % against the stretch row's 65 %) or the wake at the slow corners. The signed-off network stays, and the cases at Rm 1.6 kohm are listed as unmet in signoff/pending with their best figures.
     - ``make element-spread`` (doc/element-spread.md).
   * - 18
     - A watchdog trip repeats finding 16 at 16.7 to 20 mA, which would take D1 to 5.6 to 6.6 V.
     - high
     - The clamp order of finding 16 serves every re-clamp, since the watchdog clears FIRE as EN low does.
     - Row stuck_high_gate at every corner: at most 4.64 (ff_hot) V.
   * - 19
     - The LX clamps were too late and too weak for the trip currents. Stuck high, LX1 crosses 0 V 1.2 to 2.3 ns after HP1 stops conducting while CLAMP1 closed 3.5 to 15 ns after PD. Stuck low, 46.8 mA in Ldc2 takes LX2 through 0 V in 1.25 ns, and the 200 um clamp left it at -0.54 V.
     - medium
     - A follower from VDD1 on PD lifts the HP1 gate as PD rises, both clamp gates rise from an inverter on PD, MCLAMP2 is 400 um, and both clamp drivers are stronger. CLAMP1 closes 0.5 to 0.9 ns before LX1 reaches 0 V (doc/notes/lx-clamps.md).
     - Rows stuck_high_lx1, stuck_high_lx2, stuck_low_lx1, stuck_low_lx2 and the EN-first pair at every corner: LX1 at least -0.25 (ss_hot) V, LX2 at least -0.25 (ff_hot) V.
   * - 20
     - TIMEOUT clears WAKE and WAKE disables the timer, so an unlatched TIMEOUT would end within a nanosecond, and a trigger that resumes would fire the remaining N minus count pulses.
     - medium
     - The timer is sensed by a Schmitt trigger, TIMEOUT is latched in the watchdog until EN falls, and the sequencer takes it as a level into its clear (doc/notes/watchdog.md).
     - Sequencer bench: TRIG stopping high and low, TRIG resuming after a timeout with no pulse until EN falls and rises, a full burst after EN falls and rises, a timeout at N = 63; the Icarus bench has the same cases. Rows stuck_high_reclamp and stuck_low_reclamp: 63.9 (ff_cold) to 146.0 (ss_cold) ns, and stuck_low_reclamp_mismatch: 62.2 to 67.1 ns in 8 samples at ff_cold.
   * - 21
     - The trim's range and step contradict each other, because an inverter's load slope is about 2.1 times steeper at ss than at ff. 2.0 ns at ff in 15 steps is 0.28 ns a step at ss, and code 0 adds about 0.5 ns at ss, so the untrimmed spread grows to about 1.45 ns.
     - medium
     - The delay trim is not built. Its cell's bench must show a step of 0.1 to 0.25 ns at every code and corner and a range of at least 1.5 ns at ff_cold, and the stretch row on the untrimmed spread must be stated to include the cell at code 0.
     - The trim cell's bench at every corner and the trim search, when the trim is built.
   * - 22
     - A delay fitted into the model with absdelay vanishes, because OpenVAF turns it into a pass-through. The amplitude row would still pass while PD loses its 2.2 to 2.8 ns and every trim code reads alike.
     - medium-low
     - The model without transistors is not built. Every delay in it must be made of elements that the simulator integrates (an RC stage with a smooth threshold), and a project row must compare the model's G1 and PD delays with the transistors'.
     - The model bench at every corner, when the faster model is built.

Fourth review
-------------

Four findings came from runs outside CI on a clean clone of commit d11a429 (the stuck-trigger deck edited with EN high throughout, the standby deck with TRIG running, the burst with the element's Cm moved), a reading of the plan's new parts (trigger faults, the TRIG gate, the element's resonance, the drawn macro) added five, runs of extra trigger pulses added finding 32, and the trigger-fault record added finding 33. Figures of this round come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 23
     - One long TRIG high phase with EN high overstressed the output stage: 1.5 periods took D1 to 8.06 V and D2 to 13.6 V at ff_cold, and 1.0 period took D1 to 5.96 V. The watchdog waited for 2 to 5 periods without a rising edge.
     - high
     - The watchdog compares every phase, high and low, with the previous period on matched capacitors and trips at 0.62 to 0.75 of it (doc/notes/watchdog.md).
     - Rows watchdog_trip_high and watchdog_trip_low at every corner, and under mismatch at ff_cold. The trig_faults bench (signoff/records.toml, ``make trig-faults``) drives the long phases through the macro; it is too long for CI and stands in signoff/pending with the figures it has.
   * - 24
     - One missing rising edge (low for 1.5 periods, pulses resuming) left M2 on from D1 while Ldc2 charged, and the resumed pulse took D2 to 10.78 V at ff_cold.
     - high
     - The same watchdog on the low phase.
     - Row watchdog_trip_low. trig_faults pattern 10 at ff_cold on the earlier watchdog sizing: tripped, D1 3.52 V, D2 5.59 V. The sequencer bench's missing_rise case.
   * - 25
     - TRIG running in power-down drew 27.9 uA at ff_hot, 28 times the standby row.
     - medium
     - xschem/trig_delay.sch passes TRIG only while EN is high and TIMEOUT low, through a latch that is transparent while TRIG is low, so a pulse that has begun ends on its own falling edge.
     - Row standby_trig at every corner. The trig_delay block bench.
   * - 26
     - With Cm at 0.153 pF (motional resonance 2.6 % high) the drain read 10.0002 V at ff_cold.
     - medium
     - No change: on the present tree the case reads 9.998 V, within the limit by 1.7 mV. A screen of the model chain puts the drain at 9.61 V with Ldc2 at 2.0 uH, at a cost of about 0.15 V of element peak at ss_hot, which would deepen the Rm 1.6 kohm miss (doc/notes/element-spread.md).
     - ``make element-spread``, the Cm cases (doc/element-spread.md). The record did not complete on this tree, because a burst now takes about 34 minutes of one core.
   * - 27
     - A high phase that ends just after the trip was released before PD was high, which opens M1 with M4 off. D1 reaches 5.5 V after about 27.4 ns of high phase at ff_cold.
     - high
     - The trip comes at 0.66 of the period at ff_cold (20.1 ns at 33 MHz) and PD follows it by about 2.2 ns, so PD is high well before 27.4 ns.
     - trig_faults patterns 7 to 9, which end 0.5, 1.5 and 2.5 ns after each corner's trip. On the earlier watchdog sizing (trip 21.1 ns at ff_cold) pattern 7 kept D1 at 2.30 V but took D2 to 10.13 V, over its limit; it stands in signoff/pending.
   * - 28
     - An RC timer cannot hold the trip window at the crossings, because res_high_po and MIM move an RC product 1.65 times between low and high passives at one temperature.
     - high
     - The trip is a ratio of two resistor lengths on matched capacitors. Two design failures were found at the crossings and mended: comparator outputs that never reached a logic level, and a charge step from the floating feed nodes (doc/notes/watchdog.md).
     - The watchdog bench at every corner, 8 mismatch samples at ff_cold and ss_cold, and the six crossings (doc/notes/watchdog.md).
   * - 29
     - The TRIG gate kept passing TRIG after a trip, so every cell behind it toggled with EN still high.
     - medium
     - The gate closes on TIMEOUT as well as on EN.
     - The trig_delay block bench (closed_timeout_v, closed_running_ua). trig_faults prints the supply current 1 us after each trip with TRIG running: 0.0021 uA at ff_cold and 0.0019 uA at tt in the runs made.
   * - 30
     - Rm 2.4 kohm with Cm 0.153 pF could be worse than Cm 0.153 pF alone.
     - medium
     - It is not: on the present tree it reads 9.857 V at ff_cold against 9.998 V at Rm 2.0 kohm, because the reactance at the drain is 1.12 times its resistance at 2.0 kohm and 1.0 at 2.4 kohm.
     - ``make element-spread``, the combined case.
   * - 31
     - The drawn top cannot be compared with the assembly, because the assembly holds ideal wire-load capacitors and leaves the sequencer to each deck.
     - medium
     - Not built. The cells that the lock lists as drawn (trig_delay, trig_buffer, driver_stage, power_down, watchdog) are schematics and stand in signoff/pending.
     - LVS of the drawn top and each leaf's own configuration, when they are drawn.
   * - 32
     - An extra TRIG pulse in a low phase overstressed the output stage: 6 ns at 0.2 period after a falling edge took D1 to 6.36 V and D2 to 11.77 V at ff_cold.
     - high
     - A rising edge passes to G1 only once the arm comparator reads 0.35 to 0.44 of the period since the last passed pulse fell (ARM into the trigger buffer). An earlier edge is dropped and the burst goes on.
     - Rows watchdog_arm_earliest and watchdog_arm_latest at every corner and under mismatch at ff_cold. trig_faults patterns 14 and 15 at ff_cold on the earlier sizing: dropped, burst going on, D2 8.43 V. Pattern 16 (6 ns at 0.35 period) runs past the next ordinary edge, so its early edge is dropped and the 0.65-period high phase that follows trips the watchdog.
   * - 33
     - One period of TRIG 6 % or more longer than the others takes D2 past 10 V at the fast corners, and no phase up to 0.62 of the period trips the watchdog: a high phase of 0.6 period read 11.08 V at ff_cold, a high phase of 0.56 period 10.15 V, a low phase of 0.6 period 11.22 V. D2 follows the step in the period, about 0.27 V a point at ff_cold, not the length of the G1 pulse.
     - high
     - Not mended. Attempt 1, a cut of every passed G1 pulse at half the period from a fourth watchdog ramp, held G1 at 0.49 period and left D2 at 11.25 V, and was not kept. A trip on a step of a few points is finer than the comparison's spread under mismatch; the levers left lie in the output stage (doc/notes/trigger-stops.md). The TRIG input rules bound the period step.
     - trig_faults patterns 1 and 20 to 24 (signoff/records.toml, ``make trig-faults``): patterns 20 to 24 run at the five corners on the tree of commit 80e667c, pattern 1 on the same circuits (commit 18164d6); they miss only at ff_cold and ff_hot, and the row trig_faults_drain stands in signoff/pending.
   * - 34
     - A burst 2 periods after EN fell took D2 to 12.5 V at ff_cold, the network still ringing.
     - high
     - Input rule: EN low at least 0.3 us, where D2 reads 8.66 V.
     - Row restart_drain at every corner; ``make restart-sweep``.
