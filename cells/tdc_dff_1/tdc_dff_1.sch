v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock phases; master latch open while CLK is low, slave while CLK is high; Q holds the slave} 100 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -520 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} 0 -480 0 0 {name=p_D lab=D}
C {devices/iopin.sym} 0 -440 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 0 -400 0 0 {name=p_VNB lab=VNB}
C {devices/iopin.sym} 0 -360 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 0 -320 0 0 {name=p_VPWR lab=VPWR}
C {devices/opin.sym} 0 -280 0 0 {name=p_Q lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=M1
W=0.64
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
C {devices/lab_pin.sym} 180 -400 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l12 lab=VPWR}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l13 lab=clkn}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l14 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M2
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
C {devices/lab_pin.sym} 480 -400 0 0 {name=l21 lab=CLK}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l22 lab=clkn}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -400 0 0 {name=M3
W=0.64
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
C {devices/lab_pin.sym} 780 -400 0 0 {name=l31 lab=clkn}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l32 lab=VPWR}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l33 lab=clkp}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l34 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=M4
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
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l41 lab=clkn}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l42 lab=clkp}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l43 lab=VGND}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M5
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
C {devices/lab_pin.sym} 180 -200 0 0 {name=l51 lab=clkn}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l52 lab=D}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l53 lab=m0}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l54 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -200 0 0 {name=M6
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
C {devices/lab_pin.sym} 480 -200 0 0 {name=l61 lab=clkp}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l62 lab=D}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l63 lab=m0}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l64 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -200 0 0 {name=M7
W=0.47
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
C {devices/lab_pin.sym} 780 -200 0 0 {name=l71 lab=m0}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l72 lab=VPWR}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l73 lab=m1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l74 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M8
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
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l81 lab=m0}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l82 lab=m1}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l83 lab=VGND}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l84 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M9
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l91 lab=clkp}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l92 lab=m0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l93 lab=na}
C {devices/lab_pin.sym} 220 0 0 1 {name=l94 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M10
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
C {devices/lab_pin.sym} 480 0 0 0 {name=l101 lab=m1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l102 lab=na}
C {devices/lab_pin.sym} 520 30 0 1 {name=l103 lab=VGND}
C {devices/lab_pin.sym} 520 0 0 1 {name=l104 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=M11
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l111 lab=clkn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l112 lab=m0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l113 lab=pa}
C {devices/lab_pin.sym} 820 0 0 1 {name=l114 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 0 0 0 {name=M12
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
C {devices/lab_pin.sym} 1080 0 0 0 {name=l121 lab=m1}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l122 lab=pa}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l123 lab=VPWR}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l124 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M13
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
C {devices/lab_pin.sym} 180 200 0 0 {name=l131 lab=clkp}
C {devices/lab_pin.sym} 220 170 0 1 {name=l132 lab=m1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l133 lab=s0}
C {devices/lab_pin.sym} 220 200 0 1 {name=l134 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 200 0 0 {name=M14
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
C {devices/lab_pin.sym} 480 200 0 0 {name=l141 lab=clkn}
C {devices/lab_pin.sym} 520 170 0 1 {name=l142 lab=m1}
C {devices/lab_pin.sym} 520 230 0 1 {name=l143 lab=s0}
C {devices/lab_pin.sym} 520 200 0 1 {name=l144 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 200 0 0 {name=M15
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
C {devices/lab_pin.sym} 780 200 0 0 {name=l151 lab=s0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l152 lab=VPWR}
C {devices/lab_pin.sym} 820 230 0 1 {name=l153 lab=Q}
C {devices/lab_pin.sym} 820 200 0 1 {name=l154 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M16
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
C {devices/lab_pin.sym} 1080 200 0 0 {name=l161 lab=s0}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l162 lab=Q}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l163 lab=VGND}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l164 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M17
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
C {devices/lab_pin.sym} 180 400 0 0 {name=l171 lab=clkn}
C {devices/lab_pin.sym} 220 370 0 1 {name=l172 lab=s0}
C {devices/lab_pin.sym} 220 430 0 1 {name=l173 lab=nb}
C {devices/lab_pin.sym} 220 400 0 1 {name=l174 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M18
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
C {devices/lab_pin.sym} 480 400 0 0 {name=l181 lab=Q}
C {devices/lab_pin.sym} 520 370 0 1 {name=l182 lab=nb}
C {devices/lab_pin.sym} 520 430 0 1 {name=l183 lab=VGND}
C {devices/lab_pin.sym} 520 400 0 1 {name=l184 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 400 0 0 {name=M19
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
C {devices/lab_pin.sym} 780 400 0 0 {name=l191 lab=clkp}
C {devices/lab_pin.sym} 820 370 0 1 {name=l192 lab=s0}
C {devices/lab_pin.sym} 820 430 0 1 {name=l193 lab=pb}
C {devices/lab_pin.sym} 820 400 0 1 {name=l194 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 400 0 0 {name=M20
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
C {devices/lab_pin.sym} 1080 400 0 0 {name=l201 lab=Q}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l202 lab=pb}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l203 lab=VPWR}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l204 lab=VPB}
