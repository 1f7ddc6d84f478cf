* setup and hold by hand: Q preset by a first clock pulse, then ngspice's own trig and targ on the second edge
* the fields in braces are filled in by tests/test_char_sequential.py
.lib "{models}" {process}
.temp {temp}
.include "{netlist}"
xdut clk d 0 0 vpwr vpwr q {cell}
vvpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 0.1e-9 0 0.11667e-9 {vdd} 0.4e-9 {vdd} 0.41667e-9 0 1.49167e-9 0 1.50833e-9 {vdd})
vd d 0 pwl(0 0 1 0)
cq q 0 0.5f

.control
{runs}
.endc
.end
