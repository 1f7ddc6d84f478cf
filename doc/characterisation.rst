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

The cells are listed once, in ``char/cells.tcl``, with their output functions
and the kit cell that each of ours is compared with. The Makefile takes its
lists from there (``tclsh char/cells.tcl list ours``, ``kit`` or
``flip_flops``). signoff/cells.toml keeps its own list for the sign-off, and
tests/test_cells.py holds its ``[library]`` cells, less the reference ring,
equal to our cells of char/cells.tcl.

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

After each edge the output is given 1 ns plus 80 ps for each fF of load to
settle. The characteriser checks that the output is within 2% of its rail
before the next edge and stops otherwise. The kit's einvp_1 drives 0.13 pF
through two hvt pfets in series and needs the 80 ps, where 40 ps left its
output 2% short of the rail.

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
                       (``characterise::slowest``)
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
11.1 fJ and fall_power -2.5 fJ, so rise plus fall is 8.7 fJ (``make lib``).
Taking C x V^2 off both edges would make that sum negative.

Leakage figures of a few pW are close to ngspice's default gmin across the
off junctions (dco_inv_1 leaks 6.7 pW with A low at tt). We keep the default
gmin, which is the one that the sign-off compares at, and read such figures
as a floor of the simulator, not of the device.

Three-state outputs
-------------------

A cell with a ``three_state`` function in char/cells.tcl (dco_tinv_1, and
the kit's einvp_1 for the comparison) gets three more kinds of run in the
same ngspice process. They come before the data arcs, so that a driver that
never turns on is named in the message. Data arcs are simulated only in side
states where the driver is on.

=====================  ==========================================================
item                   method
=====================  ==========================================================
enable                 EN rises with A held, and the output starts at the other
                       rail: a switch ties it there until 20 ps before the ramp
                       and then lets go. Delay, transition and energy are taken
                       as for a data arc, and a falling EN follows. A measure
                       with no number, or an output not at its level before the
                       next edge, stops the run.
disable                the output is held at vdd/2 by a source, so the driver
                       carries current. The delay runs from EN at 50% to the
                       source current falling to 10% of its value before the
                       edge, once for each slew. Leaving 1 is cell_fall and
                       leaving 0 is cell_rise, and the row is repeated over the
                       loads, since a released output has no load to drive.
output capacitance     with the driver off (EN low, A at each level), a source
                       ramps the output from rail to rail; charge over swing,
                       the mean of both levels and edges
=====================  ==========================================================

The Liberty writes ``three_state``, the output's capacitance, a
``three_state_enable`` group (positive unate) with delay, transition and
energy tables, and a ``three_state_disable`` group (negative unate) with
cell_rise and cell_fall and scalar zero transitions, as the kit does. The
energy of an enable is that of the pair of EN edges, less leakage and, for a
rising output, the load's C x V^2. The Verilog model writes
``assign Z = (~EN) ? 1'bz : (~A);`` and a specify delay from the enable
tables only.

The sign-off simulates the enable tables again, but not the disable tables or
the output's capacitance ("entry types that are not simulated:
three_state_disable"). Those two have second methods of their own (see
below).

Flip-flops
----------

A cell with a ``flip_flop`` entry in char/cells.tcl (tdc_dff_1, and the kit's
dfxtp_1 for the comparison) names its clock, its data pin and the nodes that
hold its state. The deck is written by ``char/sequential.tcl`` and runs in the
same single ngspice process. It is run twice, with Q stored at 0 and at 1:
a parameter sets the state nodes by ``.ic``, and ``alterparam`` and ``reset``
switch it once between the halves. Every run starts from that operating
point. Only the setup and hold runs clock the stored level in once more before
the timed edge (see below).

=====================  ==========================================================
item                   method
=====================  ==========================================================
clock to Q             CLK rises with D long settled at the other level, over
                       the 5 x 5 grid of CLK slew and Q load. Q rising is
                       stored 0, Q falling is stored 1 (``rising_edge``,
                       non_unate)
setup and hold         3 x 3 tables at the kit's index points (0.01, 0.5 and
                       1.5 ns for CLK slew by D slew), at the least load. D moves
                       x before (setup) or after (hold) the CLK edge, both at
                       50%. A run passes when Q is past 50% of its new level by
                       the reference clock-to-Q plus 10% and within 10% of the
                       rail at the end. Larger x passes in both cases. Each
                       run begins with a CLK pulse, 0.5 ns high and 1 ns low,
                       that D meets at the stored level. For a hold, D takes
                       the new level half way through the high time
bisection              on x, in ngspice's own control language. The first point
                       of a table searches -0.5 to 1.0 ns (setup) or -1.0 to
                       0.5 ns (hold) in 11 steps, and each later point starts
                       from its neighbour's result, 0.5 ns either side, in 10
                       steps, in snake order through the grid. The step count
                       is fixed, so a bracket is about 1 ps wide at the end.
                       The table takes the passing end. A bisection that never
                       saw both a pass and a fail did not settle, and stops
                       the run
least pulse width      high and low, at each constraint CLK slew, with Q
                       changing, at the least load of the grid and at Q's
                       max_capacitance. The least full-swing pulse (one ramp
                       long) is tried first, and if it works it is the figure,
                       as in the kit's tables at 0.5 and 1.5 ns; otherwise 10
                       steps of bisection up to 1 ns more. The longest of both
                       stored levels and both loads is kept
pin energy             CLK and D edges with Q kept (D at the stored level, or
                       CLK low), the mean of both stored levels, less leakage.
                       The clock-to-Q energy is what the switching CLK rise
                       takes beyond CLK's own rise energy, so a tool that adds
                       both gets the whole edge
leakage                the eight states of CLK, D and Q. The state is set by
                       edges at the start, and the current is read 10 us later,
                       by Gear integration: floating stack nodes in the
                       feedback paths charge by leakage alone over
                       microseconds, and trapezoidal integration leaves the
                       supply current ringing by a microampere
=====================  ==========================================================

The Liberty carries an ``ff`` group, ``clock : "true"`` on CLK,
``min_pulse_width``, ``setup_rising`` and ``hold_rising`` groups with
``rise_constraint`` (D rising) and ``fall_constraint`` tables, and one
``internal_power`` group on each input. The Verilog model is an ``always``
block on the rising clock with a specify delay and a ``$setuphold`` at the
middle constraint point, the larger of the two D edges.

The log's figures are checked all together, so one broken run names every
failure at once: a reference clock-to-Q with no number (D never reaches Q),
a bisection that did not settle, a state that was lost, and a count of
figures short of the grid.

The least pulse width is taken at both ends of Q's load range because it
moves with the load, in opposite senses in the two flip-flops. In tdc_dff_1
Q is the slave's store (see the cell notes), so its least high pulse grows
from 171.1 ps at 0.5 fF to 226.7 ps at 16 fF at tt, and from 309.8 to
392.8 ps at ss. In dfxtp_1 it shrinks from 162.3 to 157.4 ps at tt between
0.5 fF and 0.13 pF, because the allowed 10% growth of clock-to-Q is longer
at a heavy load. Liberty's min_pulse_width has no load axis, so the figure
holds from the least load up to max_capacitance, which is the grid's last
load (0.13 pF) unless char/cells.tcl gives the output a limit of its own.
tdc_dff_1's Q has a limit of 0.016 pF. These figures are from the logs of
``make lib``.

The pulse before each setup and hold run is there because of the floating
stack nodes in the latches' feedback. The operating point leaves such a node
at its DC level, which it reaches only after the clock has stopped for
microseconds. In tdc_dff_1 the node pa, between the master's two feedback
pfets, sits at vdd after ``.ic`` but at 1.08 V (tt) and 1.04 V (ss) after the
pulse. When CLK rises, the pfet on clkn joins pa to the master node, and its
charge helps a late rising D into the master. Without the pulse, the setup
for a rising D at CLK and D slews of 0.01 ns was -16.6 ps at both corners.
With pa at vdd, clock-to-Q grows by 10% at about -17.3 ps at both tt and ss
(a scan in 0.25 ps steps), and both fall in the same 0.73 ps step of the
first bisection (1.5 ns in 11 halvings). That this lies 0.6 ps past the point
where the two 16.7 ps ramps just touch is a coincidence, because a 20% growth
falls at -21.0 ps at tt and -23.7 ps at ss. A plain deck that clocks the state
in first and steps D by 0.5 ps gives -15.1 ps at tt and -13.7 ps at ss, and
the characteriser's own runs with the pulse cross at the same points. The
bisection now gives -14.4 and -13.7 ps, its passing end lying up to one step
later. ``test_first_setup_differs_between_corners`` in
tests/test_char_sequential.py runs this first bisection at both corners, each
in its own ngspice process, and holds ss at least one grid step later than
tt. Before the pulse it failed with -16.6 ps at both.

The low time is 1 ns because dfxtp_1 at ss needs it. Its clock inverters take
about 250 ps to open the master after CLK falls, and with 0.5 ns low the
master had not yet taken D's new level for a hold when the timed edge came.
Its hold for a rising D at 0.01 ns then read 3.4 ps, against -66.2 ps with
1 ns and -67.6 ps in the kit's own table. A low time of 2 ns moves that hold
by about 2 ps and tdc_dff_1's setup above by less than 0.1 ps.

The pulse moved only setup and hold tables, and every entry that moved by more
than a grid step became longer. These are tdc_dff_1's entries at CLK and D
slews of 0.01 ns, and its largest moves, before the CLK pin was widened for the
router. With today's wider CLK pin, ``make lib`` gives a setup for a rising D
of -15.1 ps at tt and -13.7 ps at ss, and a hold of 56.9 and 97.9 ps, where
the bisection without the pulse gave -17.3 ps at both corners for that setup.

======  ==========  ==============  ============  ===========  ==========
corner  table       CLK slew (ns)   D slew (ns)   before (ps)  after (ps)
======  ==========  ==============  ============  ===========  ==========
tt      setup rise  0.01            0.01          -16.6        -14.4
tt      setup fall  0.01            0.01          55.2         56.6
tt      hold rise   0.01            0.01          54.0         56.2
tt      hold fall   0.01            0.01          -0.2         -0.2
tt      hold rise   0.5             1.5           309.8        382.3
ss      setup rise  0.01            0.01          -16.6        -13.7
ss      setup fall  0.01            0.01          83.0         85.2
ss      hold rise   0.01            0.01          93.5         97.9
ss      hold fall   0.01            0.01          -2.4         -1.0
ss      hold rise   1.5             1.5           247.8        331.3
======  ==========  ==============  ============  ===========  ==========

The large moves of the hold for a slow rising D come from a flat curve.
Clock-to-Q there grows by only 0.7 ps for each 10 ps of x, so the 5 ps that
the pulse adds to clock-to-Q moves the 10% point by about 70 ps. A pulse of
1 ns high and 1 ns low gives the same curve. The entries of dfxtp_1 moved by
13.7 ps at most, the largest in its setup and hold for a falling D.

Liberty and Verilog
-------------------

``char/liberty.tcl`` merges the results of one corner into
lib/thorn_tick__CORNER.lib, with a header after the kit's: units, thresholds,
operating conditions, voltage_map, the driver waveform and pg_pin groups for
VPWR, VGND, VPB and VNB. Each output's max_capacitance is the limit of the
characterisation above. Kit cells that are characterised for the comparison
stay out of it.

``char/verilog.tcl`` writes verilog/CELL.v from the typical Liberty. The
function becomes an ``assign``, and the specify block takes cell_rise and
cell_fall at the third entry of each index, an input slew of 0.15 ns and a
load of 0.008 pF. For dco_inv_1 that is ``(A => Y) = (0.1098, 0.0704)``.

The committed lib/, verilog/ and reports/ files are copies of the ones in
build/, made by ``make refresh``. The sign-off holds the Liberty and Verilog
views equal to a fresh build.

Run time
--------

``make lib`` runs the extraction, then one characteriser a cell and corner
through ``make -j`` with as many jobs as there are cores, then the merge and
the Verilog writer. The flip-flops are listed first, so they start first in
the pool. For the five cells and their five kit cells at both corners
(20 processes) the characterisation step, which includes the extraction,
took 496 s on 2 cores in a run of ``.ci/run`` under ``taskset -c 0,1`` at
commit e206919, inside the 9 minutes that the plan gives the extraction and
the characterisation together. The whole run was about twice as slow as the
CI runs at commits a39964b and 3d3c7cb, where this step took 273 and 261 s,
and its trim sweep took 179 s against 77 and 92 s there. On the same
machine tdc_dff_1 at tt took 126 s alone on one core, of which the least
pulse widths at Q's max_capacitance take about 20 s (106 s without them,
run at the same time on the next core). In the earlier runs a flip-flop
took about 50 s at tt and 56 s at ss before those pulse widths, of which about 1,000 short transients
(the bisections mostly) take all but the 7 s of loading the models. The
pulse before each setup and hold run added about 12 s to each (39 and 44 s
before, run side by side on the same machine). An inverter takes about 8 s
and a three-state cell about 30 s. CI prints the step's time.

Tests
-----

=============================================  =======================================================
test                                           what it holds
=============================================  =======================================================
test_char.py, one start per cell and corner    the ngspice logs of ``make lib`` hold one
                                               start each (ngspice's note of its compatibility
                                               mode, which it prints once at start; a flip-flop's
                                               ``reset`` prints ``Circuit:`` again), for dco_inv_1,
                                               inv_2, tdc_dff_1 and dfxtp_1
test_char.py, input edge                       the deck's own measure of the input edge is the slew
                                               index within 1%, at 0.01 ns and 0.5 ns
test_char.py, failures                         a missing netlist, a netlist with no .subckt of the
                                               cell, an unknown corner, an unknown cell and a 50 pF
                                               load that the output never crosses half way on each
                                               stop with a message and exit 1
test_char.py, side states                      the slowest of two unequal delays, given in both
                                               orders, and the side states of nand2b's function
test_char.py, line stage                       a made-up buffer with bilinear tables settles at its
                                               fixed point by hand (0.1 ns slew, 0.13 ns delay); a
                                               slew that swings about it and one that leaves the
                                               table stop the report
test_char.py, writers                          the Verilog writer refuses a Liberty without the cell
                                               and a cut Liberty, and names the file, the cell and
                                               the table of an entry that is no number; the merge
                                               refuses a result of another corner; the report
                                               refuses a missing, garbled or cut result
test_char_three_state.py, failures             a netlist whose enable devices never turn on stops the
                                               run at the enable arc
test_char_three_state.py, planted bug          tests/faults/char_off_capacitance_driver_on.patch makes a
                                               copy of the characteriser take the output capacitance
                                               with the driver on, and the figure must then be over
                                               ten times the product's
test_char_three_state.py, views                the Liberty holds one enable, one disable and one data
                                               group for dco_tinv_1, and the Verilog releases Z
test_char_sequential.py, failures              one ngspice process on a copy of dfxtp_1's netlist with
                                               its Q pull-down removed and D slowed by 2 ns (a
                                               deliberate test bug written by the test): the run stops
                                               and names both "D never reaches Q" and the setup and
                                               hold bisections that did not settle; a state node
                                               missing from the netlist stops the run too
test_char_sequential.py, corners               the first setup bisection for a rising D, run at
                                               tt and ss from the characteriser's own deck, ends
                                               at least one grid step later at ss; its reader
                                               refuses an unsettled, garbled or missing line
test_char_sequential.py, log                   a log case of dfxtp_1 parses, and a missing end, a
                                               garbled, an unsettled or a missing bisection, a lost
                                               state, a missing measure and a missing or garbled
                                               reference at the greatest load each stop the parse
test_char_sequential.py, picks                 the longer of two unequal pulse widths in both orders,
                                               and of the two ends of Q's load range in both orders
test_char_sequential.py, max_capacitance       an output's limit is the cell's own or the grid's last
                                               load; a limit on no output, or one that is not a
                                               positive number, stops the run, and the result
                                               reader refuses an output without one
test_char_sequential.py, result reader         a flip-flop result with a garbled setup entry, a pulse
                                               row or hold table of the wrong size, a short pin
                                               energy row or a clock that is no input is refused
test_char_sequential.py, views                 tdc_dff_1's Liberty holds the ff group, the clock pin
                                               and one group of each timing type, and its Verilog the
                                               clocked block, the specify delay and ``$setuphold``;
                                               the Verilog writer refuses a setup without a hold
test_char_second_method.py                     see below
test_cells.py                                  our cells of char/cells.tcl are the sign-off's
                                               library less the reference ring, and an unknown
                                               list or a missing argument stops the list command
test_pdk_root.py                               the characteriser and the sweep, divider and line
                                               scripts stop with "PDK_ROOT is not set" when it is
                                               unset or empty, before they write anything, and so
                                               does the report (test_char.py)
=============================================  =======================================================

Second method
-------------

The sign-off does not simulate the kit comparison again, so
tests/cases/char/arc_by_hand.sp simulates one arc of dco_inv_1, inv_2,
tdc_buf_1 and buf_1 at tt, 0.15 ns and 8 fF, as a plain deck. It times the
output's first crossing after each input edge, so the same deck serves an
inverter and a buffer. The test takes the ramp length from the
Liberty header's normalized_driver_waveform and the thresholds from its
header attributes, not from the characteriser's code, so a wrong ramp in the
characteriser would show. Both delays of every cell agree with the tables
within 5% (dco_inv_1 109.8 and 70.4 ps by hand, against 109.8 and 70.4 ps in
the Liberty; tdc_buf_1 153.9 and 162.7 ps against 153.9 and 162.7 ps; buf_1
165.4 and 168.8 ps against 165.4 and 168.8 ps in its result). The deck also
integrates the supply charge of both edges. That energy less C x V^2 is
7.54 fJ against 7.54 fJ for rise_power plus fall_power of dco_inv_1, and
17.55 fJ against 17.55 fJ for tdc_buf_1, within the test's 10%, which
catches a factor of 2 or a wrong sign.

For dco_tinv_1, tests/cases/char/disable_by_hand.sp holds Z at mid-rail with
A at each level and times EN's fall to the 10% current point, as a plain
deck. Both disable delays at 0.15 ns must agree with the Liberty within 10%
or 2 ps, and they gave 12.9 and 166.6 ps against 12.9 and 166.6 ps in the
Liberty. tests/cases/char/off_capacitance_ac.sp measures the output's
capacitance with the driver off by a small signal at mid-rail, a different
method from charge over a full swing. For dco_tinv_1 it gave 2.97 fF against
2.65 fF in the Liberty, and the test holds it to 30%. These figures come
from the test's own decks, run once more from a script to print them.

For flip-flops, tests/cases/char/setup_by_hand.sp is a plain deck that sets
the stored level with a first clock pulse instead of ``.ic`` and times the
second CLK edge with ngspice's own trig and targ. tests/test_char_sequential.py
scans D's offset in 10 ps steps around the table's value at a CLK slew of
0.01 ns and a D slew of 0.5 ns, where the two D edges differ by 100 ps or
more, and takes the least offset at which clock-to-Q grows by at most 10% and
every longer one passes too. For both flip-flops at tt, all eight setup and
hold figures agree with the table within 20 ps. The hold of tdc_dff_1 for a
rising D was 166 ps in the table before the characteriser clocked the state in
before each run, 20 ps short of the deck. It is now 189.0 ps, and the deck
gives 182 ps in 1 ps steps. The sign-off simulates setup, hold, pulse width,
pin capacitance and energy only roughly, so these figures rest on this test
and on the sign-off's ``works`` and ``disturbed`` runs together.

The sign-off simulates the least pulse width at the least load only, so
tests/cases/char/pulse_by_hand.sp is a plain deck that presets Q with a first
clock pulse, gives CLK one pulse at a CLK slew of 0.01 ns and reads Q's level
3 ns later. tests/test_char_sequential.py gives tdc_dff_1 a high and a low
pulse 5% or 2 ps longer than the committed Liberty's figures, with Q at each
grid load below its max_capacitance and at the limit, at tt and ss, and both
stored levels must end within 10% of the new rail. At the limit, a high pulse
short of the figure by the same margin must lose Q at one stored level, so
the deck brackets the figure at the limit. Both tests pass at both corners.
