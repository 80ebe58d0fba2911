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
| sta_read | 10 | 0 |
| yosys | 25 | 0 |
| kit_median | 35 | 0 |
| reference_tt | 100 | 0 |
| reference_epSS | 100 | 0 |
| reference_epFF | 100 | 0 |
| reference_epFS | 100 | 0 |
| reference_epSF | 100 | 0 |
| corner_order | 124 | 0 |
| offgrid_tt | 288 | 0 |
| path_tt | 25 | 0 |
| timing_tt | 8 | 0 |
| offgrid_epSS | 288 | 0 |
| path_epSS | 25 | 0 |
| timing_epSS | 8 | 0 |
| offgrid_epFF | 288 | 0 |
| path_epFF | 25 | 0 |
| timing_epFF | 8 | 0 |
| offgrid_epFS | 288 | 0 |
| path_epFS | 25 | 0 |
| timing_epFS | 8 | 0 |
| offgrid_epSF | 288 | 0 |
| path_epSF | 25 | 0 |
| timing_epSF | 8 | 0 |
| mcmm | 13 | 0 |
| left_out | 6 | 0 |
| sky130_fd_sc_hdll:sta_read | 10 | 0 |
| sky130_fd_sc_hdll:yosys | 25 | 0 |
| sky130_fd_sc_hdll:kit_median | 56 | 0 |
| sky130_fd_sc_hdll:model_cover | 5 | 0 |
| sky130_fd_sc_hdll:reference_tt | 234 | 0 |
| sky130_fd_sc_hdll:reference_epSS | 234 | 0 |
| sky130_fd_sc_hdll:reference_epFF | 234 | 0 |
| sky130_fd_sc_hdll:reference_epFS | 234 | 0 |
| sky130_fd_sc_hdll:reference_epSF | 234 | 0 |
| sky130_fd_sc_hdll:corner_order | 224 | 0 |
| sky130_fd_sc_hdll:offgrid_tt | 672 | 0 |
| sky130_fd_sc_hdll:path_tt | 41 | 0 |
| sky130_fd_sc_hdll:timing_tt | 8 | 0 |
| sky130_fd_sc_hdll:offgrid_epSS | 672 | 0 |
| sky130_fd_sc_hdll:path_epSS | 41 | 0 |
| sky130_fd_sc_hdll:timing_epSS | 8 | 0 |
| sky130_fd_sc_hdll:offgrid_epFF | 672 | 0 |
| sky130_fd_sc_hdll:path_epFF | 41 | 0 |
| sky130_fd_sc_hdll:timing_epFF | 8 | 0 |
| sky130_fd_sc_hdll:offgrid_epFS | 672 | 0 |
| sky130_fd_sc_hdll:path_epFS | 41 | 0 |
| sky130_fd_sc_hdll:timing_epFS | 8 | 0 |
| sky130_fd_sc_hdll:offgrid_epSF | 672 | 0 |
| sky130_fd_sc_hdll:path_epSF | 41 | 0 |
| sky130_fd_sc_hdll:timing_epSF | 8 | 0 |
| sky130_fd_sc_hdll:mcmm | 13 | 0 |
| sky130_fd_sc_hdll:left_out | 6 | 0 |
| twins | 5 | 0 |

## Cells written and left out (LEFT_OUT.toml)

Written: mux2_1, dfxtp_1. Left out of every corner's Liberty: nand3_1, inv_8, a21oi_1, o22ai_1, xor2_1 (measured on liberty/left_out/, judged here: a listed cell must be in the job and still miss).

- listed: sky130_fd_sc_hd inv_8 (extracted): interpolated 1.895 (limit 1) at epFS, A->Y delay_fall slew 0.42862 ns load 0.1535 pF; also the kit-table median on extracted netlists, 13.0 % (limit 10 %); default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.1297 (limit 0.1), 1 of 1 missed; kit_median: extracted tt sky130_fd_sc_hd__inv_8 vs kit tt (196 points)
  - now: sense worst 0 (limit 0), 0 of 6 missed; kit_median: sky130_fd_sc_hd__inv_8 A->Y negative_unate (reference negative_unate)
  - now: point worst 0.0007593 (limit 1), 0 of 200 missed; left_out_reference_epFF: sky130_fd_sc_hd__inv_8 A->Y delay_rise slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.29003 pF
  - now: capacitance worst 0.0003739 (limit 0.05), 0 of 5 missed; left_out_reference_tt: sky130_fd_sc_hd__inv_8/A
  - now: interpolated worst 1.895 (limit 1), 28 of 160 missed; left_out_offgrid_epFS: sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF
- listed: sky130_fd_sc_hd a21oi_1 (extracted): interpolated 2.279 (limit 1) at tt, B1->Y delay_fall slew 0.98798 ns load 0.0017449 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.0485 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hd__a21oi_1 vs kit tt (588 points)
  - now: sense worst 0 (limit 0), 0 of 18 missed; kit_median: sky130_fd_sc_hd__a21oi_1 A1->Y negative_unate (reference negative_unate)
  - now: point worst 0.0002792 (limit 1), 0 of 520 missed; left_out_reference_epFF: sky130_fd_sc_hd__a21oi_1 A2->Y slew_fall slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.032236 pF
  - now: capacitance worst -0.001187 (limit 0.05), 0 of 15 missed; left_out_reference_epSS: sky130_fd_sc_hd__a21oi_1/A2
  - now: interpolated worst 2.279 (limit 1), 26 of 400 missed; left_out_offgrid_tt: sky130_fd_sc_hd__a21oi_1 B1->Y delay_fall slew 0.98798 ns load 0.0017449 pF
- listed: sky130_fd_sc_hd o22ai_1 (extracted): interpolated 2.202 (limit 1) at epFS, B2->Y delay_fall slew 0.98798 ns load 0.0017395 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.08253 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hd__o22ai_1 vs kit tt (784 points)
  - now: sense worst 0 (limit 0), 0 of 24 missed; kit_median: sky130_fd_sc_hd__o22ai_1 A1->Y negative_unate (reference negative_unate)
  - now: point worst 0.0004218 (limit 1), 0 of 640 missed; left_out_reference_epFF: sky130_fd_sc_hd__o22ai_1 A1->Y delay_fall slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.031904 pF
  - now: capacitance worst -0.001381 (limit 0.05), 0 of 20 missed; left_out_reference_tt: sky130_fd_sc_hd__o22ai_1/A1
  - now: interpolated worst 2.202 (limit 1), 12 of 480 missed; left_out_offgrid_epFS: sky130_fd_sc_hd__o22ai_1 B2->Y delay_fall slew 0.98798 ns load 0.0017395 pF
- listed: sky130_fd_sc_hd nand3_1 (extracted): interpolated 1.976 (limit 1) at epFS, A->Y delay_fall slew 0.98798 ns load 0.0020686 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.05595 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hd__nand3_1 vs kit tt (588 points)
  - now: sense worst 0 (limit 0), 0 of 18 missed; kit_median: sky130_fd_sc_hd__nand3_1 A->Y negative_unate (reference negative_unate)
  - now: point worst 0.000467 (limit 1), 0 of 500 missed; left_out_reference_tt: sky130_fd_sc_hd__nand3_1 A->Y delay_rise slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.0568433 pF
  - now: capacitance worst -0.0007997 (limit 0.05), 0 of 15 missed; left_out_reference_epSS: sky130_fd_sc_hd__nand3_1/C
  - now: interpolated worst 1.976 (limit 1), 11 of 380 missed; left_out_offgrid_epFS: sky130_fd_sc_hd__nand3_1 A->Y delay_fall slew 0.98798 ns load 0.0020686 pF
- listed: sky130_fd_sc_hd xor2_1 (extracted): interpolated 1.868 (limit 1) at epFS, B->X delay_fall negative_unate group slew 0.98798 ns load 0.0017609 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.02461 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hd__xor2_1 vs kit tt (784 points)
  - now: sense worst 0 (limit 0), 0 of 34 missed; kit_median: sky130_fd_sc_hd__xor2_1 A->X positive_unate (reference positive_unate)
  - now: point worst 0.001484 (limit 1), 0 of 960 missed; left_out_reference_epFF: sky130_fd_sc_hd__xor2_1 B->X slew_fall positive_unate group slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.0332277 pF
  - now: capacitance worst -0.002369 (limit 0.05), 0 of 10 missed; left_out_reference_epSS: sky130_fd_sc_hd__xor2_1/A
  - now: interpolated worst 1.869 (limit 1), 7 of 720 missed; left_out_offgrid_epFS: sky130_fd_sc_hd__xor2_1 B->X delay_fall negative_unate group slew 0.98798 ns load 0.0017609 pF
- listed: sky130_fd_sc_hd dfxtp_1 (plain): kit_median_plain 0.3241 (limit 0.25) at tt, CLK->Q vs the kit's tt tables (196 points); its timing checks 31.5 %; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_plain worst 0.3242 (limit 0.25), 1 of 1 missed; kit_median: plain tt sky130_fd_sc_hd__dfxtp_1 vs kit tt (196 points)
  - now: sense worst 0 (limit 0), 0 of 1 missed; kit_median: sky130_fd_sc_hd__dfxtp_1 CLK->Q non_unate (reference non_unate)
  - now: kit_median_checks_plain worst 0.3107 (limit 0.25), 1 of 1 missed; kit_median: plain tt timing checks vs kit tt (42 points)

## Corners

k = 5 (k_total 4 for the total variance, k_skew 5 for the NMOS/PMOS short/wide ION mismatch); explained variance (first components): 0.449, 0.300, 0.140, 0.068, 0.022, 0.008, 0.006

| corner | label | radius | NMOS ION | PMOS ION | Eq. 4 (18 figures) | Eq. 4 (rule's figures) | rule |
|---|---|---|---|---|---|---|---|
| TT | TT | 0.000000000000 | +0.11 % | +1.45 % | 0.040 | 0.040 | origin |
| SS | SS | 3.000000000000 | -8.44 % | -12.99 % | 0.410 | 0.410 | eq4 |
| FF | FF | 3.000000000000 | +9.71 % | +15.57 % | 0.380 | 0.380 | eq4-tie:eq3 (2 points at fraction 0.38) |
| FS | FS | 3.000000000000 | +4.02 % | -4.42 % | 0.000 | 0.350 | eq4[short ION, both geometries] of 4 FS points |
| SF | SF | 3.000000000000 | -2.27 % | +9.61 % | 0.000 | 0.400 | eq4[short ION, both geometries] of 5 SF points |

Labels at cell level: 124 delay tables (points with tt delay > 5 ps), least margin +3.14 % on the label's side of tt, 0 missed.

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
| tt | extracted | 6.25 % |
| tt | plain | 16.85 % |
| kit_tt | extracted | 7.28 % |
| kit_tt | plain | 10.64 % |

Per cell (median |error|; the gate holds our tt to the bound per cell):

| cell | tt/extracted | tt/plain | kit_tt/extracted | kit_tt/plain |
|---|---|---|---|---|
| mux2_1 | 6.72 % | 20.86 % | 9.28 % | 18.52 % |
| dfxtp_1 | 3.90 % | - | 5.06 % | 24.81 % |
| nand3_1 | - | 13.87 % | 9.53 % | 8.22 % |
| inv_8 | - | 19.86 % | 5.29 % | 11.84 % |
| a21oi_1 | - | 14.12 % | 5.98 % | 6.53 % |
| o22ai_1 | - | 14.76 % | 4.81 % | 7.32 % |
| xor2_1 | - | 16.85 % | 9.18 % | 10.56 % |

Left out (LEFT_OUT.toml), each on its own, our tt: nand3_1 (extracted) 5.60 %, inv_8 (extracted) 12.97 %, a21oi_1 (extracted) 4.85 %, o22ai_1 (extracted) 8.25 %, xor2_1 (extracted) 2.46 %, dfxtp_1 (plain) 32.42 %

The kit's tables follow more closely: {'extracted': 'legacy (tt)', 'plain': 'combined (kit_tt)'}

Per arc and table (our tt):

| netlist | cell | arc | sense | table | median | worst |
|---|---|---|---|---|---|---|
| extracted | mux2_1 | A0->X | positive_unate | cell_rise | +7.66 % | +17.25 % |
| extracted | mux2_1 | A0->X | positive_unate | cell_fall | -4.14 % | -10.21 % |
| extracted | mux2_1 | A0->X | positive_unate | rise_transition | +7.58 % | +8.78 % |
| extracted | mux2_1 | A0->X | positive_unate | fall_transition | -4.19 % | -16.06 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_rise | +7.16 % | +16.27 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_fall | -5.10 % | -10.59 % |
| extracted | mux2_1 | A1->X | positive_unate | rise_transition | +7.24 % | +8.66 % |
| extracted | mux2_1 | A1->X | positive_unate | fall_transition | -4.98 % | -16.36 % |
| extracted | mux2_1 | S->X | positive_unate | cell_rise | +5.48 % | +9.74 % |
| extracted | mux2_1 | S->X | positive_unate | cell_fall | -4.08 % | -10.01 % |
| extracted | mux2_1 | S->X | positive_unate | rise_transition | +8.09 % | +8.80 % |
| extracted | mux2_1 | S->X | positive_unate | fall_transition | -9.03 % | -16.74 % |
| extracted | mux2_1 | S->X | negative_unate | cell_rise | +5.60 % | +9.03 % |
| extracted | mux2_1 | S->X | negative_unate | cell_fall | -6.99 % | -11.64 % |
| extracted | mux2_1 | S->X | negative_unate | rise_transition | +8.19 % | +8.82 % |
| extracted | mux2_1 | S->X | negative_unate | fall_transition | -10.36 % | -16.64 % |
| extracted | dfxtp_1 | CLK->Q | non_unate | cell_rise | -4.68 % | -8.97 % |
| extracted | dfxtp_1 | CLK->Q | non_unate | cell_fall | -2.48 % | -9.80 % |
| extracted | dfxtp_1 | CLK->Q | non_unate | rise_transition | +1.12 % | -3.90 % |
| extracted | dfxtp_1 | CLK->Q | non_unate | fall_transition | -13.55 % | -17.61 % |
| plain | nand3_1 | A->Y | negative_unate | cell_rise | -4.32 % | -35.84 % |
| plain | nand3_1 | A->Y | negative_unate | cell_fall | -18.56 % | -124.71 % |
| plain | nand3_1 | A->Y | negative_unate | rise_transition | -10.83 % | -45.50 % |
| plain | nand3_1 | A->Y | negative_unate | fall_transition | -17.09 % | -49.49 % |
| plain | nand3_1 | B->Y | negative_unate | cell_rise | -9.76 % | -34.51 % |
| plain | nand3_1 | B->Y | negative_unate | cell_fall | -19.60 % | -98.70 % |
| plain | nand3_1 | B->Y | negative_unate | rise_transition | -12.08 % | -43.07 % |
| plain | nand3_1 | B->Y | negative_unate | fall_transition | -16.84 % | -49.18 % |
| plain | nand3_1 | C->Y | negative_unate | cell_rise | -0.88 % | -25.01 % |
| plain | nand3_1 | C->Y | negative_unate | cell_fall | -20.73 % | -97.21 % |
| plain | nand3_1 | C->Y | negative_unate | rise_transition | -9.21 % | -33.72 % |
| plain | nand3_1 | C->Y | negative_unate | fall_transition | -17.02 % | -49.22 % |
| plain | inv_8 | A->Y | negative_unate | cell_rise | -16.96 % | -38.29 % |
| plain | inv_8 | A->Y | negative_unate | cell_fall | -22.72 % | -877.69 % |
| plain | inv_8 | A->Y | negative_unate | rise_transition | -19.88 % | -50.09 % |
| plain | inv_8 | A->Y | negative_unate | fall_transition | -22.00 % | -44.53 % |
| plain | a21oi_1 | A1->Y | negative_unate | cell_rise | -8.78 % | -32.62 % |
| plain | a21oi_1 | A1->Y | negative_unate | cell_fall | -17.99 % | -78.49 % |
| plain | a21oi_1 | A1->Y | negative_unate | rise_transition | -9.73 % | -36.54 % |
| plain | a21oi_1 | A1->Y | negative_unate | fall_transition | -17.11 % | -44.46 % |
| plain | a21oi_1 | A2->Y | negative_unate | cell_rise | -7.24 % | -27.72 % |
| plain | a21oi_1 | A2->Y | negative_unate | cell_fall | -20.16 % | -68.54 % |
| plain | a21oi_1 | A2->Y | negative_unate | rise_transition | -11.20 % | -33.35 % |
| plain | a21oi_1 | A2->Y | negative_unate | fall_transition | -16.75 % | -44.30 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_rise | -4.96 % | -24.29 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_fall | -20.10 % | -2175.60 % |
| plain | a21oi_1 | B1->Y | negative_unate | rise_transition | -12.01 % | -33.23 % |
| plain | a21oi_1 | B1->Y | negative_unate | fall_transition | -15.23 % | -44.01 % |
| plain | o22ai_1 | A1->Y | negative_unate | cell_rise | -6.51 % | -24.31 % |
| plain | o22ai_1 | A1->Y | negative_unate | cell_fall | -24.45 % | -45.96 % |
| plain | o22ai_1 | A1->Y | negative_unate | rise_transition | -1.34 % | -10.72 % |
| plain | o22ai_1 | A1->Y | negative_unate | fall_transition | -22.23 % | -44.42 % |
| plain | o22ai_1 | A2->Y | negative_unate | cell_rise | -8.64 % | -25.90 % |
| plain | o22ai_1 | A2->Y | negative_unate | cell_fall | -21.26 % | -54.72 % |
| plain | o22ai_1 | A2->Y | negative_unate | rise_transition | -0.55 % | -10.83 % |
| plain | o22ai_1 | A2->Y | negative_unate | fall_transition | -19.65 % | -44.15 % |
| plain | o22ai_1 | B1->Y | negative_unate | cell_rise | -6.56 % | -30.42 % |
| plain | o22ai_1 | B1->Y | negative_unate | cell_fall | -22.59 % | -53.36 % |
| plain | o22ai_1 | B1->Y | negative_unate | rise_transition | -10.39 % | -28.86 % |
| plain | o22ai_1 | B1->Y | negative_unate | fall_transition | -23.27 % | -44.77 % |
| plain | o22ai_1 | B2->Y | negative_unate | cell_rise | -8.85 % | -32.22 % |
| plain | o22ai_1 | B2->Y | negative_unate | cell_fall | -18.39 % | -70.61 % |
| plain | o22ai_1 | B2->Y | negative_unate | rise_transition | -10.72 % | -28.95 % |
| plain | o22ai_1 | B2->Y | negative_unate | fall_transition | -19.71 % | -44.32 % |
| plain | mux2_1 | A0->X | positive_unate | cell_rise | -14.59 % | -28.47 % |
| plain | mux2_1 | A0->X | positive_unate | cell_fall | -23.48 % | -34.46 % |
| plain | mux2_1 | A0->X | positive_unate | rise_transition | -2.43 % | -36.36 % |
| plain | mux2_1 | A0->X | positive_unate | fall_transition | -19.34 % | -41.34 % |
| plain | mux2_1 | A1->X | positive_unate | cell_rise | -15.88 % | -30.77 % |
| plain | mux2_1 | A1->X | positive_unate | cell_fall | -25.30 % | -37.59 % |
| plain | mux2_1 | A1->X | positive_unate | rise_transition | -2.96 % | -37.39 % |
| plain | mux2_1 | A1->X | positive_unate | fall_transition | -19.95 % | -42.28 % |
| plain | mux2_1 | S->X | positive_unate | cell_rise | -17.67 % | -34.17 % |
| plain | mux2_1 | S->X | positive_unate | cell_fall | -25.92 % | -38.35 % |
| plain | mux2_1 | S->X | positive_unate | rise_transition | -1.91 % | -38.30 % |
| plain | mux2_1 | S->X | positive_unate | fall_transition | -26.38 % | -42.03 % |
| plain | mux2_1 | S->X | negative_unate | cell_rise | -17.09 % | -34.45 % |
| plain | mux2_1 | S->X | negative_unate | cell_fall | -32.11 % | -48.33 % |
| plain | mux2_1 | S->X | negative_unate | rise_transition | -1.58 % | -37.69 % |
| plain | mux2_1 | S->X | negative_unate | fall_transition | -31.26 % | -42.12 % |
| plain | xor2_1 | A->X | positive_unate | cell_rise | -18.27 % | -44.09 % |
| plain | xor2_1 | A->X | positive_unate | cell_fall | -18.96 % | -32.37 % |
| plain | xor2_1 | A->X | positive_unate | rise_transition | -16.40 % | -47.97 % |
| plain | xor2_1 | A->X | positive_unate | fall_transition | -26.19 % | -47.29 % |
| plain | xor2_1 | A->X | negative_unate | cell_rise | -10.62 % | -32.56 % |
| plain | xor2_1 | A->X | negative_unate | cell_fall | -18.30 % | -61.93 % |
| plain | xor2_1 | A->X | negative_unate | rise_transition | -13.77 % | -41.51 % |
| plain | xor2_1 | A->X | negative_unate | fall_transition | -16.82 % | -48.13 % |
| plain | xor2_1 | B->X | positive_unate | cell_rise | -21.96 % | -62.64 % |
| plain | xor2_1 | B->X | positive_unate | cell_fall | -16.91 % | -34.61 % |
| plain | xor2_1 | B->X | positive_unate | rise_transition | -16.59 % | -47.70 % |
| plain | xor2_1 | B->X | positive_unate | fall_transition | -26.37 % | -47.09 % |
| plain | xor2_1 | B->X | negative_unate | cell_rise | -8.72 % | -37.98 % |
| plain | xor2_1 | B->X | negative_unate | cell_fall | -16.51 % | -79.13 % |
| plain | xor2_1 | B->X | negative_unate | rise_transition | -14.06 % | -48.00 % |
| plain | xor2_1 | B->X | negative_unate | fall_transition | -16.68 % | -48.07 % |

## Flops against the kit's tt tables (per corner)

CLK->Q: median |error| per cell and per table; timing checks: the median per constrained pin, then ours, the kit's and the difference per point (ns, ps, %). index: (clock slew, data slew) ns, min_pulse_width (clock slew) ns.

### tt
- CLK->Q dfxtp_1: median |error| 3.90 %
- CLK->Q per table (median |error|): cell_rise 4.68 %, cell_fall 2.48 %, rise_transition 1.57 %, fall_transition 13.55 %

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | 18 | 18.1 | 15.29 % |
| dfxtp_1 | D | hold_rising | 18 | 11.5 | 9.56 % |
| dfxtp_1 | CLK | min_pulse_width | 6 | 0.0 | 0.00 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.0702 | 0.0508 | +19.4 | +38.10 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.1817 | 0.1650 | +16.7 | +10.12 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.2542 | 0.2435 | +10.7 | +4.38 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | -0.0013 | -0.0181 | +16.8 | +92.67 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.0972 | 0.0838 | +13.4 | +16.01 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.1538 | 0.1477 | +6.1 | +4.14 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | -0.0082 | -0.0454 | +37.2 | +81.99 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.0839 | 0.0504 | +33.5 | +66.43 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.1340 | 0.1106 | +23.4 | +21.14 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.1034 | 0.1033 | +0.1 | +0.08 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3290 | 0.3188 | +10.2 | +3.21 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6556 | 0.6207 | +34.9 | +5.63 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | -0.0044 | -0.0108 | +6.4 | +59.05 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2152 | 0.1998 | +15.5 | +7.75 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5393 | 0.4980 | +41.3 | +8.30 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | -0.0741 | -0.0967 | +22.5 | +23.30 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.1435 | 0.1090 | +34.5 | +31.61 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.4625 | 0.4036 | +58.9 | +14.58 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0292 | -0.0285 | -0.7 | -2.49 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1238 | -0.1317 | +7.9 | +6.00 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.1617 | -0.1858 | +24.1 | +12.97 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | 0.0269 | 0.0356 | -8.6 | -24.29 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.0624 | -0.0603 | -2.1 | -3.51 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.1001 | -0.1144 | +14.3 | +12.48 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | 0.0277 | 0.0579 | -30.2 | -52.12 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.0593 | -0.0354 | -23.8 | -67.28 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.0981 | -0.0896 | -8.5 | -9.54 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0254 | -0.0468 | +21.4 | +45.78 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2272 | -0.2513 | +24.1 | +9.59 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4729 | -0.5178 | +44.9 | +8.67 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | 0.0755 | 0.0636 | +11.8 | +18.57 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1335 | -0.1408 | +7.3 | +5.21 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4100 | -0.4147 | +4.6 | +1.12 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.1355 | 0.1409 | -5.5 | -3.90 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.0710 | -0.0598 | -11.1 | -18.58 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.3532 | -0.3349 | -18.3 | -5.47 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1521 | 0.1687 | -16.6 | -9.84 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2127 | 0.2082 | +4.5 | +2.14 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |

### epSS
- CLK->Q dfxtp_1: median |error| 23.11 %
- CLK->Q per table (median |error|): cell_rise 23.61 %, cell_fall 28.42 %, rise_transition 24.77 %, fall_transition 2.97 %

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | 18 | 46.2 | 47.09 % |
| dfxtp_1 | D | hold_rising | 18 | 34.0 | 35.77 % |
| dfxtp_1 | CLK | min_pulse_width | 6 | 0.0 | 0.00 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.0956 | 0.0508 | +44.8 | +88.13 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.2406 | 0.1650 | +75.6 | +45.85 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.3885 | 0.2435 | +145.0 | +59.54 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | -0.0077 | -0.0181 | +10.4 | +57.40 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1276 | 0.0838 | +43.8 | +52.25 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.2573 | 0.1477 | +109.6 | +74.25 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | -0.0673 | -0.0454 | -21.9 | -48.33 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.0623 | 0.0504 | +11.9 | +23.62 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.1829 | 0.1106 | +72.2 | +65.28 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.1484 | 0.1033 | +45.1 | +43.67 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3837 | 0.3188 | +64.9 | +20.36 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.7719 | 0.6207 | +151.2 | +24.36 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.0005 | -0.0108 | +11.3 | +104.68 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2320 | 0.1998 | +32.2 | +16.14 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.6110 | 0.4980 | +113.0 | +22.69 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | -0.1440 | -0.0967 | -47.3 | -48.93 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.0877 | 0.1090 | -21.3 | -19.54 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.4582 | 0.4036 | +54.6 | +13.52 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0429 | -0.0285 | -14.4 | -50.54 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1746 | -0.1317 | -42.9 | -32.58 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.2861 | -0.1858 | -100.3 | -53.99 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | 0.0424 | 0.0356 | +6.9 | +19.33 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.0837 | -0.0603 | -23.5 | -38.95 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.1910 | -0.1144 | -76.6 | -66.98 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | 0.0959 | 0.0579 | +38.0 | +65.51 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.0273 | -0.0354 | +8.2 | +23.07 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.1337 | -0.0896 | -44.1 | -49.26 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0344 | -0.0468 | +12.5 | +26.60 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2556 | -0.2513 | -4.3 | -1.70 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.5510 | -0.5178 | -33.2 | -6.41 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | 0.0985 | 0.0636 | +34.9 | +54.79 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1262 | -0.1408 | +14.6 | +10.35 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4500 | -0.4147 | -35.3 | -8.52 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.2282 | 0.1409 | +87.3 | +61.93 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | 0.0021 | -0.0598 | +61.9 | +103.50 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.3279 | -0.3349 | +7.0 | +2.10 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.2038 | 0.1687 | +35.1 | +20.81 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2892 | 0.2082 | +81.0 | +38.90 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |

### epFF
- CLK->Q dfxtp_1: median |error| 19.35 %
- CLK->Q per table (median |error|): cell_rise 21.27 %, cell_fall 20.32 %, rise_transition 13.88 %, fall_transition 24.52 %

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | 18 | 31.7 | 22.14 % |
| dfxtp_1 | D | hold_rising | 18 | 44.2 | 33.47 % |
| dfxtp_1 | CLK | min_pulse_width | 6 | 0.0 | 0.00 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.0554 | 0.0508 | +4.5 | +8.94 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.1330 | 0.1650 | -32.0 | -19.37 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.1388 | 0.2435 | -104.7 | -42.99 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0134 | -0.0181 | +31.5 | +173.77 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.0762 | 0.0838 | -7.6 | -9.04 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.0682 | 0.1477 | -79.5 | -53.81 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.0537 | -0.0454 | +99.1 | +218.25 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1110 | 0.0504 | +60.6 | +120.09 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.0999 | 0.1106 | -10.8 | -9.75 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.0827 | 0.1033 | -20.6 | -19.95 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.2963 | 0.3188 | -22.5 | -7.06 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.5831 | 0.6207 | -37.6 | -6.05 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.0108 | -0.0108 | +21.6 | +199.80 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2204 | 0.1998 | +20.7 | +10.36 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5131 | 0.4980 | +15.0 | +3.02 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.0047 | -0.0967 | +101.4 | +104.86 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.2111 | 0.1090 | +102.0 | +93.61 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5018 | 0.4036 | +98.2 | +24.32 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0230 | -0.0285 | +5.5 | +19.23 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.0814 | -0.1317 | +50.3 | +38.18 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.0554 | -0.1858 | +130.4 | +70.19 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | 0.0056 | 0.0356 | -30.0 | -84.37 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.0489 | -0.0603 | +11.3 | +18.78 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.0255 | -0.1144 | +88.9 | +77.71 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | -0.0404 | 0.0579 | -98.4 | -169.80 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.0939 | -0.0354 | -58.5 | -165.02 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.0729 | -0.0896 | +16.6 | +18.54 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0242 | -0.0468 | +22.7 | +48.38 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2131 | -0.2513 | +38.2 | +15.20 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4427 | -0.5178 | +75.1 | +14.50 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | 0.0453 | 0.0636 | -18.3 | -28.76 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1512 | -0.1408 | -10.3 | -7.35 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4075 | -0.4147 | +7.2 | +1.74 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.0472 | 0.1409 | -93.7 | -66.50 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.1434 | -0.0598 | -83.6 | -139.65 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.4020 | -0.3349 | -67.1 | -20.02 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1231 | 0.1687 | -45.6 | -27.03 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.1715 | 0.2082 | -36.7 | -17.64 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |

### epFS
- CLK->Q dfxtp_1: median |error| 7.08 %
- CLK->Q per table (median |error|): cell_rise 6.57 %, cell_fall 8.20 %, rise_transition 7.05 %, fall_transition 16.41 %

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | 18 | 57.0 | 37.07 % |
| dfxtp_1 | D | hold_rising | 18 | 43.4 | 39.23 % |
| dfxtp_1 | CLK | min_pulse_width | 6 | 0.0 | 0.00 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.0675 | 0.0508 | +16.7 | +32.84 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.1442 | 0.1650 | -20.8 | -12.61 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.1429 | 0.2435 | -100.6 | -41.30 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0213 | -0.0181 | +39.5 | +217.58 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.0829 | 0.0838 | -0.9 | -1.08 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.0663 | 0.1477 | -81.3 | -55.08 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.0756 | -0.0454 | +121.0 | +266.57 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1316 | 0.0504 | +81.2 | +161.10 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.1097 | 0.1106 | -0.9 | -0.81 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.1082 | 0.1033 | +4.9 | +4.73 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3351 | 0.3188 | +16.4 | +5.13 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6726 | 0.6207 | +51.9 | +8.37 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.0382 | -0.0108 | +49.0 | +453.67 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2619 | 0.1998 | +62.1 | +31.11 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.6031 | 0.4980 | +105.1 | +21.10 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.0391 | -0.0967 | +135.8 | +140.48 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.2617 | 0.1090 | +152.7 | +140.03 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.6003 | 0.4036 | +196.7 | +48.74 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0265 | -0.0285 | +2.0 | +6.92 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.0860 | -0.1317 | +45.6 | +34.67 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.0537 | -0.1858 | +132.1 | +71.09 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | 0.0001 | 0.0356 | -35.4 | -99.63 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.0528 | -0.0603 | +7.4 | +12.36 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.0195 | -0.1144 | +94.9 | +82.98 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | -0.0588 | 0.0579 | -116.8 | -201.50 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1102 | -0.0354 | -74.8 | -211.05 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.0775 | -0.0896 | +12.1 | +13.47 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0382 | -0.0468 | +8.7 | +18.47 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2470 | -0.2513 | +4.3 | +1.69 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.5229 | -0.5178 | -5.1 | -0.99 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | 0.0321 | 0.0636 | -31.5 | -49.50 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1821 | -0.1408 | -41.2 | -29.29 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4836 | -0.4147 | -69.0 | -16.63 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.0305 | 0.1409 | -110.4 | -78.34 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.1798 | -0.0598 | -119.9 | -200.38 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.4815 | -0.3349 | -146.6 | -43.78 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1471 | 0.1687 | -21.6 | -12.81 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2126 | 0.2082 | +4.4 | +2.09 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |

### epSF
- CLK->Q dfxtp_1: median |error| 6.34 %
- CLK->Q per table (median |error|): cell_rise 2.58 %, cell_fall 6.34 %, rise_transition 6.37 %, fall_transition 7.64 %

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | 18 | 41.6 | 39.93 % |
| dfxtp_1 | D | hold_rising | 18 | 50.9 | 47.07 % |
| dfxtp_1 | CLK | min_pulse_width | 6 | 0.0 | 0.00 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.0768 | 0.0508 | +26.0 | +51.18 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.2278 | 0.1650 | +62.8 | +38.07 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.3899 | 0.2435 | +146.4 | +60.12 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | -0.0245 | -0.0181 | -6.4 | -35.36 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1164 | 0.0838 | +32.6 | +38.96 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.2600 | 0.1477 | +112.3 | +76.05 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | -0.1046 | -0.0454 | -59.2 | -130.45 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.0298 | 0.0504 | -20.6 | -40.90 % |
| dfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.1651 | 0.1106 | +54.5 | +49.26 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.1043 | 0.1033 | +1.0 | +0.93 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3316 | 0.3188 | +12.9 | +4.04 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6663 | 0.6207 | +45.6 | +7.35 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | -0.0485 | -0.0108 | -37.7 | -348.47 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.1719 | 0.1998 | -27.9 | -13.95 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5004 | 0.4980 | +2.4 | +0.47 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | -0.2035 | -0.0967 | -106.9 | -110.54 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.0139 | 0.1090 | -95.1 | -87.25 % |
| dfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.3347 | 0.4036 | -68.9 | -17.07 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0361 | -0.0285 | -7.6 | -26.67 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1714 | -0.1317 | -39.7 | -30.19 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.2951 | -0.1858 | -109.4 | -58.87 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | 0.0541 | 0.0356 | +18.6 | +52.19 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.0774 | -0.0603 | -17.2 | -28.51 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.1999 | -0.1144 | -85.6 | -74.82 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | 0.1254 | 0.0579 | +67.5 | +116.49 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.0034 | -0.0354 | +32.0 | +90.37 % |
| dfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.1271 | -0.0896 | -37.6 | -41.95 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0142 | -0.0468 | +32.6 | +69.63 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2175 | -0.2513 | +33.8 | +13.44 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4656 | -0.5178 | +52.2 | +10.08 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | 0.1220 | 0.0636 | +58.4 | +91.71 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.0873 | -0.1408 | +53.6 | +38.04 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.3651 | -0.4147 | +49.6 | +11.95 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.2611 | 0.1409 | +120.2 | +85.27 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | 0.0507 | -0.0598 | +110.6 | +184.74 % |
| dfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.2357 | -0.3349 | +99.2 | +29.62 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1665 | 0.1687 | -2.2 | -1.28 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2211 | 0.2082 | +12.8 | +6.16 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.8333 | 0.8333 | +0.0 | +0.00 % |
| dfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 2.5000 | 2.5000 | +0.0 | +0.00 % |


## Side-input states (tables are the latest state at each point)

Largest spread between a group's states over the grid, (max - min) / max (ps), per corner:

| corner | cell | arc | sense | states | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|
| tt | a21oi_1 | B1->Y | negative_unate | 3 | 45.8 % (303.4) | 10.7 % (5.0) | 46.2 % (382.8) | 26.9 % (44.1) |
| tt | o22ai_1 | A1->Y | negative_unate | 3 | 10.4 % (26.2) | 34.2 % (87.2) | 26.0 % (48.7) | 27.8 % (111.0) |
| tt | o22ai_1 | A2->Y | negative_unate | 3 | 11.5 % (29.4) | 57.7 % (85.5) | 26.0 % (62.2) | 30.9 % (109.7) |
| tt | o22ai_1 | B1->Y | negative_unate | 3 | 2.2 % (3.4) | 58.4 % (90.1) | 33.6 % (57.9) | 37.9 % (98.1) |
| tt | o22ai_1 | B2->Y | negative_unate | 3 | 2.7 % (4.2) | 116.3 % (89.0) | 33.7 % (77.4) | 42.8 % (96.9) |
| tt | mux2_1 | A0->X | positive_unate | 2 | 3.0 % (7.9) | 13.3 % (58.3) | 15.0 % (10.2) | 12.1 % (21.2) |
| tt | mux2_1 | A1->X | positive_unate | 2 | 3.3 % (8.8) | 13.3 % (59.3) | 15.4 % (10.5) | 12.8 % (22.7) |
| epSS | a21oi_1 | B1->Y | negative_unate | 3 | 46.0 % (378.7) | 11.9 % (2.8) | 45.6 % (469.5) | 24.5 % (46.0) |
| epSS | o22ai_1 | A1->Y | negative_unate | 3 | 10.5 % (29.4) | 29.2 % (108.5) | 25.1 % (51.5) | 28.6 % (136.0) |
| epSS | o22ai_1 | A2->Y | negative_unate | 3 | 11.6 % (34.1) | 34.5 % (106.4) | 25.1 % (65.3) | 31.8 % (134.4) |
| epSS | o22ai_1 | B1->Y | negative_unate | 3 | 1.8 % (2.9) | 38.4 % (101.7) | 32.0 % (60.8) | 37.3 % (120.5) |
| epSS | o22ai_1 | B2->Y | negative_unate | 3 | 2.3 % (3.7) | 61.1 % (100.5) | 32.0 % (82.1) | 42.0 % (119.1) |
| epSS | mux2_1 | A0->X | positive_unate | 2 | 2.9 % (11.8) | 13.0 % (66.9) | 18.3 % (13.2) | 12.9 % (24.0) |
| epSS | mux2_1 | A1->X | positive_unate | 2 | 3.1 % (12.8) | 13.0 % (68.1) | 18.9 % (13.6) | 13.1 % (25.7) |
| epFF | a21oi_1 | B1->Y | negative_unate | 3 | 45.5 % (250.8) | 56.0 % (14.8) | 47.4 % (322.8) | 30.5 % (41.9) |
| epFF | o22ai_1 | A1->Y | negative_unate | 3 | 10.2 % (21.9) | 78.2 % (71.1) | 26.7 % (46.1) | 26.3 % (92.2) |
| epFF | o22ai_1 | A2->Y | negative_unate | 3 | 11.3 % (24.1) | 307.3 % (69.7) | 26.7 % (58.4) | 29.1 % (91.0) |
| epFF | o22ai_1 | B1->Y | negative_unate | 3 | 2.7 % (4.2) | 172.8 % (80.5) | 35.2 % (54.8) | 37.6 % (81.4) |
| epFF | o22ai_1 | B2->Y | negative_unate | 3 | 3.4 % (5.0) | 1049.7 % (79.6) | 35.2 % (71.7) | 43.4 % (80.4) |
| epFF | mux2_1 | A0->X | positive_unate | 2 | 2.7 % (6.1) | 13.4 % (49.7) | 11.8 % (8.0) | 11.0 % (17.7) |
| epFF | mux2_1 | A1->X | positive_unate | 2 | 3.1 % (5.5) | 13.5 % (50.7) | 12.1 % (8.2) | 11.7 % (19.0) |
| epFS | a21oi_1 | B1->Y | negative_unate | 3 | 46.3 % (315.2) | 111.7 % (16.4) | 47.7 % (398.4) | 30.8 % (45.1) |
| epFS | o22ai_1 | A1->Y | negative_unate | 3 | 10.2 % (24.7) | 108.1 % (81.0) | 25.4 % (48.6) | 26.2 % (102.2) |
| epFS | o22ai_1 | A2->Y | negative_unate | 3 | 11.3 % (27.6) | 7765.7 % (79.4) | 25.4 % (60.0) | 28.6 % (100.9) |
| epFS | o22ai_1 | B1->Y | negative_unate | 3 | 2.3 % (3.4) | 313.4 % (84.5) | 33.8 % (57.6) | 37.0 % (88.1) |
| epFS | o22ai_1 | B2->Y | negative_unate | 3 | 2.9 % (4.0) | 218.5 % (83.6) | 33.9 % (74.3) | 42.4 % (87.1) |
| epFS | mux2_1 | A0->X | positive_unate | 2 | 2.4 % (7.0) | 13.8 % (56.8) | 10.9 % (7.8) | 10.4 % (18.1) |
| epFS | mux2_1 | A1->X | positive_unate | 2 | 2.1 % (6.3) | 13.8 % (57.9) | 11.0 % (7.9) | 11.0 % (19.3) |
| epSF | a21oi_1 | B1->Y | negative_unate | 3 | 44.9 % (283.4) | 5.1 % (2.3) | 45.0 % (359.8) | 24.2 % (43.6) |
| epSF | o22ai_1 | A1->Y | negative_unate | 3 | 10.4 % (26.1) | 29.1 % (95.9) | 26.9 % (48.7) | 29.1 % (123.6) |
| epSF | o22ai_1 | A2->Y | negative_unate | 3 | 11.5 % (29.8) | 31.1 % (94.0) | 26.9 % (64.3) | 32.6 % (122.1) |
| epSF | o22ai_1 | B1->Y | negative_unate | 3 | 2.2 % (3.7) | 35.1 % (97.2) | 34.0 % (58.0) | 38.1 % (111.9) |
| epSF | o22ai_1 | B2->Y | negative_unate | 3 | 2.7 % (4.7) | 51.4 % (96.0) | 34.1 % (80.0) | 43.2 % (110.6) |
| epSF | mux2_1 | A0->X | positive_unate | 2 | 4.4 % (17.3) | 12.1 % (56.3) | 21.1 % (15.4) | 14.2 % (21.4) |
| epSF | mux2_1 | A1->X | positive_unate | 2 | 4.6 % (18.5) | 12.1 % (57.4) | 21.8 % (16.0) | 14.6 % (23.1) |

## Flop timing checks against the reference (tt, dfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 216 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.300.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.152081 ns) | 0.1521 | 0.1517 | - | 0.046 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.21269 ns) | 0.2127 | 0.2134 | - | 0.068 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.0701947 ns) | 0.0702 | 0.0696 | - | 0.172 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.181655 ns) | 0.1817 | 0.1812 | - | 0.052 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.254158 ns) | 0.2542 | 0.2537 | - | 0.037 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.00132942 ns) | -0.0013 | -0.0017 | - | 0.175 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.0971977 ns) | 0.0972 | 0.0967 | - | 0.098 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.153789 ns) | 0.1538 | 0.1533 | - | 0.062 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.00817484 ns) | -0.0082 | -0.0085 | - | 0.175 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.0839161 ns) | 0.0839 | 0.0840 | - | 0.024 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.134035 ns) | 0.1340 | 0.1341 | - | 0.015 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.103399 ns) | 0.1034 | 0.1032 | - | 0.044 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.328996 ns) | 0.3290 | 0.3283 | - | 0.044 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.655607 ns) | 0.6556 | 0.6555 | - | 0.003 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.00442664 ns) | -0.0044 | -0.0043 | - | 0.050 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.215235 ns) | 0.2152 | 0.2151 | - | 0.009 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.539349 ns) | 0.5393 | 0.5391 | - | 0.008 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0741375 ns) | -0.0741 | -0.0740 | - | 0.027 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.143476 ns) | 0.1435 | 0.1431 | - | 0.049 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.462469 ns) | 0.4625 | 0.4622 | - | 0.010 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0292273 ns) | -0.0292 | -0.0297 | - | 0.237 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.123758 ns) | -0.1238 | -0.1240 | - | 0.036 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.161673 ns) | -0.1617 | -0.1621 | - | 0.059 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0269237 ns) | 0.0269 | 0.0263 | - | 0.300 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.0623694 ns) | -0.0624 | -0.0625 | - | 0.032 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.100098 ns) | -0.1001 | -0.1003 | - | 0.045 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0277417 ns) | 0.0277 | 0.0271 | - | 0.300 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0592745 ns) | -0.0593 | -0.0597 | - | 0.159 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.0980984 ns) | -0.0981 | -0.0980 | - | 0.020 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0253894 ns) | -0.0254 | -0.0255 | - | 0.050 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.227201 ns) | -0.2272 | -0.2274 | - | 0.020 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.472926 ns) | -0.4729 | -0.4740 | - | 0.046 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0754549 ns) | 0.0755 | 0.0747 | - | 0.194 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.13349 ns) | -0.1335 | -0.1336 | - | 0.015 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.41003 ns) | -0.4100 | -0.4115 | - | 0.072 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.135457 ns) | 0.1355 | 0.1349 | - | 0.089 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0709703 ns) | -0.0710 | -0.0717 | - | 0.202 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.353227 ns) | -0.3532 | -0.3543 | - | 0.062 |

## Flop timing checks against the reference (epSS, dfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 207 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.226.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.203791 ns) | 0.2038 | 0.2039 | - | 0.010 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.289231 ns) | 0.2892 | 0.2900 | - | 0.050 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.0956227 ns) | 0.0956 | 0.0950 | - | 0.126 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.240592 ns) | 0.2406 | 0.2401 | - | 0.040 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.38847 ns) | 0.3885 | 0.3881 | - | 0.018 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.00772541 ns) | -0.0077 | -0.0081 | - | 0.175 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.127568 ns) | 0.1276 | 0.1277 | - | 0.016 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.257319 ns) | 0.2573 | 0.2568 | - | 0.037 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.067335 ns) | -0.0673 | -0.0674 | - | 0.030 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.0623319 ns) | 0.0623 | 0.0621 | - | 0.072 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.182868 ns) | 0.1829 | 0.1826 | - | 0.025 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.148434 ns) | 0.1484 | 0.1481 | - | 0.047 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.383667 ns) | 0.3837 | 0.3831 | - | 0.031 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.771871 ns) | 0.7719 | 0.7714 | - | 0.012 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.000505536 ns) | 0.0005 | 0.0006 | - | 0.050 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.232002 ns) | 0.2320 | 0.2317 | - | 0.030 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.610988 ns) | 0.6110 | 0.6106 | - | 0.011 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.143966 ns) | -0.1440 | -0.1437 | - | 0.031 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.0877103 ns) | 0.0877 | 0.0874 | - | 0.080 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.458178 ns) | 0.4582 | 0.4578 | - | 0.015 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0429304 ns) | -0.0429 | -0.0432 | - | 0.104 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.174555 ns) | -0.1746 | -0.1747 | - | 0.011 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.286068 ns) | -0.2861 | -0.2863 | - | 0.016 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0424351 ns) | 0.0424 | 0.0420 | - | 0.226 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.0837273 ns) | -0.0837 | -0.0842 | - | 0.113 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.190977 ns) | -0.1910 | -0.1915 | - | 0.050 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0958963 ns) | 0.0959 | 0.0955 | - | 0.073 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0272608 ns) | -0.0273 | -0.0275 | - | 0.112 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.133666 ns) | -0.1337 | -0.1341 | - | 0.071 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0343734 ns) | -0.0344 | -0.0346 | - | 0.113 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.255557 ns) | -0.2556 | -0.2553 | - | 0.018 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.550999 ns) | -0.5510 | -0.5509 | - | 0.004 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0985056 ns) | 0.0985 | 0.0977 | - | 0.174 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.126244 ns) | -0.1262 | -0.1267 | - | 0.075 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.45001 ns) | -0.4500 | -0.4509 | - | 0.038 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.228245 ns) | 0.2282 | 0.2276 | - | 0.053 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.00209454 ns) | 0.0021 | 0.0017 | - | 0.175 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.327873 ns) | -0.3279 | -0.3288 | - | 0.059 |

## Flop timing checks against the reference (epFF, dfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 219 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.312.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.123084 ns) | 0.1231 | 0.1229 | - | 0.037 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.171508 ns) | 0.1715 | 0.1716 | - | 0.012 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.0553722 ns) | 0.0554 | 0.0548 | - | 0.219 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.132999 ns) | 0.1330 | 0.1325 | - | 0.072 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.138806 ns) | 0.1388 | 0.1383 | - | 0.069 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0133764 ns) | 0.0134 | 0.0135 | - | 0.050 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.0762108 ns) | 0.0762 | 0.0760 | - | 0.059 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.0682074 ns) | 0.0682 | 0.0681 | - | 0.029 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0536814 ns) | 0.0537 | 0.0536 | - | 0.037 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.110971 ns) | 0.1110 | 0.1111 | - | 0.018 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.0998545 ns) | 0.0999 | 0.0996 | - | 0.045 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.0827051 ns) | 0.0827 | 0.0825 | - | 0.055 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.296265 ns) | 0.2963 | 0.2957 | - | 0.041 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.583116 ns) | 0.5831 | 0.5825 | - | 0.021 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0107881 ns) | 0.0108 | 0.0111 | - | 0.175 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.220442 ns) | 0.2204 | 0.2201 | - | 0.032 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.513056 ns) | 0.5131 | 0.5127 | - | 0.014 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.00469648 ns) | 0.0047 | 0.0049 | - | 0.112 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.211064 ns) | 0.2111 | 0.2107 | - | 0.033 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.501766 ns) | 0.5018 | 0.5014 | - | 0.014 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0230337 ns) | -0.0230 | -0.0229 | - | 0.050 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.0813915 ns) | -0.0814 | -0.0816 | - | 0.055 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.0553821 ns) | -0.0554 | -0.0556 | - | 0.081 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.00555723 ns) | 0.0056 | 0.0050 | - | 0.300 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.0489377 ns) | -0.0489 | -0.0492 | - | 0.092 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.0254958 ns) | -0.0255 | -0.0260 | - | 0.237 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0404398 ns) | -0.0404 | -0.0410 | - | 0.292 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0939089 ns) | -0.0939 | -0.0940 | - | 0.021 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.0729457 ns) | -0.0729 | -0.0732 | - | 0.062 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0241734 ns) | -0.0242 | -0.0243 | - | 0.050 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.213088 ns) | -0.2131 | -0.2134 | - | 0.033 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.44274 ns) | -0.4427 | -0.4440 | - | 0.055 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0453332 ns) | 0.0453 | 0.0447 | - | 0.268 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.151172 ns) | -0.1512 | -0.1513 | - | 0.013 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.407467 ns) | -0.4075 | -0.4091 | - | 0.078 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0472183 ns) | 0.0472 | 0.0465 | - | 0.312 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.143431 ns) | -0.1434 | -0.1440 | - | 0.083 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.401964 ns) | -0.4020 | -0.4032 | - | 0.061 |

## Flop timing checks against the reference (epFS, dfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 219 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.362.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.147078 ns) | 0.1471 | 0.1467 | - | 0.048 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.212583 ns) | 0.2126 | 0.2133 | - | 0.068 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.0675192 ns) | 0.0675 | 0.0669 | - | 0.179 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.14415 ns) | 0.1442 | 0.1438 | - | 0.049 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.14292 ns) | 0.1429 | 0.1426 | - | 0.049 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0213219 ns) | 0.0213 | 0.0210 | - | 0.175 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.0828849 ns) | 0.0829 | 0.0824 | - | 0.115 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.0663406 ns) | 0.0663 | 0.0661 | - | 0.068 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.075618 ns) | 0.0756 | 0.0753 | - | 0.093 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.131649 ns) | 0.1316 | 0.1312 | - | 0.072 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.109745 ns) | 0.1097 | 0.1095 | - | 0.041 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.108205 ns) | 0.1082 | 0.1079 | - | 0.065 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.335124 ns) | 0.3351 | 0.3349 | - | 0.013 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.67263 ns) | 0.6726 | 0.6718 | - | 0.025 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0382294 ns) | 0.0382 | 0.0381 | - | 0.050 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.261904 ns) | 0.2619 | 0.2616 | - | 0.027 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.60311 ns) | 0.6031 | 0.6028 | - | 0.012 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0391345 ns) | 0.0391 | 0.0390 | - | 0.050 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.261674 ns) | 0.2617 | 0.2613 | - | 0.027 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.600338 ns) | 0.6003 | 0.5999 | - | 0.016 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0265443 ns) | -0.0265 | -0.0269 | - | 0.175 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.0860144 ns) | -0.0860 | -0.0864 | - | 0.081 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.0537077 ns) | -0.0537 | -0.0541 | - | 0.129 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.000129818 ns) | 0.0001 | -0.0003 | - | 0.237 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.0528074 ns) | -0.0528 | -0.0532 | - | 0.132 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.0194632 ns) | -0.0195 | -0.0199 | - | 0.237 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0588099 ns) | -0.0588 | -0.0592 | - | 0.118 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.11022 ns) | -0.1102 | -0.1101 | - | 0.018 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.0774926 ns) | -0.0775 | -0.0777 | - | 0.058 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0381775 ns) | -0.0382 | -0.0384 | - | 0.113 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.247036 ns) | -0.2470 | -0.2471 | - | 0.008 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.522924 ns) | -0.5229 | -0.5236 | - | 0.028 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0321378 ns) | 0.0321 | 0.0319 | - | 0.113 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.182071 ns) | -0.1821 | -0.1825 | - | 0.052 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.483621 ns) | -0.4836 | -0.4850 | - | 0.056 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0305259 ns) | 0.0305 | 0.0298 | - | 0.362 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.179772 ns) | -0.1798 | -0.1804 | - | 0.067 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.48155 ns) | -0.4815 | -0.4826 | - | 0.046 |

## Flop timing checks against the reference (epSF, dfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 219 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.239.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.166531 ns) | 0.1665 | 0.1661 | - | 0.057 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.221051 ns) | 0.2211 | 0.2218 | - | 0.065 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.833333 ns) | 0.8333 | 0.8333 | - | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 2.5 ns) | 2.5000 | 2.5000 | - | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.0768443 ns) | 0.0768 | 0.0765 | - | 0.092 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.227762 ns) | 0.2278 | 0.2272 | - | 0.053 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.389875 ns) | 0.3899 | 0.3892 | - | 0.037 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0245455 ns) | -0.0245 | -0.0243 | - | 0.112 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.116433 ns) | 0.1164 | 0.1160 | - | 0.082 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.259979 ns) | 0.2600 | 0.2595 | - | 0.037 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.104615 ns) | -0.1046 | -0.1048 | - | 0.043 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.0297975 ns) | 0.0298 | 0.0294 | - | 0.175 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.165143 ns) | 0.1651 | 0.1648 | - | 0.042 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.104278 ns) | 0.1043 | 0.1046 | - | 0.067 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.331644 ns) | 0.3316 | 0.3314 | - | 0.014 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.666297 ns) | 0.6663 | 0.6658 | - | 0.014 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0484755 ns) | -0.0485 | -0.0484 | - | 0.041 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.171881 ns) | 0.1719 | 0.1715 | - | 0.041 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.500377 ns) | 0.5004 | 0.5000 | - | 0.014 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.203521 ns) | -0.2035 | -0.2034 | - | 0.010 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.0138965 ns) | 0.0139 | 0.0134 | - | 0.237 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.3347 ns) | 0.3347 | 0.3346 | - | 0.006 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0361222 ns) | -0.0361 | -0.0363 | - | 0.113 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.171402 ns) | -0.1714 | -0.1715 | - | 0.012 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.295136 ns) | -0.2951 | -0.2954 | - | 0.015 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0541199 ns) | 0.0541 | 0.0535 | - | 0.224 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.0774331 ns) | -0.0774 | -0.0773 | - | 0.026 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.199949 ns) | -0.1999 | -0.2004 | - | 0.047 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.125439 ns) | 0.1254 | 0.1250 | - | 0.076 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.00341335 ns) | -0.0034 | -0.0038 | - | 0.175 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.127123 ns) | -0.1271 | -0.1276 | - | 0.074 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0142237 ns) | -0.0142 | -0.0147 | - | 0.237 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.217525 ns) | -0.2175 | -0.2179 | - | 0.032 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.465604 ns) | -0.4656 | -0.4678 | - | 0.095 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.121997 ns) | 0.1220 | 0.1211 | - | 0.140 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.0872592 ns) | -0.0873 | -0.0875 | - | 0.051 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.365112 ns) | -0.3651 | -0.3668 | - | 0.094 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.261133 ns) | 0.2611 | 0.2603 | - | 0.065 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.0507175 ns) | 0.0507 | 0.0501 | - | 0.239 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.235712 ns) | -0.2357 | -0.2373 | - | 0.135 |

## Off-grid (tt)

36 points, 288 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.658 of the allowed error at sky130_fd_sc_hd__mux2_1 A0->X delay_rise slew 0.98798 ns load 0.0021566 pF; against direct runs, the worst is 0.658 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.658 | nan |
| dfxtp_1 | 0.338 | nan |

## Placed-and-routed path (tt)

```
path check (reg2), corner tt: ok
  u0 (dfxtp_1) CLK^->Q^          1 state(s) load   6.824 fF  delay sta  331.640 spice  331.937 ps ( -0.09 %)  slew sta   77.803 spice   77.927 ps ( -0.16 %)  [lumped C: delay -0.14 %]  own state D=1: delay +0.00 % slew +0.00 % vs max
  u0 (dfxtp_1) CLK^->Qv          1 state(s) load   6.824 fF  delay sta  327.338 spice  327.966 ps ( -0.19 %)  slew sta   38.509 spice   38.787 ps ( -0.72 %)  [lumped C: delay -0.25 %]  own state D=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^            2 state(s) load  11.424 fF  delay sta  192.878 spice  193.075 ps ( -0.10 %)  slew sta  123.006 spice  123.445 ps ( -0.36 %)  [lumped C: delay -0.33 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv            2 state(s) load  11.424 fF  delay sta  312.972 spice  314.067 ps ( -0.35 %)  slew sta   94.766 spice   96.142 ps ( -1.43 %)  [lumped C: delay -0.48 %]  own state A1=1,S=0: delay +0.00 % slew -8.37 % vs max
  u6 (mux2_1) S^->Xv             1 state(s) load   7.458 fF  delay sta  339.382 spice  340.772 ps ( -0.41 %)  slew sta   72.458 spice   73.174 ps ( -0.98 %)  [lumped C: delay -0.47 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^             1 state(s) load   7.458 fF  delay sta  251.389 spice  251.567 ps ( -0.07 %)  slew sta   86.643 spice   86.858 ps ( -0.25 %)  [lumped C: delay -0.17 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^             1 state(s) load   7.458 fF  delay sta  183.178 spice  183.462 ps ( -0.15 %)  slew sta   86.589 spice   86.808 ps ( -0.25 %)  [lumped C: delay -0.29 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv             1 state(s) load   7.458 fF  delay sta  338.419 spice  339.607 ps ( -0.35 %)  slew sta   72.394 spice   73.108 ps ( -0.98 %)  [lumped C: delay -0.41 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 981.461 ps spice 974.751 ps (+0.69 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.108 fF
    register launch: capture u9 on the endpoint, clocked by clk
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 27 edges off their delays (4 IOPATH lines edge-qualified; OpenSTA's own SDF: 2 edges off)
  SDF lines: {'iopath': 4, 'iopath_posedge': 4, 'iopath_negedge': 2, 'setup': 4, 'hold': 4, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 3.03 s, or_read 0.17 s, or_floorplan 0.01 s, or_pins 0.00 s, or_place 0.00 s, or_route 2.50 s, or_extract 0.00 s, or_write 0.01 s, sta 1.28 s, spice_arcs 4.95 s, spice_arcs_lumped 4.36 s, spice_path 4.95 s, sdf 5.62 s, total 24.25 s
```

## Sign-off timing, derated (tt)

setup slack 3.857 ns, hold slack 0.536 ns, late derate ratio 1.050000, early 0.950011

```
sign-off timing, corner tt (reg2): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3857.199 ps (u0/Q->u9/D, arrival 1030.534 ps, underated 981.461 ps; path delay ratio 1.050000: cells 1.050000, nets 1.050029)
  hold slack 535.526 ps (din->u0/D, arrival 500.722 ps, underated 500.760 ps; path delay ratio 0.950011)
  worst slew 0.2322 ns (limit 1.5), worst load 0.02381 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3857.199 ps (u0/Q->u9/D, arrival 1030.534 ps, required 4887.732 ps)
  register to register hold: slack 706.440 ps (u0/Q->u9/D, arrival 674.670 ps, required -31.770 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epSS)

36 points, 288 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.529 of the allowed error at sky130_fd_sc_hd__mux2_1 A0->X delay_rise slew 0.98798 ns load 0.0021566 pF; against direct runs, the worst is 0.529 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.529 | nan |
| dfxtp_1 | 0.287 | nan |

## Placed-and-routed path (epSS)

```
path check (reg2), corner epSS: ok
  u0 (dfxtp_1) CLK^->Q^          1 state(s) load   6.736 fF  delay sta  423.716 spice  423.953 ps ( -0.06 %)  slew sta   94.779 spice   94.993 ps ( -0.23 %)  [lumped C: delay -0.11 %]  own state D=1: delay +0.00 % slew +0.00 % vs max
  u0 (dfxtp_1) CLK^->Qv          1 state(s) load   6.736 fF  delay sta  421.143 spice  421.727 ps ( -0.14 %)  slew sta   45.500 spice   45.870 ps ( -0.81 %)  [lumped C: delay -0.20 %]  own state D=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^            2 state(s) load  11.554 fF  delay sta  250.358 spice  250.553 ps ( -0.08 %)  slew sta  153.689 spice  154.257 ps ( -0.37 %)  [lumped C: delay -0.32 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv            2 state(s) load  11.554 fF  delay sta  414.666 spice  416.282 ps ( -0.39 %)  slew sta  118.166 spice  120.024 ps ( -1.55 %)  [lumped C: delay -0.52 %]  own state A1=1,S=0: delay +0.00 % slew -9.19 % vs max
  u6 (mux2_1) S^->Xv             1 state(s) load   7.451 fF  delay sta  456.298 spice  459.270 ps ( -0.65 %)  slew sta   89.507 spice   90.361 ps ( -0.95 %)  [lumped C: delay -0.70 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^             1 state(s) load   7.451 fF  delay sta  331.791 spice  332.120 ps ( -0.10 %)  slew sta  107.271 spice  107.492 ps ( -0.21 %)  [lumped C: delay -0.19 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^             1 state(s) load   7.451 fF  delay sta  240.976 spice  241.803 ps ( -0.34 %)  slew sta  107.315 spice  107.412 ps ( -0.09 %)  [lumped C: delay -0.46 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv             1 state(s) load   7.451 fF  delay sta  451.138 spice  452.744 ps ( -0.35 %)  slew sta   89.430 spice   90.283 ps ( -0.94 %)  [lumped C: delay -0.41 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 1290.537 ps spice 1280.329 ps (+0.80 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.082 fF
    register launch: capture u9 on the endpoint, clocked by clk
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 27 edges off their delays (4 IOPATH lines edge-qualified; OpenSTA's own SDF: 2 edges off)
  SDF lines: {'iopath': 4, 'iopath_posedge': 4, 'iopath_negedge': 2, 'setup': 4, 'hold': 4, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.48 s, or_read 0.08 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 2.10 s, or_extract 0.00 s, or_write 0.02 s, sta 1.53 s, spice_arcs 6.05 s, spice_arcs_lumped 4.54 s, spice_path 5.60 s, sdf 3.01 s, total 23.29 s
```

## Sign-off timing, derated (epSS)

setup slack 3.486 ns, hold slack 0.550 ns, late derate ratio 1.050000, early 0.949989

```
sign-off timing, corner epSS (reg2): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3485.559 ps (u0/Q->u9/D, arrival 1355.063 ps, underated 1290.537 ps; path delay ratio 1.050000: cells 1.050000, nets 1.050041)
  hold slack 550.015 ps (din->u0/D, arrival 500.957 ps, underated 501.008 ps; path delay ratio 0.949989)
  worst slew 0.2983 ns (limit 1.5), worst load 0.02481 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3485.559 ps (u0/Q->u9/D, arrival 1355.063 ps, required 4840.622 ps)
  register to register hold: slack 922.830 ps (u0/Q->u9/D, arrival 872.359 ps, required -50.471 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epFF)

36 points, 288 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.855 of the allowed error at sky130_fd_sc_hd__mux2_1 A0->X delay_rise slew 0.98798 ns load 0.0021566 pF; against direct runs, the worst is 0.855 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.855 | nan |
| dfxtp_1 | 0.387 | nan |

## Placed-and-routed path (epFF)

```
path check (reg2), corner epFF: ok
  u0 (dfxtp_1) CLK^->Q^          1 state(s) load   6.183 fF  delay sta  272.311 spice  272.939 ps ( -0.23 %)  slew sta   61.537 spice   61.541 ps ( -0.01 %)  [lumped C: delay -0.28 %]  own state D=1: delay +0.00 % slew +0.00 % vs max
  u0 (dfxtp_1) CLK^->Qv          1 state(s) load   6.183 fF  delay sta  268.444 spice  269.440 ps ( -0.37 %)  slew sta   31.792 spice   32.004 ps ( -0.66 %)  [lumped C: delay -0.42 %]  own state D=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^            2 state(s) load  10.544 fF  delay sta  151.685 spice  151.860 ps ( -0.12 %)  slew sta   97.875 spice   98.273 ps ( -0.40 %)  [lumped C: delay -0.33 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv            2 state(s) load  10.544 fF  delay sta  254.130 spice  254.634 ps ( -0.20 %)  slew sta   79.036 spice   79.873 ps ( -1.05 %)  [lumped C: delay -0.31 %]  own state A1=1,S=0: delay +0.00 % slew -6.60 % vs max
  u6 (mux2_1) S^->Xv             1 state(s) load   6.831 fF  delay sta  269.106 spice  271.363 ps ( -0.83 %)  slew sta   61.667 spice   62.360 ps ( -1.11 %)  [lumped C: delay -0.88 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^             1 state(s) load   6.831 fF  delay sta  202.121 spice  202.411 ps ( -0.14 %)  slew sta   69.095 spice   69.117 ps ( -0.03 %)  [lumped C: delay -0.22 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^             1 state(s) load   6.831 fF  delay sta  142.416 spice  142.983 ps ( -0.40 %)  slew sta   69.124 spice   69.067 ps ( +0.08 %)  [lumped C: delay -0.50 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv             1 state(s) load   6.831 fF  delay sta  273.604 spice  274.814 ps ( -0.44 %)  slew sta   61.598 spice   62.287 ps ( -1.11 %)  [lumped C: delay -0.49 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 798.069 ps spice 792.602 ps (+0.69 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.128 fF
    register launch: capture u9 on the endpoint, clocked by clk
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 27 edges off their delays (4 IOPATH lines edge-qualified; OpenSTA's own SDF: 2 edges off)
  SDF lines: {'iopath': 4, 'iopath_posedge': 4, 'iopath_negedge': 2, 'setup': 4, 'hold': 4, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.99 s, or_read 0.09 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 2.56 s, or_extract 0.00 s, or_write 0.01 s, sta 1.18 s, spice_arcs 5.86 s, spice_arcs_lumped 3.58 s, spice_path 4.49 s, sdf 5.55 s, total 23.74 s
```

## Sign-off timing, derated (epFF)

setup slack 4.071 ns, hold slack 0.528 ns, late derate ratio 1.050000, early 0.950000

```
sign-off timing, corner epFF (reg2): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 4070.677 ps (u0/Q->u9/D, arrival 837.972 ps, underated 798.069 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049958)
  hold slack 528.046 ps (din->u0/D, arrival 500.517 ps, underated 500.544 ps; path delay ratio 0.950000)
  worst slew 0.1902 ns (limit 1.5), worst load 0.02283 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 4070.677 ps (u0/Q->u9/D, arrival 837.972 ps, required 4908.649 ps)
  register to register hold: slack 563.328 ps (u0/Q->u9/D, arrival 539.716 ps, required -23.613 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epFS)

36 points, 288 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.845 of the allowed error at sky130_fd_sc_hd__mux2_1 A0->X delay_rise slew 0.98798 ns load 0.0021566 pF; against direct runs, the worst is 0.845 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.845 | nan |
| dfxtp_1 | 0.373 | nan |

## Placed-and-routed path (epFS)

```
path check (reg2), corner epFS: ok
  u0 (dfxtp_1) CLK^->Q^          1 state(s) load   6.836 fF  delay sta  328.499 spice  329.016 ps ( -0.16 %)  slew sta   82.272 spice   82.410 ps ( -0.17 %)  [lumped C: delay -0.21 %]  own state D=1: delay +0.00 % slew +0.00 % vs max
  u0 (dfxtp_1) CLK^->Qv          1 state(s) load   6.836 fF  delay sta  318.677 spice  319.579 ps ( -0.28 %)  slew sta   37.501 spice   37.782 ps ( -0.74 %)  [lumped C: delay -0.34 %]  own state D=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^            2 state(s) load  11.459 fF  delay sta  192.280 spice  192.664 ps ( -0.20 %)  slew sta  129.513 spice  129.972 ps ( -0.35 %)  [lumped C: delay -0.43 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv            2 state(s) load  11.459 fF  delay sta  318.253 spice  319.431 ps ( -0.37 %)  slew sta   93.979 spice   95.463 ps ( -1.55 %)  [lumped C: delay -0.50 %]  own state A1=1,S=0: delay +0.00 % slew -5.51 % vs max
  u6 (mux2_1) S^->Xv             1 state(s) load   7.479 fF  delay sta  335.865 spice  337.563 ps ( -0.50 %)  slew sta   75.420 spice   76.237 ps ( -1.07 %)  [lumped C: delay -0.57 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^             1 state(s) load   7.479 fF  delay sta  252.372 spice  252.467 ps ( -0.04 %)  slew sta   91.020 spice   91.236 ps ( -0.24 %)  [lumped C: delay -0.14 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^             1 state(s) load   7.479 fF  delay sta  175.972 spice  176.461 ps ( -0.28 %)  slew sta   91.058 spice   91.234 ps ( -0.19 %)  [lumped C: delay -0.42 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv             1 state(s) load   7.479 fF  delay sta  343.916 spice  345.241 ps ( -0.38 %)  slew sta   75.322 spice   76.128 ps ( -1.06 %)  [lumped C: delay -0.45 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 983.586 ps spice 977.451 ps (+0.63 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.128 fF
    register launch: capture u9 on the endpoint, clocked by clk
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 27 edges off their delays (4 IOPATH lines edge-qualified; OpenSTA's own SDF: 2 edges off)
  SDF lines: {'iopath': 4, 'iopath_posedge': 4, 'iopath_negedge': 2, 'setup': 4, 'hold': 4, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 5.12 s, or_read 0.07 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.97 s, or_extract 0.00 s, or_write 0.02 s, sta 2.44 s, spice_arcs 4.27 s, spice_arcs_lumped 5.17 s, spice_path 4.93 s, sdf 4.53 s, total 26.54 s
```

## Sign-off timing, derated (epFS)

setup slack 3.843 ns, hold slack 0.532 ns, late derate ratio 1.050000, early 0.950047

```
sign-off timing, corner epFS (reg2): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3842.629 ps (u0/Q->u9/D, arrival 1032.765 ps, underated 983.586 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049979)
  hold slack 531.811 ps (din->u0/D, arrival 500.723 ps, underated 500.761 ps; path delay ratio 0.950047)
  worst slew 0.2464 ns (limit 1.5), worst load 0.02381 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3842.629 ps (u0/Q->u9/D, arrival 1032.765 ps, required 4875.394 ps)
  register to register hold: slack 694.208 ps (u0/Q->u9/D, arrival 664.423 ps, required -29.785 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epSF)

36 points, 288 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.532 of the allowed error at sky130_fd_sc_hd__mux2_1 A0->X delay_rise slew 0.98798 ns load 0.0021566 pF; against direct runs, the worst is 0.532 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.532 | nan |
| dfxtp_1 | 0.300 | nan |

## Placed-and-routed path (epSF)

```
path check (reg2), corner epSF: ok
  u0 (dfxtp_1) CLK^->Q^          1 state(s) load   6.801 fF  delay sta  346.041 spice  346.132 ps ( -0.03 %)  slew sta   71.990 spice   72.059 ps ( -0.10 %)  [lumped C: delay -0.08 %]  own state D=1: delay +0.00 % slew +0.00 % vs max
  u0 (dfxtp_1) CLK^->Qv          1 state(s) load   6.801 fF  delay sta  347.783 spice  348.215 ps ( -0.12 %)  slew sta   40.775 spice   41.033 ps ( -0.63 %)  [lumped C: delay -0.17 %]  own state D=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^            2 state(s) load  11.371 fF  delay sta  198.164 spice  198.393 ps ( -0.12 %)  slew sta  115.366 spice  115.727 ps ( -0.31 %)  [lumped C: delay -0.33 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv            2 state(s) load  11.371 fF  delay sta  321.253 spice  322.408 ps ( -0.36 %)  slew sta   99.841 spice  101.154 ps ( -1.30 %)  [lumped C: delay -0.48 %]  own state A1=1,S=0: delay +0.00 % slew -9.28 % vs max
  u6 (mux2_1) S^->Xv             1 state(s) load   7.433 fF  delay sta  355.864 spice  357.625 ps ( -0.49 %)  slew sta   74.691 spice   75.457 ps ( -1.01 %)  [lumped C: delay -0.55 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^             1 state(s) load   7.433 fF  delay sta  262.226 spice  262.542 ps ( -0.12 %)  slew sta   81.714 spice   81.942 ps ( -0.28 %)  [lumped C: delay -0.21 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^             1 state(s) load   7.433 fF  delay sta  196.576 spice  196.993 ps ( -0.21 %)  slew sta   81.641 spice   81.872 ps ( -0.28 %)  [lumped C: delay -0.34 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv             1 state(s) load   7.433 fF  delay sta  347.794 spice  349.011 ps ( -0.35 %)  slew sta   74.641 spice   75.405 ps ( -1.01 %)  [lumped C: delay -0.41 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 1019.552 ps spice 1012.580 ps (+0.69 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.086 fF
    register launch: capture u9 on the endpoint, clocked by clk
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 27 edges off their delays (4 IOPATH lines edge-qualified; OpenSTA's own SDF: 2 edges off)
  SDF lines: {'iopath': 4, 'iopath_posedge': 4, 'iopath_negedge': 2, 'setup': 4, 'hold': 4, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF)
  timings: pnr_wall 2.92 s, or_read 0.11 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 2.22 s, or_extract 0.00 s, or_write 0.01 s, sta 1.73 s, spice_arcs 4.91 s, spice_arcs_lumped 4.27 s, spice_path 5.64 s, sdf 4.70 s, total 24.20 s
```

## Sign-off timing, derated (epSF)

setup slack 3.823 ns, hold slack 0.526 ns, late derate ratio 1.050000, early 0.950026

```
sign-off timing, corner epSF (reg2): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3822.783 ps (u0/Q->u9/D, arrival 1070.529 ps, underated 1019.551 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049941)
  hold slack 526.123 ps (din->u0/D, arrival 500.720 ps, underated 500.758 ps; path delay ratio 0.950026)
  worst slew 0.2134 ns (limit 1.5), worst load 0.02381 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3822.783 ps (u0/Q->u9/D, arrival 1070.529 ps, required 4893.312 ps)
  register to register hold: slack 742.940 ps (u0/Q->u9/D, arrival 705.799 ps, required -37.141 ps)
  registers: 2, 0 unclocked
```

## Multi-corner STA (one OpenSTA session, every corner)

worst setup slack 3.486 ns at epSS, worst hold slack 0.526 ns at epSF

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| epFF | 4.0707 | 0.5280 |
| epFS | 3.8426 | 0.5318 |
| epSF | 3.8228 | 0.5261 |
| epSS | 3.4856 | 0.5500 |
| tt | 3.8572 | 0.5355 |

## Wall times (s)

| stage | s |
|---|---|
| mc | 2.46 |
| corners | 0.75 |
| fit | 9.26 |
| char | 1149.59 |
| liberty | 1.66 |
| signoff: corners_fit_checks | 3.14 |
| signoff: liberty_checks | 3.51 |
| signoff: kit_compare | 0.28 |
| signoff: model_cover | 2.23 |
| signoff: reference_tt | 144.01 |
| signoff: reference_epSS | 160.93 |
| signoff: reference_epFF | 133.02 |
| signoff: reference_epFS | 162.96 |
| signoff: reference_epSF | 148.44 |
| signoff: corner_order | 0.25 |
| signoff: offgrid_tt | 157.72 |
| signoff: path_tt | 24.26 |
| signoff: timing_tt | 0.64 |
| signoff: offgrid_epSS | 157.92 |
| signoff: path_epSS | 23.31 |
| signoff: timing_epSS | 0.75 |
| signoff: offgrid_epFF | 157.84 |
| signoff: path_epFF | 23.75 |
| signoff: timing_epFF | 0.42 |
| signoff: offgrid_epFS | 154.3 |
| signoff: path_epFS | 26.55 |
| signoff: timing_epFS | 0.41 |
| signoff: offgrid_epSF | 157.29 |
| signoff: path_epSF | 24.2 |
| signoff: timing_epSF | 0.46 |
| signoff: mcmm | 7.57 |
| signoff: sky130_fd_sc_hdll:liberty_checks | 4.76 |
| signoff: sky130_fd_sc_hdll:kit_compare | 2.38 |
| signoff: sky130_fd_sc_hdll:model_cover | 45.74 |
| signoff: sky130_fd_sc_hdll:reference_tt | 287.8 |
| signoff: sky130_fd_sc_hdll:reference_epSS | 289.35 |
| signoff: sky130_fd_sc_hdll:reference_epFF | 287.97 |
| signoff: sky130_fd_sc_hdll:reference_epFS | 285.05 |
| signoff: sky130_fd_sc_hdll:reference_epSF | 287.91 |
| signoff: sky130_fd_sc_hdll:corner_order | 0.49 |
| signoff: sky130_fd_sc_hdll:offgrid_tt | 41.02 |
| signoff: sky130_fd_sc_hdll:path_tt | 29.72 |
| signoff: sky130_fd_sc_hdll:timing_tt | 0.08 |
| signoff: sky130_fd_sc_hdll:offgrid_epSS | 40.73 |
| signoff: sky130_fd_sc_hdll:path_epSS | 30.96 |
| signoff: sky130_fd_sc_hdll:timing_epSS | 0.05 |
| signoff: sky130_fd_sc_hdll:offgrid_epFF | 40.57 |
| signoff: sky130_fd_sc_hdll:path_epFF | 30.03 |
| signoff: sky130_fd_sc_hdll:timing_epFF | 0.06 |
| signoff: sky130_fd_sc_hdll:offgrid_epFS | 40.36 |
| signoff: sky130_fd_sc_hdll:path_epFS | 29.62 |
| signoff: sky130_fd_sc_hdll:timing_epFS | 0.06 |
| signoff: sky130_fd_sc_hdll:offgrid_epSF | 41.76 |
| signoff: sky130_fd_sc_hdll:path_epSF | 29.52 |
| signoff: sky130_fd_sc_hdll:timing_epSF | 0.06 |
| signoff: sky130_fd_sc_hdll:mcmm | 0.34 |
| signoff: twins | 0.25 |

## Twin library sky130_fd_sc_hdll

5114 checks, 0 missed; its own report: runs/default/sky130_fd_sc_hdll/signoff/report.md.

hd against hdll arc by arc (runs/default/signoff/twins.md, 20 twin tables): median hdll / hd ratio per cell (all tables) at tt: mux2_1 1.154, dfxtp_1 1.218; worst median |shift_hdll / shift_hd - 1| per ep corner: epSS 0.0154 (mux2_1 S->X neg cell_fall), epFF 0.0165 (mux2_1 S->X neg cell_fall), epFS 0.0129 (mux2_1 A0->X pos rise_transition), epSF 0.0176 (dfxtp_1 CLK->Q non_unate rising_edge rise_transition) (limit 0.03).
