# the kit's settings, then this folder ahead of every other symbol library
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set XSCHEM_LIBRARY_PATH [join [list [file dirname [file normalize [info script]]] $XSCHEM_LIBRARY_PATH] :]
