* power_down block testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/power_down.spice
.param vddl=1.8 vdd1=1.3 vdd2=2.2
.temp 27

* supply enables and timing
.param on_l=1 on_1=1 on_2=1 burst=1
.param t_ramp=100n t_wake=2u t_step=2.9u t_stop=3.3u t_sleep=3.32u t_edge=0.3n
.param f_rf=33e6 i_load1=2m i_load2=10m i_extra=1m

* supplies, ramped up together from zero
Vvddl VDDL 0 PWL(0 0 {t_ramp} {vddl*on_l})
Vbuf VBUF 0 PWL(0 0 {t_ramp} {vddl*on_l})
Vvdd1 VDD1 0 PWL(0 0 {t_ramp} {vdd1*on_1})
Vvdd2 VDD2 0 PWL(0 0 {t_ramp} {vdd2*on_2})

* wake through the kit buffer
Vtrig TRIG 0 PWL(0 0 {t_wake} 0 {t_wake+t_edge} {vddl*burst} {t_sleep} {vddl*burst} {t_sleep+t_edge} 0)
Xbuf TRIG 0 0 VBUF VBUF WAKE sky130_fd_sc_hd__buf_4

Xdut WAKE PD LX1 LX2 VDDL VDD1 VDD2 0 power_down

* clamp gates and wire
Cpd PD 0 0.4p

* driver stage choke and load
L1 LX1 LOAD1A 5u
R1 LOAD1A LOAD1B 35
Rload1 LOAD1B 0 {vdd1/i_load1 - 35}
Iextra1 LOAD1B 0 PWL(0 0 {t_step} 0 {t_step+1n} {i_extra*burst})

* output stage choke and load
L2 LX2 LOAD2A 2.1u
R2 LOAD2A LOAD2B 14.7
Rload2 LOAD2B 0 {vdd2/i_load2 - 14.7}
Iextra2 LOAD2B 0 PWL(0 0 {t_step} 0 {t_step+1n} {i_extra*burst})

* choke ripple during the burst
* The fundamental of an ideal class E drain is about 1.64 times the supply, so the
* choke carries that voltage over its reactance straight into the LX node.
Bripple1 LX1 0 I={(time > t_wake + 15n && time < t_stop) ? burst*1.64*vdd1/(2*pi*f_rf*5u)*sin(2*pi*f_rf*(time - t_wake)) : 0}
Bripple2 LX2 0 I={(time > t_wake + 15n && time < t_stop) ? burst*1.64*vdd2/(2*pi*f_rf*2.1u)*sin(2*pi*f_rf*(time - t_wake)) : 0}

.control
set num_threads=1
option method=gear noinit
tran 0.05n 6u 0 0.2n

echo "burst run"
meas tran wake_rise when v(WAKE)={vddl/2} rise=1 td=1.9u
meas tran wake_fall when v(WAKE)={vddl/2} fall=1 td=3.3u
meas tran pd_fall when v(PD)={vdd2/2} fall=1 td=1.9u
meas tran pd_rise when v(PD)={vdd2/2} rise=1 td=3.3u
meas tran gate1_fall when v(Xdut.GATE1)={vdd1/2} fall=1 td=1.9u
meas tran gate1_rise when v(Xdut.GATE1)={vdd1/2} rise=1 td=3.3u
let pd_fall_delay = pd_fall - wake_rise
let pd_rise_delay = pd_rise - wake_fall
let gate1_fall_delay = gate1_fall - wake_rise
let gate1_rise_delay = gate1_rise - wake_fall
print pd_fall_delay pd_rise_delay gate1_fall_delay gate1_rise_delay

meas tran lx1_ready when v(LX1)={vdd1 - 0.05} rise=1 td=1.9u
meas tran lx2_ready when v(LX2)={vdd2 - 0.05} rise=1 td=1.9u
let lx1_ready_delay = lx1_ready - wake_rise
let lx2_ready_delay = lx2_ready - wake_rise
print lx1_ready_delay lx2_ready_delay

let drop1 = v(VDD1) - v(LX1)
let drop2 = v(VDD2) - v(LX2)
* whole ripple cycles only, at 2 and 3 mA, then 10 and 11 mA
meas tran drop1_low avg drop1 from=2.5u to=2.803u
meas tran drop2_low avg drop2 from=2.5u to=2.803u
meas tran drop1_high avg drop1 from=3.0u to=3.303u
meas tran drop2_high avg drop2 from=3.0u to=3.303u
meas tran ripple1 pp v(LX1) from=2.5u to=2.803u
meas tran ripple2 pp v(LX2) from=2.5u to=2.803u
meas tran kick1 min v(LX1) from=3.3u to=4u
meas tran kick2 min v(LX2) from=3.3u to=4u

meas tran standby_l0 avg i(Vvddl) from=1u to=1.9u
meas tran standby_10 avg i(Vvdd1) from=1u to=1.9u
meas tran standby_20 avg i(Vvdd2) from=1u to=1.9u
meas tran standby_l avg i(Vvddl) from=5u to=6u
meas tran standby_1 avg i(Vvdd1) from=5u to=6u
meas tran standby_2 avg i(Vvdd2) from=5u to=6u
meas tran standby_buf avg i(Vbuf) from=5u to=6u
let standby_total = -(standby_l + standby_1 + standby_2)
print standby_total

* supply orders with WAKE low
alterparam burst=0
alterparam on_l=0
reset
tran 0.1n 3u 0 5n
echo "order: VDDL absent"
meas tran i_l avg i(Vvddl) from=2u to=3u
meas tran i_1 avg i(Vvdd1) from=2u to=3u
meas tran i_2 avg i(Vvdd2) from=2u to=3u
meas tran v_pd avg v(PD) from=2u to=3u
meas tran v_gate1 avg v(Xdut.GATE1) from=2u to=3u

alterparam on_l=1
alterparam on_2=0
reset
tran 0.1n 3u 0 5n
echo "order: VDD2 absent"
meas tran i_l avg i(Vvddl) from=2u to=3u
meas tran i_1 avg i(Vvdd1) from=2u to=3u
meas tran i_2 avg i(Vvdd2) from=2u to=3u
meas tran v_pd avg v(PD) from=2u to=3u
meas tran v_gate1 avg v(Xdut.GATE1) from=2u to=3u

alterparam on_2=1
reset
tran 0.1n 3u 0 5n
echo "order: all up"
meas tran i_l avg i(Vvddl) from=2u to=3u
meas tran i_1 avg i(Vvdd1) from=2u to=3u
meas tran i_2 avg i(Vvdd2) from=2u to=3u
meas tran v_pd avg v(PD) from=2u to=3u
meas tran v_gate1 avg v(Xdut.GATE1) from=2u to=3u
.endc

.end
