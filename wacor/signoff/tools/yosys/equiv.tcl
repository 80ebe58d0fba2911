# Wacor: prove a mapped netlist equivalent to its source (Yosys Tcl mode).
#
# Set by the runner (wacor/signoff/tools/synth.py):
#   gold_files  the source Verilog;  gate_netlist: the mapped netlist;  top
#   liberty     the library, read WITHOUT -lib so each cell becomes its `function`
# equiv_status -assert fails the run (ERROR line, non-zero exit) on any unproven
# output.

foreach f $gold_files { yosys read_verilog $f }
yosys prep -flatten -top $top
yosys design -stash gold
yosys read_liberty $liberty
yosys read_verilog $gate_netlist
yosys prep -flatten -top $top
# every cell must have been replaced by its Liberty function: no black box left
yosys select -assert-none {t:*} {t:$*} %d
yosys design -stash gate
yosys design -copy-from gold -as gold $top
yosys design -copy-from gate -as gate $top
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
