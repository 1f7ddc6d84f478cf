* three-state output capacitance by a small signal at mid-rail, the driver off
* setup.sp, written by the test, holds the models, the cell wrapped as dut and the parameters
.include setup.sp
.csparam freq={freq}

xdut a en z vpwr dut
vpwr vpwr 0 {vdd}
va a 0 {alevel}
ven en 0 0
vz z 0 dc {vdd / 2} ac 1

.control
ac lin 1 $&freq $&freq
let capacitance = abs(imag(i(vz))) / (2 * pi * freq)
echo capacitance = $&capacitance
quit
.endc
.end
