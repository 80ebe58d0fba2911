# Wacor sign-off report (default)

Overall: **PASS**

| section | checks | missed |
|---|---|---|
| radius | 4 | 0 |
| projection | 8 | 0 |
| labels | 10 | 0 |
| playback | 72 | 0 |
| playback_independent | 72 | 0 |
| labels_simulated | 8 | 0 |
| sta_read | 5 | 0 |
| yosys | 5 | 0 |
| kit_median | 10 | 0 |
| reference_tt | 40 | 0 |
| reference_epSS | 40 | 0 |
| reference_epFF | 40 | 0 |
| reference_epFS | 40 | 0 |
| reference_epSF | 40 | 0 |
| corner_order | 32 | 0 |
| offgrid_tt | 128 | 0 |
| path_tt | 30 | 0 |
| timing_tt | 7 | 0 |
| offgrid_epSS | 128 | 0 |
| path_epSS | 30 | 0 |
| timing_epSS | 7 | 0 |
| offgrid_epFF | 128 | 0 |
| path_epFF | 30 | 0 |
| timing_epFF | 7 | 0 |
| offgrid_epFS | 128 | 0 |
| path_epFS | 30 | 0 |
| timing_epFS | 7 | 0 |
| offgrid_epSF | 128 | 0 |
| path_epSF | 30 | 0 |
| timing_epSF | 7 | 0 |
| mcmm | 13 | 0 |

## Corners

k = 7 (k_total 4 for the total variance, k_skew 7 for the NMOS/PMOS short/wide ION mismatch); explained variance (first components): 0.449, 0.300, 0.140, 0.068, 0.022, 0.008, 0.006, 0.003, 0.002

| corner | label | radius | NMOS ION | PMOS ION | Eq. 4 (18 figures) | Eq. 4 (rule's figures) | rule |
|---|---|---|---|---|---|---|---|
| TT | TT | 0.000000000000 | +0.00 % | +0.00 % | 0.040 | 0.040 | origin |
| SS | SS | 3.000000000000 | -8.54 % | -14.23 % | 0.410 | 0.410 | eq4 |
| FF | FF | 3.000000000000 | +9.59 % | +13.92 % | 0.380 | 0.380 | eq4-tie:eq3 (2 points at fraction 0.38) |
| FS | FS | 3.000000000000 | +4.07 % | -9.09 % | 0.000 | 0.590 | eq4[short_wide ION pair] of 145 FS points |
| SF | SF | 3.000000000000 | -4.07 % | +9.09 % | 0.000 | 0.600 | eq4[short_wide ION pair] of 145 SF points |

Labels at cell level: 32 delay tables (points with tt delay > 5 ps), least margin +2.32 % on the label's side of tt, 0 missed.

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
- epFF: worst 0.027 of the gate
  - nmos_long_wide_ion_a: -0.00 %
  - nmos_long_wide_beta: +0.01 %
  - nmos_long_wide_vt_v: -0.011 mV
  - nmos_short_wide_ion_a: +0.01 %
  - nmos_short_wide_beta: -0.03 %
  - nmos_short_wide_vt_v: +0.002 mV
  - nmos_short_narrow_ion_a: -0.03 %
  - nmos_short_narrow_beta: +0.01 %
  - nmos_short_narrow_vt_v: +0.035 mV
  - pmos_long_wide_ion_a: +0.00 %
  - pmos_long_wide_beta: +0.01 %
  - pmos_long_wide_vt_v: +0.003 mV
  - pmos_short_wide_ion_a: +0.01 %
  - pmos_short_wide_beta: -0.02 %
  - pmos_short_wide_vt_v: +0.004 mV
  - pmos_short_narrow_ion_a: -0.01 %
  - pmos_short_narrow_beta: +0.01 %
  - pmos_short_narrow_vt_v: -0.002 mV
- epFS: worst 0.041 of the gate
  - nmos_long_wide_ion_a: +0.00 %
  - nmos_long_wide_beta: -0.00 %
  - nmos_long_wide_vt_v: +0.001 mV
  - nmos_short_wide_ion_a: +0.03 %
  - nmos_short_wide_beta: -0.04 %
  - nmos_short_wide_vt_v: +0.014 mV
  - nmos_short_narrow_ion_a: -0.04 %
  - nmos_short_narrow_beta: +0.04 %
  - nmos_short_narrow_vt_v: -0.009 mV
  - pmos_long_wide_ion_a: +0.00 %
  - pmos_long_wide_beta: +0.00 %
  - pmos_long_wide_vt_v: +0.000 mV
  - pmos_short_wide_ion_a: +0.00 %
  - pmos_short_wide_beta: -0.00 %
  - pmos_short_wide_vt_v: +0.001 mV
  - pmos_short_narrow_ion_a: -0.00 %
  - pmos_short_narrow_beta: +0.00 %
  - pmos_short_narrow_vt_v: -0.000 mV
- epSF: worst 0.002 of the gate
  - nmos_long_wide_ion_a: +0.00 %
  - nmos_long_wide_beta: -0.00 %
  - nmos_long_wide_vt_v: +0.002 mV
  - nmos_short_wide_ion_a: -0.00 %
  - nmos_short_wide_beta: +0.00 %
  - nmos_short_wide_vt_v: -0.002 mV
  - nmos_short_narrow_ion_a: -0.00 %
  - nmos_short_narrow_beta: +0.00 %
  - nmos_short_narrow_vt_v: -0.000 mV
  - pmos_long_wide_ion_a: +0.00 %
  - pmos_long_wide_beta: -0.00 %
  - pmos_long_wide_vt_v: -0.000 mV
  - pmos_short_wide_ion_a: -0.00 %
  - pmos_short_wide_beta: +0.00 %
  - pmos_short_wide_vt_v: +0.000 mV
  - pmos_short_narrow_ion_a: -0.00 %
  - pmos_short_narrow_beta: -0.00 %
  - pmos_short_narrow_vt_v: +0.001 mV

The `tt` library uses the nominal models (statistical parameters at their means, no fit); against the dies' mean figures (the TT corner) they differ by:
- nmos: worst nmos_short_narrow_vt_v -4.91 mV (information, not a gate)
- pmos: worst pmos_short_wide_vt_v +4.99 mV (information, not a gate)
- epSS, independent deck (wacor/signoff/refs/devref.py): worst 0.024 of the gate
- epFF, independent deck (wacor/signoff/refs/devref.py): worst 0.027 of the gate
- epFS, independent deck (wacor/signoff/refs/devref.py): worst 0.041 of the gate
- epSF, independent deck (wacor/signoff/refs/devref.py): worst 0.002 of the gate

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

## Off-grid (tt)

16 points, 128 checks; worst 0.819 of the allowed error at sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF [x8 inverter class] (class bound for interpolated points, max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) the worst is 1.639 of the allowed error (listed in NOT_YET_MET.md).

## Placed-and-routed path (tt)

```
path check, corner tt: ok
  u1 (nand3_1) A^->Yv          load  22.917 fF  delay sta  197.174 spice  197.020 ps ( +0.08 %)  slew sta  209.494 spice  211.275 ps ( -0.84 %)  [lumped C: delay -0.45 %]
  u1 (nand3_1) Av->Y^          load  22.917 fF  delay sta  224.461 spice  224.347 ps ( +0.05 %)  slew sta  235.757 spice  237.648 ps ( -0.80 %)  [lumped C: delay -0.37 %]
  u2 (inv_8) A^->Yv            load   6.191 fF  delay sta   28.373 spice   29.119 ps ( -2.56 %)  slew sta   37.773 spice   38.220 ps ( -1.17 %)  [lumped C: delay -2.84 %]
  u2 (inv_8) Av->Y^            load   6.191 fF  delay sta   86.490 spice   88.088 ps ( -1.81 %)  slew sta   47.896 spice   48.920 ps ( -2.09 %)  [lumped C: delay -1.91 %]
  u3 (nand3_1) A^->Yv          load  24.634 fF  delay sta  190.371 spice  190.242 ps ( +0.07 %)  slew sta  223.371 spice  225.295 ps ( -0.85 %)  [lumped C: delay -0.53 %]
  u3 (nand3_1) Av->Y^          load  24.634 fF  delay sta  205.968 spice  205.901 ps ( +0.03 %)  slew sta  251.544 spice  253.594 ps ( -0.81 %)  [lumped C: delay -0.48 %]
  u4 (inv_8) A^->Yv            load   5.997 fF  delay sta   28.091 spice   28.602 ps ( -1.79 %)  slew sta   39.299 spice   39.626 ps ( -0.82 %)  [lumped C: delay -2.03 %]
  u4 (inv_8) Av->Y^            load   5.997 fF  delay sta   89.389 spice   90.878 ps ( -1.64 %)  slew sta   49.688 spice   50.661 ps ( -1.92 %)  [lumped C: delay -1.72 %]
  u5 (nand3_1) A^->Yv          load  23.442 fF  delay sta  183.716 spice  183.595 ps ( +0.07 %)  slew sta  213.842 spice  215.520 ps ( -0.78 %)  [lumped C: delay -0.48 %]
  u5 (nand3_1) Av->Y^          load  23.442 fF  delay sta  198.899 spice  198.825 ps ( +0.04 %)  slew sta  240.681 spice  242.471 ps ( -0.74 %)  [lumped C: delay -0.42 %]
  u6 (inv_8) A^->Yv            load  21.240 fF  delay sta   49.321 spice   50.639 ps ( -2.60 %)  slew sta   50.860 spice   52.453 ps ( -3.04 %)  [lumped C: delay -4.59 %]
  u6 (inv_8) Av->Y^            load  21.240 fF  delay sta  113.850 spice  116.432 ps ( -2.22 %)  slew sta   64.694 spice   67.331 ps ( -3.92 %)  [lumped C: delay -3.13 %]
  path din^->dout^: sta 868.494 ps spice 816.079 ps (+6.42 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.17 s, or_read 0.11 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.01 s, or_route 1.78 s, or_extract 0.00 s, or_write 0.01 s, sta 0.12 s, spice_arcs 3.74 s, spice_arcs_lumped 3.88 s, spice_path 8.99 s, sdf_readback 0.07 s, total 19.00 s
```

## Sign-off timing, derated (tt)

setup slack 3.088 ns, hold slack 1.703 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner tt (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3088.082 ps (din->dout, arrival 1411.918 ps, underated 1368.494 ps; path delay ratio 1.050000: cells 1.050000, nets 1.050004)
  hold slack 1703.443 ps (din->dout, arrival 1203.443 ps, underated 1240.466 ps; path delay ratio 0.950000)
  worst slew 0.2606 ns (limit 1.5), worst load 0.02463 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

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
  timings: pnr_wall 2.02 s, or_read 0.13 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.66 s, or_extract 0.01 s, or_write 0.01 s, sta 0.12 s, spice_arcs 4.23 s, spice_arcs_lumped 3.92 s, spice_path 8.99 s, sdf_readback 0.07 s, total 19.37 s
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

## Off-grid (epFF)

16 points, 128 checks; worst 0.919 of the allowed error at sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF [x8 inverter class] (class bound for interpolated points, max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) the worst is 1.839 of the allowed error (listed in NOT_YET_MET.md).

## Placed-and-routed path (epFF)

```
path check, corner epFF: ok
  u1 (nand3_1) A^->Yv          load  23.088 fF  delay sta  167.638 spice  167.499 ps ( +0.08 %)  slew sta  177.797 spice  178.920 ps ( -0.63 %)  [lumped C: delay -0.39 %]
  u1 (nand3_1) Av->Y^          load  23.088 fF  delay sta  196.217 spice  196.108 ps ( +0.06 %)  slew sta  202.334 spice  203.816 ps ( -0.73 %)  [lumped C: delay -0.32 %]
  u2 (inv_8) A^->Yv            load   6.025 fF  delay sta   15.476 spice   16.371 ps ( -5.47 %)  slew sta   32.545 spice   33.089 ps ( -1.64 %)  [lumped C: delay -5.80 %]
  u2 (inv_8) Av->Y^            load   6.025 fF  delay sta   68.819 spice   70.016 ps ( -1.71 %)  slew sta   40.360 spice   41.423 ps ( -2.57 %)  [lumped C: delay -1.80 %]
  u3 (nand3_1) A^->Yv          load  24.343 fF  delay sta  156.089 spice  155.975 ps ( +0.07 %)  slew sta  186.014 spice  187.564 ps ( -0.83 %)  [lumped C: delay -0.50 %]
  u3 (nand3_1) Av->Y^          load  24.343 fF  delay sta  172.504 spice  172.439 ps ( +0.04 %)  slew sta  212.116 spice  213.764 ps ( -0.77 %)  [lumped C: delay -0.45 %]
  u4 (inv_8) A^->Yv            load   5.924 fF  delay sta   14.917 spice   15.767 ps ( -5.39 %)  slew sta   33.470 spice   33.992 ps ( -1.54 %)  [lumped C: delay -5.74 %]
  u4 (inv_8) Av->Y^            load   5.924 fF  delay sta   70.358 spice   71.603 ps ( -1.74 %)  slew sta   41.292 spice   42.408 ps ( -2.63 %)  [lumped C: delay -1.83 %]
  u5 (nand3_1) A^->Yv          load  23.337 fF  delay sta  151.308 spice  151.200 ps ( +0.07 %)  slew sta  179.272 spice  180.626 ps ( -0.75 %)  [lumped C: delay -0.45 %]
  u5 (nand3_1) Av->Y^          load  23.337 fF  delay sta  167.380 spice  167.310 ps ( +0.04 %)  slew sta  204.323 spice  205.764 ps ( -0.70 %)  [lumped C: delay -0.39 %]
  u6 (inv_8) A^->Yv            load  20.394 fF  delay sta   32.205 spice   33.862 ps ( -4.89 %)  slew sta   43.430 spice   45.103 ps ( -3.71 %)  [lumped C: delay -6.95 %]
  u6 (inv_8) Av->Y^            load  20.394 fF  delay sta   90.214 spice   92.550 ps ( -2.52 %)  slew sta   54.717 spice   57.169 ps ( -4.29 %)  [lumped C: delay -3.34 %]
  path din^->dout^: sta 710.157 ps spice 667.959 ps (+6.32 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.02 s, or_read 0.10 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.68 s, or_extract 0.01 s, or_write 0.02 s, sta 0.07 s, spice_arcs 3.64 s, spice_arcs_lumped 3.86 s, spice_path 7.81 s, sdf_readback 0.07 s, total 17.49 s
```

## Sign-off timing, derated (epFF)

setup slack 3.254 ns, hold slack 1.574 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epFF (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3254.335 ps (din->dout, arrival 1245.665 ps, underated 1210.157 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049976)
  hold slack 1574.009 ps (din->dout, arrival 1074.009 ps, underated 1104.220 ps; path delay ratio 0.950000)
  worst slew 0.2205 ns (limit 1.5), worst load 0.02434 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

## Off-grid (epFS)

16 points, 128 checks; worst 0.958 of the allowed error at sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF [x8 inverter class] (class bound for interpolated points, max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) the worst is 1.916 of the allowed error (listed in NOT_YET_MET.md).

## Placed-and-routed path (epFS)

```
path check, corner epFS: ok
  u1 (nand3_1) A^->Yv          load  22.982 fF  delay sta  174.900 spice  174.728 ps ( +0.10 %)  slew sta  186.731 spice  188.442 ps ( -0.91 %)  [lumped C: delay -0.50 %]
  u1 (nand3_1) Av->Y^          load  22.982 fF  delay sta  233.183 spice  233.047 ps ( +0.06 %)  slew sta  243.130 spice  245.008 ps ( -0.77 %)  [lumped C: delay -0.36 %]
  u2 (inv_8) A^->Yv            load   6.200 fF  delay sta   12.670 spice   13.219 ps ( -4.15 %)  slew sta   37.897 spice   38.261 ps ( -0.95 %)  [lumped C: delay -4.76 %]
  u2 (inv_8) Av->Y^            load   6.200 fF  delay sta   86.138 spice   87.628 ps ( -1.70 %)  slew sta   43.310 spice   44.395 ps ( -2.44 %)  [lumped C: delay -1.80 %]
  u3 (nand3_1) A^->Yv          load  24.699 fF  delay sta  166.902 spice  166.749 ps ( +0.09 %)  slew sta  198.934 spice  200.901 ps ( -0.98 %)  [lumped C: delay -0.59 %]
  u3 (nand3_1) Av->Y^          load  24.699 fF  delay sta  214.853 spice  214.770 ps ( +0.04 %)  slew sta  259.370 spice  261.406 ps ( -0.78 %)  [lumped C: delay -0.47 %]
  u4 (inv_8) A^->Yv            load   6.005 fF  delay sta   11.424 spice   11.713 ps ( -2.47 %)  slew sta   39.414 spice   39.636 ps ( -0.56 %)  [lumped C: delay -3.07 %]
  u4 (inv_8) Av->Y^            load   6.005 fF  delay sta   89.083 spice   90.612 ps ( -1.69 %)  slew sta   44.737 spice   45.856 ps ( -2.44 %)  [lumped C: delay -1.77 %]
  u5 (nand3_1) A^->Yv          load  23.508 fF  delay sta  160.981 spice  160.840 ps ( +0.09 %)  slew sta  190.494 spice  192.209 ps ( -0.89 %)  [lumped C: delay -0.53 %]
  u5 (nand3_1) Av->Y^          load  23.508 fF  delay sta  207.458 spice  207.367 ps ( +0.04 %)  slew sta  248.194 spice  249.971 ps ( -0.71 %)  [lumped C: delay -0.42 %]
  u6 (inv_8) A^->Yv            load  21.240 fF  delay sta   33.315 spice   34.354 ps ( -3.03 %)  slew sta   51.167 spice   52.625 ps ( -2.77 %)  [lumped C: delay -5.92 %]
  u6 (inv_8) Av->Y^            load  21.240 fF  delay sta  111.167 spice  113.700 ps ( -2.23 %)  slew sta   59.115 spice   61.895 ps ( -4.49 %)  [lumped C: delay -3.17 %]
  path din^->dout^: sta 796.688 ps spice 752.273 ps (+5.90 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.27 s, or_read 0.12 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.94 s, or_extract 0.00 s, or_write 0.01 s, sta 0.12 s, spice_arcs 4.04 s, spice_arcs_lumped 3.82 s, spice_path 7.38 s, sdf_readback 0.07 s, total 17.73 s
```

## Sign-off timing, derated (epFS)

setup slack 3.163 ns, hold slack 1.684 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epFS (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3163.478 ps (din->dout, arrival 1336.522 ps, underated 1296.688 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049987)
  hold slack 1684.464 ps (din->dout, arrival 1184.464 ps, underated 1220.489 ps; path delay ratio 0.950000)
  worst slew 0.2706 ns (limit 1.5), worst load 0.0247 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

## Off-grid (epSF)

16 points, 128 checks; worst 0.712 of the allowed error at sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF [x8 inverter class] (class bound for interpolated points, max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) the worst is 1.423 of the allowed error (listed in NOT_YET_MET.md).

## Placed-and-routed path (epSF)

```
path check, corner epSF: ok
  u1 (nand3_1) A^->Yv          load  22.872 fF  delay sta  224.783 spice  224.646 ps ( +0.06 %)  slew sta  238.713 spice  240.442 ps ( -0.72 %)  [lumped C: delay -0.40 %]
  u1 (nand3_1) Av->Y^          load  22.872 fF  delay sta  215.936 spice  215.848 ps ( +0.04 %)  slew sta  229.187 spice  231.095 ps ( -0.83 %)  [lumped C: delay -0.38 %]
  u2 (inv_8) A^->Yv            load   6.186 fF  delay sta   44.056 spice   44.975 ps ( -2.04 %)  slew sta   37.839 spice   38.346 ps ( -1.32 %)  [lumped C: delay -2.22 %]
  u2 (inv_8) Av->Y^            load   6.186 fF  delay sta   86.657 spice   87.959 ps ( -1.48 %)  slew sta   53.870 spice   54.636 ps ( -1.40 %)  [lumped C: delay -1.58 %]
  u3 (nand3_1) A^->Yv          load  24.589 fF  delay sta  220.207 spice  220.109 ps ( +0.04 %)  slew sta  254.575 spice  256.453 ps ( -0.73 %)  [lumped C: delay -0.47 %]
  u3 (nand3_1) Av->Y^          load  24.589 fF  delay sta  197.441 spice  197.395 ps ( +0.02 %)  slew sta  244.559 spice  246.629 ps ( -0.84 %)  [lumped C: delay -0.48 %]
  u4 (inv_8) A^->Yv            load   5.992 fF  delay sta   44.751 spice   45.463 ps ( -1.57 %)  slew sta   39.377 spice   39.786 ps ( -1.03 %)  [lumped C: delay -1.72 %]
  u4 (inv_8) Av->Y^            load   5.992 fF  delay sta   89.467 spice   90.431 ps ( -1.07 %)  slew sta   56.095 spice   56.695 ps ( -1.06 %)  [lumped C: delay -1.15 %]
  u5 (nand3_1) A^->Yv          load  23.397 fF  delay sta  212.636 spice  212.532 ps ( +0.05 %)  slew sta  243.661 spice  245.299 ps ( -0.67 %)  [lumped C: delay -0.42 %]
  u5 (nand3_1) Av->Y^          load  23.397 fF  delay sta  190.690 spice  190.638 ps ( +0.03 %)  slew sta  233.984 spice  235.790 ps ( -0.77 %)  [lumped C: delay -0.43 %]
  u6 (inv_8) A^->Yv            load  21.240 fF  delay sta   65.334 spice   66.877 ps ( -2.31 %)  slew sta   50.862 spice   52.563 ps ( -3.24 %)  [lumped C: delay -3.82 %]
  u6 (inv_8) Av->Y^            load  21.240 fF  delay sta  116.918 spice  119.007 ps ( -1.76 %)  slew sta   72.022 spice   74.253 ps ( -3.00 %)  [lumped C: delay -2.63 %]
  path din^->dout^: sta 958.164 ps spice 896.437 ps (+6.89 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.07 s, or_read 0.13 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.72 s, or_extract 0.00 s, or_write 0.01 s, sta 0.07 s, spice_arcs 4.09 s, spice_arcs_lumped 4.03 s, spice_path 10.08 s, sdf_readback 0.07 s, total 20.44 s
```

## Sign-off timing, derated (epSF)

setup slack 2.994 ns, hold slack 1.724 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epSF (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 2993.928 ps (din->dout, arrival 1506.072 ps, underated 1458.164 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049998)
  hold slack 1723.685 ps (din->dout, arrival 1223.685 ps, underated 1261.774 ps; path delay ratio 0.950000)
  worst slew 0.2542 ns (limit 1.5), worst load 0.02459 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

## Multi-corner STA (one OpenSTA session, every corner)

worst setup slack 2.855 ns at epSS, worst hold slack 1.574 ns at epFF

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| epFF | 3.2543 | 1.5740 |
| epFS | 3.1635 | 1.6845 |
| epSF | 2.9939 | 1.7237 |
| epSS | 2.8555 | 1.8915 |
| tt | 3.0881 | 1.7034 |

## Wall times (s)

| stage | s |
|---|---|
| mc | 6.06 |
| corners | 1.23 |
| fit | 24.97 |
| char | 96.42 |
| liberty | 0.27 |
| signoff: corners_fit_checks | 3.48 |
| signoff: liberty_checks | 1.52 |
| signoff: kit_compare | 0.13 |
| signoff: reference_tt | 4.32 |
| signoff: reference_epSS | 4.12 |
| signoff: reference_epFF | 3.19 |
| signoff: reference_epFS | 4.02 |
| signoff: reference_epSF | 3.62 |
| signoff: corner_order | 0.07 |
| signoff: offgrid_tt | 8.32 |
| signoff: path_tt | 19.01 |
| signoff: timing_tt | 0.07 |
| signoff: offgrid_epSS | 8.28 |
| signoff: path_epSS | 19.37 |
| signoff: timing_epSS | 0.07 |
| signoff: offgrid_epFF | 7.66 |
| signoff: path_epFF | 17.49 |
| signoff: timing_epFF | 0.07 |
| signoff: offgrid_epFS | 8.02 |
| signoff: path_epFS | 17.73 |
| signoff: timing_epFS | 0.07 |
| signoff: offgrid_epSF | 8.45 |
| signoff: path_epSF | 20.44 |
| signoff: timing_epSF | 0.07 |
| signoff: mcmm | 0.47 |
