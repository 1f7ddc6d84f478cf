Design review
=============

These tables list the findings of the first two rounds of *Design review of
the clock monitor cell plan* (1 to 13, then 14 to 18), how *Clock monitor
cells for SKY130: architecture* answers each one, and the test or step of
the plan's order of work that covers it. The third round (findings 19 to 22)
looked at the routed block of step 5.

The DCO's three row cells, the reference ring dco_ring5, the TDC buffer
tdc_buf_1 with its line bench, the flip-flop tdc_dff_1, the characteriser
with its sequential part, the trim sweep, the divider bench, the pin-access
check, the block's logic with its RTL tests, synthesis and connectivity
check, the routed custom block and the placed kit-only block, and the
sign-off configuration are built so far, so most other tests are named by
the step that will build them.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or step
   * - 1
     - Swapping A and EN of one trim inverter in the block RTL leaves the DCO
       oscillating and rising at all 16 codes. No DCO row fails, so the
       planted fault would go unseen.
     - high
     - The layout plant stays and fails LVS of dco_tinv_1. The RTL plant is
       caught by our connectivity check, which runs as the fault's command.
     - Layout half built in step 3: fault tinv_swap_layout
       (tests/faults/tinv_swap.patch) fails LVS of dco_tinv_1 in the
       sign-off's faults check. Block half built in step 5: fault
       tinv_swap_rtl (tests/faults/block_tinv_swap.patch) swaps A and EN of
       trim_b2_s3_0 in block/clkmon_core.v, and block/check_connectivity.tcl
       on the synthesised netlist names it, in the sign-off's faults check.
   * - 2
     - With the DCO as start, the line holds edges of both senses. A ones
       count then gives the same code at phases that differ by half a DCO
       period.
     - high
     - The encoder registers the position of the first tap that differs from
       tap 0 and the level of tap 0, as tdc_code and tdc_sense.
     - Built in step 5: test_tdc_phase in tests/test_rtl.py samples a DCO
       of 8 LSB at ref_clk edges that alternate between phases half a period
       apart, and requires code and sense to differ and to decode to the
       DCO's phase within half an LSB. With a square DCO the two phases give
       the same position with opposite senses, so the sense carries the
       difference. A ones count, planted by tests/faults/rtl_encoder_ones.patch,
       reads 8 at both phases and fails.
   * - 3
     - Synthesis sees our Liberty and maps glue flip-flops onto tdc_dff_1, so
       even the kit-only block would hold custom cells.
     - high
     - Every custom cell is in DONT_USE_CELLS, and the kit-only build leaves
       out the ``ADDITIONAL_`` variables.
     - Synthesised half built in step 5: ``make synth`` gives abc a dont-use
       list with all five of our cells in the custom build and stops if any
       glue instance is not a kit cell, in either build (tests/test_synth.py
       plants a glue cell of ours). Without the list abc put 14 dco_inv_1
       and 2 dco_nand2b_1 into the glue. Final half built in step 5:
       flow/orfs/custom.mk puts our cells in DONT_USE_CELLS and
       flow/orfs/kit.mk sets no ``ADDITIONAL_`` variable, and
       block/count_cells.tcl, run by ``make connectivity``, finds exactly
       the core's 55 instances of our cells in the synthesised and final
       netlists of the custom build and none in either netlist of the
       kit-only build (tests/test_count_cells.py fails a missing instance,
       an extra one and a missing netlist).
   * - 4
     - The block at step 5 needs dco_inv_2, which is only drawn at step 8,
       and the second-set cells would have no place in clkmon, so the routed
       check fails.
     - medium
     - Each cell has a role in clkmon and joins it when drawn. dco_inv_1
       buffers the DCO output until dco_inv_2 exists.
     - Step 5 half built: clkmon uses the five drawn row cells, with
       dco_inv_1 as the output buffer, and ``signoff run signoff/cells.toml
       --only routed`` passes on the routed custom block (every row cell as
       now drawn, Magic and KLayout DRC, LVS). Step 8 repeats it with the
       second set.
   * - 5
     - ngspice has no nfet_01v8 model bin below 0.42 um, and netgen with the
       kit's setup keeps special_nfet_01v8 apart from nfet_01v8.
     - medium
     - Nfets under 0.42 um are named sky130_fd_pr__special_nfet_01v8 in
       schematics, as in the kit's netlist. No pfet is under 0.42 um.
     - The rule stands in the cell template. No cell drawn so far has an
       nfet under 0.42 um (tdc_buf_1's are 0.52 um), so no special_nfet
       appears. tests/test_schematic_op.py runs the operating point of
       tdc_buf_1's schematic at tt with A low and high, and fails on a size
       that the models lack. netgen reports a unique match for tdc_buf_1 in
       the sign-off's LVS.
   * - 6
     - Simulating the whole routed block for the DCO and TDC rows, with the
       faults that rerun the flow, would stretch CI to about 110 minutes
       against a budget of 60.
     - high
     - The benches simulate only the DCO or TDC group with its routed
       wiring. Faults that rerun the flow wait for release until CI shows
       room, and their connectivity-check twins run at every landing.
     - Steps 5 to 7, with a unit test that fails any bench netlist over 800
       transistors and CI's printed step times.
   * - 7
     - At 7 s for each ngspice start, a start for every grid point and
       bisection step needs several times the starts that the
       characterisation budget allows.
     - medium
     - One ngspice process for each cell and corner loops over the grid and
       the bisections inside it.
     - Built in step 2. tests/test_char.py counts the ngspice starts in the
       logs of ``make lib``: one for each cell and corner. The bisections
       come with tdc_dff_1 in step 4.
   * - 8
     - A loaded tdc_buf_1 simulates at about twice the first estimate, so the
       LSB stretch row and the sweep step rested on the wrong figure.
     - medium
     - The LSB expectation, the 50 ps stretch row at tt and the span rule
       come from the loaded simulation.
     - Built in step 4: ``make line`` runs 16 loaded tdc_buf_1, each tap
       sampled by a tdc_dff_1 D pin and 1 fF, on the schematic and the
       extracted cells at tt and ss (see the TDC line notes). The loaded
       buffer takes 110.6 ps rising on the schematic and 128.9 ps extracted
       at tt, far over the 50 ps stretch row, which stays on the pending
       list. 3 sites hold one finger of 0.52/0.92 um a stage, the pfets are
       hvt (found while building, below), and tdc_dff_1's D pin is 4.65 fF.
       The line still spans half the slowest routed DCO period.
   * - 9
     - By their Liberty, the kit's flip-flops cannot divide the fastest DCO
       at ss with the wanted margin.
     - medium
     - The first divide-by-2 is our own flip-flop, followed by a ripple
       divide-by-4 and a Gray counter at DCO/8.
     - Built in step 4: ``make divider`` clocks tdc_dff_1 with its feedback
       inverter, behind a dco_inv_1, at 1.2 times the sweep's code-15
       frequency (1.285 GHz at ss, 1.985 GHz at tt) on the extracted cells.
       It divides by exactly 2 at both corners, and tests/test_divider.py
       holds the row and its 1% period check. The kit's dfxtp_1 on the same
       bench divides by 3 at ss.
   * - 10
     - The kit's Liberty tables differ from ngspice on the kit's own netlists
       by 10% to 40%, which would bias a comparison with our ngspice-based
       Liberty.
     - medium
     - Our characteriser also characterises the kit cells on their extracted
       netlists, and the kit's tables stay a reference column.
     - Built in step 2 for dco_inv_1 and inv_2: both are characterised the
       same way, reports/kit_comparison.md keeps the kit's tables in a
       reference column, and tests/test_char_second_method.py simulates one
       arc of each by a plain deck and matches the tables within 5%. In
       step 4 the same deck runs buf_1 and tdc_buf_1 at 0.15 ns and 8 fF,
       within 5% of the results and the Liberty of ``make lib``.
   * - 11
     - With the enable devices of dco_tinv_1 next to the output, the trim
       step at the top codes falls under the binding 1% at both corners.
     - high
     - The stack order and the sizes of dco_tinv_1 and dco_nand2b_1 come
       from a schematic sweep of all 16 codes at tt and ss before layout. The
       1% row stays binding.
     - Schematic half built in step 3: the trim sweep (``make sweep``, see
       the trim sweep notes) gives a least step of 1.373% at tt and 1.404%
       at ss with the enable devices at the rails, and
       tests/test_trim_sweep.py holds it to 1.2%. Spec row dco_step after
       routing comes with step 6.
   * - 12
     - With the window synchronised into the DCO domain, a stopped DCO never
       clears the counter, so freq_count repeats an old count and a dead
       clock looks healthy.
     - high
     - A free-running Gray counter on DCO/8 is sampled in the ref_clk
       domain, and freq_count is the difference of two samples, so a stopped
       DCO reads 0.
     - Built in step 5 with the gated counter, which reads the count made
       before a stop and 0 after it: test_stopped_dco in tests/test_rtl.py
       stops the DCO mid-window and requires that window's count, then 0 in
       every later window, and 0 throughout for a DCO that never starts. A
       counter that is not cleared between windows, planted by
       tests/faults/rtl_counter_not_cleared.patch, fails it.
   * - 13
     - A two-flop synchroniser on DCO/2 at ss has an MTBF of only about 75 s.
     - medium
     - First, a Gray counter sampled in ref_clk, with 10 ns or more to
       resolve. With the gated counter of the fourth round, the only crossing
       is the window flag into DCO/8, through two flip-flops with a DCO/8
       period to resolve, and no longer DCO/2.
     - Built as a design study for the gated counter of the fourth round,
       whose window flag crosses into DCO/8: ``make mtbf`` bisects dfxtp_1 on
       its extracted netlist and gives tau of 72 ps at tt and 167 ps at ss,
       and an MTBF of 4.0e4 s at ss with DCO/8 at 225 MHz, 5.1e12 s at the
       ss sweep's 133.9 MHz (see the synchroniser notes).

Second round of the design review
---------------------------------

The second round of *Design review of the clock monitor cell plan* looked at
the characteriser and the central cells (steps 2 to 4) and added findings 14
to 18.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or step
   * - 14
     - An input ramp whose whole length equals the slew index is 17% to 26%
       fast by the 20% to 80% thresholds, far past the arcs check's 5%, and a
       hand deck written the same way would hide it.
     - high
     - The ramp runs rail to rail in index / 0.6, and the Liberty header
       carries the kit's thresholds and a ramp driver waveform. The
       second-method deck takes its ramp from that header.
     - Built in step 2. tests/test_char.py reads the deck's own measure of
       its input edge at 0.01 and 0.5 ns (within 1% of the index), and
       tests/test_char_second_method.py builds its ramp from the header.
   * - 15
     - Taking the load's C x V^2 off both edges makes the rise plus fall
       energy negative, and the sign-off's energy check fails on every cell.
     - high
     - Rise plus fall energy is the supply energy less leakage less
       C x V^2 once, on the edge where the supply charges the load.
     - Built in step 2. tests/test_char_second_method.py compares one rise
       plus fall energy of dco_inv_1 with supply energy less C x V^2 from a
       plain deck, within 10%. The sign-off's arcs check passes energy at
       both corners.
   * - 16
     - A trim inverter on stage 0's node fights the disabled NAND and keeps
       the ring running with the enable low.
     - high
     - No trim inverter on stage 0's node. The trim sweep holds code 15 with
       dco_en low for 5 ns at tt and ss.
     - Stop case built in step 3: the trim sweep holds code 15 with the
       enable low from 4 to 9 ns, and the output rests at 0.0 V at tt and ss
       (``make sweep``, checked by tests/test_trim_sweep.py). Spec row
       dco_stops comes with step 6.
   * - 17
     - Sequential characterisation done naively takes 11 to 41 minutes on 2
       cores against 8 for the whole library.
     - medium
     - 3 x 3 constraint tables at the kit's points, bisections with a fixed
       step count from the neighbour's result, states preset with .ic, and
       flip-flops first in the pool. Start counts are read from the logs of
       ``make lib``.
     - Built in step 4. ``make lib`` for four cells and four kit cells at
       both corners, tdc_dff_1 and dfxtp_1 among them, took 3 min 16 s on
       2 cores (196 s of characterisation), and CI prints the step's time.
       tests/test_char.py reads one ngspice start for each cell and corner
       from the logs of ``make lib``, and the failure cases of
       tests/test_char_sequential.py share one ngspice process.
   * - 18
     - Sizing the TDC buffer on the schematic misses the 18% that extraction
       adds, and a second method between a schematic line and extracted
       Liberty spends most of its 25% on extraction.
     - medium
     - The schematic line is for sizing only, aiming at about 42 ps. The
       line is simulated again on the extracted netlists for the design notes
       and the second method.
     - Built in step 4. The schematic line sized the buffer, and the same
       line on the extracted cells is 16.6% slower rising at tt. That run
       feeds the design notes, and tests/test_tdc_line.py holds its LSB within
       25% of tdc_buf_1's Liberty delay at the measured slew and load (0.934
       rising and 0.976 falling at tt, 0.930 and 1.000 at ss).

Third round of the design review
--------------------------------

The third round of *Design review of the clock monitor cell plan* looked at
the routed block and its benches (steps 5 to 7) and added findings 19 to 22.
Finding 20's bench half and the benches of the other rows come with steps 6
and 7.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or step
   * - 19
     - A kit ring with tristate inverters beside the stage gates fails the
       flow's synthesis (several drivers on one net), and its dead-logic
       removal deletes the stage inverters on those nodes. A cut stage made
       Yosys delete stages 0 to 2, and a cell with inputs only was deleted
       too.
     - high
     - The DCO, TDC line and divide-by-2 are a structural module of keep
       instances that Yosys sees as a black box. The joined netlist enters
       through SYNTH_NETLIST_FILES, and dont_touch is set before the
       floorplan's dead-logic removal.
     - Built in step 5: block/dont_touch.tcl runs as PRE_FLOORPLAN_TCL,
       connects the supplies, then marks the 58 core instances, and the
       floorplan log of ``make block`` reports ``Removed 0 unused
       instances``. block/count_cells.tcl finds every core instance by name
       in the synthesised and final netlists of both builds, and the
       sign-off's routed check passes on the custom block.
   * - 20
     - With the stop buffer and the samplers dont_touch the clock tree step
       stops, and with neither dont_touch the 16 CLK pins end on kit clock
       buffers outside the TDC group, so no bench sees the stop skew.
     - high
     - Trees only from the named roots. The stop buffer's input stays free,
       and the stop net and the 16 samplers are dont_touch.
     - Netlist half built in step 5: CTS_ARGS roots the trees at ref_clk
       and dco_div8, block/cts.tcl frees the stop buffer before the tree
       step, and the tree step treats the stop buffer as one sink of the
       ref_clk tree. block/check_connectivity.tcl holds the stop net to the
       stop buffer's output and the 16 CLK pins in the final netlist. The
       TDC bench comes with step 7.
   * - 21
     - The glue dwarfs the cells' saving, and the core-area ratio lies 1.2
       to 2.0% from the cell-area ratio at every utilisation tried, so a 1%
       second method on core area fails.
     - medium
     - The cells' saving is the core's summed cell area in both builds. The
       block figure is the summed placed cell area from DEF and LEF, with
       taps apart, on one fixed core area, and its second method is the
       flow's design-area report.
     - Built in step 5: block/area_report.tcl writes reports/area.md, and
       tests/test_area_report.py holds the second method to 1%.
   * - 22
     - Two flows of about twice gcd's size need at least 13.5 minutes
       against the 8 minutes budgeted.
     - medium
     - The kit-only block stops after placement and runs beside the custom
       flow, with a 10-minute budget, and CI prints each flow stage's time.
     - Built in step 5: ``make block`` runs both builds side by side, one
       thread each, and prints every stage's time. In ``.ci/run`` on 2 cores
       the step took 149 s against its 10 minutes, and the whole run 19 min
       39 s.

Found while building
--------------------

The sign-off's abutment check found one case that no review had, which the
plan's review lists as finding 23.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or step
   * - 23
     - Every kit cell draws hvtp from 1.25 um to its top edge across its
       whole width, and our first cells used svt pfets with no hvtp. Where
       two kit cells meet corner to corner across a row boundary and our
       cells fill the other two places, the two hvtp shapes touch at a
       single point and break hvtp.1 and hvtp.2. The check met this once a
       third cell changed its sample array (a kit tap above, a dfxtp_1
       below, dco_inv_1 beside each), and a placer would make the same
       arrangement.
     - high
     - Every pfet is pfet_01v8_hvt under the kit's band (MASKHINTS_HVTP).
       The specification's template names pfet_01v8, so the departure stays
       on the pending list until one svt dco_inv_1 with its own hvtp band
       prices the alternative.
     - Built in step 3: the sign-off's abutment check passes every cell in
       every pair and flip. The trim sweep was run again with the hvt
       devices, and the reference ring now runs at 2.71 GHz at tt, still
       inside its row. The svt study comes with the second set of cells.

tdc_dff_1 has no inverter in front of its master, which makes it smaller and
its divide-by-2 loop shorter, but leaves the master's pass gate open to a
rising D until clkp rises, two inverters after CLK. Its hold for a rising D
is therefore positive, 57 ps at tt with fast edges and up to 0.62 ns at ss
with a 1.5 ns D slew (see the cell notes), where the kit's dfxtp_1 has
negative holds. The divider and the TDC both tolerate it, and the figures
are in the Liberty, but a later tdc_dff_2 can close the master on CLK itself.

Drawing tdc_dff_1 showed that neither DRC deck checks licon.9 (0.11 um from
a poly contact to psdm). A full-width psdm band over a poly contact above the
template's band would pass the sign-off and break the rule. tdc_dff_1 raises
its psdm hint around such contacts. Our own flow/klayout/licon9.py checks the
rule on every cell's GDS in the unit tests (tests/test_licon9.py), and the
pending list keeps a row for the sign-off's gap.

Fourth round of the design review
---------------------------------

Once dco_inv_1, dco_tinv_1, dco_nand2b_1 and tdc_dff_1 were drawn and
characterised, the plan of the routed block and its benches was read again,
now with a gated counter in place of the Gray counter, and the cases were
tried with ngspice on the extracted cells and with OpenROAD's clock tree step
on kit stand-ins. Findings 24 and 25 are built with the routed block, and
the others are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or step
   * - 24
     - A clock tree on DCO/2 either stops the flow (the divide-by-2 is
       dont_touch) or puts two clock buffers inside the divider's feedback
       loop, and tdc_dff_1 then divides by 3 or 4 at the fastest codes.
     - high
     - Clock trees only from ref_clk and DCO/8; the divide-by-2 and its
       feedback inverter are dont_touch.
     - Built in step 5: block/check_connectivity.tcl holds the DCO/2 net
       to the divider's Q, the inverter's A, the next divider's CLK and
       dco_out_buf's A in both synthesised netlists and, through ``make
       connectivity``, in the custom block's final netlist and the kit-only
       block's placed one. tests/test_connectivity.py fails an extra load on
       it. CTS_ARGS names ref_clk and dco_div8 as the only roots, the clock
       tree step reports only those nets, and block/dont_touch.tcl keeps the
       divide-by-2, its inverter and the DCO/2 net with its loads.
   * - 25
     - The custom block taken to the end against the kit-only block stopped
       at placement: the clock tree adds about 60 sites to the custom side
       only, which hides the cells' 52-site saving.
     - medium
     - At every landing both block figures come from placement; the final
       results are compared only at a release, with the kit-only block
       routed too.
     - Built in step 5: reports/area.md takes both builds from 3_place,
       and tests/test_area_report.py fails inputs from two stages in both
       orders.
   * - 26
     - tdc_dff_1 decides a rising D about 47 ps after CLK and a falling D
       about 17 ps before it at tt, 1.1 to 1.3 LSB apart, so with the DCO as
       start a rising and a falling edge at the same phase read different
       codes. A bench with rising start edges only never sees it.
     - medium
     - The TDC bench also sweeps a falling start edge and reports the sense
       offset against a row of our own at 0.25 LSB; the sampler is revised
       with the second set of cells, which also cuts its 4.65 fF D load.
     - Comes with the TDC bench and the revised sampler.
   * - 27
     - One transient of the TDC group takes 5 s at tt and 7 s at ss, so a
       sweep with 6-step bisections at every transition needs about 114
       transients a corner, too many for the sign-off step.
     - medium
     - Tap crossing times from one run predict the transitions; 4-step
       bisections near them; at most 82 transients a corner.
     - Comes with the TDC bench, with a unit test that bounds the
       transients in its log and CI's printed step time.
   * - 28
     - The gated counter's settle phase at the routed DCO's code 0 at ss
       needs about 46 ns against a 40 ns phase at 100 MHz.
     - low
     - A settle phase of 6 ref_clk cycles.
     - RTL half built in step 5: test_settle in tests/test_rtl.py runs DCO/8
       at 55 MHz and 100 MHz ref_clk with each ripple stage delayed by the
       kit Liberty's ss clock-to-Q, and a carry from 0x7FF to 0x800 at the
       window's close; freq_count holds 0x800, and the ripple settles
       12.3 ns before hold opens. A settle phase one cycle short, planted by
       tests/faults/rtl_settle_short.patch, fails it. The synchroniser and the
       clock gate carry no delay there, so the gate-level simulation with ss
       delays on every cell stays on the pending list.

Found by a route probe
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or step
   * - 29
     - A 60-instance netlist of our cells with kit cells stops at global
       route on sky130hd: "DRT-0073 No access point for .../CLK
       (tdc_dff_1)". A met1 wire of the cell covers most of the CLK li1, so
       an mcon's met1 pad cannot sit on the pin at any track offset in
       either flip, although every sign-off check of the lone cell passes.
     - high
     - The CLK pin is mended in the layout, and a pin-access check of ours
       runs OpenROAD's detailed router on each row cell alone at every
       track offset in every row orientation.
     - Built after step 4. The CLK li1 now reaches x = 0.775 um, and
       ``make pins``, a step of ``make test``, finds an access point for
       every signal pin of every row cell at all 17 track offsets in N, FN,
       FS and S. tests/test_pin_access.py keeps the old tdc_dff_1 LEF as a
       case that must fail, with CLK named.

Found by a load sweep
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or step
   * - 30
     - tdc_dff_1's least CLK-high pulse, taken at 0.5 fF, fell short from
       8 fF on Q, the slave's store.
     - high
     - Also taken at Q's new max_capacitance, 0.016 pF.
     - test_pulse_width_at_every_load

Second review of the plan
-------------------------

A second reading of the plan and the specification adds two cases. Nothing
was simulated for them, and the rules below are what we will build.

.. list-table::
   :header-rows: 1
   :widths: 4 38 38 10 10

   * - No.
     - Failing case
     - Rule to build
     - Step
     - Status
   * - 1
     - With a single rising start edge, ref_clk can rise before the edge
       reaches tap 0. All 16 samples are then 0 and none differs from tap 0,
       so the planned encoder gives 16 where it should give 0. The port then
       shows only 16 codes and falls from 16 to 1 as the delay grows. A bench
       script that counts ones would hide this, because it reads 0 there.
     - When no tap differs, the code is 16 if tap 0 is high and 0 if it is
       low. The bench decodes the samples by the same rule, and a test
       compares this decoding with the RTL encoder on all 17 patterns.
     - Steps 5 and 7
     - Encoder half built in step 5: test_encoder in tests/test_rtl.py
       drives all 17 first-transition positions with both senses, and 64
       random patterns, against the rule. The TDC bench's decoding comes
       with step 7 and stays on the pending list.
   * - 2
     - Nothing shows that the first divide-by-2 follows the fastest DCO,
       about 1.15 GHz at ss and code 15, where clock-to-Q, the feedback
       inverter and setup must fit in 870 ps. The DCO bench holds only the
       ring and its buffer, so a slow flip-flop would pass every DCO row
       while dco_out and freq_count read low.
     - The DCO bench includes the divide-by-2 with its feedback inverter and
       requires one dco_out cycle for every two ring cycles at every code and
       both corners. Otherwise dco.oscillates is 0.
     - Steps 4 to 6
     - The divider half is built in step 4: ``make divider`` holds tdc_dff_1
       with its feedback inverter at 1.2 times the code-15 frequency, that
       is 1.285 GHz and 778 ps at ss, stricter than the 870 ps above, and it
       divides by exactly 2 at tt and ss (tests/test_divider.py). The DCO
       bench that must hold the divider at every code comes with step 6 and
       stays on the pending list.
