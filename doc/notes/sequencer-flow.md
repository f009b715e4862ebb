# Sequencer through the stock flow

The burst sequencer (rtl/sequencer.sv) is placed and routed on sky130hd by the stock OpenROAD flow scripts. `make flow` runs the flow of $FLOW_HOME with the design configuration flow/config.mk and writes every result under build/flow, which is the flow's WORK_HOME. Nothing is copied from the flow into the repository.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Front end | Yosys read_slang | SystemVerilog source, with SYNTHESIS defined, so the simulation-only reset at time zero is left out |
| Slow corner | sky130_fd_sc_hd__ss_n40C_1v60 | below the 1.62 V and 0 C corner of the logic rail, and slower than ss_100C_1v60 on this design |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 | faster than ff_100C_1v95 for hold on this design; 1.95 V is the highest hd library, and the derate covers the step to 1.98 V |
| Floorplan | die 80 um by 80 um, core 60 um by 60 um | leaves room for the met4 and met5 straps of the stock power grid |
| Port buffers | sky130_fd_sc_hd__buf_2 on every pin | the default choice was a delay buffer (clkdlybuf4s15_1) |
| Timing repair | setup and hold margins of 0.1 ns, repair after the clock tree in flow/post_cts.tcl | the stock step repairs before the tree is marked built, so the port delays would not follow the tree |
| conb_1 padding | one site on each side (flow/padding.tcl), before each legalisation | conb_1 beside some cells breaks the kit's npc.2 rule |
| Threads | 1 | the machine is shared by parallel simulations |

The two corners were compared on the first routed netlist with the same constraints: the worst setup slack was 8.49 ns at ss_n40C_1v60 against 8.95 ns at ss_100C_1v60, and the worst hold slack 0.13 ns at ff_n40C_1v95 against 0.15 ns at ff_100C_1v95.

## Constraints

flow/constraint.sdc times TRIG as the clock. Both of its edges are used: `en_sampled` is clocked on the rising edge and the gate state on the falling edge, so paths run in half a cycle in both directions.

| Item | Constraint | Reason |
|---|---|---|
| TRIG | period 27.27 ns, high 13.64 ns | twice the shortest phase of a 33 MHz trigger at 45 % duty, so every half-cycle path sees the shortest phase and full cycles are shorter than the real 30.3 ns |
| Uncertainty | 0.1 ns | |
| Derate | 0.95 early, 1.05 late, on cells and nets | the 5 % of the specification |
| EN, TIMEOUT | at most 13.64 ns to every pin, no hold check | asynchronous reset, released through `en_sampled` |
| NB | at most 13.64 ns, no hold check | static during a burst |
| WAKE, FIRE | output delay 2.0 ns before the rising edge, 0 for hold | they move after the falling edge and must settle while TRIG is low |
| Pins | driven by buf_1, loaded with 20 fF | |

## Results

`make flow` followed by `python3 -m measure.flow` (the command of the flow bench) printed these figures. flow/timing.tcl reads 6_final.odb, 6_final.spef and 6_final.sdc with both corners loaded and writes the worst slack of each to build/flow/timing.rpt. The routing violations are the detailed router's DRC errors plus the nets that break the antenna rule.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack (ns) | 8.84 | 10.72 | 8.84 |
| Hold slack (ns) | 0.69 | 0.14 | 0.14 |
| Routing violations | | | 0 |

The routed netlist holds 57 cells: 10 flip-flops (9 dfrtn_1, 1 dfrtp_1), a clock tree of three clkbuf_16, ten buf_2 port buffers, one conb_1 and the logic. Before TIMEOUT was added it held 54 cells, and the worst slacks were 8.79 ns (setup) and 0.14 ns (hold).

## Gate-level netlist

flow/netlist.tcl writes the routed netlist with its supply pins, leaving out the fill and tap cells, which hold no devices. flow/spice.tcl then writes it as SPICE calls of the kit cells with Yosys `write_spice` into build/flow/sequencer.spice. Yosys takes the port order of each cell from the blackbox it has read, so the blackboxes are generated from the `.subckt` lines of the kit's SPICE. The make rule stops if the ports of the written subcircuit change, because spice/sequencer_gates.spice connects them by position.

spice/sequencer_gates.spice gives the netlist the name and ports of `sequencer_io`, with VDDL on VPWR and VPB and VSS on VGND and VNB. The flow already placed a buf_2 on every pin, so the wrapper adds no pin buffers of its own.

| Deck | Sequencer |
|---|---|
| benches/burst.sp, burst_en_falling.sp (through burst_drive.inc), en_drop.sp, trig_stuck.sp | spice/sequencer.spice (d_cosim) |
| benches/standby.sp, powerup.sp | spice/sequencer_gates.spice (routed netlist, kit cells on VDDL) |

The assembly spice/yanpuls.spice includes neither, so every deck names the sequencer that it uses.

## Standby and power-up with the routed sequencer

These figures are on the schematics of the analog cells with the drawn output core extracted, from `signoff sim signoff/yanpuls.toml standby --corner CORNER --samples 0 -j 1` and the same for powerup. Every figure is far inside the specification's 1 uA. The CPU time is the total analysis time that ngspice prints (`rusage time` in each deck), taken while the machine ran other simulations.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| standby_ua, with the routed sequencer | 0.0014 | 0.0008 | 0.0018 | 0.0112 | 0.0019 |
| VDDL share of standby_ua | 0.0011 | 0.0008 | 0.0010 | 0.0055 | 0.0017 |
| standby_ua, d_cosim sequencer with buf_1 and buf_4 pin cells | 0.0003 | 0.0001 | 0.0010 | 0.0066 | 0.0003 |
| powerup_ua, with the routed sequencer | 0.059 | 0.049 | 0.066 | 0.073 | 0.055 |
| powerup_ua, d_cosim sequencer | 0.058 | 0.048 | 0.064 | 0.068 | 0.053 |
| standby deck CPU time (s) | 109 | 80 | 79 | 110 | 87 |
| powerup deck CPU time (s) | 52 | 38 | 35 | 42 | 38 |

The d_cosim rows are those of the README before this change, and the ff_hot pair was run again here with the same result. With the d_cosim sequencer the standby deck took about 15 s and the powerup deck about 8 s of wall time at ff_hot. The routed sequencer adds 744 transistors, so each time step costs about ten times as much, while the standby deck still takes about 7,000 steps.

With TIMEOUT routed the sequencer holds 768 transistors, and the watchdog adds 35 on VDDL. With both in the decks, standby_ua at ff_hot read 0.0117 uA (0.0061 uA of it from VDDL) and powerup_ua 0.0745 uA, from the same commands at ff_hot only. The two decks took 252 s and 132 s of CPU time while the machine was shared with other simulations, against the 110 s and 42 s above. The other corners were not run with the watchdog.

## Failures met

The kit's Liberty states far more leakage than its SPICE models give. A dfrtn_1 with an inv_1 draws 0.68 nA at ff, 1.95 V and 100 C in ngspice with the models of this project, against 43 nW (22 nA) in sky130_fd_sc_hd__ff_100C_1v95. The routed cells add up to 808 nW (0.41 uA) in that Liberty, so even the Liberty's figure stays within the specification's 1 uA at 100 C. The standby figure is the transistor simulation.

A maximum step of 5 ns instead of 1 ns cut the standby deck's CPU time by about a third, but moved standby_ua at ff_hot from 0.0112 to 0.0066 uA, because nA averages need the finer step. Both decks keep 1 ns. The powerup figure moved by 2.5 % with the same change.

`find_physical_only_masters` in the flow's scripts returns master names, not objects, and Yosys run with `yosys -import` replaces Tcl's own `rename`, so flow/spice.tcl calls every Yosys command through `yosys`.
