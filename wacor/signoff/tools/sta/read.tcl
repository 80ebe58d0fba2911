# Wacor: read every file written (Liberty, and optionally a netlist with its SDC,
# SPEF and SDF) so that any warning or error OpenSTA prints is seen by the runner.
#
# Set by the runner (wacor/signoff/tools/sta.py):
#   liberty_files  libraries to read (each must read cleanly)
#   verilog_files  netlists (may be empty); top: the module to link
#   sdc_files spef_files sdf_files  (may be empty; need a linked design)
#   report_file    if not empty, report_checks (max and min) is written there

foreach lib $liberty_files { read_liberty $lib }
if { [llength $verilog_files] > 0 } {
  foreach v $verilog_files { read_verilog $v }
  link_design $top
  foreach f $sdc_files { read_sdc $f }
  foreach f $spef_files { read_spef $f }
  foreach f $sdf_files { read_sdf $f }
  if { $report_file ne "" } {
    report_checks -path_delay min_max -fields {slew cap input_pins} -digits 4 > $report_file
  }
}
