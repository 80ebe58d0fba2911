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

k = 5 (k_total 4 for the total variance, k_skew 5 for the NMOS/PMOS short/wide ION mismatch); explained variance (first components): 0.449, 0.300, 0.140, 0.068, 0.022, 0.008, 0.006

| corner | label | radius | NMOS ION | PMOS ION | Eq. 4 (18 figures) | Eq. 4 (rule's figures) | rule |
|---|---|---|---|---|---|---|---|
| TT | TT | 0.000000000000 | +0.11 % | +1.45 % | 0.040 | 0.040 | origin |
| SS | SS | 3.000000000000 | -8.44 % | -12.99 % | 0.410 | 0.410 | eq4 |
| FF | FF | 3.000000000000 | +9.71 % | +15.57 % | 0.380 | 0.380 | eq4-tie:eq3 (2 points at fraction 0.38) |
| FS | FS | 3.000000000000 | +4.02 % | -4.42 % | 0.000 | 0.350 | eq4[short ION, both geometries] of 4 FS points |
| SF | SF | 3.000000000000 | -2.27 % | +9.61 % | 0.000 | 0.400 | eq4[short ION, both geometries] of 5 SF points |

Labels at cell level: 32 delay tables (points with tt delay > 5 ps), least margin +4.38 % on the label's side of tt, 0 missed.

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
  - pmos_short_narrow_vt_v: +0.001 mV
- epFF: worst 0.016 of the gate
  - nmos_long_wide_ion_a: -0.00 %
  - nmos_long_wide_beta: +0.01 %
  - nmos_long_wide_vt_v: -0.011 mV
  - nmos_short_wide_ion_a: +0.00 %
  - nmos_short_wide_beta: -0.01 %
  - nmos_short_wide_vt_v: -0.002 mV
  - nmos_short_narrow_ion_a: -0.01 %
  - nmos_short_narrow_beta: +0.00 %
  - nmos_short_narrow_vt_v: +0.033 mV
  - pmos_long_wide_ion_a: +0.00 %
  - pmos_long_wide_beta: +0.01 %
  - pmos_long_wide_vt_v: +0.002 mV
  - pmos_short_wide_ion_a: +0.00 %
  - pmos_short_wide_beta: -0.01 %
  - pmos_short_wide_vt_v: +0.001 mV
  - pmos_short_narrow_ion_a: -0.00 %
  - pmos_short_narrow_beta: +0.00 %
  - pmos_short_narrow_vt_v: +0.001 mV
- epFS: worst 0.004 of the gate
  - nmos_long_wide_ion_a: -0.00 %
  - nmos_long_wide_beta: +0.00 %
  - nmos_long_wide_vt_v: -0.000 mV
  - nmos_short_wide_ion_a: +0.00 %
  - nmos_short_wide_beta: -0.00 %
  - nmos_short_wide_vt_v: +0.000 mV
  - nmos_short_narrow_ion_a: -0.00 %
  - nmos_short_narrow_beta: +0.00 %
  - nmos_short_narrow_vt_v: +0.001 mV
  - pmos_long_wide_ion_a: +0.00 %
  - pmos_long_wide_beta: -0.00 %
  - pmos_long_wide_vt_v: -0.001 mV
  - pmos_short_wide_ion_a: -0.00 %
  - pmos_short_wide_beta: +0.00 %
  - pmos_short_wide_vt_v: +0.004 mV
  - pmos_short_narrow_ion_a: -0.00 %
  - pmos_short_narrow_beta: +0.00 %
  - pmos_short_narrow_vt_v: +0.005 mV
- epSF: worst 0.030 of the gate
  - nmos_long_wide_ion_a: +0.01 %
  - nmos_long_wide_beta: -0.03 %
  - nmos_long_wide_vt_v: +0.029 mV
  - nmos_short_wide_ion_a: -0.00 %
  - nmos_short_wide_beta: +0.03 %
  - nmos_short_wide_vt_v: -0.036 mV
  - nmos_short_narrow_ion_a: -0.00 %
  - nmos_short_narrow_beta: +0.00 %
  - nmos_short_narrow_vt_v: -0.007 mV
  - pmos_long_wide_ion_a: +0.00 %
  - pmos_long_wide_beta: +0.00 %
  - pmos_long_wide_vt_v: +0.000 mV
  - pmos_short_wide_ion_a: -0.00 %
  - pmos_short_wide_beta: -0.00 %
  - pmos_short_wide_vt_v: +0.001 mV
  - pmos_short_narrow_ion_a: -0.00 %
  - pmos_short_narrow_beta: +0.00 %
  - pmos_short_narrow_vt_v: +0.002 mV

The `tt` library uses the nominal models (statistical parameters at their means, no fit); against the dies' mean figures (the TT corner) they differ by:
- nmos: worst nmos_short_narrow_vt_v -4.91 mV (information, not a gate)
- pmos: worst pmos_short_wide_vt_v +4.99 mV (information, not a gate)
- epSS, independent deck (wacor/signoff/refs/devref.py): worst 0.024 of the gate
- epFF, independent deck (wacor/signoff/refs/devref.py): worst 0.017 of the gate
- epFS, independent deck (wacor/signoff/refs/devref.py): worst 0.004 of the gate
- epSF, independent deck (wacor/signoff/refs/devref.py): worst 0.030 of the gate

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
  u1 (nand3_1) A^->Yv          load  22.917 fF  delay sta  197.174 spice  197.023 ps ( +0.08 %)  slew sta  209.494 spice  211.276 ps ( -0.84 %)  [lumped C: delay -0.46 %]
  u1 (nand3_1) Av->Y^          load  22.917 fF  delay sta  224.461 spice  224.347 ps ( +0.05 %)  slew sta  235.757 spice  237.645 ps ( -0.79 %)  [lumped C: delay -0.37 %]
  u2 (inv_8) A^->Yv            load   6.191 fF  delay sta   28.373 spice   29.120 ps ( -2.56 %)  slew sta   37.773 spice   38.219 ps ( -1.17 %)  [lumped C: delay -2.84 %]
  u2 (inv_8) Av->Y^            load   6.191 fF  delay sta   86.490 spice   88.089 ps ( -1.81 %)  slew sta   47.896 spice   48.920 ps ( -2.09 %)  [lumped C: delay -1.91 %]
  u3 (nand3_1) A^->Yv          load  24.634 fF  delay sta  190.371 spice  190.247 ps ( +0.07 %)  slew sta  223.371 spice  225.295 ps ( -0.85 %)  [lumped C: delay -0.54 %]
  u3 (nand3_1) Av->Y^          load  24.634 fF  delay sta  205.968 spice  205.899 ps ( +0.03 %)  slew sta  251.544 spice  253.591 ps ( -0.81 %)  [lumped C: delay -0.48 %]
  u4 (inv_8) A^->Yv            load   5.997 fF  delay sta   28.091 spice   28.602 ps ( -1.79 %)  slew sta   39.299 spice   39.625 ps ( -0.82 %)  [lumped C: delay -2.04 %]
  u4 (inv_8) Av->Y^            load   5.997 fF  delay sta   89.389 spice   90.878 ps ( -1.64 %)  slew sta   49.688 spice   50.660 ps ( -1.92 %)  [lumped C: delay -1.72 %]
  u5 (nand3_1) A^->Yv          load  23.442 fF  delay sta  183.716 spice  183.599 ps ( +0.06 %)  slew sta  213.842 spice  215.520 ps ( -0.78 %)  [lumped C: delay -0.48 %]
  u5 (nand3_1) Av->Y^          load  23.442 fF  delay sta  198.899 spice  198.824 ps ( +0.04 %)  slew sta  240.681 spice  242.468 ps ( -0.74 %)  [lumped C: delay -0.42 %]
  u6 (inv_8) A^->Yv            load  21.240 fF  delay sta   49.321 spice   50.640 ps ( -2.60 %)  slew sta   50.860 spice   52.453 ps ( -3.04 %)  [lumped C: delay -4.59 %]
  u6 (inv_8) Av->Y^            load  21.240 fF  delay sta  113.850 spice  116.433 ps ( -2.22 %)  slew sta   64.694 spice   67.330 ps ( -3.92 %)  [lumped C: delay -3.13 %]
  path din^->dout^: sta 868.494 ps spice 816.072 ps (+6.42 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 1.97 s, or_read 0.10 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.61 s, or_extract 0.01 s, or_write 0.02 s, sta 0.12 s, spice_arcs 3.74 s, spice_arcs_lumped 3.59 s, spice_path 8.13 s, sdf_readback 0.07 s, total 17.64 s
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
  u1 (nand3_1) A^->Yv          load  23.017 fF  delay sta  237.697 spice  237.512 ps ( +0.08 %)  slew sta  255.938 spice  258.298 ps ( -0.91 %)  [lumped C: delay -0.53 %]
  u1 (nand3_1) Av->Y^          load  23.017 fF  delay sta  269.596 spice  269.485 ps ( +0.04 %)  slew sta  291.745 spice  294.252 ps ( -0.85 %)  [lumped C: delay -0.44 %]
  u2 (inv_8) A^->Yv            load   6.520 fF  delay sta   44.622 spice   45.177 ps ( -1.23 %)  slew sta   46.472 spice   46.824 ps ( -0.75 %)  [lumped C: delay -1.50 %]
  u2 (inv_8) Av->Y^            load   6.520 fF  delay sta  114.713 spice  115.677 ps ( -0.83 %)  slew sta   59.072 spice   59.625 ps ( -0.93 %)  [lumped C: delay -0.94 %]
  u3 (nand3_1) A^->Yv          load  24.592 fF  delay sta  234.784 spice  234.613 ps ( +0.07 %)  slew sta  271.431 spice  273.969 ps ( -0.93 %)  [lumped C: delay -0.58 %]
  u3 (nand3_1) Av->Y^          load  24.592 fF  delay sta  255.533 spice  255.458 ps ( +0.03 %)  slew sta  309.602 spice  312.294 ps ( -0.86 %)  [lumped C: delay -0.52 %]
  u4 (inv_8) A^->Yv            load   6.284 fF  delay sta   44.029 spice   44.972 ps ( -2.10 %)  slew sta   47.881 spice   48.398 ps ( -1.07 %)  [lumped C: delay -2.34 %]
  u4 (inv_8) Av->Y^            load   6.284 fF  delay sta  118.670 spice  119.068 ps ( -0.33 %)  slew sta   61.299 spice   61.601 ps ( -0.49 %)  [lumped C: delay -0.43 %]
  u5 (nand3_1) A^->Yv          load  23.322 fF  delay sta  226.094 spice  225.925 ps ( +0.07 %)  slew sta  259.046 spice  261.289 ps ( -0.86 %)  [lumped C: delay -0.53 %]
  u5 (nand3_1) Av->Y^          load  23.322 fF  delay sta  245.947 spice  245.861 ps ( +0.04 %)  slew sta  295.310 spice  297.692 ps ( -0.80 %)  [lumped C: delay -0.47 %]
  u6 (inv_8) A^->Yv            load  21.713 fF  delay sta   70.110 spice   71.376 ps ( -1.77 %)  slew sta   61.366 spice   63.190 ps ( -2.89 %)  [lumped C: delay -3.83 %]
  u6 (inv_8) Av->Y^            load  21.713 fF  delay sta  147.779 spice  149.316 ps ( -1.03 %)  slew sta   78.543 spice   80.784 ps ( -2.77 %)  [lumped C: delay -2.06 %]
  path din^->dout^: sta 1090.012 ps spice 1020.008 ps (+6.86 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.02 s, or_read 0.12 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.65 s, or_extract 0.01 s, or_write 0.02 s, sta 0.07 s, spice_arcs 3.63 s, spice_arcs_lumped 3.85 s, spice_path 8.68 s, sdf_readback 0.07 s, total 18.34 s
```

## Sign-off timing, derated (epSS)

setup slack 2.855 ns, hold slack 1.891 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epSS (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 2855.487 ps (din->dout, arrival 1644.513 ps, underated 1590.012 ps; path delay ratio 1.050000: cells 1.050000, nets 1.050009)
  hold slack 1891.479 ps (din->dout, arrival 1391.479 ps, underated 1438.399 ps; path delay ratio 0.950000)
  worst slew 0.3203 ns (limit 1.5), worst load 0.02459 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

## Off-grid (epFF)

16 points, 128 checks; worst 0.919 of the allowed error at sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF [x8 inverter class] (class bound for interpolated points, max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) the worst is 1.839 of the allowed error (listed in NOT_YET_MET.md).

## Placed-and-routed path (epFF)

```
path check, corner epFF: ok
  u1 (nand3_1) A^->Yv          load  23.088 fF  delay sta  167.626 spice  167.489 ps ( +0.08 %)  slew sta  177.786 spice  178.909 ps ( -0.63 %)  [lumped C: delay -0.39 %]
  u1 (nand3_1) Av->Y^          load  23.088 fF  delay sta  196.208 spice  196.099 ps ( +0.06 %)  slew sta  202.320 spice  203.800 ps ( -0.73 %)  [lumped C: delay -0.32 %]
  u2 (inv_8) A^->Yv            load   6.025 fF  delay sta   15.465 spice   16.360 ps ( -5.47 %)  slew sta   32.542 spice   33.085 ps ( -1.64 %)  [lumped C: delay -5.80 %]
  u2 (inv_8) Av->Y^            load   6.025 fF  delay sta   68.815 spice   70.014 ps ( -1.71 %)  slew sta   40.357 spice   41.417 ps ( -2.56 %)  [lumped C: delay -1.80 %]
  u3 (nand3_1) A^->Yv          load  24.343 fF  delay sta  156.077 spice  155.967 ps ( +0.07 %)  slew sta  186.002 spice  187.552 ps ( -0.83 %)  [lumped C: delay -0.50 %]
  u3 (nand3_1) Av->Y^          load  24.343 fF  delay sta  172.494 spice  172.428 ps ( +0.04 %)  slew sta  212.101 spice  213.747 ps ( -0.77 %)  [lumped C: delay -0.44 %]
  u4 (inv_8) A^->Yv            load   5.924 fF  delay sta   14.905 spice   15.755 ps ( -5.40 %)  slew sta   33.466 spice   33.988 ps ( -1.54 %)  [lumped C: delay -5.75 %]
  u4 (inv_8) Av->Y^            load   5.924 fF  delay sta   70.353 spice   71.601 ps ( -1.74 %)  slew sta   41.289 spice   42.402 ps ( -2.62 %)  [lumped C: delay -1.83 %]
  u5 (nand3_1) A^->Yv          load  23.337 fF  delay sta  151.296 spice  151.192 ps ( +0.07 %)  slew sta  179.260 spice  180.614 ps ( -0.75 %)  [lumped C: delay -0.45 %]
  u5 (nand3_1) Av->Y^          load  23.337 fF  delay sta  167.370 spice  167.299 ps ( +0.04 %)  slew sta  204.309 spice  205.748 ps ( -0.70 %)  [lumped C: delay -0.39 %]
  u6 (inv_8) A^->Yv            load  20.394 fF  delay sta   32.191 spice   33.849 ps ( -4.90 %)  slew sta   43.425 spice   45.098 ps ( -3.71 %)  [lumped C: delay -6.95 %]
  u6 (inv_8) Av->Y^            load  20.394 fF  delay sta   90.208 spice   92.545 ps ( -2.53 %)  slew sta   54.713 spice   57.163 ps ( -4.29 %)  [lumped C: delay -3.35 %]
  path din^->dout^: sta 710.106 ps spice 667.902 ps (+6.32 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 1.97 s, or_read 0.10 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.64 s, or_extract 0.00 s, or_write 0.01 s, sta 0.12 s, spice_arcs 3.33 s, spice_arcs_lumped 3.22 s, spice_path 6.15 s, sdf_readback 0.07 s, total 14.88 s
```

## Sign-off timing, derated (epFF)

setup slack 3.254 ns, hold slack 1.574 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epFF (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3254.388 ps (din->dout, arrival 1245.612 ps, underated 1210.106 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049976)
  hold slack 1573.949 ps (din->dout, arrival 1073.949 ps, underated 1104.157 ps; path delay ratio 0.950000)
  worst slew 0.2205 ns (limit 1.5), worst load 0.02434 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

## Off-grid (epFS)

16 points, 128 checks; worst 0.947 of the allowed error at sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF [x8 inverter class] (class bound for interpolated points, max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) the worst is 1.895 of the allowed error (listed in NOT_YET_MET.md).

## Placed-and-routed path (epFS)

```
path check, corner epFS: ok
  u1 (nand3_1) A^->Yv          load  23.122 fF  delay sta  180.093 spice  179.924 ps ( +0.09 %)  slew sta  193.219 spice  195.003 ps ( -0.92 %)  [lumped C: delay -0.50 %]
  u1 (nand3_1) Av->Y^          load  23.122 fF  delay sta  238.510 spice  238.390 ps ( +0.05 %)  slew sta  251.620 spice  253.504 ps ( -0.74 %)  [lumped C: delay -0.36 %]
  u2 (inv_8) A^->Yv            load   6.217 fF  delay sta   13.268 spice   13.654 ps ( -2.83 %)  slew sta   39.178 spice   39.458 ps ( -0.71 %)  [lumped C: delay -3.42 %]
  u2 (inv_8) Av->Y^            load   6.217 fF  delay sta   86.842 spice   88.323 ps ( -1.68 %)  slew sta   45.050 spice   46.221 ps ( -2.53 %)  [lumped C: delay -1.78 %]
  u3 (nand3_1) A^->Yv          load  24.838 fF  delay sta  173.006 spice  172.859 ps ( +0.08 %)  slew sta  205.845 spice  207.824 ps ( -0.95 %)  [lumped C: delay -0.58 %]
  u3 (nand3_1) Av->Y^          load  24.838 fF  delay sta  221.597 spice  221.530 ps ( +0.03 %)  slew sta  268.340 spice  270.381 ps ( -0.76 %)  [lumped C: delay -0.46 %]
  u4 (inv_8) A^->Yv            load   6.023 fF  delay sta   12.034 spice   12.129 ps ( -0.78 %)  slew sta   40.737 spice   40.857 ps ( -0.29 %)  [lumped C: delay -1.37 %]
  u4 (inv_8) Av->Y^            load   6.023 fF  delay sta   89.771 spice   91.250 ps ( -1.62 %)  slew sta   46.517 spice   47.693 ps ( -2.46 %)  [lumped C: delay -1.70 %]
  u5 (nand3_1) A^->Yv          load  23.647 fF  delay sta  166.896 spice  166.761 ps ( +0.08 %)  slew sta  197.152 spice  198.879 ps ( -0.87 %)  [lumped C: delay -0.52 %]
  u5 (nand3_1) Av->Y^          load  23.647 fF  delay sta  213.986 spice  213.909 ps ( +0.04 %)  slew sta  256.831 spice  258.614 ps ( -0.69 %)  [lumped C: delay -0.41 %]
  u6 (inv_8) A^->Yv            load  21.240 fF  delay sta   34.537 spice   35.342 ps ( -2.28 %)  slew sta   53.027 spice   54.364 ps ( -2.46 %)  [lumped C: delay -5.10 %]
  u6 (inv_8) Av->Y^            load  21.240 fF  delay sta  112.811 spice  115.387 ps ( -2.23 %)  slew sta   61.763 spice   64.631 ps ( -4.44 %)  [lumped C: delay -3.15 %]
  path din^->dout^: sta 816.965 ps spice 770.841 ps (+5.98 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 1.87 s, or_read 0.11 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.55 s, or_extract 0.01 s, or_write 0.02 s, sta 0.07 s, spice_arcs 3.33 s, spice_arcs_lumped 3.50 s, spice_path 7.87 s, sdf_readback 0.07 s, total 16.74 s
```

## Sign-off timing, derated (epFS)

setup slack 3.142 ns, hold slack 1.704 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epFS (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3142.187 ps (din->dout, arrival 1357.813 ps, underated 1316.965 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049992)
  hold slack 1704.388 ps (din->dout, arrival 1204.387 ps, underated 1241.460 ps; path delay ratio 0.950000)
  worst slew 0.2799 ns (limit 1.5), worst load 0.02484 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

## Off-grid (epSF)

16 points, 128 checks; worst 0.740 of the allowed error at sky130_fd_sc_hd__nand3_1 A->Y slew_rise slew 0.42862 ns load 0.035408 pF (class bound for interpolated points, max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) the worst is 1.449 of the allowed error (listed in NOT_YET_MET.md).

## Placed-and-routed path (epSF)

```
path check, corner epSF: ok
  u1 (nand3_1) A^->Yv          load  22.764 fF  delay sta  220.276 spice  220.139 ps ( +0.06 %)  slew sta  234.311 spice  236.038 ps ( -0.73 %)  [lumped C: delay -0.41 %]
  u1 (nand3_1) Av->Y^          load  22.764 fF  delay sta  206.530 spice  206.418 ps ( +0.05 %)  slew sta  215.726 spice  217.636 ps ( -0.88 %)  [lumped C: delay -0.40 %]
  u2 (inv_8) A^->Yv            load   6.172 fF  delay sta   40.711 spice   41.792 ps ( -2.59 %)  slew sta   36.131 spice   36.696 ps ( -1.54 %)  [lumped C: delay -2.78 %]
  u2 (inv_8) Av->Y^            load   6.172 fF  delay sta   85.245 spice   86.586 ps ( -1.55 %)  slew sta   51.686 spice   52.446 ps ( -1.45 %)  [lumped C: delay -1.65 %]
  u3 (nand3_1) A^->Yv          load  24.481 fF  delay sta  214.925 spice  214.823 ps ( +0.05 %)  slew sta  249.939 spice  251.816 ps ( -0.75 %)  [lumped C: delay -0.48 %]
  u3 (nand3_1) Av->Y^          load  24.481 fF  delay sta  186.419 spice  186.345 ps ( +0.04 %)  slew sta  230.249 spice  232.322 ps ( -0.89 %)  [lumped C: delay -0.51 %]
  u4 (inv_8) A^->Yv            load   5.978 fF  delay sta   41.222 spice   42.165 ps ( -2.24 %)  slew sta   37.580 spice   38.081 ps ( -1.32 %)  [lumped C: delay -2.40 %]
  u4 (inv_8) Av->Y^            load   5.978 fF  delay sta   88.086 spice   89.136 ps ( -1.18 %)  slew sta   53.827 spice   54.450 ps ( -1.14 %)  [lumped C: delay -1.26 %]
  u5 (nand3_1) A^->Yv          load  23.289 fF  delay sta  207.454 spice  207.356 ps ( +0.05 %)  slew sta  239.187 spice  240.823 ps ( -0.68 %)  [lumped C: delay -0.43 %]
  u5 (nand3_1) Av->Y^          load  23.289 fF  delay sta  180.041 spice  179.965 ps ( +0.04 %)  slew sta  220.262 spice  222.070 ps ( -0.81 %)  [lumped C: delay -0.45 %]
  u6 (inv_8) A^->Yv            load  21.240 fF  delay sta   61.064 spice   62.827 ps ( -2.81 %)  slew sta   48.584 spice   50.381 ps ( -3.57 %)  [lumped C: delay -4.41 %]
  u6 (inv_8) Av->Y^            load  21.240 fF  delay sta  114.250 spice  116.382 ps ( -1.83 %)  slew sta   68.990 spice   71.225 ps ( -3.14 %)  [lumped C: delay -2.74 %]
  path din^->dout^: sta 937.709 ps spice 876.430 ps (+6.99 %)
  SDF read-back: 0 warning/error lines, 0 unannotated arcs
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.22 s, or_read 0.14 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.84 s, or_extract 0.01 s, or_write 0.02 s, sta 0.07 s, spice_arcs 3.76 s, spice_arcs_lumped 3.63 s, spice_path 8.88 s, sdf_readback 0.07 s, total 18.66 s
```

## Sign-off timing, derated (epSF)

setup slack 3.015 ns, hold slack 1.684 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epSF (path6): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3015.405 ps (din->dout, arrival 1484.595 ps, underated 1437.709 ps; path delay ratio 1.050000: cells 1.050000, nets 1.050009)
  hold slack 1683.995 ps (din->dout, arrival 1183.995 ps, underated 1219.995 ps; path delay ratio 0.950000)
  worst slew 0.2494 ns (limit 1.5), worst load 0.02448 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
```

## Multi-corner STA (one OpenSTA session, every corner)

worst setup slack 2.855 ns at epSS, worst hold slack 1.574 ns at epFF

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| epFF | 3.2544 | 1.5739 |
| epFS | 3.1422 | 1.7044 |
| epSF | 3.0154 | 1.6840 |
| epSS | 2.8555 | 1.8915 |
| tt | 3.0881 | 1.7034 |

## Wall times (s)

| stage | s |
|---|---|
| mc | 4.91 |
| corners | 0.97 |
| fit | 19.4 |
| char | 82.91 |
| liberty | 0.19 |
| signoff | 140.58 |
| signoff: corners_fit_checks | 3.03 |
| signoff: liberty_checks | 2.03 |
| signoff: kit_compare | 0.14 |
| signoff: reference_tt | 0.22 |
| signoff: reference_epSS | 0.19 |
| signoff: reference_epFF | 0.19 |
| signoff: reference_epFS | 0.19 |
| signoff: reference_epSF | 0.19 |
| signoff: corner_order | 0.07 |
| signoff: offgrid_tt | 0.24 |
| signoff: path_tt | 17.65 |
| signoff: timing_tt | 0.07 |
| signoff: offgrid_epSS | 0.25 |
| signoff: path_epSS | 18.35 |
| signoff: timing_epSS | 0.07 |
| signoff: offgrid_epFF | 0.25 |
| signoff: path_epFF | 14.88 |
| signoff: timing_epFF | 0.07 |
| signoff: offgrid_epFS | 0.25 |
| signoff: path_epFS | 16.75 |
| signoff: timing_epFS | 0.07 |
| signoff: offgrid_epSF | 0.25 |
| signoff: path_epSF | 18.66 |
| signoff: timing_epSF | 0.07 |
| signoff: mcmm | 0.47 |
