* Independent reference for the device figures (tests/test_mc.py), NOT the mc code path:
* - each device has its own drain source; the PMOS sit at a 1.8 V supply (source and
*   body at vdd), their gate swept downwards from vdd, not mirrored by a VCVS;
* - a 1 mV gate step (mc uses 5 mV); gm from ngspice's deriv(), its peak and the
*   current there from `meas` (max, max_at, find ... at=), no parabola;
* - ION from an operating point, not a one-point dc sweep;
* - the geometries are typed here, not taken from wacor.mc.
* Figures are printed (right after each analysis) as `print` lines: <dev>_<geometry>_{ion_a,beta,vt_v} = value.
.include ${model_path}
.temp 25
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
vdd vdd 0 1.8

* NMOS: source and body at 0
vgn gn 0 0
vdn1 dn1 0 0.1
vdn2 dn2 0 0.1
vdn3 dn3 0 0.1
xn1 dn1 gn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=8
xn2 dn2 gn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15
xn3 dn3 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PMOS: source and body at vdd through 0 V ammeters, drain at vdd - |Vds|
vgp gp 0 1.8
vdp dp 0 1.7
vsp1 vdd sp1 0
vsp2 vdd sp2 0
vsp3 vdd sp3 0
xp1 dp gp sp1 vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=8
xp2 dp gp sp2 vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15
xp3 dp gp sp3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
set numdgt=10
* ---- NMOS triode: Vg = 0 .. 2.5 V at Vds = 0.1 V
dc vgn 0 2.5 0.001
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
let nmos_long_wide_beta = gm1 * 1e6 / 0.1
let nmos_short_wide_beta = gm2 * 1e6 / 0.1
let nmos_short_narrow_beta = gm3 * 1e6 / 0.1
let nmos_long_wide_vt_v = vp1 - ip1 / gm1 - 0.1 / 2
let nmos_short_wide_vt_v = vp2 - ip2 / gm2 - 0.1 / 2
let nmos_short_narrow_vt_v = vp3 - ip3 / gm3 - 0.1 / 2
print nmos_long_wide_beta nmos_short_wide_beta nmos_short_narrow_beta
print nmos_long_wide_vt_v nmos_short_wide_vt_v nmos_short_narrow_vt_v
* ---- PMOS triode: Vg = 1.8 .. -0.7 V (|Vgs| = 0 .. 2.5 V), |Vds| = 0.1 V
dc vgp 1.8 -0.7 -0.001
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
let pmos_long_wide_beta = hm1 * 1e6 / 0.1
let pmos_short_wide_beta = hm2 * 1e6 / 0.1
let pmos_short_narrow_beta = hm3 * 1e6 / 0.1
let pmos_long_wide_vt_v = (1.8 - wp1) - jp1 / hm1 - 0.1 / 2
let pmos_short_wide_vt_v = (1.8 - wp2) - jp2 / hm2 - 0.1 / 2
let pmos_short_narrow_vt_v = (1.8 - wp3) - jp3 / hm3 - 0.1 / 2
print pmos_long_wide_beta pmos_short_wide_beta pmos_short_narrow_beta
print pmos_long_wide_vt_v pmos_short_wide_vt_v pmos_short_narrow_vt_v
* ---- ION: operating point at |Vgs| = |Vds| = 1.8 V
alter vgn dc=1.8
alter vdn1 dc=1.8
alter vdn2 dc=1.8
alter vdn3 dc=1.8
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
.endc
.end
