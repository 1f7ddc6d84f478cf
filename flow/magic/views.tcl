# Magic batch views of one cell: SPICE, LEF and GDS.
# Run from the cell's build folder with CELL and ROOT set (see the Makefile).

proc fail {message} {
    puts stderr "views: $message"
    exit 1
}

foreach name {CELL ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $env(CELL)
set root $env(ROOT)
set mag [file join $root cells $cell $cell.mag]

# input must be a real .mag
if {![file readable $mag]} {
    fail "no layout $mag"
}
set handle [open $mag]
set header [gets $handle]
set body [read $handle]
close $handle
if {$header ne "magic" || ![regexp {\ntech sky130A\n} "\n$body"] || ![regexp {<< end >>} $body]} {
    fail "$mag is not a sky130A .mag file"
}
if {![regexp {\n(rect|use) } "\n$body"]} {
    fail "$cell is empty"
}

# subcells: our own cells and the kit's
foreach folder [glob -nocomplain -type d [file join $root cells *]] {
    addpath $folder
}
addpath [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

if {[catch {load $cell -silent} message]} {
    fail "load of $cell failed: $message"
}
set outputs [list spice/$cell.spice lef/$cell.lef gds/$cell.gds]
foreach out $outputs {
    file mkdir [file dirname [file join $root build $out]]
    file delete -force [file join $root build $out]
}

# netlist for LVS, with the .ext files kept out of cells/
extract path [pwd]
extract all
ext2spice lvs
ext2spice subcircuit top off
if {[catch {ext2spice -o [file join $root build spice $cell.spice]} message]} {
    fail "ext2spice failed: $message"
}

# abstract and stream
if {[catch {lef write [file join $root build lef $cell.lef]} message]} {
    fail "lef write failed: $message"
}
if {[catch {gds write [file join $root build gds $cell.gds]} message]} {
    fail "gds write failed: $message"
}

foreach out $outputs {
    set path [file join $root build $out]
    if {![file exists $path] || [file size $path] == 0} {
        fail "$path was not written"
    }
}
puts "views: $cell done"
quit -noprompt
