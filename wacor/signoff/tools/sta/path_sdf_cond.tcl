# Wacor: path_sdf_write.tcl or path_sdf_read.tcl, then every conditional timing group
# (a Liberty `when`, as hdll writes one group per state) on its own line.
#
# path_edges.tcl names an edge by (instance, from pin, to pin, sense): hdll's a21oi_1
# B1 -> Y has three negative_unate groups (one per `when`), listed there three times
# under one name. This listing adds the group's condition, as OpenSTA prints it
# (`$edge cond`, spaces removed):
#   EDGE cell <inst> <from_pin> <to_pin> <sense|role> when=<cond>
#        <min_rise> <max_rise> <min_fall> <max_fall>        (one line)
# for every edge of each cell pin pair that has at least one conditional group
# ("when=-": a group of such a pair without `when`); wacor/signoff/sdf.py puts these
# lines in place of that pair's path_edges.tcl lines. A design without `when` (hd)
# lists nothing here.
#
# mark_unannotated 1 (the read-back session): a delay whose arc the SDF did not annotate
# is printed as nan. A conditional group whose COND line is lost (dropped, or its COND
# matching no group's sdf_cond) keeps its Liberty delay in the read-back session, which
# is (to the digit, mostly) the delay computed before writing: only the annotation can
# tell, and nan fails the comparison on that group by value.
#
# Variables set by the caller's driver: sdf_script (path_sdf_write.tcl or
# path_sdf_read.tcl; its own variables too), mark_unannotated (0 or 1).
# Output: that script's, then the lines above fenced "WACOR_BEGIN cond_edges" /
# "WACOR_END cond_edges", then WACOR_COND_DONE.

foreach v {sdf_script mark_unannotated} {
  if { ![info exists $v] } {
    puts "Error: path_sdf_cond.tcl: variable $v is not set"
    exit 2
  }
}

set wacor_sta_dir [file dirname [info script]]
source [file join $wacor_sta_dir $sdf_script]
# path_edges.tcl: wacor_edge_delays, wacor_edge_kind
source [file join $wacor_sta_dir path_edges.tcl]

# The edge's four delays, each nan unless every arc to that output edge is annotated
# for that min/max (mark 1).
proc wacor_cond_delays { e mark } {
  set vals [wacor_edge_delays $e]
  if { !$mark } {
    return $vals
  }
  set scene [sta::cmd_scene]
  set out {}
  set k 0
  foreach {mm edge} {min rise max rise min fall max fall} {
    set ok 1
    foreach arc [$e timing_arcs] {
      if { [$arc to_edge_name] eq $edge && ![$e delay_annotated $arc $scene $mm] } {
        set ok 0
      }
    }
    if { $ok } {
      lappend out [lindex $vals $k]
    } else {
      lappend out nan
    }
    incr k
  }
  return [join $out " "]
}

proc wacor_dump_cond_edges { mark } {
  foreach c [get_cells *] {
    set cn [get_full_name $c]
    set edges [join [get_timing_edges -of_objects $c]]
    set pairs [dict create]
    foreach e $edges {
      if { [$e cond] ne "" } {
        dict set pairs "[get_property [get_property $e from_pin] lib_pin_name]\
 [get_property [get_property $e to_pin] lib_pin_name]" 1
      }
    }
    foreach e $edges {
      set pair "[get_property [get_property $e from_pin] lib_pin_name]\
 [get_property [get_property $e to_pin] lib_pin_name]"
      if { ![dict exists $pairs $pair] } {
        continue
      }
      set cond [string map {" " ""} [$e cond]]
      if { $cond eq "" } {
        set cond "-"
      }
      puts "EDGE cell $cn $pair [wacor_edge_kind $e] when=$cond [wacor_cond_delays $e $mark]"
    }
  }
}

puts "WACOR_BEGIN cond_edges"
wacor_dump_cond_edges $mark_unannotated
puts "WACOR_END cond_edges"
puts "WACOR_COND_DONE"
