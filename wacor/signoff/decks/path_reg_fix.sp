
* ---- added by wacor.pathcheck: what OpenSTA 3.1.0's write_path_spice deck of a
* ---- register-launched path lacks (the launch flop's initialising data waveform, the
* ---- bare pins' caps and the stop time are edited in the lines above) ----
* the Liberty's temperature (ngspice would run at 27 C)
.temp ${temp_c}
.option ${options}
vwacor_vdd wacor_vdd 0 ${vdd_v}
vwacor_vss wacor_vss 0 0
* the capture flop ${capture}: its data pin is the endpoint, its clock the clock source
* (an ideal node: the flop's clock pin cap sits on the routed clock net as a bare pin)
xwacor_${capture} ${capture_nodes} ${capture_cell}
* arrival: the clock port's second rising edge (the first initialises the launch flop)
* at ${vth_in_v} V to the endpoint's first ${end_edge} after it at ${vth_out_v} V; the run stops at ${stop_ns} ns
.meas tran wacor_arrival trig v(${clock}) val=${vth_in_v} rise=2 targ v(${endpoint}) val=${vth_out_v} ${end_edge}=1 td=${t_after}n
.meas tran wacor_end_slew trig v(${endpoint}) val=${slew_trig_v} ${end_edge}=1 td=${t_after}n targ v(${endpoint}) val=${slew_targ_v} ${end_edge}=1 td=${t_after}n
* the launch flop's output as the measured clock edge starts: its initialising level
.meas tran wacor_q_before find v(${launch_q}) at=${t_after}n
