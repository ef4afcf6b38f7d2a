# ----------------------------------------------------------------------
#  extract_c.tcl   one sky130 cell with capacitance only
# ----------------------------------------------------------------------

set cell $::env(JIAGE_CELL)
if {[info exists ::env(JIAGE_TECH)]} {
    tech load $::env(JIAGE_TECH)
}
path search [concat $::env(JIAGE_LAYOUT) [path search]]
load $cell
select top cell

# Capacitance
# Give the output folder as an absolute path, because with "extract path ."
# Magic 8.3 writes the .ext into the kit's layout folder.
extract path [pwd]
extract all
ext2sim labels on
ext2sim

# Netlist with every capacitor kept
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt
