* one (slew, load) point of char_arc.sp's .control block: `alter` moves the ramp and
* the load without re-reading the deck; ngspice echoes what it holds, wacor checks it
echo wacor-point-start ${index}
alter @vin[pwl] = [ 0 ${v0} ${t0} ${v0} ${t_end} ${v1} ]
alter cload = ${cload_f}
let wacor_c = @cload[capacitance]
let wacor_pwl = @vin[pwl]
echo wacor-applied ${index} $$&wacor_c $$&wacor_pwl
tran ${tstep} ${tstop} 0 ${tstep}
write pt${index}.raw v(${in_node}) v(${out_node}) i(vin)
destroy all
echo wacor-point-done ${index}
