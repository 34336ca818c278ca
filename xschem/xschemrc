source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# the project's own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
