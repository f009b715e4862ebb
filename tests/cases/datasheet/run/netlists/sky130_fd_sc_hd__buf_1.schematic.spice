** kit cell
.subckt sky130_fd_sc_hd__buf_1 A X VGND VNB VPB VPWR
.ends
