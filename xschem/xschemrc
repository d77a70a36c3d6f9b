# project xschemrc: the kit's settings, then the project's symbols
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
