# ------------------------------------------------------------------------------
# xschemrc  Kit set-up plus the project's cell folder
# ------------------------------------------------------------------------------
# The kit's variant defaults to sky130A where $PDK is unset or empty.
if {![info exists env(PDK)] || $env(PDK) eq {}} {set env(PDK) sky130A}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/xschem
set top_is_subckt 1

# Batch netlisting only, so no simulator link on a TCP port
set bespice_listen_port {}
