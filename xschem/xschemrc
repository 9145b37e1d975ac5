if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "error: PDK_ROOT is not set"
} else {
  source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
}

# project cells after the kit, so a kit symbol is never shadowed
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# no waveform viewer socket in batch runs
set bespice_listen_port {}
