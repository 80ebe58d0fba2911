* wacor reference: ${title}
* The sign-off reference for one cell's input edges at (slew, load) points: one ngspice
* process runs several points one after another (wacor/signoff/refs/refbatch.py), each
* point one ref_edge_point.sp block that writes every input's PWL and the load with
* `alter`, runs one transient and measures it with ngspice's own `meas` (WHEN /
* TRIG-TARG / FIND / INTEG). Independent of wacor.char: its own deck and stimulus. A
* point's block is the same text in a batch of many as alone.
* Written by wacor.signoff.refs.refbatch into the run folder; not a kit file.
${models_line}
.include "${netlist}"
.temp ${temp_c}
.options num_threads=1
* supplies: power and nwell pins at VDD, ground and pwell pins at 0
vsupply ${vdd_node} 0 dc ${vdd_v}
* every input its own source: each point writes the related pin's edge and the levels
* the others hold
${input_sources}
cload ${out_node} 0 1e-15
xdut ${instance_nodes} ${subckt}
.control
${points}
echo wacor-ref-batch-done
.endc
.end
