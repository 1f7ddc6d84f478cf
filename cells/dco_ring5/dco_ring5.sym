v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 57.5 -2.5 62.5 2.5 {name=osc_out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
T {osc_out} 35 -5 0 1 0.2 0.2 {layer=7}
T {VPWR} 5 -35 0 0 0.15 0.15 {layer=7}
T {VGND} 5 25 0 0 0.15 0.15 {layer=7}
T {@symname} 0 65 0 0 0.2 0.2 {layer=13 hcenter=true}
T {@name} -35 -60 0 0 0.2 0.2 {}
