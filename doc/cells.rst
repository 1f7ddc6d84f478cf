Cells
=====

dco_inv_1
---------

dco_inv_1 is the inverter of DCO stages 1 to 4 (Y = !A). It has an nfet of
1.0 um and a pfet of 2.0 um in total, both L = 0.15 um, each split into two
fingers (0.5 um and 1.0 um) that share the output drain in the middle. The
sources at both sides run straight to the rails on li1. Both gates join in a
poly bar between the diffusions, which is contacted at the left inside the
npc band, and the li1 pad over that contact is pin A. The cell is 3 sites wide
(1.38 by 2.72 um, 3.7536 um2), which meets its area goal, the area of the
kit's inv_2, exactly. The nfet fingers are 0.5 um wide, so no device needs
the special_nfet_01v8 name. The pfets are pfet_01v8_hvt under the kit's hvtp
band (see the template).

=======  =========  =====================================
port     direction  pin
=======  =========  =====================================
A        input      li1, covers the track crossing (0.23, 1.19)
Y        output     li1 strip at x = 0.69, y = 0.36 to 2.465
VGND     inout      met1 rail
VNB      inout      pwell
VPB      inout      nwell
VPWR     inout      met1 rail
=======  =========  =====================================

The sign-off's extraction gives 1.80 fF of wiring capacitance, and its logic
check finds the transistors agree with the Verilog model at tt and ss.

The tables of this page set each cell beside its kit cell at tt, both
characterised by our characteriser on the netlists of ``signoff extract``
(``make lib``, copied from reports/kit_comparison.md, which also holds ss and
a second load). Delays and transitions are at an input slew of 0.04 ns and a
load of 8 fF.

===========================  =========  =======  =====
figure                       dco_inv_1  inv_2    ratio
===========================  =========  =======  =====
area (um2)                   3.7536     3.7536   1.00
A capacitance (fF)           4.27       4.70     0.91
cell_rise (ps)               60.4       61.5     0.98
cell_fall (ps)               40.9       35.1     1.16
rise_transition (ps)         51.6       52.6     0.98
fall_transition (ps)         28.7       23.0     1.25
rise plus fall energy (fJ)   8.68       9.45     0.92
mean leakage (nW)            0.0093     0.0094   0.99
===========================  =========  =======  =====

dco_inv_1 has the pfet of inv_2 (2.0 um, hvt) and a narrower nfet (1.0
against 1.3 um), so it rises as fast as inv_2, falls 16% slower and presents
9% less input capacitance.

dco_tinv_1
----------

dco_tinv_1 is the trim inverter (Z = !A while EN is high, released while EN is
low). An inverter makes enb from EN. The stack puts the enable devices at the
rails (nfet gated by EN, pfet by enb) and the A devices next to Z, the order
that the trim sweep kept. The stack devices are 0.65 um (nfet) and 1.0 um
(pfet), the enable inverter's are 0.42 um.

The cell is 5 sites wide (2.30 by 2.72 um, 6.256 um2), the area of the kit's
einvp_1 and exactly its locked bound, against our aim of 4 sites. In each row
the middle poly column would carry EN on the nfet side and enb on the pfet
side. Between the rows there is 0.6 um, where a poly contact must keep
0.19 um from any diffusion (licon.14) and 0.235 um from pdiff. That leaves one
band for poly contacts, and the middle column needs two of them, so the enb
gate moves one pitch to the right of the EN gate and the row no longer fits
4 sites. This follows from the arithmetic of the rules, and no 4-site file was
drawn to DRC.

=======  =========  =====================================
port     direction  pin
=======  =========  =====================================
A        input      li1, covers the track crossing (2.07, 1.19)
EN       input      li1, covers (0.69, 1.19)
Z        output     li1, covers (2.07, 0.51)
=======  =========  =====================================

The extraction gives 2.98 fF of wiring capacitance.

================================  ==========  =======  =====
figure                            dco_tinv_1  einvp_1  ratio
================================  ==========  =======  =====
area (um2)                        6.256       6.256    1.00
A capacitance (fF)                2.51        2.65     0.95
EN capacitance (fF)               2.66        2.77     0.96
Z capacitance, driver off (fF)    2.65        2.74     0.97
cell_rise, A to Z (ps)            177.7       179.9    0.99
cell_fall, A to Z (ps)            73.2        74.0     0.99
enable, EN to Z rising (ps)       207.0       209.5    0.99
enable, EN to Z falling (ps)      71.3        71.8     0.99
disable from 0 (ps)               12.4        12.5     0.99
disable from 1 (ps)               116.3       119.4    0.97
rise plus fall energy, A (fJ)     7.68        8.02     0.96
mean leakage (nW)                 0.0089      0.0089   1.00
================================  ==========  =======  =====

With the same devices, order and area as einvp_1, dco_tinv_1 gains nothing
over the kit cell. It is our own drawing, which the sign-off's originality
check confirms, and it keeps the DCO in cells whose every view we build.

dco_nand2b_1
------------

dco_nand2b_1 is stage 0 of the DCO (Y = !(!A_N & B)). An inverter makes the
enable's complement, the NAND has two 1.0 um pfets in parallel and two
0.65 um nfets in series, with B's nfet next to Y so that the ring's edge
discharges only the output. The A_N inverter has the same widths as the
NAND devices, so each row has a single diffusion width, and three straight
poly columns (A_N, its complement, B) fit 4 sites (1.84 by 2.72 um,
5.0048 um2), 80% of the kit's nand2b_1.

=======  =========  =====================================
port     direction  pin
=======  =========  =====================================
A_N      input      li1, covers the track crossing (0.23, 1.19)
B        input      li1, covers (1.61, 1.19)
Y        output     li1, covers (1.61, 0.51)
=======  =========  =====================================

The extraction gives 2.41 fF of wiring capacitance.

=============================  ============  =========  =====
figure                         dco_nand2b_1  nand2b_1   ratio
=============================  ============  =========  =====
area (um2)                     5.0048        6.256      0.80
A_N capacitance (fF)           2.55          1.50       1.70
B capacitance (fF)             2.47          2.40       1.03
cell_rise, B to Y (ps)         98.2          106.5      0.92
cell_fall, B to Y (ps)         72.8          80.1       0.91
cell_rise, A_N to Y (ps)       129.1         129.9      0.99
cell_fall, A_N to Y (ps)       130.4         179.6      0.73
rise plus fall energy, B (fJ)  7.68          10.57      0.73
mean leakage (nW)              0.0115        0.0121     0.95
=============================  ============  =========  =====

The ring's path is B to Y, which is 8% to 9% faster than the kit's and takes
27% less energy. A_N carries the static enable, so its larger capacitance
and inverter cost nothing in the ring.

tdc_buf_1
---------

tdc_buf_1 is the delay stage of the TDC line (X = A). Sixteen of them run in
a chain, each tap is sampled by a tdc_dff_1, and the delay of one loaded stage
is the LSB of the TDC (see the TDC line notes). The cell is two inverters: the
input inverter drives the inner node mid from A, and the output inverter
drives X from mid. All four devices have L = 0.15 um and one finger. The
nfets are nfet_01v8 of 0.52 um and the pfets pfet_01v8_hvt of 0.92 um, in both
stages.

The cell is 3 sites wide (1.38 by 2.72 um, 3.7536 um2), the area of the kit's
buf_1 and exactly its locked bound. Along the row it holds the mid drain,
gate A, the shared VGND and VPWR contacts, the output gate and the X drain.
The contact of mid on the output gate sits in the poly contact band, and the
X strip on li1 must pass it on the right, 0.17 um from its li1 pad and
0.085 um from the cell edge. That puts the left edge of the contact's poly pad
at x = 0.735 um at the most, and gate A (x = 0.395 to 0.545 um over the
diffusion) must keep 0.21 um from it. So gate A jogs 0.02 um to the left
between the rows, where the pad and the jog are exactly 0.21 um apart. Below
and above the jog gate A runs straight for 0.15 um past each diffusion, and
the poly there is 0.21 um from the pad's corner on the diagonal. The straight
part is longer than the 0.13 um end cap that poly needs, because the jog
starts 0.075 um from the diffusion (poly to diffusion spacing), and the neck
between the two inner corners of the jog must stay 0.15 um wide. The pad sits
at a fixed height in the band and the poly end caps at the rails fix the outer
edges of both diffusions, so these lengths set the widest devices: an nfet
wider than 0.52 um or a pfet wider than 0.92 um brings gate A's straight part
within 0.21 um of the pad. Both stages have the same widths, because a step
in diffusion width between two gates needs 0.325 um there (0.25 um of the
wider diffusion past its gate for poly.7 and 0.075 um to the other gate for
poly.4), and the shared contacts leave 0.27 um.

The kit's buf_1 has the same order of devices, with 0.52 um nfets and
0.79 um pfets. Our poly differs in its jog, its pads and the place of the
output gate, the diffusion also ends 0.02 um short of the kit's at the right,
and the sign-off's originality check passes.

=======  =========  ====================================================
port     direction  pin
=======  =========  ====================================================
A        input      li1, 0.105 to 0.355 by 0.995 to 1.325, covers the
                    track crossing (0.23, 1.19)
X        output     li1, 1.015 to 1.295 by 0.255 to 0.825 and 1.495 to
                    2.315, joined by a strip at x = 1.125 to 1.295
VGND     inout      met1 rail
VNB      inout      pwell
VPB      inout      nwell
VPWR     inout      met1 rail
=======  =========  ====================================================

X can be reached at (1.15, 0.51), (1.15, 1.87) and (1.15, 2.21), where its
li1 is 0.28 um wide. The strip across the contact band is only 0.17 um wide,
so the crossings at y = 0.85 to 1.53 um take no mcon.

The extraction gives 1.92 fF of wiring capacitance
(``signoff run signoff/cells.toml --only pex``, figure tdc_buf_1.wiring_fF).
In the sign-off's LVS, netgen reports "Final result: Circuits match uniquely."
against the xschem schematic (log build/signoff/cells/cells/tdc_buf_1/netgen.out).
No nfet is under 0.42 um, so no device needs the special_nfet_01v8 name, and
tests/test_schematic_op.py runs the schematic's operating point at tt with A
low and high.

The figures below are from ``make lib`` (reports/kit_comparison.md), at an
input slew of 0.04 ns and a load of 8 fF. The line rows take each buffer in a
long line of its own kind, loaded by the next buffer, a tdc_dff_1 D pin and
1 fF, with each stage's input slew taken from the stage before out of the
same tables.

=======================================  =========  =======  =====
figure                                   tdc_buf_1  buf_1    ratio
=======================================  =========  =======  =====
area (um2)                               3.7536     3.7536   1.00
A capacitance (fF)                       2.33       2.23     1.04
cell_rise (ps)                           124.9      136.9    0.91
cell_fall (ps)                           113.6      119.3    0.95
rise_transition (ps)                     105.9      122.3    0.87
fall_transition (ps)                     54.7       55.6     0.98
rise plus fall energy (fJ)               18.47      17.95    1.03
line stage, rising start (ps)            142.0      156.7    0.91
line stage, falling start (ps)           120.0      125.5    0.96
mean leakage (nW)                        0.0093     0.0092   1.01
=======================================  =========  =======  =====

The wider pfet makes the rising edge 9% faster at the same area, which is
the edge that a rising start sends down the line. The line bench on the
extracted cells gives 128.9 ps rising and 113.6 ps falling at tt (see the TDC
line notes), 9% and 5% under these Liberty figures, because the tables treat
the D pin as a plain 4.65 fF.

tdc_dff_1
---------

tdc_dff_1 is the library's flip-flop (Q takes D at the rising edge of CLK).
It samples the TDC line on ref_clk and is the first divide-by-2 behind the
DCO. It is a static master-slave flip-flop with its own two clock phases,
so that a slow CLK edge never opens master and slave together.

==========================  ====================================  ==============
stage                       devices                               W (um), n / p
==========================  ====================================  ==============
clock inverters             clkn = !CLK, clkp = !clkn             0.42 / 0.64
master pass gate            D to m0, open while CLK is low        0.42 / 0.42
master inverter             m1 = !m0                              0.42 / 0.47
master feedback             three-state inverter m1 to m0, on     0.42 / 0.42
                            while CLK is high
slave pass gate             m1 to s0, open while CLK is high      0.42 / 0.42
output inverter             Q = !s0, also the slave's store       0.65 / 1.0
slave feedback              three-state inverter Q to s0, on      0.42 / 0.42
                            while CLK is low
==========================  ====================================  ==============

Against the kit's dfxtp_1 (24 devices) it has no inverter in front of the
master and no output buffer behind the slave, so it holds 20 devices and its
loop from CLK through Q and an inverter back to D is shorter. Every nfet is
0.42 um or wider, so no device needs the special_nfet_01v8 name.

The layout is 13 sites (5.98 by 2.72 um, 16.266 um2), against 16 sites for
dfxtp_1, and its ten poly columns run CLK, clkn, a diffusion break, the master
pass gate, the master feedback clock, m1, m0, the slave pass gate, the slave
feedback clock, Q and s0. Four of the columns carry one clock phase on the
nfet and the other on the pfet, with the poly bent across between columns.
clkn and clkp each run on one metal1 line, and every other net is on li1.
12 sites, which we aimed at, did not fit. Four poly contacts of the slave
latch must sit in the single contact band between the rows (0.27 um pads at
0.21 um spacing), and the output devices hold the s0 and Q contacts to that
band as well, which costs about 0.43 um against the 0.40 um that 12 sites
would leave. The master inverter's pfet is 0.47 um, not 0.64 um, because a
wider one pushes its poly contact into the li1 room of the m1 strap. Around
those contacts the psdm hint is raised and the npc hint widened (see the
template's note on licon.9).

=======  =========  ====================================================
port     direction  pin
=======  =========  ====================================================
CLK      input      li1, 0.145 to 0.775 by 1.375 to 1.625, reached at
                    (0.69, 1.53)
D        input      li1 strip at x = 1.61, y = 0.255 to 2.44
Q        output     li1, covers (5.75, 0.85) and (5.75, 1.19)
=======  =========  ====================================================

The CLK pin first ended at x = 0.635 um. It covered the crossing
(0.23, 1.53), but the clkn line on met1 runs over the pin from x = 0.145 to
0.375 um, and an mcon's met1 pad keeps 0.14 um from it only with its centre
right of about 0.66 um, while the pin held the mcon's centre left of 0.55 um.
The cell passed every sign-off check, but a route probe of 60 instances of
our cells and kit cells stopped at global route with DRT-0073 (no access
point) for CLK (see the design review notes), and the pin-access check finds
CLK of that layout unreached in every placement. The CLK li1 now reaches
x = 0.775 um, so an mcon on the li1 track at x = 0.69 um lies wholly on the
pin, and the router lands there in every orientation (``make pins``). The pin
stays 0.24 um from the next li1 to its right, at x = 1.015 um, and nothing
else in the layout changed. The router already accepts a pin that ends at
x = 0.690 um, with the via's own li1 reaching past it, and refuses one that
ends at 0.685 um (tests/test_pin_access.py). The wider pin adds 0.02 fF to
CLK and 0.1 ps to clock-to-Q at tt.

The extraction gives 10.03 fF of wiring capacitance. The figures below are
from ``make lib`` (reports/kit_comparison.md), with both flip-flops
characterised the same way on the netlists of ``signoff extract``.
Clock-to-Q is at a CLK slew of 0.04 ns and 8 fF; setup and hold are at a CLK
slew and a D slew of 0.01 ns, and a negative figure allows D to move after
the clock (hold) or reach it after the clock (setup).

====================================  ==========  ========  ==========  ========
figure                                tdc_dff_1   dfxtp_1   tdc_dff_1   dfxtp_1
                                      tt          tt        ss          ss
====================================  ==========  ========  ==========  ========
area (um2)                            16.2656     20.0192   16.2656     20.0192
CLK capacitance (fF)                  1.91        2.04      1.87        1.99
D capacitance (fF)                    4.65        1.83      4.69        1.78
clock to Q rising (ps)                323.6       341.8     515.7       549.7
clock to Q falling (ps)               311.4       333.2     526.5       551.5
setup, rising D (ps)                  -15.1       74.2      -13.7       145.3
setup, falling D (ps)                 56.6        113.8     85.2        217.0
hold, rising D (ps)                   56.9        -31.0     97.9        -66.2
hold, falling D (ps)                  -0.2        -32.5     -1.0        -47.1
least CLK pulse high (ps)             226.7       162.3     392.8       283.4
least CLK pulse low (ps)              175.0       235.5     284.4       403.5
CLK cycle with Q still (fJ)           40.04       42.58     31.93       33.83
clock edge that switches Q (fJ)       29.17       39.30     23.33       31.32
mean leakage (nW)                     0.0456      0.0591    0.0456      0.0628
====================================  ==========  ========  ==========  ========

The divider bench on the extracted cells divides by exactly 2 at 1.2 times
the code-15 frequency at both corners, where dfxtp_1 divides by 3 at ss (see
the divide-by-2 notes).

Q has a max_capacitance of 0.016 pF, far below the grid's 0.13 pF, because Q
is the slave's store. When CLK falls before a loaded Q has crossed, the
slave's feedback turns on and drives s0 back to the old level, so the least
CLK-high pulse grows with the load on Q. Liberty's min_pulse_width has no
load axis, so the characteriser takes it at the limit as well as at the
least load (see the characterisation notes), and the pulse figures above
hold up to 0.016 pF. We chose the limit over an output buffer, which would
take two more devices and about a site, and over a figure taken at 0.13 pF,
which would hold every lightly loaded Q to a pulse far longer than it needs.
The limit covers the 14.3 fF that clkmon puts on dco_div2 after routing at
tt (14.0 fF at ss) and the samplers' 8.6 fF at most (``report_net`` on the
routed block of ``make block``, with its SPEF and both corners' Liberty). A
heavier load needs a buffer, or tdc_dff_2 once it is drawn.

Two properties follow from the missing input inverter and must be known by
whoever places the cell. D loads its driver with the master's pass gate and
node, 4.65 fF against 1.83 fF, which the TDC buffer must drive. And the hold
for a rising D is positive: the master's pfet is gated by clkp, two inverters
after CLK, so a rising D still passes for a while after the edge. The hold
grows with both slews. In the hold tables of ``make lib`` (lib/), at tt it
is 57 ps with fast edges, 169 ps and 235 ps at a CLK slew of 0.5 ns and
1.5 ns, and 547 ps at a D slew of 1.5 ns; at ss the same points give 98,
274, 469 and 622 ps. In the divider
D moves a clock-to-Q and an inverter delay after a CLK edge of about 40 ps,
far beyond it. In the TDC a positive hold only moves the instant at which
the line is sampled, by the same amount for every flip-flop on the spine.

dco_ring5
---------

dco_ring5 is the reference ring of "Using Magic VLSI to layout and simulate a
Skywater 130nm CMOS ring oscillator" (sections 1 to 3), built with our own
inverter. flow/magic/ring5.tcl places five dco_inv_1 with Magic's
``array 5 1`` between two kit tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1), so
its wells are tied inside. Our cells keep their pins off the cell edges, so,
unlike the tutorial's inverter, the stages do not connect by abutment. Each
stage output reaches the next input through an mcon on each pin and a met1
link at y = 1.19 um, and the feedback from the last output to the first
input runs on met1 at y = 1.87 um. osc_out is labelled on the feedback wire,
and VPWR and VGND on met1 painted over the rails at the top level. The ring is
7.82 by 2.72 um.

In the sign-off's LVS of the ring, netgen reports "Final result: Circuits
match uniquely." for 10 devices and 7 nets against the xschem schematic of five
dco_inv_1 (run: ``signoff run signoff/cells.toml`` in a clean clone,
log build/signoff/cells/cells/dco_ring5/netgen.out).

The bench benches/ring5.sp starts the ring with osc_out low, runs
``.tran 10p 2n`` and measures over the second nanosecond. benches/ring5_count.py
counts the rising crossings of the same waveform at vdd/2 as a second method
for the frequency.

===============  ==========  =========  =========  ==============
netlist          corner      frequency  swing      crossing count
===============  ==========  =========  =========  ==============
extracted        tt          2.712 GHz  2.039 V    2.714 GHz
schematic        tt          3.253 GHz  2.089 V    3.255 GHz
extracted        ss          1.756 GHz  1.842 V    1.756 GHz
===============  ==========  =========  =========  ==============

These figures come from ``signoff sim signoff/cells.toml ring5`` at each
corner, with ``--schematic`` for the second row. The extracted ring is 17%
slower than its schematic, from 8.1 fF of wiring and the drawn diffusion
areas. The design review's 3.7 to 4.0 GHz was for svt pfets, and the hvt
pfets that the cells now carry slow the rising edges. The swing exceeds the
supply by about 0.1 V at each rail. We take this to be the fast input edge
coupling through the gate-to-drain capacitance of each stage, and the rows
allow it.

The locked rows ring5_swing and ring5_freq hold the ring at tt only. Our own
row ring5_swing_all asks for a swing of at least 1.44 V, 90% of the lowest
supply, at both corners, so that the ring is also shown to run at ss.

The unit test tests/test_ring5_second_method.py reruns both tt simulations and
requires the crossing count within 2% of the measured frequency, and the
extracted ring slower than the schematic by less than 40%.

Planted faults
--------------

tests/faults/ring5_stage_cut.patch removes the met1 link from the output of
stage 2 to the input of stage 3, and leaves both mcons enclosed, so the
layout stays clean in DRC. The sign-off plants it twice: LVS of dco_ring5
fails on it (8 nets against 7), and spec row ring5_swing fails, because the
ring stops and osc_out rests at 1.8 V.

tests/faults/tinv_swap.patch trades the A and EN labels of dco_tinv_1, so the
port named A lands on the enable poly and the port named EN on the data poly.
The layout stays clean in DRC, and the sign-off's LVS of dco_tinv_1 fails on
it. The same fault planted in the block's RTL (fault tinv_swap_rtl) is caught
by the block's connectivity check (see the block notes).
