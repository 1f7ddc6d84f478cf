v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 380 -320 380 -260 {lab=A}
N 380 -260 380 -200 {lab=A}
N 320 -260 380 -260 {lab=A}
N 420 -290 420 -260 {lab=Y}
N 420 -260 420 -230 {lab=Y}
N 420 -260 520 -260 {lab=Y}
N 420 -380 420 -350 {lab=VPWR}
N 420 -380 520 -380 {lab=VPWR}
N 420 -320 520 -320 {lab=VPB}
N 420 -200 520 -200 {lab=VNB}
N 420 -170 420 -140 {lab=VGND}
N 420 -140 520 -140 {lab=VGND}
C {devices/ipin.sym} 320 -260 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 520 -140 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 520 -200 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 520 -320 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 520 -380 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 520 -260 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -320 0 0 {name=M2
W=2.0
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1
W=1.0
L=0.15
nf=2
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
