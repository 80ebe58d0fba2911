* wacor device-figure reference (wacor/signoff/refs/devref.py), NOT the mc code path (mc.py, measure.py, iv.sp):
* - each device has its own drain source; the PMOS sit at a ${vdd_v} V supply (source and
*   body at vdd), their gate swept downwards from vdd, not mirrored by a VCVS;
* - a ${vg_step_v} V gate step; gm from ngspice's deriv(), its peak and the current there
*   from `meas` (max, max_at, find ... at=), no parabola; VT = V1 - |Vds|/2 in ngspice;
* - ION from an operating point, not a one-point dc sweep.
* Figures are printed right after each analysis as `print` lines:
*   <dev>_<geometry>_{ion_a,beta,vt_v} = value   (magnitudes, beta in uA/V^2)
* and the gm peak positions as devref_<dev>_<geometry>_peak_v = |Vgs| at max gm.
* Each analysis is announced by an `echo devref point: ...` line, so a failure names it.
.include ${model_path}
.temp ${temp_c}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
vdd vdd 0 ${vdd_v}

* NMOS: source and body at 0, each drain on its own source
vgn gn 0 0
vdn1 dn1 0 ${vds_v}
vdn2 dn2 0 ${vds_v}
vdn3 dn3 0 ${vds_v}
xn1 dn1 gn 0 0 ${nmos_cell} w=${nmos_long_wide_w} l=${nmos_long_wide_l}
xn2 dn2 gn 0 0 ${nmos_cell} w=${nmos_short_wide_w} l=${nmos_short_wide_l}
xn3 dn3 gn 0 0 ${nmos_cell} w=${nmos_short_narrow_w} l=${nmos_short_narrow_l}

* PMOS: source and body at vdd through 0 V ammeters, drain at vdd - |Vds|
vgp gp 0 ${vdd_v}
vdp dp 0 ${vdp_lin_v}
vsp1 vdd sp1 0
vsp2 vdd sp2 0
vsp3 vdd sp3 0
xp1 dp gp sp1 vdd ${pmos_cell} w=${pmos_long_wide_w} l=${pmos_long_wide_l}
xp2 dp gp sp2 vdd ${pmos_cell} w=${pmos_short_wide_w} l=${pmos_short_wide_l}
xp3 dp gp sp3 vdd ${pmos_cell} w=${pmos_short_narrow_w} l=${pmos_short_narrow_l}

.control
set numdgt=15
* ---- NMOS triode: Vg = 0 .. ${vg_span_v} V at Vds = ${vds_v} V
echo devref point: nmos triode sweep Vg 0..${vg_span_v} V at Vds ${vds_v} V
dc vgn 0 ${vg_span_v} ${vg_step_v}
let i1 = -i(vdn1)
let i2 = -i(vdn2)
let i3 = -i(vdn3)
let g1 = deriv(i1)
let g2 = deriv(i2)
let g3 = deriv(i3)
meas dc gm1 max g1
meas dc vp1 max_at g1
meas dc ip1 find i1 at=vp1
meas dc gm2 max g2
meas dc vp2 max_at g2
meas dc ip2 find i2 at=vp2
meas dc gm3 max g3
meas dc vp3 max_at g3
meas dc ip3 find i3 at=vp3
let nmos_long_wide_beta = gm1 * 1e6 / ${vds_v}
let nmos_short_wide_beta = gm2 * 1e6 / ${vds_v}
let nmos_short_narrow_beta = gm3 * 1e6 / ${vds_v}
let nmos_long_wide_vt_v = vp1 - ip1 / gm1 - ${vds_v} / 2
let nmos_short_wide_vt_v = vp2 - ip2 / gm2 - ${vds_v} / 2
let nmos_short_narrow_vt_v = vp3 - ip3 / gm3 - ${vds_v} / 2
let devref_nmos_long_wide_peak_v = vp1
let devref_nmos_short_wide_peak_v = vp2
let devref_nmos_short_narrow_peak_v = vp3
print nmos_long_wide_beta nmos_short_wide_beta nmos_short_narrow_beta
print nmos_long_wide_vt_v nmos_short_wide_vt_v nmos_short_narrow_vt_v
print devref_nmos_long_wide_peak_v devref_nmos_short_wide_peak_v devref_nmos_short_narrow_peak_v
* ---- PMOS triode: Vg = vdd .. vdd - ${vg_span_v} V (|Vgs| = 0 .. ${vg_span_v} V), |Vds| = ${vds_v} V
echo devref point: pmos triode sweep |Vgs| 0..${vg_span_v} V at |Vds| ${vds_v} V
dc vgp ${vdd_v} ${vgp_end_v} -${vg_step_v}
let j1 = i(vsp1)
let j2 = i(vsp2)
let j3 = i(vsp3)
let h1 = -deriv(j1)
let h2 = -deriv(j2)
let h3 = -deriv(j3)
meas dc hm1 max h1
meas dc wp1 max_at h1
meas dc jp1 find j1 at=wp1
meas dc hm2 max h2
meas dc wp2 max_at h2
meas dc jp2 find j2 at=wp2
meas dc hm3 max h3
meas dc wp3 max_at h3
meas dc jp3 find j3 at=wp3
let pmos_long_wide_beta = hm1 * 1e6 / ${vds_v}
let pmos_short_wide_beta = hm2 * 1e6 / ${vds_v}
let pmos_short_narrow_beta = hm3 * 1e6 / ${vds_v}
let pmos_long_wide_vt_v = (${vdd_v} - wp1) - jp1 / hm1 - ${vds_v} / 2
let pmos_short_wide_vt_v = (${vdd_v} - wp2) - jp2 / hm2 - ${vds_v} / 2
let pmos_short_narrow_vt_v = (${vdd_v} - wp3) - jp3 / hm3 - ${vds_v} / 2
let devref_pmos_long_wide_peak_v = ${vdd_v} - wp1
let devref_pmos_short_wide_peak_v = ${vdd_v} - wp2
let devref_pmos_short_narrow_peak_v = ${vdd_v} - wp3
print pmos_long_wide_beta pmos_short_wide_beta pmos_short_narrow_beta
print pmos_long_wide_vt_v pmos_short_wide_vt_v pmos_short_narrow_vt_v
print devref_pmos_long_wide_peak_v devref_pmos_short_wide_peak_v devref_pmos_short_narrow_peak_v
* ---- ION: operating point at |Vgs| = |Vds| = ${vdd_v} V
echo devref point: ion operating point at |Vgs| = |Vds| = ${vdd_v} V
alter vgn dc=${vdd_v}
alter vdn1 dc=${vdd_v}
alter vdn2 dc=${vdd_v}
alter vdn3 dc=${vdd_v}
alter vgp dc=0
alter vdp dc=0
op
let nmos_long_wide_ion_a = -i(vdn1)
let nmos_short_wide_ion_a = -i(vdn2)
let nmos_short_narrow_ion_a = -i(vdn3)
let pmos_long_wide_ion_a = i(vsp1)
let pmos_short_wide_ion_a = i(vsp2)
let pmos_short_narrow_ion_a = i(vsp3)
print nmos_long_wide_ion_a nmos_short_wide_ion_a nmos_short_narrow_ion_a
print pmos_long_wide_ion_a pmos_short_wide_ion_a pmos_short_narrow_ion_a
echo devref point: done
.endc
.end
