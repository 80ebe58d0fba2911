* wacor path_arcs: one cell arc of the routed sign-off path, as OpenSTA's report_dcalc
* saw it: the cell driven by a linear ramp (the Liberty input slew, stretched from the
* slew thresholds to 0-100 %) and loaded by the load lines below (node out = the
* driver pin), which wacor/signoff/pathcheck.py writes from the SPEF: for the gated run, the
* output net's RC network (SPEF resistors, ground caps, coupling caps grounded on this
* net's side, each receiver's Liberty pin cap at its pin node, any SDC port load at
* the port node); for the recorded comparison run, one lumped C of the same total.
* Corner ${corner}; models ${models}; cell netlists ${cells}.
.include "${models}"
.include "${cells}"
.temp ${temp_c}
.option ${options}

vwacor_vdd wacor_vdd 0 ${vdd_v}
vwacor_vss wacor_vss 0 0

* arc ${arc_index}: ${arc_comment}
vin in 0 pwl(0 ${v0} ${t0}n ${v0} ${t_end}n ${v1})
xarc ${nodes} ${cell}
* load
${load}

.tran ${step_ps}p ${tstop_ns}n 0 ${max_step_ps}p

* delay: input threshold to output threshold; slew: output slew thresholds
.meas tran d trig v(in) val=${v_in_th} ${in_edge}=1 targ v(out) val=${v_out_th} ${out_edge}=1
.meas tran s trig v(out) val=${s_trig} ${out_edge}=1 targ v(out) val=${s_targ} ${out_edge}=1
.end
