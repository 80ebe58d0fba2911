# Wacor reference (wacor/signoff/refs/refsta.py): OpenSTA's delay and transition of
# one cell's arcs as sign-off reads them, for the independent reference only.
#
# Set by refsta.py before this file is sourced:
#   ref_lib        the Liberty under check
#   ref_netlist    a one-cell Verilog netlist: module ref_top, instance ref_u of the cell
#   ref_inputs     the cell's input pins
#   ref_queries    {from to rise_slew_ps fall_slew_ps load_ff} ...: the input RISES with
#                  its own slew and FALLS with its own, so each output edge is read
#                  from the table entries its timing_sense names, and a wrong sense
#                  reads other entries
#   ref_out        the answer file
# Per query one line  Q from to sense delay_rise delay_fall slew_rise slew_fall  (ps),
# the worst over every timing group of (from, to): the pin's latest arrival (input
# delay 0 on both edges) and its largest slew; the other inputs' arcs to `to` are
# disabled, so nothing but this arc reaches the pin. Then per timing group of the pair
# (one OpenSTA edge each) one line  G from to sense delay_rise delay_fall slew_rise
# slew_fall  (ps): the same, with the pair's other edges disabled, so each group's
# own tables are read (two groups of one pair, e.g. xor2's positive and negative
# ones, cannot hide each other behind the worst). After each G line one line
#   C from to <the edge's full_name>  (ref_u/from -> ref_u/to role [condition]):
# the group's `when` as OpenSTA read it, so the reference can tell which Liberty group
# each edge is (hdll: one group per state). Per input: CAP pin cap_ff.

read_liberty $ref_lib
set_cmd_units -time ps -capacitance fF
read_verilog $ref_netlist
link_design ref_top

proc ref_sense {edges} {
  set s {}
  foreach e $edges { lappend s [get_property $e sense] }
  set s [lsort -unique $s]
  if { [llength $s] == 1 } { return [lindex $s 0] }
  return non_unate
}

set ref_fh [open $ref_out w]
foreach q $ref_queries {
  lassign $q from to rise_slew fall_slew load
  set others {}
  foreach p $ref_inputs { if { $p ne $from } { lappend others $p } }
  foreach p $others { set_disable_timing -from $p -to $to [get_cells ref_u] }
  set_input_transition -rise $rise_slew [get_ports $from]
  set_input_transition -fall $fall_slew [get_ports $from]
  set_input_delay 0 [get_ports $from]
  set_load $load [get_ports $to]
  set pin [get_pins ref_u/$to]
  # slews first: an arrival asked for before any delay is found crashes 3.1.0
  set sr [get_property $pin slew_max_rise]
  set sf [get_property $pin slew_max_fall]
  set dr [get_property $pin arrival_max_rise]
  set df [get_property $pin arrival_max_fall]
  set edges [get_timing_edges -from [get_pins ref_u/$from] -to $pin]
  puts $ref_fh [list Q $from $to [ref_sense $edges] $dr $df $sr $sf]
  foreach e $edges {
    foreach o $edges { if { $o ne $e } { set_disable_timing $o } }
    set sr [get_property $pin slew_max_rise]
    set sf [get_property $pin slew_max_fall]
    set dr [get_property $pin arrival_max_rise]
    set df [get_property $pin arrival_max_fall]
    puts $ref_fh [list G $from $to [get_property $e sense] $dr $df $sr $sf]
    # the edge's name ends with its `when` as OpenSTA read it (none: nothing)
    puts $ref_fh "C $from $to [get_property $e full_name]"
    foreach o $edges { if { $o ne $e } { unset_disable_timing $o } }
  }
  foreach p $others { unset_disable_timing -from $p -to $to [get_cells ref_u] }
  unset_input_delay [get_ports $from]
}
set ref_cell [get_property [get_cells ref_u] ref_name]
foreach p $ref_inputs {
  puts $ref_fh [list CAP $p [get_property [get_lib_pins */$ref_cell/$p] capacitance]]
}
close $ref_fh
