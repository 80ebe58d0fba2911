* transient ${index}, instance ${slot}: its trial's waveforms, levels and load; ngspice
* echoes what it holds, wacor checks it instance by instance
alter @vclk_${slot}[pwl] = [ ${clk_pwl} ]
alter @vd_${slot}[pwl] = [ ${d_pwl} ]
${side_alters}
alter cload_${slot} = ${cload_f}
let wacor_c = @cload_${slot}[capacitance]
let wacor_clk = @vclk_${slot}[pwl]
let wacor_d = @vd_${slot}[pwl]
echo wacor-applied ${index} ${slot} $$&wacor_c
echo wacor-clk ${index} ${slot} $$&wacor_clk
echo wacor-d ${index} ${slot} $$&wacor_d
