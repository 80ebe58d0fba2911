* point ${index}: ${what}
echo wacor-point-start ${index}
alter cload = ${cload_f}
${input_pwls}
tran ${tstep} ${tstop} 0 ${tstep}
* the input: its threshold crossing and its slew-threshold time (checked in Python)
meas tran t_in WHEN v(${in_node})=${v_in_th} ${in_dir}=1
meas tran ramp TRIG v(${in_node}) VAL=${v_in_a} ${in_dir}=1 TARG v(${in_node}) VAL=${v_in_b} ${in_dir}=1
* the output levels before the edge and at the end of the window
meas tran out_first FIND v(${out_node}) AT=${t_start}
meas tran out_last FIND v(${out_node}) AT=${t_last}
* the output crossings, at the thresholds of an output rise and of an output fall
meas tran t_out_rise WHEN v(${out_node})=${v_out_th_rise} CROSS=LAST
meas tran t_out_fall WHEN v(${out_node})=${v_out_th_fall} CROSS=LAST
meas tran t_lower_rise WHEN v(${out_node})=${v_lower_rise} CROSS=LAST
meas tran t_upper_rise WHEN v(${out_node})=${v_upper_rise} CROSS=LAST
meas tran t_lower_fall WHEN v(${out_node})=${v_lower_fall} CROSS=LAST
meas tran t_upper_fall WHEN v(${out_node})=${v_upper_fall} CROSS=LAST
* the charge the input source delivers (its current is negative when it drives the pin)
meas tran q_in INTEG i(${in_source}) FROM=0 TO=${t_last}
echo wacor-point-done ${index}
destroy all
