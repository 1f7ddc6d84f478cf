v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter, then the stack with the enable devices at the rails} 100 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p_A lab=A}
C {devices/ipin.sym} 0 -360 0 0 {name=p_EN lab=EN}
C {devices/iopin.sym} 0 -320 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 0 -280 0 0 {name=p_VNB lab=VNB}
C {devices/iopin.sym} 0 -240 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 0 -200 0 0 {name=p_VPWR lab=VPWR}
C {devices/opin.sym} 0 -160 0 0 {name=p_Z lab=Z}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l12 lab=VPWR}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l13 lab=enb}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l14 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l21 lab=EN}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l22 lab=enb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -380 0 0 {name=M3
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l31 lab=enb}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l32 lab=VPWR}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l33 lab=p1}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l34 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -240 0 0 {name=M4
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l41 lab=A}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l42 lab=p1}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l43 lab=Z}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M5
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l51 lab=A}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l52 lab=Z}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l53 lab=n1}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l54 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=M6
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 40 0 0 {name=l61 lab=EN}
C {devices/lab_pin.sym} 520 10 0 1 {name=l62 lab=n1}
C {devices/lab_pin.sym} 520 70 0 1 {name=l63 lab=VGND}
C {devices/lab_pin.sym} 520 40 0 1 {name=l64 lab=VNB}
