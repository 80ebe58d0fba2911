# Wacor: read the written SDF back in a fresh OpenSTA session.
# Variables set by the caller's driver: liberty verilog top sdf.
# Every Warning/Error line is counted by the caller; the annotation summary is fenced.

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
puts "WACOR_DONE"
