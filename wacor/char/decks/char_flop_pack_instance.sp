* instance ${slot}: its clock and data pins (piecewise-linear, set per transient),
* its other data inputs (DC, set per transient; none for a D flop), its load, the flop
vclk_${slot} ${clk_node} 0 pwl(${clk_pwl0})
vd_${slot} ${d_node} 0 pwl(${d_pwl0})
${side_sources}
cload_${slot} ${q_node} 0 ${cload0}
xdut_${slot} ${instance_nodes} ${subckt}
