# ----------------------------------------------------------------------
#  extract.tcl   one sky130 cell with resistance and capacitance
# ----------------------------------------------------------------------

set cell $::env(JIAGE_CELL)
if {[info exists ::env(JIAGE_TECH)]} {
    tech load $::env(JIAGE_TECH)
}
path search [concat $::env(JIAGE_LAYOUT) [path search]]
load $cell
select top cell

# Capacitance and resistance
extract path [pwd]
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

# Netlist with every capacitor kept
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $cell.spice
quit -noprompt
