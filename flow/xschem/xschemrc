source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. .. cells]]
