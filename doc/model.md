# Smooth-switch model of the Class E chain

The model replaces the four g5v0d10v5 nFETs of the chain (M1 in the driver stage, M2 and its clamps M3 and M4 in the output core) by one Verilog-A module, `smooth_switch` in model/switch.va, compiled by OpenVAF. Cp1, Cp2, R1 and the G1 wire load stay the kit's SPICE devices exactly as in the schematics, and the trigger buffer, the board network and the element stay as they are. Every parameter of the switches comes from block runs of the transistor cells at the same corner, so the model holds no number of its own.

The switch has no events. Its channel, charges and body diode are smooth functions of the terminal voltages, because ngspice gives wrong results for the event and delay functions of Verilog-A (cross, timer, transition, idtmod, absdelay) in OSDI models.

## Loading the model in a deck

`make model` compiles model/switch.va into build/model/switch.osdi. A deck loads it in its control section, which ngspice reads before the netlist, and includes a parameter file ahead of model/cells.spice:

```
.include model_params.spice
.include /path/to/repository/model/cells.spice

.control
pre_osdi /path/to/repository/build/model/switch.osdi
set num_threads=1
...
.endc
```

A relative path after pre_osdi is taken from the folder of the deck, not from the working folder. The same line can stand in a .spiceinit as `osdi PATH`. The parameter file must come before model/cells.spice, because its .model cards read the .param names. `python3 -m model.characterise DIR` writes DIR/model_params.spice at the corner of $SIGNOFF_HEADER, and the model bench writes one in its run folder (build/model/tt/spec/model/tt/model_params.spice after the tt run of the records below).

model/cells.spice holds these subcircuits:

| Subcircuit | Ports | Content |
|---|---|---|
| driver_stage_model | G1 D1 VSS | M1 as `m1_switch`, and driver_stage_passives |
| output_core_model | D1 D2 PD VSS | M2 (D2, D1, VSS), M3 (D2, PD, VSS) and M4 (D1, PD, VSS) as switches, and output_core_passives |
| driver_stage_passives | G1 D1 VSS | Cp1 (two 27 um MIM units), R1 (res_high_po_1p41, L 10.2 um) and the 20 fF G1 wire load |
| output_core_passives | D2 VSS | Cp2 (five 30 um MIM units) |

The ports and their order are those of the transistor cells, so a deck swaps driver_stage for driver_stage_model and output_core for output_core_model and changes nothing else. The clamps switch on PD exactly as the transistors do, so the re-clamp works when the power-down block drives PD, as it does in the model bench. The model cells also need the kit's device models for the MIM and the resistor, which the corner header ($SIGNOFF_HEADER) brings.

Gear integration (`option method=gear` in the control section) is recommended for a deck with the model. With the default trapezoidal rule the 0.5 nH and 0.2 pF pin networks of benches/board.sp ring near 16 GHz and hold the step near 9 ps, while gear takes a quarter of the steps for figures that agree within 0.05 %. That comparison was made at tt before commit de5665e, while the series resonator of benches/board.sp was still 2.8 uH and 10.3 pF, on the earlier chain of the model bench, which fed LX1 and LX2 from ramped ideal sources at the board side of the pins and drove PD from an ideal source until commit fa3eb7f (doc/notes/model-fitting.md).

The passives in model/cells.spice are a copy of the schematics, so a change to Cp1, R1, the G1 wire load or Cp2 in xschem must be made in model/cells.spice as well. The characterisation subtracts the copy, not the schematic, so a copy that differs leaves the difference in the fitted switch. The planted fault tests/faults/r1_wrong_width.patch shows this. In a model bench run at ff_hot made on that earlier chain, with the ideal sources and the 2.8 uH series resonator, R1 placed from the 0.35 um symbol made m1_kon fall from 0.195 to 0.058 S/V and the transistors' D1 peak over the run rise from 4.28 to 5.00 V, while the model's stayed at 4.27 V and its element amplitude still agreed within 0.01 %.

In a deck bench of signoff the same loading is done by the configuration's [spice] keys, `osdi = ["build/model/switch.osdi"]` and `include = ["PARAMETER FILE", "model/cells.spice"]` in that order, with `option method=gear` among the init lines. That was checked once, before commit de5665e raised the series resonator from 2.8 uH and 10.3 pF, on a scratch copy of the repository in which spice/yanpuls.spice instantiates driver_stage_model and output_core_model: the burst bench at tt (`signoff sim signoff/yanpuls.toml burst --corner tt --samples 0`), with the sequencer in d_cosim and the power-down block, headers and clamps as transistors, gave these figures against the transistor burst of the same bench. They have not been repeated on the present board network or on commit fa3eb7f.

| Burst figure at tt | Model in the assembly | Transistors |
|---|---|---|
| element_peak_v | 7.297 | 7.306 |
| drain_peak_v | 7.467 | 7.475 |
| gate_peak_v | 4.637 | 4.645 |
| efficiency_pct | 69.91 | 69.97 |
| wake_cycles | 5 | 5 |
| lx2_min_v (after the re-clamp) | -0.097 | -0.100 |

The run took 108 s against about 180 s on transistors, because the power-down block and the pin buffers stay transistors.

## Equations

Every charge of the switch is a branch charge between two of its terminals and a function of the terminal voltages alone, so the terminal charges sum to zero at every instant and the model conserves charge. Vt is kT/q at the simulation temperature.

| Part | Equation |
|---|---|
| Overdrive | vov = vsub·ln(1 + exp((Vg - Vlow - vth)/vsub)), with Vlow = ½(Vd + Vs - √(Vds² + 10⁻⁴ V²)) |
| Channel conductance | G = kon·vov^gamma / (1 + theta·vov), so Ron(Vg) = 1/G at small Vds |
| Saturation voltage | Vdsat = asat·vov / (1 + vov/vc) + 1 mV |
| Channel current | Ich = G·Vdsat·tanh(Vds/Vdsat)·(1 + clm·√(Vds² + 10⁻⁴ V²)) |
| Body diode | Id = -is·(exp(-Vds/(nj·Vt)) - 1) |
| Drain charge | Qd = cds·Vds + Qj(Vds), with dQj/dVds = cj·(1 + Vds/vj)^-mj above -vj/2 and its tangent line below |
| Gate-source charge | Qgs = cgs0·Vgs + cgs1·wgs·ln(1 + exp((Vgs - vgs1)/wgs)) |
| Gate-drain charge | Qgd = cgd0·Vgd + cgd1·wgd·ln(1 + exp((Vgs - kgd·Vds - vgd1)/wgd)) |

The gate-drain charge carries the channel's drain share, which is there only while the channel reaches the drain. In the g5v0d10v5 device that holds while Vds is below about vov/2, not vov as in a long-channel device, and kgd (about 2.2) takes that in. The gate then sees Cgg = Cgs(Vgs) + cgd0 + cgd1·s and the drain feeds it back through -∂Qg/∂Vd = cgd0 + kgd·cgd1·s, where s is the logistic function of (Vgs - kgd·Vds - vgd1)/wgd. As in the transistor model, these two are not equal once the channel pinches off.

model/switch.py holds the same equations in Python for the fits, and tests/test_model_switch.py compiles switch.va and checks the two against each other through ngspice at seven bias points.

## Characterisation

`python3 -m model.characterise DIR` simulates the transistor cells of $SIGNOFF_NETLIST at the corner of $SIGNOFF_HEADER (SIGNOFF_CORNER and SIGNOFF_TEMP must be set), fits the four switches, writes DIR/model_params.spice and prints every parameter as `name = value`. It exits with 1 when a run fails or a fit leaves more than its tolerance (25 % of the channel current above a tenth of full scale, 10 % of full scale on a capacitance). Each cell is driven only at its own ports, from DC sources that set the bias and 0 V probes that carry a 1 MHz AC stimulus on one port at a time, so every run yields the full capacitance matrix between the ports. A copy of the cell's passives from model/cells.spice sits on the same biases, and its currents and capacitances are subtracted, so the fits hold only what the switches must add.

| Switch | From | Channel (DC sweeps) | Charges (AC grids) |
|---|---|---|---|
| M2 | output_core, PD at 0 | D1 from 0 to 5.5 V at Vds of 0.02, 0.1, 0.3, 1 and 3 V; D2 from -0.9 to 0 V for the diode | gate: D1 from 0 to 5.5 V against D2 from 0.05 to 8 V; drain: D2 from -0.3 to 10.5 V with D1 at 0 |
| M3 | output_core, D1 at 0 | PD from 0 to 2.6 V at D2 of 0.02, 0.1 and 0.5 V | PD from 0 to 2.6 V with D1 and D2 at 0.05, 1 and 3 V |
| M4 | output_core, D2 at 0 | PD from 0 to 2.6 V at D1 of 0.02, 0.1 and 0.5 V | the D1 to PD part of the same grid |
| M1 | driver_stage | G1 from 0 to 2 V at D1 of 0.02, 0.1, 0.3, 1 and 3 V, less the R1 current; D1 from -0.9 to 0 V for the diode | gate: G1 from 0 to 2 V against D1 from 0.05 to 4 V, less the G1 wire load; drain: D1 from -0.3 to 5.5 V, less Cp1 and R1 |

Each charge between two ports is given to exactly one switch. M2 takes every charge from D2 to VSS (its own drain junction, the clamp M3's junction and the extracted wiring), less the charge of the Cp2 MIM units, and every charge from D1 to VSS (its gate-source charge with M4's junction). M3 takes every charge from PD to VSS, and M4 keeps only its gate-drain charge to D1, so the clamps carry no junction of their own. The channels of M3 and M4 come out with the same shape parameters and a kon in the ratio of their widths (100 um to 30 um), which checks the fit. The characterisation takes about 6 s of one core at a corner.

## The model bench

The bench `model` of signoff/yanpuls.toml runs `python3 -m model.bench` at each corner. It characterises the blocks into its run folder, then simulates one burst of the chain twice from the same drive, once with the transistor cells and once with the model cells. The chain holds the trigger buffer, the driver stage, the output core, the power-down block, the wire loads of the assembly and the board network of benches/board.sp, and only the driver stage and the output core are swapped for the model. The trigger buffer and the power-down block are transistors in both runs, so the headers HP1 and HP2, the 27 pF LX decaps and the PD buffer are the real cells. The output core in both runs is the extracted layout and the other cells are schematics.

The drive follows benches/core.sp. The three supplies ramp from 0 over 50 ns at the board side of their pins while WAKE is low, so the headers are open and PD holds the clamps on. WAKE and FIRE rise from 50 ohm, in place of the sequencer's pin buffers, half a cycle before the first of 32 trigger pulses, which comes at 150 ns at 45 % duty from 50 ohm. Both fall 1 ns after the last pulse ends, and the power-down block then raises PD and opens the headers, which is the re-clamp. Until commit fa3eb7f the chain fired the first trigger at 50 ns, fed LX1 and LX2 from ideal sources and drove PD from an ideal source.

The steady element amplitude is taken as the burst bench takes it: half the peak-to-peak voltage of each of the ten trigger cycles before the re-clamp (the last falling edge of G1), and the least of the ten. model_error_pct is the difference between the model's and the transistors' amplitude, in percent of the transistors'. Efficiency is the power in Rm over the power drawn from the VDD2 supply (v(vdd2_b) times i(vsup2)) over the same ten cycles, at the board side of the VDD2 pin where the burst bench takes it at the pad, so the header HP2 and the power-down block's own current on VDD2 count against it. Before commit fa3eb7f the denominator was the power into LX2. The bench also prints d1_peak_error_pct, the worse of the relative differences of the steady D1 peak (the ten cycles) and of the D1 peak over the whole run, both runs' amplitudes, D1 and D2 peaks and efficiencies, the CPU seconds of each run, and every parameter it fitted. A run or a fit that fails makes it exit with 1.

The figures below come from `signoff run signoff/yanpuls.toml` on commit fa3eb7f, with the output core extracted. The model rows come from the model and the transistor rows from the transistor cells. The rows model_agreement (at most 8 %) and model_gate_drive (at most 5 %) are met at every corner, with at most 0.179 % (ff_cold) and 0.283 % (ss_hot).

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| model_error_pct (%) | 0.136 | 0.117 | 0.125 | 0.178 | 0.179 |
| d1_peak_error_pct (%) | 0.242 | 0.261 | 0.283 | 0.201 | 0.192 |
| Element amplitude (V), model | 7.339 | 6.424 | 6.389 | 8.275 | 8.342 |
| Element amplitude (V), transistors | 7.349 | 6.431 | 6.397 | 8.290 | 8.357 |
| D1 peak, steady (V), model | 3.070 | 2.784 | 2.795 | 3.327 | 3.326 |
| D1 peak, steady (V), transistors | 3.078 | 2.792 | 2.803 | 3.334 | 3.332 |
| D1 peak, whole run (V), model | 4.144 | 3.765 | 3.826 | 4.378 | 4.352 |
| D1 peak, whole run (V), transistors | 4.153 | 3.774 | 3.837 | 4.384 | 4.357 |
| D2 peak, steady (V), model | 7.060 | 6.016 | 5.973 | 8.225 | 8.288 |
| D2 peak, steady (V), transistors | 7.072 | 6.025 | 5.981 | 8.241 | 8.305 |
| D2 peak, whole run (V), model | 7.278 | 6.896 | 6.360 | 8.461 | 8.546 |
| D2 peak, whole run (V), transistors | 7.289 | 6.841 | 6.340 | 8.474 | 8.560 |
| Efficiency (%), model | 68.4 | 68.3 | 67.5 | 68.0 | 68.7 |
| Efficiency (%), transistors | 68.5 | 68.4 | 67.6 | 68.1 | 68.8 |
| CPU of the model run (s) | 14.3 | 13.0 | 12.2 | 12.1 | 10.9 |
| CPU of the transistor run (s) | 25.1 | 23.3 | 23.2 | 23.2 | 22.9 |

The model reads 0.1 to 0.3 % low on the amplitude and on every peak, and 0.1 points low on efficiency. The D2 peak over the whole run is the exception at the slow corners, where the model reads 0.8 % high at ss_cold and 0.3 % high at ss_hot. In both runs that peak comes in the fourth trigger cycle at ss_cold and the sixth at ss_hot, against the eighth or ninth at the other corners.

In that run the transistor burst took 23 to 25 s of one core at a corner and the model burst 11 to 14 s, and the characterisation adds about 6 s. The run shared the machine with other runs, so its CPU times are a guide only. The model run holds the power-down block as transistors. On commit 6505a4b, with the ideal sources in its place, the model burst took 2.6 to 2.7 s against 45 to 51 s on transistors. Under the trapezoidal rule the model burst took 17.8 s at tt, in the comparison made on the earlier chain with the 2.8 uH series resonator (doc/notes/model-fitting.md).

The element amplitude depends little on the gate drive, so the D1 peak is compared as well. In a run on the earlier chain, with the ideal sources and the 2.8 uH series resonator, and with the M2 gate charge set to zero in the tt parameter file, the model's steady D1 peak rose to 3.44 V against 3.09 V on transistors (11 % high) while its element amplitude was still within 0.9 %. With the gate charge it is within 0.3 % at every corner.

## Parameters per corner

Every value below is printed by the model bench at its corner in the same sign-off run on commit fa3eb7f and written to its model_params.spice. The values equal those of the run on commit 6505a4b to the figures shown, because the characterisation runs the blocks alone and does not see the chain. Capacitances are in farads, currents in amperes, conductance slopes in siemens per volt. The clamps' junction, diode and drain-charge parameters are zero at every corner (their charges sit in M2 and M3), and M4 has no gate-source charge. Ron is 1/G at Vds near zero, from model/switch.py, with the gate at the transistors' steady D1 peak for M2 and at the logic rail for M1.

| Parameter | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| M1 Ron at the logic rail (ohm) | 16.2 | 19.7 | 24.2 | 15.1 | 11.9 |
| M2 Ron at the steady D1 peak (ohm) | 3.06 | 3.15 | 3.96 | 3.18 | 2.54 |
| m1_vth | 0.8162 | 0.8947 | 0.8134 | 0.7208 | 0.8016 |
| m1_vsub | 0.09553 | 0.08721 | 0.1089 | 0.1087 | 0.08737 |
| m1_kon | 0.2389 | 0.2748 | 0.1861 | 0.1946 | 0.2851 |
| m1_theta | 2.838 | 3.031 | 2.702 | 2.622 | 2.924 |
| m1_gamma | 1.644 | 1.654 | 1.651 | 1.634 | 1.631 |
| m1_asat | 1.244 | 1.247 | 1.104 | 1.228 | 1.411 |
| m1_vc | 0.2949 | 0.2791 | 0.3675 | 0.3198 | 0.2418 |
| m1_clm | 0.2247 | 0.2135 | 0.2238 | 0.2386 | 0.2241 |
| m1_cds | 3.673e-15 | 5.892e-15 | 7.818e-15 | 5.502e-15 | 7.425e-21 |
| m1_cj | 4.057e-14 | 4.391e-14 | 4.416e-14 | 3.284e-14 | 3.659e-14 |
| m1_vj | 0.5172 | 0.5906 | 0.584 | 0.5364 | 0.4464 |
| m1_mj | 0.4162 | 0.4599 | 0.5095 | 0.4927 | 0.3394 |
| m1_is | 2.771e-11 | 1.59e-12 | 1.451e-10 | 7.104e-10 | 9.204e-12 |
| m1_nj | 1.469 | 1.477 | 1.36 | 1.439 | 1.504 |
| m1_cgs0 | 1.893e-13 | 1.883e-13 | 1.864e-13 | 1.888e-13 | 1.919e-13 |
| m1_cgs1 | 1.013e-13 | 9.908e-14 | 1.011e-13 | 1.053e-13 | 1.021e-13 |
| m1_vgs1 | 0.4933 | 0.5717 | 0.4999 | 0.3937 | 0.4697 |
| m1_wgs | 0.106 | 0.09064 | 0.1251 | 0.1321 | 0.09546 |
| m1_cgd0 | 7.416e-14 | 7.13e-14 | 7.106e-14 | 7.724e-14 | 7.748e-14 |
| m1_cgd1 | 5.626e-14 | 5.618e-14 | 5.467e-14 | 5.636e-14 | 5.762e-14 |
| m1_vgd1 | 0.4783 | 0.5616 | 0.4642 | 0.3751 | 0.4688 |
| m1_wgd | 0.1976 | 0.1881 | 0.2018 | 0.211 | 0.1966 |
| m1_kgd | 2.263 | 2.254 | 2.331 | 2.274 | 2.21 |
| m2_vth | 0.7483 | 0.8315 | 0.743 | 0.6451 | 0.7325 |
| m2_vsub | 0.0521 | 0.04405 | 0.0653 | 0.06492 | 0.04389 |
| m2_kon | 0.3433 | 0.3931 | 0.2627 | 0.2843 | 0.4249 |
| m2_theta | 0.877 | 0.9737 | 0.7845 | 0.7944 | 0.9847 |
| m2_gamma | 1.257 | 1.267 | 1.274 | 1.257 | 1.247 |
| m2_asat | 0.494 | 0.4838 | 0.5019 | 0.5052 | 0.4833 |
| m2_vc | 2.602 | 2.67 | 2.646 | 2.515 | 2.612 |
| m2_clm | 0.09129 | 0.07922 | 0.1002 | 0.1087 | 0.08644 |
| m2_cds | 6.312e-13 | 6.369e-13 | 6.396e-13 | 6.325e-13 | 6.239e-13 |
| m2_cj | 1.49e-13 | 1.632e-13 | 1.68e-13 | 1.261e-13 | 1.288e-13 |
| m2_vj | 0.5068 | 0.5728 | 0.5474 | 0.4945 | 0.4563 |
| m2_mj | 0.3997 | 0.4305 | 0.4491 | 0.4247 | 0.3548 |
| m2_is | 9.308e-11 | 5.09e-12 | 5.888e-10 | 2.884e-09 | 2.942e-11 |
| m2_nj | 1.452 | 1.461 | 1.374 | 1.444 | 1.478 |
| m2_cgs0 | 6.89e-13 | 6.915e-13 | 6.81e-13 | 6.806e-13 | 6.964e-13 |
| m2_cgs1 | 3.383e-13 | 3.268e-13 | 3.371e-13 | 3.567e-13 | 3.406e-13 |
| m2_vgs1 | 0.5075 | 0.5939 | 0.5171 | 0.4041 | 0.4809 |
| m2_wgs | 0.1243 | 0.1066 | 0.1459 | 0.157 | 0.1086 |
| m2_cgd0 | 2.774e-13 | 2.678e-13 | 2.672e-13 | 2.876e-13 | 2.883e-13 |
| m2_cgd1 | 1.89e-13 | 1.879e-13 | 1.862e-13 | 1.897e-13 | 1.916e-13 |
| m2_vgd1 | 0.5503 | 0.6324 | 0.5445 | 0.446 | 0.5349 |
| m2_wgd | 0.3751 | 0.3628 | 0.3782 | 0.3912 | 0.3757 |
| m2_kgd | 2.173 | 2.175 | 2.204 | 2.176 | 2.146 |
| m3_vth | 0.8071 | 0.884 | 0.8086 | 0.7144 | 0.7881 |
| m3_vsub | 0.08225 | 0.07354 | 0.0964 | 0.09593 | 0.07328 |
| m3_kon | 0.06734 | 0.07411 | 0.0562 | 0.05886 | 0.07712 |
| m3_theta | 1.737 | 1.804 | 1.806 | 1.707 | 1.699 |
| m3_gamma | 1.446 | 1.446 | 1.486 | 1.454 | 1.41 |
| m3_asat | 0.6362 | 0.5918 | 0.6751 | 0.6955 | 0.6014 |
| m3_vc | 0.6996 | 0.7226 | 0.72 | 0.6735 | 0.6851 |
| m3_clm | 0.615 | 0.6937 | 0.4936 | 0.5231 | 0.7418 |
| m3_cgs0 | 1.249e-13 | 1.246e-13 | 1.233e-13 | 1.243e-13 | 1.261e-13 |
| m3_cgs1 | 5.011e-14 | 4.882e-14 | 4.985e-14 | 5.244e-14 | 5.078e-14 |
| m3_vgs1 | 0.5011 | 0.5786 | 0.5112 | 0.3991 | 0.4742 |
| m3_wgs | 0.1065 | 0.08551 | 0.1262 | 0.1365 | 0.09729 |
| m3_cgd0 | 3.612e-14 | 3.492e-14 | 3.49e-14 | 3.74e-14 | 3.745e-14 |
| m3_cgd1 | 2.242e-14 | 2.247e-14 | 2.197e-14 | 2.223e-14 | 2.274e-14 |
| m3_vgd1 | 0.4314 | 0.5225 | 0.4175 | 0.3176 | 0.4204 |
| m3_wgd | 0.21 | 0.2058 | 0.2171 | 0.2294 | 0.2077 |
| m3_kgd | 2.227 | 2.212 | 2.272 | 2.269 | 2.2 |
| m4_vth | 0.8071 | 0.884 | 0.8086 | 0.7144 | 0.7881 |
| m4_vsub | 0.08225 | 0.07354 | 0.0964 | 0.09593 | 0.07328 |
| m4_kon | 0.0202 | 0.02223 | 0.01686 | 0.01766 | 0.02313 |
| m4_theta | 1.737 | 1.804 | 1.806 | 1.707 | 1.699 |
| m4_gamma | 1.446 | 1.446 | 1.486 | 1.454 | 1.41 |
| m4_asat | 0.6362 | 0.5918 | 0.6751 | 0.6955 | 0.6014 |
| m4_vc | 0.6996 | 0.7226 | 0.72 | 0.6735 | 0.6851 |
| m4_clm | 0.615 | 0.6937 | 0.4936 | 0.523 | 0.7417 |
| m4_cgd0 | 1.202e-14 | 1.167e-14 | 1.165e-14 | 1.24e-14 | 1.242e-14 |
| m4_cgd1 | 7.452e-15 | 7.558e-15 | 7.334e-15 | 7.331e-15 | 7.526e-15 |
| m4_vgd1 | 0.4723 | 0.5606 | 0.4583 | 0.3616 | 0.4621 |
| m4_wgd | 0.1752 | 0.1606 | 0.1784 | 0.1992 | 0.1773 |
| m4_kgd | 2.133 | 2.09 | 2.164 | 2.187 | 2.118 |

## Records

The records run the model at tt with the parameters of the model bench's tt run (build/model/tt/spec/model/tt/model_params.spice), which each target makes first if it is missing or older than the model. Each target prints its figures, keeps them in build/model/NAME.txt and draws its picture in doc/. The figures below come from `make model-load model-spectrum model-cp2-split` on commit fa3eb7f, and its tt bench run printed the same parameters and bench figures as the sign-off run above, apart from the CPU times (13.5 s for the model run and 32.8 s on transistors). Every figure comes from the model with the extracted output core's parameters, and those marked as transistors come from the extracted output core itself.

### Efficiency against load

`make model-load` sweeps Rm of the element from 1 to 4 kohm (the specification's element has 2 kohm) and runs the 32-pulse burst of the model bench at each value. Efficiency is the power in Rm over the power drawn from the VDD2 supply (v(vdd2_b) times i(vsup2)) in the steady window, as in the model bench. The load at the drain is the impedance that the series resonator, the L-match and the element present at 33 MHz, from the values of benches/board.sp, with the inductor losses at Q 30. The records use the board network of benches/board.sp with the series resonator at 4.0 uH and 6.73 pF.

| Rm (kohm) | Load at the drain, R (ohm) | X (ohm) | Efficiency (%) | Element amplitude (V) |
|---|---|---|---|---|
| 1 | 369 | 233 | 70.2 | 4.18 |
| 1.25 | 327 | 180 | 71.1 | 5.05 |
| 1.5 | 292 | 148 | 70.8 | 5.85 |
| 2 | 241 | 112 | 68.4 | 7.34 |
| 2.5 | 206 | 95 | 65.3 | 8.65 |
| 3 | 181 | 85 | 62.0 | 9.80 |
| 4 | 149 | 74 | 56.0 | 11.72 |

![Efficiency and element amplitude against the load, model at tt](model_load.png)

doc/model_load.png is drawn by `make model-load` from the model. Efficiency stays within 68.4 to 71.1 % from 1 to 2 kohm, highest at 1.25 kohm, and falls to 56.0 % at 4 kohm, where the load at the drain has fallen to 149 ohm, about 0.6 of its value at 2 kohm. It stays above the specification's 50 % over the whole range. The element amplitude rises from 4.18 V at 1 kohm to 11.72 V at 4 kohm. An element below about 1.4 kohm would miss the specification's 5.5 V at tt, because 1.25 kohm gives 5.05 V and 1.5 kohm gives 5.85 V.

### Burst spectrum

`make model-spectrum` runs the same burst with 600 ns after the re-clamp, so the ring-down is in the record, and takes the spectrum of the element voltage over the whole run and over the steady window (the ten cycles before the re-clamp), each with a Hann window. The harmonics of the steady window, against the 33 MHz line:

| Harmonic | Model (dBc) | Transistors, model bench run (dBc) |
|---|---|---|
| 2nd (66 MHz) | -30.0 | -30.0 |
| 3rd (99 MHz) | -49.4 | -49.3 |
| 5th (165 MHz) | -68.6 | -68.5 |

![Spectrum of a 32-pulse burst at the element, model at tt](model_spectrum.png)

doc/model_spectrum.png is drawn by `make model-spectrum` from the model, over the whole run and relative to the 33 MHz line. The third harmonic of the steady burst is -49.4 dBc in the model and -49.3 dBc on transistors. The second harmonic is the strongest line above the carrier, at -30.0 dBc in both.

### Split of Cp2 between junction and MIM

`make model-cp2-split` moves Cp2 from MIM to drain junction while it holds the total at VDD2 (9.80 pF at tt: the MIM units and the fitted M2 drain charge). The junction is the scalable drain diffusion on D2. A first run compares the extracted core with a copy in which every drain diffusion on D2 (ad and pd, or as and ps where D2 is the source terminal) is 20 times larger, and the difference per unit of scale, 145 fF at VDD2, is fitted with the drain-charge equation (cj 112 fF, vj 0.91 V, mj 0.38, and 74 fF that does not vary). For a share s of Cp2 the diffusion is scaled by k, the extra (k - 1) diffusions are added in the model as a switch with no channel, and the five MIM units shrink to keep the total. Each split then runs the model burst at eight values of Ldc2 from 0.6 to 1.3 times 1.78 uH.

| Junction share (%) | Diffusion scale k | MIM unit side (um) | Steady drain peak (V) | Drain peak, whole run (V) | Drain at M2 turn-on (V) | Efficiency (%) | Ldc2 at the least turn-on voltage (uH) |
|---|---|---|---|---|---|---|---|
| 1.5 | 1.0 | 30.0 | 7.06 | 7.28 | 0.42 | 68.44 | 1.374 |
| 5 | 3.4 | 29.4 | 7.07 | 7.29 | 0.42 | 68.43 | 1.374 |
| 10 | 6.8 | 28.6 | 7.09 | 7.30 | 0.42 | 68.43 | 1.374 |
| 20 | 13.5 | 26.8 | 7.12 | 7.34 | 0.42 | 68.41 | 1.372 |
| 35 | 23.7 | 23.9 | 7.17 | 7.38 | 0.42 | 68.39 | 1.370 |
| 50 | 33.8 | 20.7 | 7.22 | 7.43 | 0.42 | 68.36 | 1.367 |
| 60 | 40.6 | 18.2 | 7.26 | 7.46 | 0.42 | 68.35 | 1.365 |

The first row is the design as drawn, whose drain diffusion is 1.5 % of Cp2 at VDD2. Every figure but the last column is at Ldc2 of 1.78 uH. The drain at turn-on is the largest D2 voltage in the steady window at the moments D1 rises through 1 V.

Two transistor runs anchor the curve. They use the extracted core with the drain diffusion scaled and the MIM units resized exactly as the model split of the same share, at Ldc2 of 1.78 uH:

| Junction share (%) | Run | Steady drain peak (V) | Drain at turn-on (V) | Efficiency (%) | Element amplitude (V) |
|---|---|---|---|---|---|
| 20 | transistors (extracted core, scaled diffusion) | 7.131 | 0.440 | 68.53 | 7.366 |
| 20 | model | 7.121 | 0.417 | 68.41 | 7.356 |
| 50 | transistors (extracted core, scaled diffusion) | 7.231 | 0.442 | 68.45 | 7.393 |
| 50 | model | 7.221 | 0.415 | 68.36 | 7.383 |

![Drain peak, tuning point and efficiency against the junction share, model at tt with two transistor runs](model_cp2_split.png)

doc/model_cp2_split.png is drawn by `make model-cp2-split`. The lines are the model and the crosses the transistor runs on the scaled extracted core. The crosses lie 0.011 V above the model's drain peak and 0.08 to 0.12 points above its efficiency, and the transistors' drain is 0.02 to 0.03 V higher at turn-on. The tuned curves are taken at the swept Ldc2 nearest the least turn-on voltage (1.42 uH), not at the interpolated value.

With Cp2 held at its value at VDD2, the junction moves the drain peak up by 0.20 V (3 %) from the drawn split to a 60 % share and costs 0.09 points of efficiency. The junction's capacitance is above its VDD2 value over the low part of the swing and below it over the high part, which is the likely reason that the tuning hardly moves. The least turn-on voltage moves from 1.374 to 1.365 uH of Ldc2. At the nearest swept Ldc2 (1.42 uH) the drain rings 0.35 to 0.40 V below ground before M2 turns on, so the drain diode conducts, and efficiency falls to 67.3 %. The design's 1.78 uH leaves 0.42 V at turn-on with no diode conduction. Its efficiency is 0.01 to 0.02 points below that of 1.96 uH, the best of the sweep at every share. Held at its VDD2 value, the split is a weak lever on the drain peak at this Cp2.
