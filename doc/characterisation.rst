Characterisation
================

Every cell of the library is characterised at each corner of the
specification by ``char/characterise.tcl``, in one ngspice process for each
cell and corner. The process reads the netlist that ``signoff extract``
writes (build/extracted/CELL.spice), because the sign-off simulates that same
netlist again and other extractions differ by more than its 5% tolerance. The
models are the kit's combined library (``libs.tech/combined/sky130.lib.spice``)
at the corner's process, with the corner's supply and temperature taken from
the locked specification.

The testbench holds the cell with VPWR and VPB at vdd, VGND and VNB at 0, a
PWL source on each input and a capacitor on each output. The characteriser
writes one control deck that measures leakage with an operating point in
each input state, then loops over the grid with ``foreach`` in ``.control``.
At each point it alters the input ramp and the load, runs one transient with
a rising and a falling input edge, measures, prints one line and drops the
plot. A measure that gives no number stops the run with the cell, corner, arc
and grid point in the message, so a table never holds a made-up value.

Grid and input edge
-------------------

=================  ============================================
index              values
=================  ============================================
input slew (ns)    0.01, 0.04, 0.15, 0.5, 1.5
load (pF)          0.0005, 0.002, 0.008, 0.032, 0.13
=================  ============================================

Both indices are close to geometric, so the points crowd at the small end,
where the delay bends as the input slew and the output transition cross. The
input is a straight ramp from rail to rail that lasts index / 0.6, so its 20%
to 80% time equals the slew index (0.01 ns gives a 0.0167 ns ramp). The
Liberty header carries the kit's thresholds (50% for delay, 20% and 80% for
slew, slew_derate_from_library 1) and a ``ramp`` normalized_driver_waveform
that describes the same edge.

After each edge the output is given 1 ns plus 40 ps for each fF of load to
settle. The characteriser checks that the output is within 2% of its rail
before the next edge and stops otherwise.

What is measured
----------------

=====================  ==========================================================
item                   method
=====================  ==========================================================
delay, transition      50% input to 50% output, and 20% to 80% of the output, at
                       every grid point
side state             every state of the other inputs under which the input moves
                       the output is simulated, and each grid point keeps the
                       slowest delay with its transition and energy
                       (``char::slowest``)
input capacitance      charge from the input source over each edge divided by vdd,
                       at 0.15 ns and 0.5 fF; the Liberty ``capacitance`` is the
                       mean of rise and fall
energy                 see below
leakage                power from VPWR and VPB at an operating point in each input
                       state, and the mean as cell_leakage_power
area                   SIZE from the cell's LEF
=====================  ==========================================================

The energy of an edge is the charge drawn from VPWR and VPB over its window
times vdd, less the leakage of the state it ends in over the same window.
The load's C x V^2 is taken once, from the edge with a rising output, where
the supply charges the load. rise_power is therefore the rising-output energy
less C x V^2, and fall_power is the falling-output energy as it is, which can
be a little negative, because the input edge couples charge back into VPWR
through the gate. On dco_inv_1 at tt, 0.04 ns and 8 fF, rise_power is
11.7 fJ and fall_power -3.2 fJ, so rise plus fall is 8.5 fJ (``make lib``).
Taking C x V^2 off both edges would make that sum negative.

With A low, dco_inv_1 leaks 6.7 pW at tt. This is mostly ngspice's default
gmin across the off junctions. The sign-off's arcs check reports 0.22 pW for
the same state at a gmin of 1e-15. We keep the default gmin, which is the
one that the sign-off compares at, and read that figure as a floor of the
simulator, not of the device.

Liberty and Verilog
-------------------

``char/liberty.tcl`` merges the results of one corner into
lib/thorn_tick__CORNER.lib, with a header after the kit's: units, thresholds,
operating conditions, voltage_map, the driver waveform and pg_pin groups for
VPWR, VGND, VPB and VNB. Kit cells that are characterised for the comparison
stay out of it.

``char/verilog.tcl`` writes verilog/CELL.v from the typical Liberty. The
function becomes an ``assign``, and the specify block takes cell_rise and
cell_fall at the third entry of each index, an input slew of 0.15 ns and a
load of 0.008 pF. For dco_inv_1 that is ``(A => Y) = (0.0829, 0.0705)``.

The committed lib/, verilog/ and reports/ files are copies of the ones in
build/, made by ``make refresh``. The sign-off holds the Liberty and Verilog
views equal to a fresh build.

Run time
--------

``make lib`` runs the extraction, then one characteriser a cell and corner
through ``make -j`` with as many jobs as there are cores, then the merge and
the Verilog writer. For dco_inv_1 and inv_2 at both corners it took 19 s on
2 cores (``taskset -c 0,1 make lib`` after removing the built results). Each
process takes about 8 s, of which about 6.7 s is ngspice loading the models
(an operating point alone, timed on one core). CI prints the step's time.

Tests
-----

=============================================  =======================================================
test                                           what it holds
=============================================  =======================================================
test_char.py, one start per cell and corner    the ngspice logs of ``make lib`` hold one
                                               ``Circuit:`` line each, two for the two corners
test_char.py, input edge                       the deck's own measure of the input edge is the slew
                                               index within 1%, at 0.01 ns and 0.5 ns
test_char.py, failures                         a missing netlist, a netlist with no .subckt of the
                                               cell, an unknown corner, an unknown cell and a 50 pF
                                               load that the output never crosses half way on each
                                               stop with a message and exit 1
test_char.py, side states                      the slowest of two unequal delays, given in both
                                               orders, and the side states of nand2b's function
test_char.py, writers                          the Verilog writer refuses a Liberty without the cell
                                               and a cut Liberty; the merge refuses a result of
                                               another corner; the report refuses a missing, garbled
                                               or cut result
test_char_second_method.py                     see below
=============================================  =======================================================

Second method
-------------

The sign-off does not simulate the kit comparison again, so
tests/cases/char/arc_by_hand.sp simulates one arc of dco_inv_1 and of inv_2 at
tt, 0.15 ns and 8 fF, as a plain deck. The test takes the ramp length from the
Liberty header's normalized_driver_waveform and the thresholds from its
header attributes, not from the characteriser's code, so a wrong ramp in the
characteriser would show. Both delays of both cells agree with the tables
within 5%. The deck also integrates the supply charge of both edges. That
energy less C x V^2 is 7.99 fJ against 7.98 fJ for rise_power plus fall_power,
within the test's 10%, which catches a factor of 2 or a wrong sign.
