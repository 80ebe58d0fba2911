* one trial of char_flop_sides.sp's .control block: `alter` sets both PWL vectors, the
* other data inputs' levels and the load without re-reading the deck; ngspice echoes
* what it holds, wacor checks it
echo wacor-trial-start ${index}
alter @vclk[pwl] = [ ${clk_pwl} ]
alter @vd[pwl] = [ ${d_pwl} ]
${side_alters}
alter cload = ${cload_f}
let wacor_c = @cload[capacitance]
let wacor_clk = @vclk[pwl]
let wacor_d = @vd[pwl]
echo wacor-applied ${index} $$&wacor_c
echo wacor-clk ${index} $$&wacor_clk
echo wacor-d ${index} $$&wacor_d
tran ${tstep} ${tstop} 0 ${tstep}
write tr${index}.raw v(${clk_node}) v(${d_node}) v(${q_node}) i(vclk) i(vd)
destroy all
echo wacor-trial-done ${index}
