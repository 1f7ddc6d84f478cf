* least pulse width by hand: Q preset by a first clock pulse, then one CLK pulse and Q's end level
* the fields in braces are filled in by tests/test_char_sequential.py
.lib "{models}" {process}
.temp {temp}
.include "{netlist}"
xdut clk d 0 0 vpwr vpwr q {cell}
vvpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
cq q 0 0.5f

.control
{runs}
.endc
.end
