* wacor path_clkq: the launch flop's clock-to-output arc of the routed sign-off path, as
* OpenSTA's report_dcalc saw it: the flop's clock pin driven by linear ramps with the
* arc's clock slew (OpenSTA's slew at the clock pin, stretched from the slew thresholds
* to 0-100 %), its output loaded by the load lines below (node out = the driver pin;
* the same load as the gate arcs: the SPEF RC network for the gated run, one lumped C
* for the recorded one).
* The flop's DC operating point is bistable, so it is initialised by a clock pulse
* first: its data pin sits at the opposite of the level the measured edge captures,
* the first rising edge captures it, and the data pin moves to the measured level in
* the middle of that pulse's high phase (master latch closed; ${d_after_ns} ns after the
* first edge and ${d_before_ns} ns before the measured one, far outside setup and hold).
* The second rising edge is the measured one; Q is read just before it (q0) so an
* uninitialised flop is a named error, not a number.
* Corner ${corner}; models ${models}; cell netlists ${cells}.
.include "${models}"
.include "${cells}"
.temp ${temp_c}
.option ${options}

vwacor_vdd wacor_vdd 0 ${vdd_v}
vwacor_vss wacor_vss 0 0

* arc ${arc_index}: ${arc_comment}
vin in 0 pwl(0 0 ${t1}n 0 ${t1_end}n ${vdd_v} ${t1_fall}n ${vdd_v} ${t1_fall_end}n 0 ${t2}n 0 ${t2_end}n ${vdd_v})
vwacor_d wacor_d 0 pwl(0 ${d0_v} ${td}n ${d0_v} ${td_end}n ${d1_v})
xarc ${nodes} ${cell}
* load
${load}

.tran ${step_ps}p ${tstop_ns}n 0 ${max_step_ps}p

* delay: the measured (second) clock edge at the input threshold to the output
* threshold after it; slew: output slew thresholds after it; q0: Q just before it
.meas tran d trig v(in) val=${v_in_th} rise=2 targ v(out) val=${v_out_th} ${out_edge}=1 td=${t2}n
.meas tran s trig v(out) val=${s_trig} ${out_edge}=1 td=${t2}n targ v(out) val=${s_targ} ${out_edge}=1 td=${t2}n
.meas tran q0 find v(out) at=${t2}n
.end
