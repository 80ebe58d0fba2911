# Wacor: OpenSTA's interpolated delay and slew of single cell arcs.
#
# Set by the runner (wacor/signoff/tools/sta.py) before this file is sourced:
#   liberty   the library to read
#   verilog   a one-cell netlist: module $top with instance u1 of $cell, one port per pin
#   top cell  module and cell names
#   inputs    the cell's input pins;  outputs: its output pins
#   queries   {from to slew_rise_ps slew_fall_ps load_ff} ...
#   clock     a clock pin ("" for none): it gets a clock of period 1 us (propagated, so
#             its port slew is the arc's), and an arc from it is read as the output's
#             arrival after the clock's rising edge at 0 (a falling_edge arc then
#             arrives half a period late: its value shows it)
#   out_file  where the results go (stdout is kept for OpenSTA's own messages)
# Units are fixed here (ps, fF) whatever the library says, so a library whose
# units are wrong shows up as wrong values.
# Writes per query:  ARC from to sense delay_rise delay_fall slew_rise slew_fall
# and per input pin: CAP pin capacitance
# Several timing groups between one pair of pins (e.g. with different `when`) are one
# OpenSTA edge each: the delay is the output pin's latest arrival (input delay 0)
# and the slew its largest, so the worst group is what is read (as sign-off takes
# it); the sense is the groups' common sense, or non_unate.

read_liberty $liberty
# after read_liberty: the first library read sets the command units
set_cmd_units -time ps -capacitance fF
read_verilog $verilog
link_design $top

set inst [get_cells u1]
if { $clock ne "" } {
  create_clock -name wacor_clk -period 1000000 [get_ports $clock]
  set_propagated_clock [all_clocks]
}
set fh [open $out_file w]
foreach q $queries {
  lassign $q from to slew_rise slew_fall load
  set disabled {}
  foreach p $inputs {
    if { $p ne $from && [llength [get_timing_edges -from [get_pins u1/$p] \
                                  -to [get_pins u1/$to]]] } {
      set_disable_timing -from $p -to $to $inst
      lappend disabled $p
    }
  }
  set_input_transition -rise $slew_rise [get_ports $from]
  set_input_transition -fall $slew_fall [get_ports $from]
  set_load $load [get_ports $to]
  if { $from ne $clock } { set_input_delay 0 [get_ports $from] }
  set out [get_pins u1/$to]
  set senses {}
  foreach edge [get_timing_edges -from [get_pins u1/$from] -to $out] {
    lappend senses [get_property $edge sense]
  }
  set senses [lsort -unique $senses]
  set sense [expr { [llength $senses] == 1 ? [lindex $senses 0] : "non_unate" }]
  # the slews first: OpenSTA 3.1.0 crashes on an arrival asked for before any delay
  set slew_r [get_property $out slew_max_rise]
  set slew_f [get_property $out slew_max_fall]
  puts $fh [list ARC $from $to $sense \
              [get_property $out arrival_max_rise] [get_property $out arrival_max_fall] \
              $slew_r $slew_f]
  if { $from ne $clock } { unset_input_delay [get_ports $from] }
  foreach p $disabled { unset_disable_timing -from $p -to $to $inst }
}
foreach p $inputs {
  puts $fh [list CAP $p [get_property [get_lib_pins */$cell/$p] capacitance]]
}
close $fh
