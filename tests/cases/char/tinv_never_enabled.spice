* dco_tinv_1 whose stack never turns on: the enable devices are gated by their own rails
.subckt dco_tinv_1 A EN VGND VNB VPB VPWR Z
XM1 enb EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XM2 enb EN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XM3 p1 VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XM4 Z A p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XM5 Z A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XM6 n1 VGND VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
