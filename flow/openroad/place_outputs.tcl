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

# the stage is the flow's name for its result, such as 3_place
set stage [file rootname [file tail $::env(BLOCK_ODB)]]
if {![regexp {^[0-9]+_[a-z]+$} $stage]} {
    error "place_outputs: $::env(BLOCK_ODB) is not a stage result of the flow"
}
set checksum [lindex [exec sha1sum $::env(BLOCK_ODB)] 0]

read_db $::env(BLOCK_ODB)
write_def $::env(BLOCK_DEF)
write_verilog $::env(BLOCK_VERILOG)

# A DEF carries no stage of its own, and OpenROAD writes no design properties, so the stage and
# the database's checksum go in as DESIGN properties after UNITS. The area report matches the
# checksum against the flow log's.
set handle [open $::env(BLOCK_DEF)]
set text [read $handle]
close $handle
set properties "PROPERTYDEFINITIONS\n    DESIGN stage STRING \"$stage\" ;\n    DESIGN odb_sha1 STRING \"$checksum\" ;\nEND PROPERTYDEFINITIONS\n"
if {![regsub -line {^UNITS DISTANCE MICRONS [0-9]+ ;\n} $text "&$properties" text]} {
    error "place_outputs: $::env(BLOCK_DEF) has no UNITS line"
}
set handle [open $::env(BLOCK_DEF) w]
puts -nonewline $handle $text
close $handle
puts "place_outputs: $::env(BLOCK_DEF) at stage $stage"
