* disable of a three-state output by hand: the output held at mid-rail, EN falling
* setup.sp, written by the test, holds the models, the cell wrapped as dut and the parameters
.include setup.sp
.csparam vdd={vdd}
.csparam tedge={tedge}
.csparam share={share}

xdut a en z vpwr dut
vpwr vpwr 0 {vdd}
va a 0 {alevel}
ven en 0 pwl(0 {vdd} {tedge} {vdd} {tedge + ramp} 0)
vz z 0 {vdd / 2}

.control
tran 1p 1.5n
let half = vdd / 2
meas tran enable_half when v(en)=$&half fall=1
meas tran driven find i(vz) at=$&tedge
let threshold = driven * share
meas tran released when i(vz)=$&threshold td=$&tedge cross=1
let disable = released - enable_half
echo disable = $&disable
quit
.endc
.end
