* off-chip network and package of one element
* every inductor carries its q = 30 loss as a series resistance of wL/30

.param fop=33e6

* ldc2 puts w^2.ldc2.cp2 at 0.745 on the 9.7 pf of cp2, and lres leaves x = 0.5 r
.param lchoke1=5.2u lchoke2=1.78u

* lres is 4.0 uh rather than 2.8 uh, at the same excess reactance, to damp the
* element's envelope swing-back after its start-up overshoot
.param lres=4.0u cres=6.73p
.param lmatch=2.85u cmatch=5.5p

* motional resistance and capacitance of the element, moved by make element-spread
.param rm=2k cm=0.161p

.subckt pin pad board
lpin pad board 0.5n
cpin pad 0 0.2p
.ends pin

* package
xpin_trig trig trig_b pin
xpin_en en en_b pin
xpin_nb0 nb0 nb0_b pin
xpin_nb1 nb1 nb1_b pin
xpin_nb2 nb2 nb2_b pin
xpin_nb3 nb3 nb3_b pin
xpin_nb4 nb4 nb4_b pin
xpin_nb5 nb5 nb5_b pin
xpin_vddl vddl vddl_b pin
xpin_vdd1 vdd1 vdd1_b pin
xpin_vdd2 vdd2 vdd2_b pin
xpin_vss vss 0 pin
xpin_lx1 lx1 lx1_b pin
xpin_lx2 lx2 lx2_b pin
xpin_d1 d1 d1_b pin
xpin_d2 d2 d2_b pin

* chokes
lchoke1 lx1_b choke1 {lchoke1}
rchoke1 choke1 d1_b {6.2832*fop*lchoke1/30}
lchoke2 lx2_b choke2 {lchoke2}
rchoke2 choke2 d2_b {6.2832*fop*lchoke2/30}

* series resonator
lres d2_b res1 {lres}
rres res1 res2 {6.2832*fop*lres/30}
cres res2 match1 {cres}

* l-match, 270 ohm up to the element
lmatch match1 match2 {lmatch}
rmatch match2 elem {6.2832*fop*lmatch/30}
cmatch elem 0 {cmatch}

* bias resistor of the element, its only dc path; 8 us against a 1 us burst
rbias elem 0 1meg

* element, butterworth-van dyke
celement elem 0 2p
lmotion elem motion1 145u
cmotion motion1 motion2 {cm}
rmotion motion2 motion3 {rm}
vmotion motion3 0 0
