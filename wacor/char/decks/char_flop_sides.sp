* wacor char: ${title}
* a flop with several data inputs (a scan flop): its trials in one process, as
* char_flop.sp, plus one DC source per other data input, held at the trial's state
* (each trial sets their levels with `alter`). Each trial runs one transient from the
* DC operating point; its clock starts with a capturing pulse that sets Q (the flop is
* bistable at DC). Waveforms go to binary raw files that wacor.char measures. Written
* by wacor.char; not a kit file.
${models_line}
.include "${netlist}"
.temp ${temp_c}
.option nopage
* one thread per ngspice process (ngspice ignores OMP_NUM_THREADS)
.options num_threads=1
* supplies (power and nwell pins at VDD, ground and pwell pins at 0)
vsup ${vdd_node} 0 ${vdd_v}
* the clock and the moving data pin: piecewise-linear sources (set per trial)
vclk ${clk_node} 0 pwl(${clk_pwl0})
vd ${d_node} 0 pwl(${d_pwl0})
* the other data inputs: DC levels (set per trial)
${side_sources}
* the load on the output
cload ${q_node} 0 ${cload0}
xdut ${instance_nodes} ${subckt}
.control
set filetype=binary
${runs}
echo wacor-batch-done
.endc
.end
