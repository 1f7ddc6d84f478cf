# Glue synthesis for yosys -c, driven by block/synth.tcl through SYNTH_* variables

foreach name {SYNTH_GLUE SYNTH_CORE SYNTH_LIBERTY SYNTH_DONT_USE SYNTH_NETLIST} {
    if {![info exists ::env($name)]} {
        error "glue.tcl: $name is not set"
    }
}
set liberty $::env(SYNTH_LIBERTY)

# cell libraries and the core, black boxes all
foreach path $liberty {
    yosys read_liberty -lib $path
}
yosys read_verilog -lib $::env(SYNTH_CORE)
yosys read_verilog $::env(SYNTH_GLUE)
yosys hierarchy -check -top clkmon
yosys synth -flatten -top clkmon
yosys check -assert

# technology mapping
set libraries {}
foreach path $liberty {
    lappend libraries -liberty $path
}
set cells $libraries
foreach pattern $::env(SYNTH_DONT_USE) {
    lappend cells -dont_use $pattern
}
yosys dfflibmap {*}$cells
yosys abc {*}$cells
# constants from one tie cell, which the router can reach
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert

yosys tee -o $::env(SYNTH_NETLIST).stat stat {*}$libraries
yosys write_verilog -noattr $::env(SYNTH_NETLIST)
