v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 0 140 0 {lab=osc_out}
N 260 0 300 0 {lab=node1}
N 300 0 340 0 {lab=node1}
N 190 -50 190 -100 {lab=VPWR}
N 210 -50 210 -100 {lab=VPWR}
N 190 50 190 100 {lab=VGND}
N 210 50 210 100 {lab=VGND}
N 460 0 500 0 {lab=node2}
N 500 0 540 0 {lab=node2}
N 390 -50 390 -100 {lab=VPWR}
N 410 -50 410 -100 {lab=VPWR}
N 390 50 390 100 {lab=VGND}
N 410 50 410 100 {lab=VGND}
N 660 0 700 0 {lab=node3}
N 700 0 740 0 {lab=node3}
N 590 -50 590 -100 {lab=VPWR}
N 610 -50 610 -100 {lab=VPWR}
N 590 50 590 100 {lab=VGND}
N 610 50 610 100 {lab=VGND}
N 860 0 900 0 {lab=node4}
N 900 0 940 0 {lab=node4}
N 790 -50 790 -100 {lab=VPWR}
N 810 -50 810 -100 {lab=VPWR}
N 790 50 790 100 {lab=VGND}
N 810 50 810 100 {lab=VGND}
N 1060 0 1100 0 {lab=osc_out}
N 990 -50 990 -100 {lab=VPWR}
N 1010 -50 1010 -100 {lab=VPWR}
N 990 50 990 100 {lab=VGND}
N 1010 50 1010 100 {lab=VGND}
N 100 -100 190 -100 {lab=VPWR}
N 100 100 190 100 {lab=VGND}
N 190 -100 210 -100 {lab=VPWR}
N 190 100 210 100 {lab=VGND}
N 210 -100 390 -100 {lab=VPWR}
N 210 100 390 100 {lab=VGND}
N 390 -100 410 -100 {lab=VPWR}
N 390 100 410 100 {lab=VGND}
N 410 -100 590 -100 {lab=VPWR}
N 410 100 590 100 {lab=VGND}
N 590 -100 610 -100 {lab=VPWR}
N 590 100 610 100 {lab=VGND}
N 610 -100 790 -100 {lab=VPWR}
N 610 100 790 100 {lab=VGND}
N 790 -100 810 -100 {lab=VPWR}
N 790 100 810 100 {lab=VGND}
N 810 -100 990 -100 {lab=VPWR}
N 810 100 990 100 {lab=VGND}
N 990 -100 1010 -100 {lab=VPWR}
N 990 100 1010 100 {lab=VGND}
C {dco_inv_1/dco_inv_1.sym} 200 0 0 0 {name=x1}
C {dco_inv_1/dco_inv_1.sym} 400 0 0 0 {name=x2}
C {dco_inv_1/dco_inv_1.sym} 600 0 0 0 {name=x3}
C {dco_inv_1/dco_inv_1.sym} 800 0 0 0 {name=x4}
C {dco_inv_1/dco_inv_1.sym} 1000 0 0 0 {name=x5}
C {devices/opin.sym} 1100 0 0 0 {name=p1 lab=osc_out}
C {devices/iopin.sym} 100 -100 2 0 {name=p2 lab=VPWR}
C {devices/iopin.sym} 100 100 2 0 {name=p3 lab=VGND}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 lab=osc_out}
C {devices/lab_pin.sym} 300 0 0 1 {name=l2 lab=node1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l3 lab=node2}
C {devices/lab_pin.sym} 700 0 0 1 {name=l4 lab=node3}
C {devices/lab_pin.sym} 900 0 0 1 {name=l5 lab=node4}
