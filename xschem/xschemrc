# Kit settings
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Disable the waveform viewer link
# The kit opens TCP port 2022 for it, which parallel batch runs would contend for.
set bespice_listen_port {}
