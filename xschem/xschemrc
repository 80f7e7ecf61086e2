# kritanh xschem setup

# Load the kit's setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project's symbols and testbenches
set kritanh_root [file normalize [file dirname [info script]]/..]
append XSCHEM_LIBRARY_PATH :$kritanh_root/xschem :$kritanh_root/benches

# Netlist subcircuits for LVS without simulation-only parameters
set netlist_type spice
