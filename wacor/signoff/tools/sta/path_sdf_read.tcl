# Wacor: read the written SDF back in a fresh OpenSTA session.
# Variables set by the caller's driver: liberty verilog top sdf analysis_type
# (analysis_type: set_operating_conditions -analysis_type before read_sdf; {} leaves
# OpenSTA's default: see wacor/signoff/sdf.py on timing checks).
# Every Warning/Error line is counted by the caller; the annotation summaries (delays
# and timing checks) and every edge's delays (path_edges.tcl) are fenced.

foreach v {liberty verilog top sdf analysis_type} {
  if { ![info exists $v] } {
    puts "Error: path_sdf_read.tcl: variable $v is not set"
    exit 2
  }
}

read_liberty $liberty
read_verilog $verilog
link_design $top
if { $analysis_type ne "" } {
  set_operating_conditions -analysis_type $analysis_type
}
read_sdf $sdf
puts "WACOR_BEGIN annotated"
report_annotated_delay
puts "WACOR_END annotated"
puts "WACOR_BEGIN checks"
report_annotated_check
puts "WACOR_END checks"
# every edge's delays as read back (compared with path_sta.tcl's listing)
source [file join [file dirname [info script]] path_edges.tcl]
puts "WACOR_BEGIN edges"
wacor_dump_edges
puts "WACOR_END edges"
puts "WACOR_DONE"
