# DEF and netlist of one placed block, for the area report and the instance count:
# BLOCK_ODB in, BLOCK_DEF and BLOCK_VERILOG out
foreach name {BLOCK_ODB BLOCK_DEF BLOCK_VERILOG} {
    if {![info exists ::env($name)]} {
        error "place_outputs: $name is not set"
    }
}
if {![file exists $::env(BLOCK_ODB)]} {
    error "place_outputs: no database $::env(BLOCK_ODB)"
}
read_db $::env(BLOCK_ODB)
write_def $::env(BLOCK_DEF)
write_verilog $::env(BLOCK_VERILOG)
