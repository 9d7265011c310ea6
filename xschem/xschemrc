# kit symbols and settings
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit opens a TCP port for the bespice viewer. Netlist runs started in
# parallel would compete for it, and none of them needs it.
set bespice_listen_port {}
