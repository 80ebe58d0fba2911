* Independent check of one characterisation point, written by hand for the tests.
* Not wacor.char's deck or code path: one process per point, a PWL edge with its
* corner times written out, ngspice's own .meas (WHEN / TRIG-TARG / INTEG) instead of
* wacor.char's waveform measurement, plain node names.
* Placeholders ($$name) are filled by tests/test_char.py.
.include "$models"
.include "$netlist"
.temp $temp
.options num_threads=1
VSUP vdd 0 DC $vdd
$side_sources
VIN in 0 PWL(0 $v0 $t_start $v0 $t_end $v1)
CL out 0 $cl
XCELL $nodes $subckt
.tran 1p $tstop 0 1p
.meas tran t_in  WHEN v(in)=$v_in_mid $in_dir=1
.meas tran t_out WHEN v(out)=$v_out_mid $out_dir=1
.meas tran delay PARAM='t_out-t_in'
.meas tran slew TRIG v(out) VAL=$v_trig $out_dir=1 TARG v(out) VAL=$v_targ $out_dir=1
.meas tran ramp TRIG v(in) VAL=$v_in_trig $in_dir=1 TARG v(in) VAL=$v_in_targ $in_dir=1
.meas tran q INTEG i(VIN) FROM=0 TO=$tstop
.meas tran out_first FIND v(out) AT=0
.meas tran out_last FIND v(out) AT=$t_last
.end
