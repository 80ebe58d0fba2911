# Wacor: every timing edge of the linked design with its four delays, one line each:
#   EDGE cell <inst> <from_pin> <to_pin> <sense> <min_rise> <max_rise> <min_fall> <max_fall>
#   EDGE wire <from_pin> <to_pin> <sense> <min_rise> <max_rise> <min_fall> <max_fall>
# (rise/fall: the edge's OUTPUT transition; a cell's timing group is one edge, so a
# non-unate arc gives two edges, one per sense). A timing check (a flop's setup, hold,
# width: sense unknown) is named by its role instead of its sense, so its setup and
# hold edges (both clock -> data) stay apart; its four numbers are the check's margins
# (rise/fall: the CONSTRAINED pin's transition). Sourced by path_sdf_write.tcl (before
# write_sdf) and path_sdf_read.tcl (after read_sdf): wacor/signoff/sdf.py compares them.

proc wacor_edge_delays { e } {
  set out {}
  foreach k {delay_min_rise delay_max_rise delay_min_fall delay_max_fall} {
    lappend out [get_property $e $k]
  }
  return [join $out " "]
}

proc wacor_edge_kind { e } {
  set sense [get_property $e sense]
  if { $sense eq "unknown" } {
    return [string map {" " _} [$e role]]
  }
  return $sense
}

proc wacor_dump_edges { } {
  foreach c [get_cells *] {
    set cn [get_full_name $c]
    foreach e [join [get_timing_edges -of_objects $c]] {
      puts "EDGE cell $cn [get_property [get_property $e from_pin] lib_pin_name]\
 [get_property [get_property $e to_pin] lib_pin_name] [wacor_edge_kind $e]\
 [wacor_edge_delays $e]"
    }
  }
  foreach net [get_nets *] {
    set drv {}
    set lds {}
    foreach p [get_pins -of_objects $net] {
      if { [get_property $p direction] == "output" } { lappend drv $p } else { lappend lds $p }
    }
    foreach p [get_ports -of_objects $net] {
      if { [get_property $p direction] == "input" } { lappend drv $p } else { lappend lds $p }
    }
    foreach d $drv {
      foreach l $lds {
        foreach e [get_timing_edges -from $d -to $l] {
          puts "EDGE wire [get_full_name $d] [get_full_name $l] [get_property $e sense]\
 [wacor_edge_delays $e]"
        }
      }
    }
  }
}
