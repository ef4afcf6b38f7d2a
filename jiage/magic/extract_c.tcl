# ----------------------------------------------------------------------
#  extract_c.tcl   one sky130 cell with capacitance only
# ----------------------------------------------------------------------

set cell $::env(JIAGE_CELL)
path search [concat $::env(JIAGE_LAYOUT) [path search]]
load $cell
select top cell

# Capacitance
extract path .
extract all

# Netlist with every capacitor kept
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt
