* smooth-switch model of the driver stage and the output core
* a deck loads build/model/switch.osdi with pre_osdi and includes a model_params.spice ahead of this file

.model m1_switch smooth_switch
+ vth={m1_vth} vsub={m1_vsub} kon={m1_kon} theta={m1_theta} gamma={m1_gamma} asat={m1_asat} vc={m1_vc} clm={m1_clm}
+ cds={m1_cds} cj={m1_cj} vj={m1_vj} mj={m1_mj} is={m1_is} nj={m1_nj}
+ cgs0={m1_cgs0} cgs1={m1_cgs1} vgs1={m1_vgs1} wgs={m1_wgs}
+ cgd0={m1_cgd0} cgd1={m1_cgd1} vgd1={m1_vgd1} wgd={m1_wgd} kgd={m1_kgd}

.model m2_switch smooth_switch
+ vth={m2_vth} vsub={m2_vsub} kon={m2_kon} theta={m2_theta} gamma={m2_gamma} asat={m2_asat} vc={m2_vc} clm={m2_clm}
+ cds={m2_cds} cj={m2_cj} vj={m2_vj} mj={m2_mj} is={m2_is} nj={m2_nj}
+ cgs0={m2_cgs0} cgs1={m2_cgs1} vgs1={m2_vgs1} wgs={m2_wgs}
+ cgd0={m2_cgd0} cgd1={m2_cgd1} vgd1={m2_vgd1} wgd={m2_wgd} kgd={m2_kgd}

.model m3_switch smooth_switch
+ vth={m3_vth} vsub={m3_vsub} kon={m3_kon} theta={m3_theta} gamma={m3_gamma} asat={m3_asat} vc={m3_vc} clm={m3_clm}
+ cds={m3_cds} cj={m3_cj} vj={m3_vj} mj={m3_mj} is={m3_is} nj={m3_nj}
+ cgs0={m3_cgs0} cgs1={m3_cgs1} vgs1={m3_vgs1} wgs={m3_wgs}
+ cgd0={m3_cgd0} cgd1={m3_cgd1} vgd1={m3_vgd1} wgd={m3_wgd} kgd={m3_kgd}

.model m4_switch smooth_switch
+ vth={m4_vth} vsub={m4_vsub} kon={m4_kon} theta={m4_theta} gamma={m4_gamma} asat={m4_asat} vc={m4_vc} clm={m4_clm}
+ cds={m4_cds} cj={m4_cj} vj={m4_vj} mj={m4_mj} is={m4_is} nj={m4_nj}
+ cgs0={m4_cgs0} cgs1={m4_cgs1} vgs1={m4_vgs1} wgs={m4_wgs}
+ cgd0={m4_cgd0} cgd1={m4_cgd1} vgd1={m4_vgd1} wgd={m4_wgd} kgd={m4_kgd}

* cp1, r1 and the g1 wire load exactly as in the schematic
.subckt driver_stage_passives G1 D1 VSS
xc1 D1 VSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=2 m=2
xr1 VSS D1 VSS sky130_fd_pr__res_high_po_1p41 L=10.2 mult=1 m=1
c2 G1 VSS 20f
.ends driver_stage_passives

* cp2 exactly as in the schematic
.subckt output_core_passives D2 VSS
xc2 D2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5 m=5
.ends output_core_passives

.subckt driver_stage_model G1 D1 VSS
nm1 D1 G1 VSS m1_switch
xpassives G1 D1 VSS driver_stage_passives
.ends driver_stage_model

* the clamps carry no junction of their own: m2 takes every charge from d2 and d1 to vss, m3 every charge from pd to vss
.subckt output_core_model D1 D2 PD VSS
nm2 D2 D1 VSS m2_switch
nm3 D2 PD VSS m3_switch
nm4 D1 PD VSS m4_switch
xpassives D2 VSS output_core_passives
.ends output_core_model
