# ----------------------------------------------------------------------
#  corner_pair.tcl   Jiage's cell and a kit cell at two corners
# ----------------------------------------------------------------------
# Run as JIAGE_FRESH=fresh.lib JIAGE_AGED=aged.lib JIAGE_KIT_FRESH=kit.lib JIAGE_KIT_AGED=kit.lib
# JIAGE_CELL=cell JIAGE_FROM=pin JIAGE_TO=pin JIAGE_KIT_CELL=cell JIAGE_SLEW=ns JIAGE_WIRE=pF JIAGE_LOAD=pF
# JIAGE_CASE="pin=level ..."|none JIAGE_ORDER="jiage kit jiage" sta -no_init -exit sta/corner_pair.tcl
#
# The path runs from port FROM through Jiage's cell and the kit cell to port pair_out. JIAGE_WIRE loads the
# net between the two cells beside the kit cell's pin, JIAGE_LOAD loads pair_out. JIAGE_ORDER is the order in
# which each corner reads Jiage's library and the kit's. Jiage's cells link to the first library read, and a
# library read later at a corner replaces every pin and every timing group that it pairs with the linked
# cell's, so "jiage kit jiage" is the order that times Jiage's cells with Jiage's tables at both corners.

# Settings
set settings {JIAGE_FRESH JIAGE_AGED JIAGE_KIT_FRESH JIAGE_KIT_AGED JIAGE_CELL JIAGE_FROM JIAGE_TO
              JIAGE_KIT_CELL JIAGE_SLEW JIAGE_WIRE JIAGE_LOAD JIAGE_CASE JIAGE_ORDER}
set missing [lmap name $settings {expr {[info exists ::env($name)] ? [continue] : $name}}]
if {$missing ne ""} {
  error "corner_pair.tcl needs the settings [join $missing {, }]"
}
foreach name $settings {
  set [string tolower [string range $name 6 end]] $::env($name)
}
foreach name {slew wire load} {
  if {![string is double -strict [set $name]] || [set $name] < 0} {
    error "JIAGE_[string toupper $name] is [set $name], not a number of ns or pF"
  }
}
if {[lsort -unique $order] ne {jiage kit}} {
  error "JIAGE_ORDER is {$order}, not a list of jiage and kit that holds both"
}
foreach name {fresh aged kit_fresh kit_aged} {
  if {![file readable [set $name]]} {
    error "JIAGE_[string toupper $name] names [set $name], which cannot be read"
  }
}

# Corners
define_corners fresh aged
set files(fresh,jiage) $fresh
set files(fresh,kit)   $kit_fresh
set files(aged,jiage)  $aged
set files(aged,kit)    $kit_aged
foreach corner {fresh aged} {
  foreach source $order {
    puts "corner $corner reads $files($corner,$source)"
    read_liberty -corner $corner $files($corner,$source)
  }
}

# The cells of each file. Jiage's fresh library has the kit's library name, so libraries are told apart by
# their files.
proc lib_cell_of {path cell} {
  foreach lib_cell [get_lib_cells -quiet */$cell] {
    set library [get_property $lib_cell library]
    if {[file normalize [get_property $library filename]] eq [file normalize $path]} {
      return $lib_cell
    }
  }
  error "$path holds no cell $cell"
}

proc pins_of {lib_cell direction} {
  set found {}
  foreach lib_pin [get_lib_pins -of_objects $lib_cell] {
    if {[get_property $lib_pin direction] eq $direction} {
      lappend found [get_name $lib_pin]
    }
  }
  return $found
}

foreach path [list $fresh $aged] {
  set jiage_cell [lib_cell_of $path $cell]
  set inputs [pins_of $jiage_cell input]
  if {$from ni $inputs} {
    error "$cell in $path has no input pin $from"
  }
  if {$to ni [pins_of $jiage_cell output]} {
    error "$cell in $path has no output pin $to"
  }
}
foreach path [list $kit_fresh $kit_aged] {
  set kit_lib_cell [lib_cell_of $path $kit_cell]
  set kit_inputs [pins_of $kit_lib_cell input]
  set kit_outputs [pins_of $kit_lib_cell output]
  if {[llength $kit_inputs] != 1 || [llength $kit_outputs] != 1} {
    error "$kit_cell in $path has inputs {$kit_inputs} and outputs {$kit_outputs}, not one of each"
  }
}

# Case analysis on the other inputs
set cases {}
if {$case ne "none"} {
  foreach entry $case {
    if {![regexp {^(\w+)=([01])$} $entry -> pin level] || $pin ni $inputs || $pin eq $from} {
      error "JIAGE_CASE entry $entry is not an input of $cell other than $from set to 0 or 1"
    }
    lappend cases $pin $level
  }
}

# Input ports, Jiage's cell, the kit cell, one output port
set stream [file tempfile netlist corner_pair.v]
puts $stream "module corner_pair ([join $inputs {, }], pair_out);"
puts $stream "  input [join $inputs {, }];"
puts $stream "  output pair_out;"
puts $stream "  wire pair_mid;"
set connections [lmap pin $inputs {format ".%s(%s)" $pin $pin}]
puts $stream "  $cell dut ([join $connections {, }], .$to\(pair_mid\));"
puts $stream "  $kit_cell kit (.[lindex $kit_inputs 0]\(pair_mid\), .[lindex $kit_outputs 0]\(pair_out\));"
puts $stream "endmodule"
close $stream
read_verilog $netlist
file delete $netlist
link_design corner_pair

# Slew and loads in ns and pF, whatever units the Liberty files use
set_cmd_units -time ns -capacitance pF
set_input_transition $slew [get_ports $inputs]
set_load $wire [get_nets pair_mid]
set_load $load [get_ports pair_out]
foreach {pin level} $cases {
  set_case_analysis $level [get_ports $pin]
}
puts "case analysis [expr {$cases eq {} ? {none} : $cases}]"

# Worst path of each edge at Jiage's output. with_output_to_variable swallows a failed report, so a report
# without the port's and both cells' rows stops the run here.
set rows [list $from "$from \\(in\\)" dut/$to dut/$to kit/[lindex $kit_outputs 0] kit/[lindex $kit_outputs 0]]
foreach corner {fresh aged} {
  foreach {edge symbol} {rise ^ fall v} {
    with_output_to_variable report [list report_checks -unconstrained -scenes $corner -from [get_ports $from] \
                                      -${edge}_through [get_pins dut/$to] -fields {slew cap} -digits 6]
    puts -nonewline $report
    foreach {name pattern} $rows {
      if {![regexp -line "^\\s*(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+) (\\S) ${pattern}(?: |$)" $report -> \
              cap found_slew delay arrival found_edge]} {
        error "OpenSTA finds no path from $from through $name with $to $edge in corner $corner"
      }
      if {$name eq "dut/$to" && $found_edge ne $symbol} {
        error "OpenSTA reports $to $found_edge in corner $corner where $edge was asked for"
      }
      puts [format "pair %-5s %-4s %-8s load %.6f pF  slew %.6f ns  delay %.6f ns  arrival %.6f ns" $corner \
              [expr {$found_edge eq "^" ? "rise" : "fall"}] $name $cap $found_slew $delay $arrival]
    }
  }
}
