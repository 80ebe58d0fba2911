# Wacor reference (wacor/signoff/refs/refchecks.py): OpenSTA's values of one flop's
# timing checks, as a timing run reads them from the Liberty, at given slews.
#
# Set by refchecks.py before this file is sourced:
#   ref_lib        the Liberty under check
#   ref_netlist    a one-cell Verilog netlist: module ref_top, instance ref_u of the cell
#   ref_clock      the flop's clock pin
#   ref_queries    {pin clk_slew_ps data_slew_ps} ...: the clock's transition (an ideal
#                  clock's: set_clock_transition, else OpenSTA reads the tables at a
#                  clock slew of 0) and the checked pin's input transition
#   ref_out        the answer file
# Per query one line  Q pin  then per timing-check edge from the clock to the pin one
# line  E role rise_ps fall_ps <the edge's full name>  (role: setup, hold, ...; rise and
# fall: the edge's delay_max_rise / delay_max_fall, the check's value for the pin
# rising / falling), and for the clock's own width edge one line  W rise_ps fall_ps
# (OpenSTA's width arc: the value ending in a rise is the LOW pulse's).

read_liberty $ref_lib
set_cmd_units -time ps -capacitance fF
read_verilog $ref_netlist
link_design ref_top
create_clock -name ref_clk -period 100000 [get_ports $ref_clock]

set ref_fh [open $ref_out w]
foreach q $ref_queries {
  lassign $q pin clk_slew data_slew
  set_clock_transition $clk_slew [get_clocks ref_clk]
  set_input_transition $data_slew [get_ports $pin]
  puts $ref_fh [list Q $pin]
  foreach e [get_timing_edges -from [get_pins ref_u/$ref_clock] -to [get_pins ref_u/$pin]] {
    set name [get_property $e full_name]
    set role [lindex [split [string trim [lindex [split $name >] 1]]] 1]
    puts $ref_fh "E $role [get_property $e delay_max_rise] [get_property $e delay_max_fall] $name"
  }
  foreach e [get_timing_edges -from [get_pins ref_u/$ref_clock] -to [get_pins ref_u/$ref_clock]] {
    puts $ref_fh [list W [get_property $e delay_max_rise] [get_property $e delay_max_fall]]
  }
}
close $ref_fh
