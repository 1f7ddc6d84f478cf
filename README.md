# thorn-tick: clock monitor cells for SKY130

thorn-tick is a small library of custom standard cells for the two
timing-critical parts of a clock monitor on SKY130: a 5-stage ring DCO with an
enable and a 4-bit trim, and a 16-stage TDC delay line sampled by flip-flops.
The cells follow the sky130_fd_sc_hd template (2.72 um rows, unithd site), so
they abut kit cells in the same rows, and the counter and glue logic of the
block stay in kit cells. Each cell aims at less area than the kit cell of the
same function and strength. The same block is also built from kit cells alone,
to compare area, delay and energy.

So far the library holds three row cells of the DCO: `dco_inv_1`, the inverter
of stages 1 to 4, `dco_nand2b_1`, stage 0 with the enable, and `dco_tinv_1`,
the three-state trim inverter. `tdc_buf_1` is the delay stage of the TDC line,
on the 3 sites of the kit's buf_1 and faster on a rising edge. `tdc_dff_1`, a
static master-slave flip-flop on 13 sites against the kit's 16, samples the
TDC line and divides the DCO by 2. The reference ring `dco_ring5` holds five
`dco_inv_1` with a kit tap cell at each end. All pass DRC, abutment, LVS, the
LEF check and the originality check of the sign-off, and the extracted ring
meets its frequency and swing rows at tt (see the cell notes). OpenROAD's
router reaches every signal pin of the row cells in every orientation and
track offset (`make pins`). The row cells have Liberty at tt and ss from our
own Tcl characteriser, with clock-to-Q, setup, hold and pulse width for the
flip-flop, which the sign-off's liberty and arcs checks pass, and Verilog
models written from that Liberty. A line of 16 tdc_buf_1 sampled by tdc_dff_1
gives an LSB far above the 50 ps stretch row (see the TDC line notes). The
sizes of the trim inverter and the NAND come from a sweep of all 16 trim codes
of the DCO core schematic at both corners, and the divide-by-2 follows 1.2
times the fastest code at both corners. A two-flip-flop synchroniser of the
kit's dfxtp_1 for the window flag has a metastability time constant of 72 ps
at tt and 167 ps at ss on the extracted netlist (see the synchroniser notes).
The clock monitor block is routed with the cells by OpenROAD-flow-scripts,
passes the sign-off's routed check (every row cell as drawn, DRC and LVS) and
meets setup and hold in both clock domains at tt and ss. The kit-only block
is placed on the same core for the area comparison in
[reports/area.md](reports/area.md).

The cell frame is described in [doc/template.rst](doc/template.rst), the
cells and the ring in [doc/cells.rst](doc/cells.rst), the trim sweep in
[doc/trim_sweep.rst](doc/trim_sweep.rst), the divide-by-2 bench in
[doc/divider.rst](doc/divider.rst), the TDC line bench in
[doc/tdc_line.rst](doc/tdc_line.rst), the window flag synchroniser in
[doc/mtbf.rst](doc/mtbf.rst), the characteriser in
[doc/characterisation.rst](doc/characterisation.rst), the clock monitor
block's logic, cell map, synthesis, connectivity check, place and route and
area in
[doc/block.rst](doc/block.rst), and the review of the plan in
[doc/design_review.rst](doc/design_review.rst).

## Commands

```
make          # every view: Magic and xschem views, make lib, the trim sweep, the divider and TDC line benches, the kit comparison report, make synth and make block
make test     # our own unit tests, the netlist checks and timing of both builds, then signoff run signoff/cells.toml
```

Both commands need these variables:

| variable | what it is |
|---|---|
| PDK_ROOT | the folder that holds sky130A |
| PYTHON_EXE | a Python with the klayout module, for our licon.9 check; `.ci/run` takes python3 when it imports klayout, and otherwise installs klayout from PyPI |
| FLOW_HOME | the flow folder of OpenROAD-flow-scripts, which builds the block and whose sky130hd platform the pin-access check reads; `.ci/run` takes /opt/orfs/flow where it is unset |

On 2 cores `make` takes about 10 minutes from a clean clone and `make test`
about 10 more (`.ci/run` under `taskset -c 0,1`: 566 s and 611 s).
`signoff run signoff/cells.toml --only CHECK` judges what is in build/ and
builds nothing, so after an edit of any source `make` comes first.
`python3 -m pytest -m "not built" tests` runs the unit tests that need no
build, in about 30 seconds.

`make lib` extracts the cells with `signoff extract`, characterises each cell
at each corner in one ngspice process, as many at once as there are cores,
and writes the Liberty files and the Verilog models into build/.
`make refresh` copies the built LEF, Liberty, Verilog and kit comparison
report over the committed ones. The sign-off holds the committed LEF, Liberty
and Verilog equal to a fresh build.
`make sweep` runs the trim sweep of the DCO core schematic, one ngspice
process a corner, and writes build/trim_sweep/CORNER/sweep.txt.
`make divider` clocks the first divide-by-2 (tdc_dff_1 with its feedback
inverter, behind the DCO's output buffer) at 1.2 times the sweep's code-15
frequency on the extracted cells, one ngspice process a corner, and writes
build/divider/CORNER/divider.txt.
`make line` runs the TDC line, 16 loaded tdc_buf_1 sampled by tdc_dff_1, on
the schematic and the extracted netlists at both corners, one ngspice process
a run, and writes build/tdc_line/VIEW/CORNER/line.txt, then compares the
extracted line with tdc_buf_1's Liberty in build/tdc_line/extracted/CORNER/liberty.txt.
`make mtbf` is a design study and not a step of `make`. It bisects the
window flag's synchroniser flip-flop (the kit's dfxtp_1, extracted) to its
balance point and fits tau and T0 from the master's resolution time near it,
one ngspice process a corner, and writes build/mtbf/CORNER/mtbf.txt with the
MTBF at a 225 MHz DCO/8. It reads dfxtp_1's characterisation results, which
it builds when they are missing, and takes about 160 s on 2 cores.
`make test` runs it before the unit tests, which read its reports.
`make pins` places every row cell alone at each of the 17 track offsets in
every orientation and runs OpenROAD's pin access on it, single-threaded, in
about a minute. It writes build/pins/report.txt and fails if the router
cannot reach any signal pin (see the template notes). `make test` runs it
before the unit tests.
`make synth` synthesises the block's glue (block/clkmon.v) with Yosys in kit
cells at tt, for the custom and the kit-only build, and joins it to that
build's core from the cell map, in build/synth/BUILD/clkmon.v, with the glue's
figures in build/synth/BUILD/stat.txt. `make connectivity-synth` runs
block/check_connectivity.tcl and block/count_cells.tcl on both joined
netlists, and `make connectivity` runs `make block` and then both checks on
the final netlists too (see the block notes).
`make block` runs OpenROAD-flow-scripts on both builds side by side, one
thread each, from empty folders under build/block/BUILD/: the custom build to
the end, the kit-only build to placement. It prints each flow stage's time.
`make timing` checks the routed block's worst slacks at tt and ss, and
`make area` writes reports/area.md from both builds' placement.
`make ring5` regenerates the committed ring layout `cells/dco_ring5/dco_ring5.mag`
from `flow/magic/ring5.tcl`.

## Sign-off

The project needs the machine's `signoff` command, which judges what we
build and builds nothing. `make test` runs `signoff run signoff/cells.toml`
whole. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is on the list of open items in `signoff/pending`,
which CI prints. The specification is the locked `signoff/cells.limits.toml`.

## Tools

These are used where they are installed on the machine, with the kit under
`$PDK_ROOT` (sky130A):

| tool | use |
|---|---|
| Magic 8.3 | layout, extraction, LEF and GDS, with the kit's sky130A.magicrc |
| xschem 3.4 | schematics and symbols, netlisted in batch |
| netgen 1.5 | LVS, run by `signoff` |
| ngspice 45 | the characteriser, the trim sweep, and the ring bench run by `signoff` |
| tclsh 8.6 | the characteriser, the Liberty and Verilog writers, the report, the trim sweep, divider and TDC line scripts, and the block's cell map, synthesis driver and connectivity check |
| Yosys 0.69 | synthesis of the block's glue (`make synth`) |
| Icarus Verilog 13 | the block's RTL tests (tests/test_rtl.py), with the kit's functional cell models |
| OpenROAD and OpenROAD-flow-scripts | the block's floorplan, placement, clock trees, routing and timing on the sky130hd platform (`$FLOW_HOME`), and the detailed router's pin access of each cell |
| KLayout 0.30 | the kit's DRC deck, run by `signoff`, and our licon.9 check (`$PYTHON_EXE`, the Python with the klayout module) |
| Python 3 and pytest | bench scripts and unit tests |

KLayout's sky130A PCell library is not usable here, because its Python
modules are missing, so the layouts are drawn as Magic .mag files instead. The
flow's own `make lvs` fails as installed, so LVS is the sign-off's, with Magic
and netgen. pytest is installed from PyPI by `.ci/run` where it is missing.

## Layout of the repository

| path | contents |
|---|---|
| cells/CELL/ | CELL.mag, CELL.sch, CELL.sym |
| lef/, lib/, verilog/ | committed views |
| block/ | the clock monitor's core netlist and glue RTL, the cell map, the synthesis driver, the SDC, the flow hooks (dont_touch, group placement, timing) and the netlist, timing and area checks |
| flow/orfs/ | the OpenROAD-flow-scripts configurations of both builds |
| flow/yosys/ | the Yosys script of the glue synthesis |
| char/ | the cell list, the Tcl characteriser, the Liberty and Verilog writers and the kit comparison report |
| reports/ | short generated reports |
| flow/magic/, flow/xschem/, flow/klayout/, flow/openroad/ | batch scripts for Magic and xschem, our licon.9 check, and the pin-access check |
| benches/ | ngspice decks, bench scripts and the DCO core schematic |
| signoff/ | cells.toml, the locked cells.limits.toml, pending |
| tests/ | unit tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design notes |
