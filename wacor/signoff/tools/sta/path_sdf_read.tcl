# Wacor: read the written SDF back in a fresh OpenSTA session.
# Variables set by the caller's driver: liberty verilog top sdf.
# Every Warning/Error line is counted by the caller; the annotation summary and every
# edge's delays (path_edges.tcl) are fenced.

foreach v {liberty verilog top sdf} {
  if { ![info exists $v] } {
    puts "Error: path_sdf_read.tcl: variable $v is not set"
    exit 2
  }
}

read_liberty $liberty
read_verilog $verilog
link_design $top
read_sdf $sdf
puts "WACOR_BEGIN annotated"
report_annotated_delay
puts "WACOR_END annotated"
# every edge's delays as read back (compared with path_sta.tcl's listing)
source [file join [file dirname [info script]] path_edges.tcl]
puts "WACOR_BEGIN edges"
wacor_dump_edges
puts "WACOR_END edges"
puts "WACOR_DONE"
