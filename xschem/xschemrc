# ----------------------------------------------------------------------------
# xschemrc  xschem set-up for the Noriq leaf cells
# ----------------------------------------------------------------------------

# symbol libraries
# Only this folder, the kit's library under PDK_ROOT and xschem's own devices
# are searched, so no library in a home folder can change a netlist.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices

# netlist
# Each cell is written as a .subckt, with its ports in the order of its symbol.
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
