* wacor iv deck: Id-Vg (past the supply, see mc.VG_MAX_V) at |Vds| = ${vds_lin_v} V and ION at |Vgs| = |Vds| = ${vdd_v} V
* for the six parametric test devices, many settings (dies or fit shifts) in one run.
* NMOS: source and body at 0, gate gn, drain dn.  PMOS: source and body at 0, gate and
* drain at the NEGATIVE of gn/dn (VCVS gain -1), so one sweep serves both types and
* |Vgs|, |Vds| are the same numbers.  vm_* are 0 V ammeters in each drain.
.include ${model_path}
.temp ${temp_c}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vgn gn 0 dc 0
vdn dn 0 dc ${vds_lin_v}
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1

vm_nmos_long_wide dn d_n1 0
xnmos_long_wide d_n1 gn 0 0 ${nmos_cell} w=${nmos_long_wide_w} l=${nmos_long_wide_l}
vm_nmos_short_wide dn d_n2 0
xnmos_short_wide d_n2 gn 0 0 ${nmos_cell} w=${nmos_short_wide_w} l=${nmos_short_wide_l}
vm_nmos_short_narrow dn d_n3 0
xnmos_short_narrow d_n3 gn 0 0 ${nmos_cell} w=${nmos_short_narrow_w} l=${nmos_short_narrow_l}

vm_pmos_long_wide dp d_p1 0
xpmos_long_wide d_p1 gp 0 0 ${pmos_cell} w=${pmos_long_wide_w} l=${pmos_long_wide_l}
vm_pmos_short_wide dp d_p2 0
xpmos_short_wide d_p2 gp 0 0 ${pmos_cell} w=${pmos_short_wide_w} l=${pmos_short_wide_l}
vm_pmos_short_narrow dp d_p3 0
xpmos_short_narrow d_p3 gp 0 0 ${pmos_cell} w=${pmos_short_narrow_w} l=${pmos_short_narrow_l}

.control
set wr_singlescale
set numdgt=15
${control}
.endc
.end
