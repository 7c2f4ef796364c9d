# The kit's set-up, and our own symbols.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/design/ota
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/design/comparator
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/design/tgate
