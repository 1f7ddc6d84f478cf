# Cases of block/timing_hand.tcl

Each path file is the fixture tests/fixtures/timing_hand/timing_paths.txt
with one change.

| file              | change                                                         |
|-------------------|----------------------------------------------------------------|
| wrong_corner.txt  | the ss setup path of dco_div8 is removed                       |
| garbled.txt       | the GATE row of that path reads 0.00o2 for its wire delay      |
| swapped_edge.txt  | Q and GATE of that path rise (^) instead of falling (v)        |
| setup_doubled.txt | its setup is 0.6014 ns, with the required time and slack moved |

transposed.lib holds the kit's ss setup tables of dlclkp_1 GATE with rows and
columns exchanged. dlclkp_transposed names the variables in the new order,
dlclkp_misread keeps the kit's order, and dlclkp_load names a load in place of
the data pin's slew.
