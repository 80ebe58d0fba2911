# Wacor: OpenSTA's SDF of a design, and every edge's delays before write_sdf.
#
# The caller (wacor/signoff/sdf.py opensta_sdf) writes a driver that sets these
# variables and then sources this file:
#   liberty verilog top   inputs
#   spef sdc              the parasitics and constraints the delays are computed with
#                         ("" = none)
#   sdf                   OpenSTA's SDF to write (one IOPATH line a timing group, no
#                         COND; sdf.py rewrites it into the project's SDF)
# Output: the EDGE lines of path_edges.tcl, fenced "WACOR_BEGIN edges" / "WACOR_END".
# Any Warning or Error line is a failure (counted by the caller).

foreach v {liberty verilog top spef sdc sdf} {
  if { ![info exists $v] } {
    puts "Error: path_sdf_write.tcl: variable $v is not set"
    exit 2
  }
}

read_liberty $liberty
read_verilog $verilog
link_design $top
# read_spef comes before write_sdf (else the SDF holds no wire delays)
if { $spef != "" } {
  read_spef $spef
}
if { $sdc != "" } {
  read_sdc $sdc
}

source [file join [file dirname [info script]] path_edges.tcl]
puts "WACOR_BEGIN edges"
wacor_dump_edges
puts "WACOR_END edges"

write_sdf -digits 6 $sdf
puts "WACOR_DONE"
