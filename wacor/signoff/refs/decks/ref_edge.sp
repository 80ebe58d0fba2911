* wacor reference: ${title}
* The sign-off reference for one edge of one arc at one (slew, load) point, one
* ngspice process per point (wacor/signoff/refs/reference.py). Independent of wacor.char: its own
* deck, a PWL input edge with the corner times written out, and ngspice's own .meas
* (WHEN / TRIG-TARG / FIND / INTEG) instead of a measurement in Python. The output
* crossings are measured at the thresholds of both output edges (CROSS=LAST); which
* edge the output made is decided from out_first / out_last, the measured levels.
* Written by wacor.signoff.refs.reference into the run folder; not a kit file.
${models_line}
.include "${netlist}"
.temp ${temp_c}
.options num_threads=1
* supplies: power and nwell pins at VDD, ground and pwell pins at 0
vsupply ${vdd_node} 0 dc ${vdd_v}
* the other inputs, held
${side_sources}
* the related pin: flat at ${v0} V until ${t_start} s, linear to ${v1} V at ${t_end} s
vin ${in_node} 0 pwl(0 ${v0} ${t_start} ${v0} ${t_end} ${v1})
cload ${out_node} 0 ${cload_f}
xdut ${instance_nodes} ${subckt}
.tran ${tstep} ${tstop} 0 ${tstep}
* the input: its threshold crossing and its slew-threshold time (checked in Python)
.meas tran t_in WHEN v(${in_node})=${v_in_th} ${in_dir}=1
.meas tran ramp TRIG v(${in_node}) VAL=${v_in_a} ${in_dir}=1 TARG v(${in_node}) VAL=${v_in_b} ${in_dir}=1
* the output levels before the edge and at the end of the window
.meas tran out_first FIND v(${out_node}) AT=${t_start}
.meas tran out_last FIND v(${out_node}) AT=${t_last}
* the output crossings, at the thresholds of an output rise and of an output fall
.meas tran t_out_rise WHEN v(${out_node})=${v_out_th_rise} CROSS=LAST
.meas tran t_out_fall WHEN v(${out_node})=${v_out_th_fall} CROSS=LAST
.meas tran t_lower_rise WHEN v(${out_node})=${v_lower_rise} CROSS=LAST
.meas tran t_upper_rise WHEN v(${out_node})=${v_upper_rise} CROSS=LAST
.meas tran t_lower_fall WHEN v(${out_node})=${v_lower_fall} CROSS=LAST
.meas tran t_upper_fall WHEN v(${out_node})=${v_upper_fall} CROSS=LAST
* the charge the input source delivers (its current is negative when it drives the pin)
.meas tran q_in INTEG i(vin) FROM=0 TO=${t_last}
.end
