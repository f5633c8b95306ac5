# arlclamp xschem settings

# Read the kit's settings, then add this folder for the clamp's symbol
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
