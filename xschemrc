# ------------------------------------------------------------------------------
# xschemrc  Kit set-up plus the project's cell folder
# ------------------------------------------------------------------------------
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/xschem
set top_is_subckt 1

# Batch netlisting only, so no simulator link on a TCP port
set bespice_listen_port {}
