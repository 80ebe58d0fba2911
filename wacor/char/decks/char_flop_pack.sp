* wacor char: ${title}
* a flop's trials packed: ${slots} independent instances of the flop, each with its own
* clock, data and (a scan flop) other data input sources, its own load and its own
* subcircuit instance, so that one transient runs ${slots} trials. Each transient
* sets every instance's sources and load with `alter` and runs from the DC operating
* point; every instance's clock starts with a capturing pulse that sets its Q (the
* flop is bistable at DC). Waveforms go to binary raw files that wacor.char measures
* instance by instance. Written by wacor.char; not a kit file.
${models_line}
.include "${netlist}"
.temp ${temp_c}
.option nopage
* one thread per ngspice process (ngspice ignores OMP_NUM_THREADS)
.options num_threads=1
* one supply for every instance (power and nwell pins at VDD, ground and pwell at 0)
vsup ${vdd_node} 0 ${vdd_v}
${instances}
.control
set filetype=binary
${runs}
echo wacor-batch-done
.endc
.end
