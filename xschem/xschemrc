source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set undo_type memory
# The top cell is netlisted as a subcircuit, which the benches include
set top_is_subckt 1
