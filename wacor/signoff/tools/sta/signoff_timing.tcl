# Wacor: derated sign-off timing of a routed design (OpenSTA 3.1.0).
#
# Set by the runner (wacor/signoff/timing.py) before this file is sourced:
#   liberty verilog top spef   the library, the routed netlist and its SPEF
#   sdc                        written by wacor/signoff/sdc.py write_sdc from the spec (clock,
#                              I/O delays, input transition, load, case analysis,
#                              set_max_transition, set_max_capacitance)
#   preamble                   written by wacor/signoff/sdc.py write_sta_preamble (the spec's
#                              set_timing_derate -early/-late, corner, RC rules)
#   out_file                   results, one Tcl list a line (stdout is left to
#                              OpenSTA's own messages, which the runner counts)
#   violators_file            report_check_types -violators (OpenSTA's own verdict)
#   limits_file                report_check_types of EVERY checked pin, 9 digits
#   checks_file                report_checks text (for the record)
# Units are fixed here (ns, pF) whatever the library says.
# Writes:
#   SLACK max|min <worst_slack ns>
#   PATH <tag> <slack s> <data arrival s> <data required s> <startpoint> <endpoint>
#   POINT <tag> <pin> <edge ^|v> <arrival s>       (each point of that path, in order)
#   VIOLATIONS max_slew|max_capacitance <count>
#   WORST max_slew|max_capacitance <slack> <limit>  (ns / pF)
#   REGISTERS <registers> <registers clocked by a clock of the SDC>
#   PATH/POINT reg2reg_max|reg2reg_min ...          (the worst register-to-register
#                                                   path, derated; NOREG <tag>: none)
#   DONE
# <tag>: derated_max derated_min (with the preamble's derates), then, after
# unset_timing_derate, underated_max underated_min.

foreach v {liberty verilog top spef sdc preamble out_file violators_file limits_file
           checks_file} {
  if { ![info exists $v] } {
    puts "Error: signoff_timing.tcl: variable $v is not set"
    exit 2
  }
}

read_liberty $liberty
set_cmd_units -time ns -capacitance pF
read_verilog $verilog
link_design $top
read_spef $spef
read_sdc $sdc
source $preamble

proc wacor_path { fh tag min_max } {
  set ends [find_timing_paths -path_delay $min_max -group_path_count 1]
  if { [llength $ends] == 0 } {
    puts $fh [list NOPATH $tag]
    return
  }
  wacor_path_lines $fh $tag [lindex $ends 0]
}

proc wacor_reg_path { fh tag min_max } {
  set ends [find_timing_paths -path_delay $min_max -group_path_count 1 \
              -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if { [llength $ends] == 0 } {
    puts $fh [list NOREG $tag]
    return
  }
  wacor_path_lines $fh $tag [lindex $ends 0]
}

proc wacor_path_lines { fh tag pe } {
  puts $fh [list PATH $tag [$pe slack] [$pe data_arrival_time] [$pe data_required_time] \
              [get_full_name [get_property $pe startpoint]] \
              [get_full_name [get_property $pe endpoint]]]
  foreach pt [get_property $pe points] {
    puts $fh [list POINT $tag [get_full_name [$pt pin]] [$pt edge] [$pt arrival]]
  }
}

set fh [open $out_file w]
puts $fh [list SLACK max [worst_slack -max]]
puts $fh [list SLACK min [worst_slack -min]]
wacor_path $fh derated_max max
wacor_path $fh derated_min min
# registers: a register no clock of the SDC reaches is untimed (a clock port timed
# with a virtual clock); the worst register-to-register paths when there are any
set regs [all_registers]
puts $fh [list REGISTERS [llength $regs] [llength [all_registers -clock [all_clocks]]]]
if { [llength $regs] > 0 } {
  wacor_reg_path $fh reg2reg_max max
  wacor_reg_path $fh reg2reg_min min
}
puts $fh [list VIOLATIONS max_slew [sta::max_slew_violation_count]]
puts $fh [list VIOLATIONS max_capacitance [sta::max_capacitance_violation_count]]
puts $fh [list WORST max_slew [sta::max_slew_check_slack] [sta::max_slew_check_limit]]
puts $fh [list WORST max_capacitance [sta::max_capacitance_check_slack] \
            [sta::max_capacitance_check_limit]]
report_check_types -max_slew -max_capacitance -violators > $violators_file
report_check_types -max_slew -max_capacitance -max_count 1000000 -digits 9 > $limits_file
report_checks -path_delay min_max -fields {slew cap input_pins} -digits 6 > $checks_file

# the same paths without derates: the ratio shows what the derates did
unset_timing_derate
wacor_path $fh underated_max max
wacor_path $fh underated_min min
puts $fh DONE
close $fh
