# Wacor: prove a mapped netlist equivalent to its source (Yosys Tcl mode).
#
# Set by the runner (wacor/signoff/tools/synth.py):
#   gold_files    the source Verilog;  gate_netlist: the mapped netlist;  top
#   cells_liberty a Liberty read WITHOUT -lib, so each cell becomes its `function`
#                 (the mapped library's own, or the reference's: see synth.py)
# Two proofs over the whole flattened design, each failing the run (an ERROR line,
# non-zero exit) on any difference:
#  1. a SAT miter: `sat -verify` proves the miter's trigger is 0 for every input; on a
#     difference it prints the input vector and both designs' outputs (-show-ports);
#  2. equiv_make / equiv_simple / equiv_induct / equiv_status -assert.

foreach f $gold_files { yosys read_verilog $f }
yosys prep -flatten -top $top
yosys design -stash gold
yosys read_liberty $cells_liberty
yosys read_verilog $gate_netlist
yosys prep -flatten -top $top
# every cell must have been replaced by its Liberty function: no black box left
yosys select -assert-none {t:*} {t:$*} %d
yosys design -stash gate
yosys design -copy-from gold -as gold $top
yosys design -copy-from gate -as gate $top
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove trigger 0 -show-ports miter
yosys design -reset
yosys design -copy-from gold -as gold $top
yosys design -copy-from gate -as gate $top
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
