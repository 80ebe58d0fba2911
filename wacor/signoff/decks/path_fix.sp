
* ---- added by wacor.pathcheck: what OpenSTA 3.1.0's write_path_spice deck lacks ----
* the Liberty's temperature (ngspice would run at 27 C)
.temp ${temp_c}
.option ${options}
* the SDC's load on the endpoint port
cwacor_endpoint_load ${endpoint} 0 ${endpoint_load_pf}p
* arrival at the endpoint: input ${start_edge} at ${vth_in_v} V to output ${end_edge} at ${vth_out_v} V
.meas tran wacor_arrival trig v(${startpoint}) val=${vth_in_v} ${start_edge}=1 targ v(${endpoint}) val=${vth_out_v} ${end_edge}=1
.meas tran wacor_end_slew trig v(${endpoint}) val=${slew_trig_v} ${end_edge}=1 targ v(${endpoint}) val=${slew_targ_v} ${end_edge}=1
