* wacor char: ${title}
* one arc of one cell, one input edge, several (slew, load) points in one process:
* each point sets the ramp (the PWL vector of vin) and the load with `alter` and runs
* one transient from the DC operating point; its waveforms go to a binary raw file
* that wacor.char measures. Written by wacor.char; not a kit file.
${models_line}
.include "${netlist}"
.temp ${temp_c}
.option nopage
* one thread per ngspice process (ngspice ignores OMP_NUM_THREADS)
.options num_threads=1
.param tfull=${tfull0} cload=${cload0}
* supplies (power and nwell pins at VDD, ground and pwell pins at 0)
vsup ${vdd_node} 0 ${vdd_v}
* side inputs held at the levels that let the related pin switch the output
${side_sources}
* the related pin: a linear ramp of full-swing duration tfull, starting at t0
vin ${in_node} 0 pwl(0 ${v0} ${t0} ${v0} {${t0}+tfull} ${v1})
* the load
cload ${out_node} 0 {cload}
xdut ${instance_nodes} ${subckt}
.control
set filetype=binary
${runs}
echo wacor-batch-done
.endc
.end
