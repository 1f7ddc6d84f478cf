# Generator of cells/dco_ring5/dco_ring5.mag, the reference ring.
# Run from cells/dco_ring5 (see the Makefile target ring5), so that the use
# path of dco_inv_1 is relative.

addpath ../dco_inv_1
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
snap internal
load dco_ring5 -silent

# taps and stages, in internal units of 5 nm
set tap 92
set width 276
set height 544
set stages 5
set right [expr {$tap + $stages * $width}]

box 0 0 0 0
getcell sky130_fd_sc_hd__tapvpwrvgnd_1
box $tap 0 $tap 0
getcell dco_inv_1

# array pitch is the box, so the box must be the cell's boundary, not its nwell
box $tap 0 [expr {$tap + $width}] $height
array $stages 1
box $right 0 $right 0
getcell sky130_fd_sc_hd__tapvpwrvgnd_1
select clear

proc contact {x y} {
    box $x $y [expr {$x + 34}] [expr {$y + 34}]
    paint mcon
}

proc metal {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint metal1
}

# stage links on met1 at y = 1.19 um
for {set stage 0} {$stage < $stages} {incr stage} {
    set x [expr {$tap + $stage * $width}]
    contact [expr {$x + 29}] 221
    if {$stage < $stages - 1} {
        contact [expr {$x + 121}] 221
        metal [expr {$x + 115}] 209 [expr {$x + $width + 69}] 267
    }
}

# feedback on met1 at y = 1.87 um, from the last output to the first input
set last [expr {$tap + ($stages - 1) * $width}]
contact [expr {$last + 121}] 357
metal [expr {$tap + 23}] 345 [expr {$last + 161}] 403
metal [expr {$tap + 23}] 209 [expr {$tap + 69}] 403

# rails at the top level, for the labels
metal 0 -48 [expr {$right + $tap}] 48
metal 0 496 [expr {$right + $tap}] 592

box [expr {$tap + 552}] 345 [expr {$tap + 586}] 403
label osc_out c metal1
port make 1
port use signal
port class output
box [expr {$tap + 552}] 496 [expr {$tap + 586}] 592
label VPWR c metal1
port make 2
port use power
port class bidirectional
box [expr {$tap + 552}] -48 [expr {$tap + 586}] 48
label VGND c metal1
port make 3
port use ground
port class bidirectional

property FIXED_BBOX "0 0 [expr {$right + $tap}] $height"
property LEFclass BLOCK
property generator "flow/magic/ring5.tcl"
select top cell
save dco_ring5
quit -noprompt
