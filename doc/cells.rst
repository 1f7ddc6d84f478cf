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
the special_nfet_01v8 name.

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

The table below sets dco_inv_1 beside the kit's inv_2 at tt, both
characterised by our characteriser on the netlists of ``signoff extract``
(``make lib``, copied from reports/kit_comparison.md, which also holds ss).
Delays and transitions are at an input slew of 0.04 ns and a load of 8 fF.

===========================  =========  =======  =====
figure                       dco_inv_1  inv_2    ratio
===========================  =========  =======  =====
area (um2)                   3.7536     3.7536   1.00
A capacitance (fF)           4.44       4.70     0.95
cell_rise (ps)               47.0       61.5     0.76
cell_fall (ps)               40.8       35.1     1.16
rise_transition (ps)         40.6       52.6     0.77
fall_transition (ps)         28.5       23.0     1.24
rise plus fall energy (fJ)   8.46       9.44     0.90
mean leakage (nW)            0.511      0.0094   54
===========================  =========  =======  =====

dco_inv_1 has the same pfet width as inv_2 (2.0 um) but in svt, where inv_2
uses hvt, and a narrower nfet (1.0 against 1.3 um). So dco_inv_1 rises faster
and falls slower than inv_2, and its two edges are closer. It leaks 54 times
as much, almost all of it with A high, through the svt pfet. That follows
from the template's choice of svt devices.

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
extracted        tt          3.154 GHz  2.015 V    3.153 GHz
schematic        tt          3.726 GHz  2.065 V    3.728 GHz
extracted        ss          2.122 GHz  1.812 V    2.122 GHz
===============  ==========  =========  =========  ==============

These figures come from ``signoff sim signoff/cells.toml ring5`` at each
corner, with ``--schematic`` for the second row. The tt extracted figures are
the same in the whole sign-off run. The extracted ring is 15% slower than its
schematic, from 8.1 fF of wiring and the drawn diffusion areas, and the
schematic figure lies within the 3.7 to 4.0 GHz that the design review found.
The swing exceeds the supply by about 0.1 V at each rail. We take this to be
the fast input edge coupling through the gate-to-drain capacitance of each
stage, and the rows allow it.

The locked rows ring5_swing and ring5_freq hold the ring at tt only. Our own
row ring5_swing_all asks for a swing of at least 1.44 V, 90% of the lowest
supply, at both corners, so that the ring is also shown to run at ss.

The unit test tests/test_ring5_second_method.py reruns both tt simulations and
requires the crossing count within 2% of the measured frequency, and the
extracted ring slower than the schematic by less than 40%.

Planted fault
-------------

tests/faults/ring5_stage_cut.patch removes the met1 link from the output of
stage 2 to the input of stage 3, and leaves both mcons enclosed, so the
layout stays clean in DRC. The sign-off plants it twice: LVS of dco_ring5
fails on it (8 nets against 7), and spec row ring5_swing fails, because the
ring stops and osc_out rests at 1.8 V.
