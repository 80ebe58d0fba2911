* one transient of char_flop_pack.sp's .control block: every instance set, then one
* `tran` to the latest stop time of its trials
echo wacor-trial-start ${index}
${slots}
tran ${tstep} ${tstop} 0 ${tstep}
write tr${index}.raw ${vectors}
destroy all
echo wacor-trial-done ${index}
