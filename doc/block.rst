Clock monitor block
===================

The clock monitor ``clkmon`` measures the DCO's frequency against ref_clk and
the DCO's phase at each ref_clk edge. It is the structural core of
block/clkmon_core.v (the DCO ring with its trim, the divide-by-2 and the TDC
line with its 16 samplers) wrapped in a glue of kit cells, the top module of
block/clkmon.v. Yosys treats the core as a black box and synthesises only the
glue.

==========  =========  =====  ====================================================
port        direction  width  function
==========  =========  =====  ====================================================
ref_clk     in         1      reference clock, 20 to 100 MHz
rst_n       in         1      asynchronous reset, active low
dco_en      in         1      DCO enable, the ring holds still while low
dco_trim    in         4      trim code, a higher code gives a higher frequency
tdc_sel     in         1      TDC start, tdc_start while low and the DCO while high
tdc_start   in         1      external start edge
dco_out     out        1      DCO divided by 2
tdc_code    out        5      position of the first transition in the samples
tdc_sense   out        1      level of sample 0
freq_count  out        12     DCO cycles divided by 8 over 64 ref_clk cycles
==========  =========  =====  ====================================================

Logic
-----

Phases
~~~~~~

A 7-bit phase counter on ref_clk runs from 0 to 72 and starts again, so one
frequency reading takes 73 ref_clk cycles. Three flags are registered from the
counter's next value, so each is a flip-flop output and never glitches: the
window flag, the clear pulse (clear_n) and the latch gate (hold).

========  ======  =============  ===============================================
phase     cycles  counter        what happens
========  ======  =============  ===============================================
clear     2       0 and 1        the counter's clock is gated off, and the clear
                                 pulse in the second cycle clears the counter
count     64      2 to 65        the window flag is high
settle    6       66 to 71       the clock gate closes behind the synchroniser
                                 and the counter's carries settle
hold      1       72             the freq_count latches are transparent
========  ======  =============  ===============================================

The clear pulse takes only the second clear cycle because the latches close on
the edge that ends hold. A clear on that same edge would race them.

Counter and clock gate
~~~~~~~~~~~~~~~~~~~~~~

The core's divide-by-2 drives dco_out through one kit buffer (dco_out_buf,
buf_2) and clocks a ripple divide-by-4 of two flip-flops, so the counter runs
on DCO/8. Nothing else may load the DCO/2 net, which holds only the divider's
Q, its feedback inverter, the next divider's clock and that buffer, because any
further load or clock buffer slows the divider's loop at the fastest codes.

The window flag crosses into the DCO/8 domain through two flip-flops
(window_meta and window_sync), and window_sync enables the kit clock gate
count_gate (dlclkp_1, clocked by DCO/8). The gate's latch follows its enable
while DCO/8 is low, so the gated clock only ever carries whole DCO/8 pulses.
The counter gets its first clock on the third DCO/8 rise after the window
opens and its last on the second rise after it closes, so a window counts
exactly the DCO/8 rises between its opening and its close, shifted by the
synchroniser. This is the only synchroniser. The clear pulse and the latches
also cross between the clocks, but only while the gate holds the counter still.

The 12-bit ripple counter counts up. Stage 0 toggles on the rise of the gated
clock and every later stage on the fall of the stage before, which synthesis
maps to dfrtp_1 and dfrtn_1. The reading gives the DCO frequency as
freq_count times 8 times f_ref over 64. At 1.45 GHz and a 100 MHz ref_clk, for
example, a window of 640 ns holds 928 DCO cycles and freq_count reads 116.

In the settle phase the gate closes at most two DCO/8 periods after the window
closes, and a carry then ripples through all 12 stages. With DCO/8 at 55 MHz
and the kit's ss clock-to-Q this takes 47.7 ns (see below), within the 60 ns of
the settle phase at 100 MHz. The twelve dlxtp_1 latches (freq_latch0 to
freq_latch11) are transparent while hold is high and keep the count through
the next 72 cycles.

A DCO that stops also stops the counter's clock, so its window reads what was
counted before the stop. That is two fewer than the DCO/8 cycles before the
stop, because the two clocks held back by the synchroniser at the opening never
come back at a close. The next window's clear pulse gives 0, and every window
reads 0 while the DCO does not run.

rst_n resets the phase counter, its flags, the dividers, the synchroniser and
the TDC outputs. It is asserted at once and released to the ref_clk domain
through two flip-flops, so the phase counter and the encoder leave reset on
the second ref_clk edge after rst_n rises and never on an edge of their own
clock. The dividers and the synchroniser on the DCO side leave reset
unsynchronised, which is harmless because any phase of a divider will do and
the window flag stays low through the first two cycles of clear. The ripple
counter and the latches are not on rst_n. After a release the phase counter
starts in the clear phase, so the first window is cleared by its own pulse,
and freq_count keeps the last held reading through a reset.

TDC encoder
~~~~~~~~~~~

The core samples its 16 taps on the rising edge of ref_clk. On the next rising
edge the encoder registers tdc_sense as sample 0 and tdc_code as the position
(1 to 15) of the first sample that differs from sample 0. When no sample
differs, tdc_code is 0 with sample 0 low and 16 with sample 0 high.

======================  ========  =========  ==================================================================
samples, tap 15 to 0    tdc_code  tdc_sense  start
======================  ========  =========  ==================================================================
0000 0000 0000 0000     0         0          rising edge that reached no tap, or falling edge past all 16 taps
0000 0000 0001 1111     5         1          rising edge past 5 taps
1111 1111 1110 0000     5         0          falling edge past 5 taps
1111 1111 1111 1111     16        1          rising edge past all 16 taps, or falling edge that reached no tap
1000 0111 1000 0111     3         1          DCO of 8 LSB, tdc_sel high
0111 1000 0111 1000     3         0          the same, half a DCO period later
======================  ========  =========  ==================================================================

With a single rising start edge the code is the number of ones. With a single
falling start edge the code reads 16 until the edge reaches tap 0 and 0 once
it has passed tap 15, so it falls at both ends of the sweep. With the DCO
as start the line holds edges of both senses. A code k with sense 1 puts the
DCO's last rising edge k to k + 1 LSB before the sample, and sense 0 puts its
last falling edge there, half a period later in phase. For a DCO with a 50%
duty, two ref_clk edges half a DCO period apart give the same tdc_code with
opposite senses, as in the last two rows. A ones count reads 8 at both.

RTL tests
~~~~~~~~~

tests/test_rtl.py runs the glue in Icarus Verilog with the testbench and a
behavioural core from tests/rtl/. The stand-in core has a DCO of set period,
start and stop (plusargs), the divide-by-2, a line of 16 stages of one LSB
each that follows tdc_start or the DCO, and 16 samplers on ref_clk. The kit
cells of the glue come from the kit's own models, compiled with
``-DFUNCTIONAL -DUNIT_DELAY=#1``. Runs are limited by a count of ref_clk
periods, and a run that cannot compile or finish fails its test.

For freq_count the testbench keeps its own count of ref_clk edges since the
design left reset, and counts the rising edges of the stand-in's DCO between
the edge that opens the window (phase 2) and the one that closes it
(phase 66). freq_count must lie within one unit of that count divided by 8.

The settle test delays each ripple stage by the ss clock-to-Q of the
flip-flop it maps to, which the test reads from the kit's
sky130_fd_sc_hd__ss_100C_1v60.lib (tests/rtl/clock_to_q.tcl) at 0.2236 ns
and 13.7 fF and passes to clkmon.v as CLKMON_FIRST_STAGE_DELAY and
CLKMON_STAGE_DELAY, defines that only the testbench sets. It places a DCO/8
rise 50 ps before the window closes, which the synchroniser just misses. A
first run counts the window's clocks, and a second presets the counter after
the clear so that the last clock carries 0x7FF to 0x800.

The figures below come from ``python3 -m pytest -s tests/test_rtl.py`` (30
tests in about 5 s).

================  ==========================================  ==========================================
test              what it holds                               figures
================  ==========================================  ==========================================
test_encoder      rising and falling start edges past 0 to    all 34 cases and 64 patterns follow the
                  16 taps, and 64 patterns with a random      rule, and all 32 pairs of code and sense
                  first transition, against the rule          that the rule allows are reached
test_tdc_phase    tdc_sel = 1, DCO 0.8 ns, LSB 0.1 ns, and    0.34 ns reads 3 and sense 1, 0.74 ns
                  ref_clk edges alternating between DCO       reads 3 and sense 0, each decodes to its
                  phases half a period apart. Readings        phase within half an LSB, and the 7
                  follow the rule, decode to their phase and  pairs differ
                  differ
test_stopped_dco  DCO at 1.45 GHz stopped 320.3 ns into       windows read 116, 56 (464 DCO edges,
                  window 2, and a DCO that never starts       56 expected), 0 and 0, and 0 in all four
                                                              windows without a DCO
test_freq_count   freq_count within one unit of the DCO       20 MHz: 580 for 4640 edges (1.45 GHz),
                  edges over 8 in three windows, at 20 and    184 for 1472 (0.46 GHz). 100 MHz: 116
                  100 MHz and 1.45 and 0.46 GHz               for 928, 37 for 294 and 295
test_settle       DCO/8 at 55 MHz, 100 MHz ref_clk, ss        last clock 36.31 ns after the close,
                  clock-to-Q, a carry 0x7FF to 0x800 on the   carry 11.41 ns, settled at 47.73 ns,
                  last clock. Hold opens 6 cycles after the   hold opens at 60 ns, 12.27 ns to spare,
                  close, after the carry, and freq_count      0x800 in hold and through the next
                  holds 0x800 with no other value             window (36 clocks, preset 0x7DC)
test_reset        rst_n low for 27.1 ns, 3.3 ns after         tdc_code 3 goes to 0 in reset,
                  phases 1, 30, 69 and 72 of the second       freq_count holds 116, and every window
                  period. Outputs in reset, the held count,   after reads 116 for 928 edges
                  and the windows after
================  ==========================================  ==========================================

The ss clock-to-Q is the slower of rise and fall at that table point: 0.908 ns
for dfrtp_1 (cell_fall) and 0.955 ns for dfrtn_1 (cell_rise).

Each test also fails on a design with a planted fault, a patch in
tests/faults/ applied to a copy of clkmon.v (test_fault_caught).

============================  ================  ===============================================
fault                         caught by         failure
============================  ================  ===============================================
rtl_encoder_ones              test_encoder      samples fffe read code 15, the rule gives 1
rtl_encoder_ones              test_tdc_phase    both phases read code 8, the rule gives 3
rtl_counter_not_cleared       test_stopped_dco  the stopped window reads 172 against 56, and
                                                the dead windows after it read 172
rtl_window_short              test_freq_count   571 for 4640 edges, 181 for 1472, 114 for 928
rtl_settle_short              test_settle       hold opens 50 ns after the close, not 60 ns
rtl_reset_skips_clear         test_reset        the window after a reset in count, settle or
                                                hold reads 167 or 232 for 928 edges
============================  ================  ===============================================

At this limit a settle phase of 5 cycles would still see the carry settle
(47.7 ns against 50 ns), so the settle test finds rtl_settle_short by the
length of the phase and not by a wrong freq_count. rtl_reset_skips_clear also
leaves the first window after power-up unknown (x), because the counter is
never cleared before it.

Cell map and synthesis
----------------------

The core in block/clkmon_core.v is a netlist of named cell instances and is
never synthesised, because its trim inverters drive the stage nodes beside the
stage gates, which Yosys refuses. Yosys synthesises the glue with clkmon_core
as a black box, and the core's netlist is joined to the result afterwards.

One source gives two builds. The custom build keeps our cells. The kit build
puts the kit cell of each of ours in its place, with the pin names of that
kit cell. block/cell_map.tcl writes the core for either build, and takes the
map from char/cells.tcl (``kit`` and ``kit_pins``), the same cell list the
characteriser reads:

============  =========================  ==================
our cell      kit cell                   pins renamed
============  =========================  ==================
dco_inv_1     sky130_fd_sc_hd__inv_2
dco_tinv_1    sky130_fd_sc_hd__einvp_1   EN to TE
dco_nand2b_1  sky130_fd_sc_hd__nand2b_1
tdc_buf_1     sky130_fd_sc_hd__buf_1
tdc_dff_1     sky130_fd_sc_hd__dfxtp_1
============  =========================  ==================

Kit cells in the core (en_inv, start_mux, stop_buf) stay as they are in both
builds. The map changes only the names of cells and pins, so the kit core
reads line for line like the source, and the custom core is the source
itself. It stops with the line and the instance on a cell that is neither in
char/cells.tcl nor in the kit's LEF, and on a pin that the target cell's LEF
does not have. Our pins are looked up in lef/, the kit's in the kit's
sky130_fd_sc_hd.lef. In the kit build, a pin of ours that already carries the
kit's name (TE on a dco_tinv_1) is refused too, because the map would let it
through unrenamed.

``make synth`` runs block/synth.tcl for each build. It maps the core, runs
Yosys on flow/yosys/glue.tcl, joins the glue to the core and counts the
glue's cells. Yosys reads the kit's tt Liberty, and the custom build also
reads lib/thorn_tick__tt_025C_1v80.lib, as the flow will. Every cell of ours
is on the dont-use list of dfflibmap and abc, so no glue lands on our cells,
and the script stops if one does. The kit build reads no file of ours but the
RTL. The kit's probe and lpflow cells are on the dont-use list of both builds,
as in the flow's sky130hd platform. Yosys runs with TMPDIR=/tmp, because abc
hangs where TMPDIR is long.

=============================  ==============================================
file under build/synth/BUILD/  contents
=============================  ==============================================
core.v                         the core for the build, from the cell map
glue.v                         the synthesised glue, module clkmon
clkmon.v                       glue.v and core.v joined
stat.txt                       glue cells by type, with their area and kind
yosys.log                      Yosys's log
=============================  ==============================================

The figures count the glue alone. Flip-flops and latches are told apart by
the ff and latch groups of their Liberty, and the integrated clock gate
(dlclkp_1) is counted on its own. The area is summed from the Liberty and
must agree with Yosys's own stat to 0.01 um2. A site is 0.46 by 2.72 um
(1.2512 um2). Both builds give the same glue:

===========  =================  ========
figure       synthesised glue   estimate
===========  =================  ========
cells        130
flip-flops   34                 29
latches      12                 12
clock gates  1
area         1533.971 um2
sites        1226               ~1000
===========  =================  ========

The 29 flip-flops of the estimate are the 7 of the phase counter, 2 of the
divide-by-4, 2 of the window synchroniser, the 12 of the ripple counter and
the 6 of the TDC encoder. The RTL adds the three registered phase flags
(window, clear_n and hold) and the two flip-flops that release rst_n to
ref_clk. The area is 22% over the estimate, and over two thirds of it
(1049.8 um2) is in the sequential cells: the 34 flip-flops, each with an
asynchronous reset or set, the 12 latches and the clock gate.

Connectivity check
------------------

block/check_connectivity.tcl reads one netlist and checks that the core is
wired as the design means. It reads the joined netlists of both builds, and it
reads a flat netlist too, as the flow writes it, with the core's instances as
``core/stage0`` or ``core.stage0`` and escaped identifiers. A hierarchical
netlist is flattened first, with ``/`` as the separator, so the core's
instances are named the same way in every report. The check knows our cells
and pins and those of the kit build, by the map of char/cells.tcl.

===================  ==========================================================
check                what must hold
===================  ==========================================================
the ring             stage0's B on stage4's output, each stage's input on the
                     previous stage's output, stage0's A_N on en_inv's output
                     and en_inv's A on dco_en; five distinct stage nodes, each
                     holding exactly its stage's output, its trim inverters'
                     Z, the next stage's input and the next trim inverters' A
                     (and dco_buf's A on stage 4's node)
the trim inverters   each of the 15 trim inverters of the table below with EN
                     on its trim bit, A on the preceding stage node and Z on
                     its own, and no other three-state inverter
the TDC line         the start mux's X on tap_buf0's A alone, A1 on dco_buf's
                     output, A0 on tdc_start and S on tdc_sel; each tap driving
                     the next buffer and exactly one sampling flip-flop D, its
                     own, in order
the stop net         stop_buf's A on ref_clk, and its X net holding exactly
                     stop_buf's X and the 16 samplers' CLK
the DCO/2 net        div2's Q net holding exactly div2's Q, div2_fb's A,
                     dco_out_buf's A and the CLK of one flip-flop in the glue
                     (the next divider); div2's D on div2_fb's output, its CLK
                     on dco_buf's output, and dco_out_buf's X on dco_out
===================  ==========================================================

===  ============================
bit  stages with a trim inverter
===  ============================
0    2
1    1, 3
2    1, 2, 3, 4
3    two on each of 1, 2, 3, 4
===  ============================

A port is followed through kit buffers, so an input buffer that the flow
places on dco_trim or ref_clk does not break the check. Nothing else is
followed, so a clock buffer on the stop net or a diode on a checked net
fails, and would need its own rule.

The check prints the netlist it read, one line for each check, and a last
line of ``connectivity: pass`` or ``connectivity: FAIL`` with the failed
checks, and exits 1 on a failure. Each failure names the instance, for
example::

  the ring: FAIL core/stage3: A on core/ring_cut, not on stage2's output core/ring[2]; stage2's output core/ring[2] misses core/stage3.A

A missing or unreadable netlist, a statement it cannot read (with its line)
and a missing instance all fail. It reads only structural Verilog: named
connections, wire and port declarations, assign and concatenations.
tests/test_connectivity.py holds a good netlist of each build, in hierarchical
and flat form, and breaks them one at a time.

block/count_cells.tcl checks the same netlists by instance name. It takes the
build and the netlist (``tclsh block/count_cells.tcl custom NETLIST``), reads
the core's instances from block/clkmon_core.v and gives each the cell that the
cell map gives it in that build. Every core instance must be present with that
cell. In the custom build no other instance may be one of our cells, and in
the kit build none of our cells may appear at all. The table counts our cells
anywhere in the netlist but the kit's cells only on the core's instances,
because the glue and the flow use the same kit cells. Each missing, extra or
wrongly mapped instance gets a line of its own, for example::

  extra: glue_tap (tdc_buf_1)
  count: FAIL (1 extra)

``make connectivity-synth`` runs both checks on the two joined netlists and
needs only ``make synth``. ``make connectivity`` runs that target and ``make
block``, then both checks on the final netlists: 6_final.v of the custom
build and 3_place.v of the kit build, which stops after placement. These are
flat, with names such as ``\core/stage0``, the flow's clock and repair
buffers and, in 3_place.v, its tap cells, and both checks read them as
written. ``make test`` runs ``make
connectivity``, so it runs the flow too. tests/test_count_cells.py breaks the
joined cases one instance at a time.

A run of ``make connectivity`` passed both checks on all four netlists, with
every core instance in place:

=========================  =====  ======================================================
netlist                    cells  our cells found
=========================  =====  ======================================================
synthesised, custom        188    55 (dco_inv_1 6, dco_tinv_1 15, dco_nand2b_1 1,
                                  tdc_buf_1 16, tdc_dff_1 17), all in the core
synthesised, kit           188    none, the core's 58 instances all on kit cells
final 6_final.v, custom    221    55, as synthesised
placed 3_place.v, kit      285    none, as synthesised
=========================  =====  ======================================================

Planted faults
--------------

Three faults of the core are patches under tests/faults/. The sign-off plants
each in a copy of the project, runs ``make synth`` and then the connectivity
check on the custom build's joined netlist, which must fail and print the line
below.

==========================  ========================  ==========================================================
fault                       patch                     the check prints
==========================  ========================  ==========================================================
tinv A and EN swapped       block_tinv_swap.patch     core/trim_b2_s3_0: EN on core/ring[2], not on dco_trim[2]
one ring stage output cut   block_ring_cut.patch      core/stage3: A on core/ring_cut, not on stage2's output
                                                      core/ring[2]
one TDC tap removed         block_tdc_tap.patch       core/tap_buf9: tap core/tap[9] reaches no sampling
                                                      flip-flop
==========================  ========================  ==========================================================

The swap is on trim_b2_s3_0, the cut leaves stage3's input on a net of its
own, and the removed tap is sampler9's D, left unconnected.

Place and route
---------------

Both builds go through OpenROAD-flow-scripts on the sky130hd platform with
the same die (144.44 by 48.96 um) and core (133.4 by 38.08 um, 290 sites by
14 rows). ``make block`` runs them side by side, one thread each, from empty
folders under build/block/BUILD/: the custom build to the end and the
kit-only build to placement (3_place). It prints the time of every flow
stage and writes 3_place.def and 3_place.v of each build for the area report
and the netlist checks. The configurations are flow/orfs/custom.mk and
flow/orfs/kit.mk, which share flow/orfs/common.mk.
In ``.ci/run`` on 2 cores (``taskset -c 0,1``, commit a39964b) the step
took 149 s. The custom flow spent 34 s in global and 58 s in detailed
routing and under 7 s in each other stage, and the kit-only flow took 26 s
beside it.

=======================  ===================================================================
variable or hook         why
=======================  ===================================================================
SYNTH_NETLIST_FILES      the joined netlist of ``make synth``, so the flow's Yosys never sees
                         the core, whose trim inverters drive the stage nodes
ADDITIONAL_LEFS, _GDS,   our LEF, GDS and tt Liberty, in the custom build only
_LIBS
DONT_USE_CELLS           our five cells, so the resizer never puts one in the glue
DIE_AREA, CORE_AREA      one fixed core for both builds, wide enough for the kit-only TDC row
CORNERS, TT_LIB_FILES,   every timing step sees tt and ss (ss_100C_1v60), kit Liberty and
SS_LIB_FILES             ours at the same corner
PRE_FLOORPLAN_TCL        block/dont_touch.tcl: supplies connected, then the core marked
                         dont_touch before the dead-logic removal
POST_TAPCELL_TCL         block/place_groups.tcl: the DCO and TDC groups placed and fixed
                         before global placement
PRE_CTS_TCL              block/cts.tcl: the stop buffer freed for the ref_clk tree
CTS_ARGS                 ``-clk_nets {ref_clk dco_div8}``, so no tree is built on DCO/2 or
                         on the stop net
POST_FINAL_REPORT_TCL    block/timing.tcl: worst slack of each clock at each corner
OR_SEED                  1, the flow's only seed
=======================  ===================================================================

The flow's global_connect skips dont_touch instances, so block/dont_touch.tcl
connects VPWR, VPB, VGND and VNB of every instance before it marks anything.
It marks the 58 core instances, every net that joins core instances only,
the stop net, the DCO/2 net with its two glue loads (dco_out_buf and the
divide-by-4) and dco_out_buf's output. Without the last one the flow puts a
port buffer between dco_out_buf and dco_out. The stop buffer is marked too and
freed again before the clock tree, because the ref_clk tree must drive its
input. The floorplan log then reports ``Removed 0 unused instances``.

block/place_groups.tcl places each group as two abutted rows and fixes every
instance (FIRM). The TDC group holds the start mux and 16 slots of one pitch,
the sampling flip-flop's width plus one site (14 sites custom, 17 kit). Each
slot has its buffer in the upper row above its flip-flop in the lower one, a
tap column in every fourth slot, and the stop buffer sits in the free space of
slot 7. The DCO group holds stages 0 to 2 with their trim inverters in its
upper row and stages 3 and 4, dco_buf, div2_fb and div2 in its lower row.
The kit's taps inside a group's rows are removed and the group carries its
own, at most 60 sites apart, as the kit's checkerboard of 14 um leaves them.
The glue is placed around the groups and fills the free sites of the buffer
row.

Constraints
~~~~~~~~~~~

block/clkmon.sdc declares ref_clk at 10 ns (100 MHz) and DCO/8 at 4 ns on the
divide-by-4 flip-flop's output. The fastest code gives 1.65 GHz at tt, so
4 ns holds DCO/8 at 1.2 times that, the margin of the divider bench. The
clock uncertainty is 0.1 ns.

=============================  ==============================================================
exception                      reason
=============================  ==============================================================
ref_clk and DCO/8              no common phase. The window flag enters DCO/8 through its
asynchronous                   two flip-flops, clear_n releases the counter only while the
                               clock gate holds its clock low, and the count leaves through
                               latches that open only after the settle phase.
tdc_start, sampler D pins      the line is driven by tdc_start or the DCO at any time
dco_en, dco_trim, tdc_sel      static while a measurement runs
rst_n                          asserted at once. Its release reaches the ref_clk logic
                               through two flip-flops, and the dividers and synchroniser
                               only take another phase from it.
freq_count, dco_out            freq_count holds for all but the hold cycle of each
                               73-cycle measurement. dco_out is DCO/2 for the pad.
=============================  ==============================================================

The ripple counter's stages after the first are clocked by the previous
stage and the freq_count latches by the hold flag, so timing sees them as
unclocked. The settle phase gives them six ref_clk cycles, which the RTL
settle test holds at the ss clock-to-Q.

Timing
~~~~~~

block/timing.tcl runs in the flow's final report, on the routed block with
the parasitics that OpenRCX extracts, and writes the worst slack of each
path group at each corner. ``make timing`` judges it with
block/check_timing.tcl, which fails a negative slack, a clock with no path
at a corner and an unreadable line. The run of ``make block timing`` at
commit 39437d4 gave, in ns:

======  ============  =====  =====  ==============================
corner  group         setup  hold   worst endpoints
======  ============  =====  =====  ==============================
tt      ref_clk       6.522  0.253  tdc_code[0], rst_n release
tt      dco_div8      3.268  0.272  count_gate GATE, window_sync
tt      asynchronous  9.201  0.173  recovery and removal
ss      ref_clk       5.424  0.621  tdc_code[0], rst_n release
ss      dco_div8      2.611  0.654  count_gate GATE, window_sync
ss      asynchronous  8.646  0.296  recovery and removal
======  ============  =====  =====  ==============================

Both clock domains meet setup and hold at both corners.

The same run writes the stop's arrival at the 16 sampling flip-flops
(stop_skew.txt). The spread is 1.3 ps in both the late (ss) and the early
(tt) analysis, from sampler7 nearest the stop buffer to sampler15 at the end
of the row, well under a quarter of the line's 129 ps LSB. The TDC bench will
simulate the same spine with its wiring.

``make timing`` then runs block/timing_hand.tcl on timing_paths.txt. It
takes the worst ss setup path of DCO/8, looks up the launch flip-flop's
clock-to-Q and the clock gate's setup in the ss Liberty at the slews and
load of the report, and recomputes the slack from them and the report's
clock delays. The report shows no slew at the clock gate's CLK pin, so the
launch flip-flop's CLK slew (0.054 ns) is used there. Each figure must agree
within 5% and the slack within 2%, and the report's own terms must add up
to its slack within 1 ps. The limits leave room for OpenSTA's use of the
effective load of the extracted net and for the report's four-digit
rounding, while a swapped edge or table index moves a figure by 8% or more.
The run of ``make block timing`` that made the slack table above gave, in
ns:

============================  ======  =======
figure                        report  Liberty
============================  ======  =======
dfrtp_1 CLK to Q, Q falling   0.7550  0.7552
dlclkp_1 GATE setup, falling  0.3007  0.2991
slack                         2.6112  2.6126
============================  ======  =======

Area
----

We compare the two builds at placement (3_place), where both stop on the same
fixed core. The custom build goes on through the clock tree, which adds
buffers to it alone, so a later stage of one build against placement of the
other would hide the saving. block/area_report.tcl reads each build's placed
DEF, sums the LEF size of every placed cell and writes reports/area.md::

  tclsh block/area_report.tcl OUT.md CUSTOM_DEF KIT_DEF CUSTOM_FLOW_LOG KIT_FLOW_LOG CUSTOM_NETLIST KIT_NETLIST

``make area`` runs ``make block`` and then the report on both builds'
3_place.def, the flow's log of the step that wrote 3_place (3_5_place_dp.log)
and the joined netlists under build/synth/. The report is committed with the
figures of that run.

The structural core is every instance named ``core/...``, also when the DEF
escapes it as ``core\/...``. A master of LEF class CORE WELLTAP is a tap (the
kit's row taps and the groups' own taps are all tapvpwrvgnd_1), CORE SPACER is
fill or decap, and every other master is a cell. The block figure is the cells
and taps together. Fill and decap are given apart and left out, because the
flow leaves them out of its design area too. The core area is summed from the
DEF's rows of unithd sites (0.46 by 2.72 um, 1.2512 um2). Our LEFs are read
from lef/ and the kit's from the PDK's sky130_fd_sc_hd.lef, whose sizes are
those of the flow's merged LEF.

The figures below come from ``make block area`` at commit e42ce03.

=========================================  ==========  ==========  ==========
figure                                     custom      kit         custom/kit
=========================================  ==========  ==========  ==========
structural core, 58 cells (um2)            480.46      545.52      0.881
structural core (sites)                    384         436
our 55 cells or their kit cells (um2)      457.94      523.00      0.876
our 55 cells or their kit cells (sites)    366         418
block cells without taps (um2)             2202.11     2267.17
taps                                       80          78
block cells and taps (um2)                 2302.21     2364.77     0.974
flow's design area (um2)                   2302        2365
core area (um2)                            5079.87     5079.87
utilisation of cells and taps              45.3%       46.6%
=========================================  ==========  ==========  ==========

The core saves 52 sites. Most of it is in the 17 flip-flops (tdc_dff_1 is 13
sites wide and dfxtp_1 16), and one more site is in dco_nand2b_1 (4 sites
against 5). The inverters, trim inverters and TDC buffers are as wide as their
kit cells, and the core's three kit cells (en_inv, start_mux and stop_buf) are
the same in both builds. The glue is the same too, so the block ratio is only
0.974. Both builds' groups carry 17 taps of their own, but the kit build's
wider TDC group clears two more of the row taps under it (61 against 63), so
the blocks differ by 50 sites and not 52.

Stage
~~~~~

A DEF carries no stage of its own, so flow/openroad/place_outputs.tcl adds two
DESIGN properties to the DEF it writes: ``stage``, the name of the database it
read (3_place), and ``odb_sha1``, that database's SHA-1. The flow ends each
step's log with a table that gives the first 20 hex digits of the SHA-1 of the
database the step wrote. The report refuses two DEFs of different stages, a
log whose step number is not its DEF's stage number, and a log whose checksum
is not its DEF's. For example::

  area_report: the custom DEF is at stage 4_cts and the kit DEF at 3_place: both builds must come from one stage

A DEF written before place_outputs.tcl added the properties is refused too,
and ``make block`` writes it again.

Second methods
~~~~~~~~~~~~~~

Each build's block figure must lie within 1% of the flow's own design area,
the last ``Design area N um^2`` line of the same log. The flow rounds it to a
whole um2, which is 0.02% at this size. The core's LEF sum must lie within 1%
of the Liberty area of the same instances in the joined netlist of ``make
synth``, and the DEF's core instances must be exactly those of the netlist,
with the same cells. The custom build reads the kit's tt Liberty and
lib/thorn_tick__tt_025C_1v80.lib, the kit build the kit's alone, and
``-liberty custom|kit PATHS`` puts other files in their place.

============================================  ======  ======
second method                                 custom  kit
============================================  ======  ======
block against the flow's design area          +0.01%  -0.01%
core LEF against Liberty                      0.00%   0.00%
============================================  ======  ======

Failures
~~~~~~~~

Every failure prints one line and exits 1, and the report is deleted, so a
stale report never stands beside a failed run. The report fails on a missing
input, a DEF statement it cannot read (with its line), a component count that
differs from the COMPONENTS line, an unplaced component, a master that no LEF
holds, a DEF without the stage properties, a log without the design-area line
or the checksum table, and on two builds with different stages, design names,
die areas, core rows or core instances. Rows with the same area at another
place count as another core.

tests/test_area_report.py runs a small pair from tests/cases/area/ with six
core cells, 17 dfrtp_1 and fill (377 against 381 sites of cells and taps), and
breaks it one way at a time. The limit cases put the design area just inside
and just outside 1% on both sides, and move tdc_dff_1's Liberty area the same
way. Two ``built`` tests run the report on build/ and check that the committed
reports/area.md is what it writes.
