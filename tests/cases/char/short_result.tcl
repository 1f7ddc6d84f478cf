# test case: a result cut off before its arcs
cell dco_inv_1
corner tt_025C_1v80
process tt
vdd 1.8
temp 25
netlist build/extracted/dco_inv_1.spice
slews {0.01 0.04 0.15 0.5 1.5}
loads {0.0005 0.002 0.008 0.032 0.13}
area 3.7536
inputs A
outputs {Y "!A"}
pins {A {rise_capacitance 0.00444447 fall_capacitance 0.0044422 capacitance 0.00444334}}
