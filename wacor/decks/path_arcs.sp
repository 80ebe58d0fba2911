* wacor path_arcs: one cell arc of the routed sign-off path, as OpenSTA's report_dcalc
* saw it: the cell driven by a linear ramp (the Liberty input slew, stretched from the
* slew thresholds to 0-100 %) and loaded by a lumped C (the output net's total
* capacitance: receiver pin caps + SPEF wire and coupling C, + any SDC port load).
* Corner ${corner}; models ${models}; cell netlists ${cells}.
.include "${models}"
.include "${cells}"
.temp ${temp_c}
.option ${options}

vwacor_vdd wacor_vdd 0 ${vdd_v}
vwacor_vss wacor_vss 0 0

${arcs}

.tran ${step_ps}p ${tstop_ns}n 0 ${max_step_ps}p

${measures}
.end
