* one setting (a die or a fit shift) of iv.sp's .control block
${alterparams}
alter vdn dc=${vds_lin_v}
dc vgn 0 ${vg_max_v} ${vg_step_v}
wrdata lin_${index}.txt ${vectors}
alter vdn dc=${vdd_v}
dc vgn ${vdd_v} ${vdd_v} 0.1
wrdata ion_${index}.txt ${vectors}
