# ----------------------------------------------------------------------
#  aged_arc.tcl   one arc in a fresh and an aged corner
# ----------------------------------------------------------------------
# Run as JIAGE_FRESH=fresh.lib JIAGE_AGED=aged.lib JIAGE_CELL=cell JIAGE_FROM=pin JIAGE_TO=pin
# JIAGE_SLEW=ns JIAGE_LOAD=pF sta -no_init -exit sta/aged_arc.tcl

set cell     $::env(JIAGE_CELL)
set from_pin $::env(JIAGE_FROM)
set to_pin   $::env(JIAGE_TO)

# Corners
define_corners fresh aged
read_liberty -corner fresh $::env(JIAGE_FRESH)
read_liberty -corner aged $::env(JIAGE_AGED)

# Two files of one library name cannot be told apart, so each corner needs its own
set names [lsort -unique [lmap library [get_libs *] {get_name $library}]]
if {[llength $names] != 2} {
  error "$::env(JIAGE_FRESH) and $::env(JIAGE_AGED) both hold library $names"
}
foreach library [get_libs *] {
  foreach pin [list $from_pin $to_pin] {
    if {[get_lib_pins -quiet [get_name $library]/$cell/$pin] eq ""} {
      error "library [get_name $library] has no pin $pin of a cell $cell"
    }
  }
}

# One instance between two ports
set stream [file tempfile netlist aged_arc.v]
puts $stream "module aged_arc ($from_pin, $to_pin);"
puts $stream "  input $from_pin;"
puts $stream "  output $to_pin;"
puts $stream "  $cell dut (.$from_pin\($from_pin\), .$to_pin\($to_pin\));"
puts $stream "endmodule"
close $stream
read_verilog $netlist
file delete $netlist
link_design aged_arc

# Slew and load in ns and pF, whatever units the Liberty files use
set_cmd_units -time ns -capacitance pF
set_input_transition $::env(JIAGE_SLEW) [get_ports $from_pin]
set_load $::env(JIAGE_LOAD) [get_ports $to_pin]

# Worst delay of each output edge and its slew. with_output_to_variable swallows a failed report, so a
# report without the instance's row stops the run here.
foreach corner {fresh aged} {
  foreach {edge symbol} {rise ^ fall v} {
    with_output_to_variable report [list report_checks -unconstrained -scenes $corner -${edge}_to $to_pin \
                                      -fields {slew cap} -digits 6]
    puts -nonewline $report
    set row "^\\s*\\S+\\s+(\\S+)\\s+(\\S+)\\s+\\S+ (\\S) dut/$to_pin "
    if {![regexp -line $row $report -> slew($corner,$edge) delay($corner,$edge) found] || $found ne $symbol} {
      error "OpenSTA finds no path from $from_pin to $to_pin $edge in corner $corner"
    }
  }
}

# Aged less fresh
foreach edge {rise fall} {
  puts [format "aged - fresh  %s %-4s  delay %+.6f ns  slew %+.6f ns" $to_pin $edge \
          [expr {$delay(aged,$edge) - $delay(fresh,$edge)}] [expr {$slew(aged,$edge) - $slew(fresh,$edge)}]]
}
