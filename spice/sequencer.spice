.subckt sequencer_io TRIG EN NB0 NB1 NB2 NB3 NB4 NB5 TIMEOUT WAKE FIRE VDDL VSS

* input cells
xtrig TRIG VSS VSS VDDL VDDL trig_buf sky130_fd_sc_hd__buf_1
xen EN VSS VSS VDDL VDDL en_buf sky130_fd_sc_hd__buf_1
xnb0 NB0 VSS VSS VDDL VDDL nb0_buf sky130_fd_sc_hd__buf_1
xnb1 NB1 VSS VSS VDDL VDDL nb1_buf sky130_fd_sc_hd__buf_1
xnb2 NB2 VSS VSS VDDL VDDL nb2_buf sky130_fd_sc_hd__buf_1
xnb3 NB3 VSS VSS VDDL VDDL nb3_buf sky130_fd_sc_hd__buf_1
xnb4 NB4 VSS VSS VDDL VDDL nb4_buf sky130_fd_sc_hd__buf_1
xnb5 NB5 VSS VSS VDDL VDDL nb5_buf sky130_fd_sc_hd__buf_1
xtimeout TIMEOUT VSS VSS VDDL VDDL timeout_buf sky130_fd_sc_hd__buf_1

* input bridges
atrig [%vd(trig_buf VSS) %vd(en_buf VSS) %vd(timeout_buf VSS)] [trig_d en_d timeout_d] sequencer_adc
anb [%vd(nb5_buf VSS) %vd(nb4_buf VSS) %vd(nb3_buf VSS) %vd(nb2_buf VSS) %vd(nb1_buf VSS) %vd(nb0_buf VSS)]
+ [nb5_d nb4_d nb3_d nb2_d nb1_d nb0_d] sequencer_adc

* sequencer rtl, inputs in the order of its ports, vector nb msb first
acore [trig_d en_d nb5_d nb4_d nb3_d nb2_d nb1_d nb0_d timeout_d] [wake_d fire_d] sequencer_rtl

* output bridges
aout [wake_d fire_d] [%vd(wake_in VSS) %vd(fire_in VSS)] sequencer_dac

* output cells
xwake wake_in VSS VSS VDDL VDDL WAKE sky130_fd_sc_hd__buf_4
xfire fire_in VSS VSS VDDL VDDL FIRE sky130_fd_sc_hd__buf_4

* bridge delays and ramps are set here because the xspice default is 1 ns.
* the kit cells carry the real delay, so the input bridges add only 10 ps and
* the output ramps are 50 ps, close to a dfrtp_1 output edge at light load.
* in_low equals in_high to keep x out of the rtl, because an x on trig would
* count as an extra clock edge.
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

* the output delay stands for the flop clock-to-output time, about 0.3 ns for
* sky130_fd_sc_hd__dfrtp_1 at tt, instead of the 1 ns default.
.model sequencer_rtl d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/sequencer/sequencer.vvp"]

.ends sequencer_io
