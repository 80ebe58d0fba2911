# Wacor: multi-corner timing of one routed design in ONE OpenSTA 3.1.0 session:
# N Liberty files as N corners, one SPEF per corner, one SDC and the derates; the
# worst setup (max) and hold (min) slack over all corners, and the corner that sets
# each.
#
# Standalone (from a run folder's signoff/path/epSS; any number of corners):
#   cat > my_mcmm.tcl <<'EOF'
#   set corners   {tt epSS}
#   set liberties {../../../liberty/sky130_fd_sc_hd__tt_025C_1v80.lib
#                  ../../../liberty/sky130_fd_sc_hd__epSS_025C_1v80.lib}
#   set spefs     {../tt/pnr/reg2.spef pnr/reg2.spef}
#   set verilog pnr/reg2_routed.v
#   set top reg2
#   set sdc sta/reg2.sdc
#   set preamble {}                ;# or a file of set_timing_derate lines
#   set out_file mcmm.txt
#   source /path/to/wacor/signoff/tools/sta/mcmm.tcl
#   EOF
#   sta -no_init -no_splash -exit my_mcmm.tcl && cat mcmm.txt
#
# Set by the runner (wacor/signoff/mcmm.py) before this file is sourced:
#   corners                  corner names, in order (ties go to the first listed)
#   liberties spefs          one Liberty and one SPEF per corner, in that order
#   verilog top              the routed netlist and its top module
#   sdc                      written by wacor/signoff/sdc.py write_sdc from the spec
#   preamble                 written from wacor/signoff/sdc.py sta_preamble_text (the spec's
#                            set_timing_derate -early/-late; they hold for every
#                            corner); {} for none
#   out_file                 results, one Tcl list a line (stdout is left to
#                            OpenSTA's own messages, which the runner counts)
#   checks_file              optional: report_checks text (names each path's corner)
# OpenSTA 3.1.0: `define_corners` (kept for compatibility; it defines scenes) must
# come before any read_liberty; `-corner` picks the scene in read_liberty,
# read_spef, worst_slack and find_timing_paths. Units are fixed here (ns, pF).
# Writes:
#   CORNER <corner> <liberty> <spef>
#   SLACK max|min <corner> <worst slack ns>          (worst_slack -corner)
#   PATH max|min <corner> <slack s> <startpoint> <endpoint>
#                                                    (find_timing_paths -corner)
#   ALL max|min <worst slack ns>                     (worst_slack over all corners)
#   WORST max|min <worst slack ns> <corner>          (the corner that sets it)
#   DONE

foreach v {corners liberties spefs verilog top sdc preamble out_file} {
  if { ![info exists $v] } {
    puts "Error: mcmm.tcl: variable $v is not set"
    exit 2
  }
}
set n [llength $corners]
if { $n == 0 || [llength $liberties] != $n || [llength $spefs] != $n
     || [llength [lsort -unique $corners]] != $n } {
  puts "Error: mcmm.tcl: need unique corners and one liberty and one spef each\
        (corners {$corners})"
  exit 2
}

define_corners {*}$corners
foreach c $corners lib $liberties {
  read_liberty -corner $c $lib
}
set_cmd_units -time ns -capacitance pF
read_verilog $verilog
link_design $top
foreach c $corners spef $spefs {
  read_spef -corner $c $spef
}
read_sdc $sdc
if { $preamble ne "" } {
  source $preamble
  # a single-corner preamble also names a corner and its RC rules: not this session's
  foreach v {wacor_corner wacor_rc_rules} {
    if { [info exists $v] } { unset $v }
  }
}

set fh [open $out_file w]
foreach c $corners lib $liberties spef $spefs {
  puts $fh [list CORNER $c $lib $spef]
}
foreach mm {max min} {
  set worst ""
  foreach c $corners {
    set s [worst_slack -$mm -corner $c]
    puts $fh [list SLACK $mm $c $s]
    if { $worst eq "" || $s < $worst } {
      set worst $s
      set worst_corner $c
    }
    set ends [find_timing_paths -path_delay $mm -corner $c -group_path_count 1]
    if { [llength $ends] == 0 } {
      puts $fh [list NOPATH $mm $c]
    } else {
      set pe [lindex $ends 0]
      puts $fh [list PATH $mm $c [$pe slack] \
                  [get_full_name [get_property $pe startpoint]] \
                  [get_full_name [get_property $pe endpoint]]]
    }
  }
  puts $fh [list ALL $mm [worst_slack -$mm]]
  puts $fh [list WORST $mm $worst $worst_corner]
}
if { [info exists checks_file] && $checks_file ne "" } {
  report_checks -path_delay min_max -fields {slew cap} -digits 6 > $checks_file
}
puts $fh DONE
close $fh
