* dco_inv_1, cut short: the .subckt line is missing
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends dco_inv_1
