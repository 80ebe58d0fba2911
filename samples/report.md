# Wacor sign-off report (default)

Overall: **PASS**

| section | checks | missed |
|---|---|---|
| radius | 4 | 0 |
| projection | 8 | 0 |
| labels | 10 | 0 |
| playback | 18 | 0 |
| playback_independent | 18 | 0 |
| labels_simulated | 2 | 0 |
| sta_read | 2 | 0 |
| yosys | 2 | 0 |
| kit_median | 10 | 0 |
| reference_tt | 40 | 0 |
| reference_epSS | 40 | 0 |
| offgrid_epSS | 128 | 0 |
| path_epSS | 30 | 0 |
| timing_epSS | 7 | 0 |

## Corners

k = 4; explained variance (first components): 0.449, 0.300, 0.140, 0.068, 0.022, 0.008

| corner | label | radius | Eq. 4 fraction | rule |
|---|---|---|---|---|
| TT | TT | 0.000000000000 | 0.040 | origin |
| SS | SS | 3.000000000000 | 0.410 | eq4 |
| FF | FF | 3.000000000000 | 0.370 | eq4 |
| FS | SS | 3.000000000000 | 0.000 | eq4-tie:eq3 (80 points at fraction 0) |
| SF | FF | 3.000000000000 | 0.000 | eq4-tie:eq3 (80 points at fraction 0) |

## Playback (fitted corners, fresh ngspice run)

- epSS: worst 0.024 of the gate
  - nmos_long_wide_ion_a: +0.01 %
  - nmos_long_wide_beta: -0.02 %
  - nmos_long_wide_vt_v: +0.026 mV
  - nmos_short_wide_ion_a: -0.00 %
  - nmos_short_wide_beta: +0.02 %
  - nmos_short_wide_vt_v: -0.040 mV
  - nmos_short_narrow_ion_a: -0.00 %
  - nmos_short_narrow_beta: +0.00 %
  - nmos_short_narrow_vt_v: -0.011 mV
  - pmos_long_wide_ion_a: +0.00 %
  - pmos_long_wide_beta: -0.00 %
  - pmos_long_wide_vt_v: -0.000 mV
  - pmos_short_wide_ion_a: -0.00 %
  - pmos_short_wide_beta: +0.00 %
  - pmos_short_wide_vt_v: +0.000 mV
  - pmos_short_narrow_ion_a: -0.00 %
  - pmos_short_narrow_beta: -0.00 %
  - pmos_short_narrow_vt_v: +0.002 mV

The `tt` library uses the nominal models (statistical parameters at their means, no fit); against the dies' mean figures (the TT corner) they differ by:
- nmos: worst nmos_short_narrow_vt_v -4.91 mV (information, not a gate)
- pmos: worst pmos_short_wide_vt_v +4.99 mV (information, not a gate)
- epSS, independent deck (wacor/devref.py): worst 0.024 of the gate

## Against the kit's tt tables

| models | netlist | median abs error |
|---|---|---|
| tt | extracted | 6.56 % |
| tt | plain | 15.85 % |
| kit_tt | extracted | 8.49 % |
| kit_tt | plain | 9.20 % |

The kit's tables follow more closely: {'extracted': 'legacy (tt)', 'plain': 'combined (kit_tt)'}

Per arc and table (our tt):

| netlist | cell | arc | table | median | worst |
|---|---|---|---|---|---|
| extracted | nand3_1 | A->Y | cell_rise | +3.11 % | +21.53 % |
| extracted | nand3_1 | A->Y | cell_fall | -8.55 % | -40.83 % |
| extracted | nand3_1 | A->Y | rise_transition | -0.28 % | +8.86 % |
| extracted | nand3_1 | A->Y | fall_transition | -7.54 % | -12.25 % |
| extracted | nand3_1 | B->Y | cell_rise | -1.56 % | +6.96 % |
| extracted | nand3_1 | B->Y | cell_fall | -7.62 % | -12.41 % |
| extracted | nand3_1 | B->Y | rise_transition | -4.07 % | -6.38 % |
| extracted | nand3_1 | B->Y | fall_transition | -7.99 % | -12.48 % |
| extracted | nand3_1 | C->Y | cell_rise | +5.69 % | +17.52 % |
| extracted | nand3_1 | C->Y | cell_fall | -9.97 % | -31.27 % |
| extracted | nand3_1 | C->Y | rise_transition | +3.72 % | +9.60 % |
| extracted | nand3_1 | C->Y | fall_transition | -8.30 % | -12.52 % |
| extracted | inv_8 | A->Y | cell_rise | -8.99 % | -17.99 % |
| extracted | inv_8 | A->Y | cell_fall | -15.08 % | -146.02 % |
| extracted | inv_8 | A->Y | rise_transition | -13.09 % | -19.17 % |
| extracted | inv_8 | A->Y | fall_transition | -10.14 % | -22.36 % |
| plain | nand3_1 | A->Y | cell_rise | -4.32 % | -35.84 % |
| plain | nand3_1 | A->Y | cell_fall | -18.56 % | -124.71 % |
| plain | nand3_1 | A->Y | rise_transition | -10.83 % | -45.50 % |
| plain | nand3_1 | A->Y | fall_transition | -17.09 % | -49.49 % |
| plain | nand3_1 | B->Y | cell_rise | -9.76 % | -34.51 % |
| plain | nand3_1 | B->Y | cell_fall | -19.60 % | -98.70 % |
| plain | nand3_1 | B->Y | rise_transition | -12.08 % | -43.07 % |
| plain | nand3_1 | B->Y | fall_transition | -16.84 % | -49.18 % |
| plain | nand3_1 | C->Y | cell_rise | -0.88 % | -25.01 % |
| plain | nand3_1 | C->Y | cell_fall | -20.73 % | -97.21 % |
| plain | nand3_1 | C->Y | rise_transition | -9.21 % | -33.72 % |
| plain | nand3_1 | C->Y | fall_transition | -17.02 % | -49.22 % |
| plain | inv_8 | A->Y | cell_rise | -16.96 % | -38.29 % |
| plain | inv_8 | A->Y | cell_fall | -22.72 % | -877.69 % |
| plain | inv_8 | A->Y | rise_transition | -19.88 % | -50.09 % |
| plain | inv_8 | A->Y | fall_transition | -22.00 % | -44.53 % |

## Off-grid (epSS)

16 points, 128 checks; worst 0.747 of the allowed error at sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF [x8 inverter class] (class bound for interpolated points, max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) the worst is 1.495 of the allowed error (listed in NOT_YET_MET.md).

## Placed-and-routed path (epSS)

```
path check, corner epSS: ok
  u1 (nand3_1) A^->Yv          load  23.017 fF  delay sta  237.697 spice  237.508 ps ( +0.08 %)  slew sta  255.938 spice  258.298 ps ( -0.91 %)  [lumped C: delay -0.52 %]
  u1 (nand3_1) Av->Y^          load  23.017 fF  delay sta  269.596 spice  269.485 ps ( +0.04 %)  slew sta  291.745 spice  294.254 ps ( -0.85 %)  [lumped C: delay -0.44 %]
  u2 (inv_8) A^->Yv            load   6.520 fF  delay sta   44.622 spice   45.177 ps ( -1.23 %)  slew sta   46.472 spice   46.824 ps ( -0.75 %)  [lumped C: delay -1.50 %]
  u2 (inv_8) Av->Y^            load   6.520 fF  delay sta  114.713 spice  115.677 ps ( -0.83 %)  slew sta   59.072 spice   59.625 ps ( -0.93 %)  [lumped C: delay -0.94 %]
  u3 (nand3_1) A^->Yv          load  24.592 fF  delay sta  234.784 spice  234.610 ps ( +0.07 %)  slew sta  271.431 spice  273.969 ps ( -0.93 %)  [lumped C: delay -0.58 %]
  u3 (nand3_1) Av->Y^          load  24.592 fF  delay sta  255.533 spice  255.460 ps ( +0.03 %)  slew sta  309.602 spice  312.297 ps ( -0.86 %)  [lumped C: delay -0.52 %]
  u4 (inv_8) A^->Yv            load   6.284 fF  delay sta   44.029 spice   44.972 ps ( -2.10 %)  slew sta   47.881 spice   48.399 ps ( -1.07 %)  [lumped C: delay -2.34 %]
  u4 (inv_8) Av->Y^            load   6.284 fF  delay sta  118.670 spice  119.068 ps ( -0.33 %)  slew sta   61.299 spice   61.601 ps ( -0.49 %)  [lumped C: delay -0.43 %]
  u5 (nand3_1) A^->Yv          load  23.322 fF  delay sta  226.094 spice  225.922 ps ( +0.08 %)  slew sta  259.046 spice  261.289 ps ( -0.86 %)  [lumped C: delay -0.53 %]
  u5 (nand3_1) Av->Y^          load  23.322 fF  delay sta  245.947 spice  245.860 ps ( +0.04 %)  slew sta  295.310 spice  297.694 ps ( -0.80 %)  [lumped C: delay -0.47 %]
  u6 (inv_8) A^->Yv            load  21.713 fF  delay sta   70.110 spice   71.373 ps ( -1.77 %)  slew sta   61.366 spice   63.193 ps ( -2.89 %)  [lumped C: delay -3.83 %]
  u6 (inv_8) Av->Y^            load  21.713 fF  delay sta  147.779 spice  149.315 ps ( -1.03 %)  slew sta   78.543 spice   80.784 ps ( -2.77 %)  [lumped C: delay -2.06 %]
  path din^->dout^: sta 1090.012 ps spice 1020.025 ps (+6.86 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 1.88 s, or_read 0.09 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.60 s, or_extract 0.00 s, or_write 0.01 s, sta 0.06 s, spice_arcs 4.57 s, spice_arcs_lumped 4.87 s, spice_path 10.74 s, sdf_readback 0.06 s, total 22.21 s
```

## Sign-off timing, derated (epSS)

setup slack 2.855 ns, hold slack 1.891 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epSS (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 2855.487 ps (din->dout, arrival 1644.513 ps, underated 1590.012 ps; path delay ratio 1.050000: cells 1.050000, nets 1.050009)
  hold slack 1891.478 ps (din->dout, arrival 1391.478 ps, underated 1438.398 ps; path delay ratio 0.950000)
  worst slew 0.3203 ns (limit 1.5), worst load 0.02459 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

## Wall times (s)

| stage | s |
|---|---|
| mc | 3.83 |
| corners | 1.16 |
| fit | 12.08 |
| char | 41.67 |
| liberty | 0.19 |
| signoff | 37.93 |
| signoff: corners_fit_checks | 0.79 |
| signoff: liberty_checks | 0.47 |
| signoff: kit_compare | 0.09 |
| signoff: reference_tt | 0.14 |
| signoff: reference_epSS | 0.14 |
| signoff: offgrid_epSS | 0.18 |
| signoff: path_epSS | 22.21 |
| signoff: timing_epSS | 0.07 |
