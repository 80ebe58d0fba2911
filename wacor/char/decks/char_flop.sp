* wacor char: ${title}
* a flop's trials in one process: each trial sets the clock and data PWL vectors and
* the load with `alter` and runs one transient from the DC operating point. The flop is
* bistable at DC, so every trial's clock starts with a capturing pulse that sets Q.
* Waveforms go to binary raw files that wacor.char measures. Written by wacor.char;
* not a kit file.
${models_line}
.include "${netlist}"
.temp ${temp_c}
.option nopage
* one thread per ngspice process (ngspice ignores OMP_NUM_THREADS)
.options num_threads=1
* supplies (power and nwell pins at VDD, ground and pwell pins at 0)
vsup ${vdd_node} 0 ${vdd_v}
* the clock and data pins: piecewise-linear sources (their vectors are set per trial)
vclk ${clk_node} 0 pwl(${clk_pwl0})
vd ${d_node} 0 pwl(${d_pwl0})
* the load on the output
cload ${q_node} 0 ${cload0}
xdut ${instance_nodes} ${subckt}
.control
set filetype=binary
${runs}
echo wacor-batch-done
.endc
.end
