# Wacor sign-off report (default (sky130_fd_sc_hdll))

Overall: **PASS**

| section | checks | missed |
|---|---|---|
| sta_read | 10 | 0 |
| yosys | 25 | 0 |
| kit_median | 56 | 0 |
| model_cover | 5 | 0 |
| reference_tt | 234 | 0 |
| reference_epSS | 234 | 0 |
| reference_epFF | 234 | 0 |
| reference_epFS | 234 | 0 |
| reference_epSF | 234 | 0 |
| corner_order | 224 | 0 |
| offgrid_tt | 672 | 0 |
| path_tt | 41 | 0 |
| timing_tt | 8 | 0 |
| offgrid_epSS | 672 | 0 |
| path_epSS | 41 | 0 |
| timing_epSS | 8 | 0 |
| offgrid_epFF | 672 | 0 |
| path_epFF | 41 | 0 |
| timing_epFF | 8 | 0 |
| offgrid_epFS | 672 | 0 |
| path_epFS | 41 | 0 |
| timing_epFS | 8 | 0 |
| offgrid_epSF | 672 | 0 |
| path_epSF | 41 | 0 |
| timing_epSF | 8 | 0 |
| mcmm | 13 | 0 |
| left_out | 6 | 0 |

## Cells written and left out (LEFT_OUT.toml)

Written: mux2_1, sdfxtp_1. Left out of every corner's Liberty: nand3_1, inv_8, a21oi_1, o22ai_1, xor2_1 (measured on liberty/left_out/, judged here: a listed cell must be in the job and still miss).

- listed: sky130_fd_sc_hdll inv_8 (extracted): interpolated 1.912 (limit 1) at epFS, A->Y delay_fall review point slew 0.3937 ns load 0.03532 pF; also the kit-table median on extracted netlists, 14.7 % (limit 10 %); default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.1473 (limit 0.1), 1 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__inv_8 vs kit tt (196 points)
  - now: sense worst 0 (limit 0), 0 of 6 missed; kit_median: sky130_fd_sc_hdll__inv_8 A->Y negative_unate (reference negative_unate)
  - now: point worst 0.0003568 (limit 1), 0 of 220 missed; left_out_reference_epFF: sky130_fd_sc_hdll__inv_8 A->Y delay_rise slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.212118 pF
  - now: capacitance worst 0.0007272 (limit 0.05), 0 of 5 missed; left_out_reference_epFF: sky130_fd_sc_hdll__inv_8/A
  - now: interpolated worst 1.912 (limit 1), 33 of 180 missed; left_out_offgrid_epFS: sky130_fd_sc_hdll__inv_8 A->Y delay_fall review point slew 0.3937 ns load 0.03532 pF
- listed: sky130_fd_sc_hdll a21oi_1 (extracted): interpolated 1.874 (limit 1) at tt, B1->Y delay_fall group when (!A1&A2) slew 0.98798 ns load 0.0015713 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.04844 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__a21oi_1 vs kit tt (980 points)
  - now: sense worst 0 (limit 0), 0 of 35 missed; kit_median: sky130_fd_sc_hdll__a21oi_1 A1->Y when (A2&!B1) negative_unate (reference negative_unate)
  - now: point worst 0.0005773 (limit 1), 0 of 1040 missed; left_out_reference_epFF: sky130_fd_sc_hdll__a21oi_1 A2->Y delay_fall slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.022728 pF
  - now: capacitance worst -0.001168 (limit 0.05), 0 of 15 missed; left_out_reference_epSS: sky130_fd_sc_hdll__a21oi_1/A2
  - now: interpolated worst 1.874 (limit 1), 48 of 800 missed; left_out_offgrid_tt: sky130_fd_sc_hdll__a21oi_1 B1->Y delay_fall group when (!A1&A2) slew 0.98798 ns load 0.0015713 pF
- listed: sky130_fd_sc_hdll o22ai_1 (extracted): interpolated 1.992 (limit 1) at epFS, B2->Y delay_fall group when (!A1&A2&!B1) slew 0.98798 ns load 0.0015544 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.04775 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__o22ai_1 vs kit tt (2352 points)
  - now: sense worst 0 (limit 0), 0 of 92 missed; kit_median: sky130_fd_sc_hdll__o22ai_1 A1->Y when (!A2&!B1&B2) negative_unate (reference negative_unate)
  - now: point worst 0.0008269 (limit 1), 0 of 2640 missed; left_out_reference_tt: sky130_fd_sc_hdll__o22ai_1 A1->Y delay_rise slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.021925 pF
  - now: capacitance worst -0.001273 (limit 0.05), 0 of 20 missed; left_out_reference_epFF: sky130_fd_sc_hdll__o22ai_1/A2
  - now: interpolated worst 1.992 (limit 1), 47 of 2000 missed; left_out_offgrid_epFS: sky130_fd_sc_hdll__o22ai_1 B2->Y delay_fall group when (!A1&A2&!B1) slew 0.98798 ns load 0.0015544 pF
- listed: sky130_fd_sc_hdll nand3_1 (extracted): interpolated 1.471 (limit 1) at epFS, A->Y delay_fall slew 0.98798 ns load 0.0018783 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.05792 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__nand3_1 vs kit tt (588 points)
  - now: sense worst 0 (limit 0), 0 of 18 missed; kit_median: sky130_fd_sc_hdll__nand3_1 A->Y when (B&C) negative_unate (reference negative_unate)
  - now: point worst 0.0005226 (limit 1), 0 of 480 missed; left_out_reference_epFF: sky130_fd_sc_hdll__nand3_1 A->Y delay_rise slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.0412049 pF
  - now: capacitance worst -0.0007418 (limit 0.05), 0 of 15 missed; left_out_reference_epSS: sky130_fd_sc_hdll__nand3_1/C
  - now: interpolated worst 1.471 (limit 1), 6 of 360 missed; left_out_offgrid_epFS: sky130_fd_sc_hdll__nand3_1 A->Y delay_fall slew 0.98798 ns load 0.0018783 pF
- listed: sky130_fd_sc_hdll xor2_1 (extracted): interpolated 1.36 (limit 1) at epFS, B->X delay_fall group when (A) slew 0.98798 ns load 0.0015768 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.02134 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__xor2_1 vs kit tt (784 points)
  - now: sense worst 0 (limit 0), 0 of 34 missed; kit_median: sky130_fd_sc_hdll__xor2_1 A->X when (!B) positive_unate (reference positive_unate)
  - now: point worst 0.002201 (limit 1), 0 of 960 missed; left_out_reference_tt: sky130_fd_sc_hdll__xor2_1 A->X slew_fall when (!B) slew_rise[5] 0.650743 ns slew_fall[1] 0.0230506 ns load[5] 0.0229944 pF
  - now: capacitance worst -0.002903 (limit 0.05), 0 of 10 missed; left_out_reference_epSS: sky130_fd_sc_hdll__xor2_1/A
  - now: interpolated worst 1.36 (limit 1), 4 of 720 missed; left_out_offgrid_epFS: sky130_fd_sc_hdll__xor2_1 B->X delay_fall group when (A) slew 0.98798 ns load 0.0015768 pF
- listed: sky130_fd_sc_hdll sdfxtp_1 (plain): kit_median_plain 0.3468 (limit 0.25) at tt, CLK->Q vs the kit's tt tables (784 points); default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_plain worst 0.3468 (limit 0.25), 1 of 1 missed; kit_median: plain tt sky130_fd_sc_hdll__sdfxtp_1 vs kit tt (784 points)
  - now: sense worst 0 (limit 0), 0 of 8 missed; kit_median: sky130_fd_sc_hdll__sdfxtp_1 CLK->Q when (!D&SCD&SCE) positive_unate (reference positive_unate)
  - now: kit_median_checks_plain worst 0.2382 (limit 0.25), 0 of 1 missed; kit_median: plain tt timing checks vs kit tt (114 points)

## Against the kit's tt tables

| models | netlist | median abs error |
|---|---|---|
| tt | extracted | 5.55 % |
| tt | plain | 19.24 % |
| kit_tt | extracted | 6.72 % |
| kit_tt | plain | 12.65 % |

Per cell (median |error|; the gate holds our tt to the bound per cell):

| cell | tt/extracted | tt/plain | kit_tt/extracted | kit_tt/plain |
|---|---|---|---|---|
| mux2_1 | 6.30 % | 24.49 % | 8.04 % | 18.61 % |
| sdfxtp_1 | 4.15 % | - | 6.62 % | 26.75 % |
| nand3_1 | - | 15.66 % | 9.16 % | 8.88 % |
| inv_8 | - | 22.17 % | 7.03 % | 15.22 % |
| a21oi_1 | - | 15.20 % | 6.18 % | 7.24 % |
| o22ai_1 | - | 18.91 % | 5.38 % | 9.81 % |
| xor2_1 | - | 21.24 % | 9.51 % | 12.93 % |

Left out (LEFT_OUT.toml), each on its own, our tt: nand3_1 (extracted) 5.79 %, inv_8 (extracted) 14.73 %, a21oi_1 (extracted) 4.84 %, o22ai_1 (extracted) 4.77 %, xor2_1 (extracted) 2.13 %, sdfxtp_1 (plain) 34.68 %

The kit's tables follow more closely: {'extracted': 'legacy (tt)', 'plain': 'combined (kit_tt)'}

Per arc and table (our tt):

| netlist | cell | arc | sense | table | median | worst |
|---|---|---|---|---|---|---|
| extracted | mux2_1 | A0->X | positive_unate | cell_rise | +5.55 % | +10.16 % |
| extracted | mux2_1 | A0->X | positive_unate | cell_fall | -4.37 % | -8.94 % |
| extracted | mux2_1 | A0->X | positive_unate | rise_transition | +7.88 % | +9.46 % |
| extracted | mux2_1 | A0->X | positive_unate | fall_transition | -9.28 % | -15.28 % |
| extracted | mux2_1 | A0->X | positive_unate | cell_rise | +5.53 % | +10.14 % |
| extracted | mux2_1 | A0->X | positive_unate | cell_fall | -4.50 % | -9.00 % |
| extracted | mux2_1 | A0->X | positive_unate | rise_transition | +7.46 % | +9.59 % |
| extracted | mux2_1 | A0->X | positive_unate | fall_transition | -9.08 % | -15.56 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_rise | +6.65 % | +10.90 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_fall | -4.98 % | -9.27 % |
| extracted | mux2_1 | A1->X | positive_unate | rise_transition | +8.15 % | +9.47 % |
| extracted | mux2_1 | A1->X | positive_unate | fall_transition | -9.85 % | -15.34 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_rise | +6.54 % | +10.28 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_fall | -5.40 % | -9.36 % |
| extracted | mux2_1 | A1->X | positive_unate | rise_transition | +7.41 % | +9.61 % |
| extracted | mux2_1 | A1->X | positive_unate | fall_transition | -9.39 % | -15.57 % |
| extracted | mux2_1 | S->X | positive_unate | cell_rise | +5.47 % | +10.86 % |
| extracted | mux2_1 | S->X | positive_unate | cell_fall | -3.75 % | -8.41 % |
| extracted | mux2_1 | S->X | positive_unate | rise_transition | +8.12 % | +9.51 % |
| extracted | mux2_1 | S->X | positive_unate | fall_transition | -9.70 % | -15.51 % |
| extracted | mux2_1 | S->X | negative_unate | cell_rise | +4.71 % | +9.45 % |
| extracted | mux2_1 | S->X | negative_unate | cell_fall | -6.62 % | -10.17 % |
| extracted | mux2_1 | S->X | negative_unate | rise_transition | +7.99 % | +9.62 % |
| extracted | mux2_1 | S->X | negative_unate | fall_transition | -9.57 % | -15.63 % |
| extracted | sdfxtp_1 | CLK->Q | positive_unate | cell_rise | -4.72 % | -7.30 % |
| extracted | sdfxtp_1 | CLK->Q | positive_unate | rise_transition | +1.83 % | -4.58 % |
| extracted | sdfxtp_1 | CLK->Q | positive_unate | cell_rise | -4.89 % | -7.38 % |
| extracted | sdfxtp_1 | CLK->Q | positive_unate | rise_transition | +1.71 % | -4.54 % |
| extracted | sdfxtp_1 | CLK->Q | positive_unate | cell_rise | -4.73 % | -7.32 % |
| extracted | sdfxtp_1 | CLK->Q | positive_unate | rise_transition | +1.74 % | -4.67 % |
| extracted | sdfxtp_1 | CLK->Q | positive_unate | cell_rise | -4.70 % | -7.30 % |
| extracted | sdfxtp_1 | CLK->Q | positive_unate | rise_transition | +1.79 % | -4.70 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | cell_fall | -1.85 % | -7.82 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | fall_transition | -13.35 % | -17.23 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | cell_fall | -1.84 % | -7.83 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | fall_transition | -13.37 % | -17.30 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | cell_fall | -1.86 % | -7.79 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | fall_transition | -13.37 % | -17.21 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | cell_fall | -1.88 % | -7.88 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | fall_transition | -13.59 % | -17.20 % |
| plain | nand3_1 | A->Y | negative_unate | cell_rise | -7.24 % | -40.72 % |
| plain | nand3_1 | A->Y | negative_unate | cell_fall | -21.80 % | -101.59 % |
| plain | nand3_1 | A->Y | negative_unate | rise_transition | -13.80 % | -50.26 % |
| plain | nand3_1 | A->Y | negative_unate | fall_transition | -18.91 % | -54.17 % |
| plain | nand3_1 | B->Y | negative_unate | cell_rise | -12.87 % | -38.48 % |
| plain | nand3_1 | B->Y | negative_unate | cell_fall | -21.19 % | -79.51 % |
| plain | nand3_1 | B->Y | negative_unate | rise_transition | -15.85 % | -47.73 % |
| plain | nand3_1 | B->Y | negative_unate | fall_transition | -18.92 % | -53.57 % |
| plain | nand3_1 | C->Y | negative_unate | cell_rise | -4.17 % | -28.46 % |
| plain | nand3_1 | C->Y | negative_unate | cell_fall | -23.98 % | -76.68 % |
| plain | nand3_1 | C->Y | negative_unate | rise_transition | -12.24 % | -37.79 % |
| plain | nand3_1 | C->Y | negative_unate | fall_transition | -18.67 % | -53.48 % |
| plain | inv_8 | A->Y | negative_unate | cell_rise | -18.21 % | -44.28 % |
| plain | inv_8 | A->Y | negative_unate | cell_fall | -26.21 % | -238.68 % |
| plain | inv_8 | A->Y | negative_unate | rise_transition | -22.07 % | -53.91 % |
| plain | inv_8 | A->Y | negative_unate | fall_transition | -23.27 % | -57.61 % |
| plain | a21oi_1 | A1->Y | negative_unate | cell_rise | -11.48 % | -34.52 % |
| plain | a21oi_1 | A1->Y | negative_unate | cell_fall | -19.80 % | -60.15 % |
| plain | a21oi_1 | A1->Y | negative_unate | rise_transition | -12.26 % | -38.01 % |
| plain | a21oi_1 | A1->Y | negative_unate | fall_transition | -19.43 % | -45.79 % |
| plain | a21oi_1 | A2->Y | negative_unate | cell_rise | -9.81 % | -28.42 % |
| plain | a21oi_1 | A2->Y | negative_unate | cell_fall | -20.82 % | -54.27 % |
| plain | a21oi_1 | A2->Y | negative_unate | rise_transition | -12.35 % | -34.23 % |
| plain | a21oi_1 | A2->Y | negative_unate | fall_transition | -19.48 % | -45.37 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_rise | -6.57 % | -31.41 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_fall | -20.95 % | -486.59 % |
| plain | a21oi_1 | B1->Y | negative_unate | rise_transition | -13.62 % | -40.23 % |
| plain | a21oi_1 | B1->Y | negative_unate | fall_transition | -17.16 % | -47.57 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_rise | -5.34 % | -29.26 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_fall | -20.56 % | -552.24 % |
| plain | a21oi_1 | B1->Y | negative_unate | rise_transition | -13.24 % | -37.56 % |
| plain | a21oi_1 | B1->Y | negative_unate | fall_transition | -16.68 % | -47.72 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_rise | -6.43 % | -25.46 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_fall | -20.61 % | -375.16 % |
| plain | a21oi_1 | B1->Y | negative_unate | rise_transition | -14.48 % | -34.16 % |
| plain | a21oi_1 | B1->Y | negative_unate | fall_transition | -15.91 % | -45.23 % |
| plain | o22ai_1 | A1->Y | negative_unate | cell_rise | -12.14 % | -32.33 % |
| plain | o22ai_1 | A1->Y | negative_unate | cell_fall | -25.30 % | -52.17 % |
| plain | o22ai_1 | A1->Y | negative_unate | rise_transition | -17.49 % | -39.36 % |
| plain | o22ai_1 | A1->Y | negative_unate | fall_transition | -21.25 % | -46.80 % |
| plain | o22ai_1 | A1->Y | negative_unate | cell_rise | -12.11 % | -31.82 % |
| plain | o22ai_1 | A1->Y | negative_unate | cell_fall | -25.58 % | -39.63 % |
| plain | o22ai_1 | A1->Y | negative_unate | rise_transition | -15.26 % | -33.13 % |
| plain | o22ai_1 | A1->Y | negative_unate | fall_transition | -25.31 % | -47.28 % |
| plain | o22ai_1 | A1->Y | negative_unate | cell_rise | -11.33 % | -29.22 % |
| plain | o22ai_1 | A1->Y | negative_unate | cell_fall | -24.93 % | -52.34 % |
| plain | o22ai_1 | A1->Y | negative_unate | rise_transition | -16.64 % | -36.90 % |
| plain | o22ai_1 | A1->Y | negative_unate | fall_transition | -21.67 % | -46.73 % |
| plain | o22ai_1 | A2->Y | negative_unate | cell_rise | -13.41 % | -34.62 % |
| plain | o22ai_1 | A2->Y | negative_unate | cell_fall | -23.27 % | -85.50 % |
| plain | o22ai_1 | A2->Y | negative_unate | rise_transition | -15.65 % | -39.23 % |
| plain | o22ai_1 | A2->Y | negative_unate | fall_transition | -15.05 % | -47.27 % |
| plain | o22ai_1 | A2->Y | negative_unate | cell_rise | -13.34 % | -34.08 % |
| plain | o22ai_1 | A2->Y | negative_unate | cell_fall | -24.87 % | -47.21 % |
| plain | o22ai_1 | A2->Y | negative_unate | rise_transition | -13.55 % | -33.13 % |
| plain | o22ai_1 | A2->Y | negative_unate | fall_transition | -22.44 % | -47.81 % |
| plain | o22ai_1 | A2->Y | negative_unate | cell_rise | -12.62 % | -31.34 % |
| plain | o22ai_1 | A2->Y | negative_unate | cell_fall | -22.71 % | -85.20 % |
| plain | o22ai_1 | A2->Y | negative_unate | rise_transition | -15.24 % | -36.45 % |
| plain | o22ai_1 | A2->Y | negative_unate | fall_transition | -17.63 % | -46.39 % |
| plain | o22ai_1 | B1->Y | negative_unate | cell_rise | -11.56 % | -35.86 % |
| plain | o22ai_1 | B1->Y | negative_unate | cell_fall | -23.45 % | -62.80 % |
| plain | o22ai_1 | B1->Y | negative_unate | rise_transition | -15.34 % | -41.12 % |
| plain | o22ai_1 | B1->Y | negative_unate | fall_transition | -22.90 % | -48.18 % |
| plain | o22ai_1 | B1->Y | negative_unate | cell_rise | -11.60 % | -35.58 % |
| plain | o22ai_1 | B1->Y | negative_unate | cell_fall | -23.49 % | -45.05 % |
| plain | o22ai_1 | B1->Y | negative_unate | rise_transition | -13.36 % | -32.92 % |
| plain | o22ai_1 | B1->Y | negative_unate | fall_transition | -25.36 % | -47.38 % |
| plain | o22ai_1 | B1->Y | negative_unate | cell_rise | -11.55 % | -36.36 % |
| plain | o22ai_1 | B1->Y | negative_unate | cell_fall | -25.91 % | -69.17 % |
| plain | o22ai_1 | B1->Y | negative_unate | rise_transition | -15.48 % | -41.15 % |
| plain | o22ai_1 | B1->Y | negative_unate | fall_transition | -25.06 % | -51.67 % |
| plain | o22ai_1 | B2->Y | negative_unate | cell_rise | -12.58 % | -36.61 % |
| plain | o22ai_1 | B2->Y | negative_unate | cell_fall | -16.46 % | -167.62 % |
| plain | o22ai_1 | B2->Y | negative_unate | rise_transition | -15.50 % | -41.33 % |
| plain | o22ai_1 | B2->Y | negative_unate | fall_transition | -17.17 % | -46.76 % |
| plain | o22ai_1 | B2->Y | negative_unate | cell_rise | -12.59 % | -36.36 % |
| plain | o22ai_1 | B2->Y | negative_unate | cell_fall | -20.35 % | -53.41 % |
| plain | o22ai_1 | B2->Y | negative_unate | rise_transition | -13.52 % | -33.07 % |
| plain | o22ai_1 | B2->Y | negative_unate | fall_transition | -21.85 % | -46.98 % |
| plain | o22ai_1 | B2->Y | negative_unate | cell_rise | -13.08 % | -37.25 % |
| plain | o22ai_1 | B2->Y | negative_unate | cell_fall | -19.18 % | -230.31 % |
| plain | o22ai_1 | B2->Y | negative_unate | rise_transition | -16.23 % | -41.32 % |
| plain | o22ai_1 | B2->Y | negative_unate | fall_transition | -18.75 % | -49.61 % |
| plain | mux2_1 | A0->X | positive_unate | cell_rise | -18.75 % | -33.93 % |
| plain | mux2_1 | A0->X | positive_unate | cell_fall | -27.49 % | -38.15 % |
| plain | mux2_1 | A0->X | positive_unate | rise_transition | -3.89 % | -40.35 % |
| plain | mux2_1 | A0->X | positive_unate | fall_transition | -27.11 % | -44.21 % |
| plain | mux2_1 | A0->X | positive_unate | cell_rise | -18.99 % | -34.35 % |
| plain | mux2_1 | A0->X | positive_unate | cell_fall | -27.60 % | -36.15 % |
| plain | mux2_1 | A0->X | positive_unate | rise_transition | -4.90 % | -39.71 % |
| plain | mux2_1 | A0->X | positive_unate | fall_transition | -28.87 % | -43.23 % |
| plain | mux2_1 | A1->X | positive_unate | cell_rise | -18.48 % | -34.52 % |
| plain | mux2_1 | A1->X | positive_unate | cell_fall | -29.22 % | -41.16 % |
| plain | mux2_1 | A1->X | positive_unate | rise_transition | -3.50 % | -39.79 % |
| plain | mux2_1 | A1->X | positive_unate | fall_transition | -27.78 % | -44.47 % |
| plain | mux2_1 | A1->X | positive_unate | cell_rise | -19.83 % | -35.76 % |
| plain | mux2_1 | A1->X | positive_unate | cell_fall | -30.75 % | -41.17 % |
| plain | mux2_1 | A1->X | positive_unate | rise_transition | -5.41 % | -41.38 % |
| plain | mux2_1 | A1->X | positive_unate | fall_transition | -28.89 % | -44.44 % |
| plain | mux2_1 | S->X | positive_unate | cell_rise | -19.37 % | -36.19 % |
| plain | mux2_1 | S->X | positive_unate | cell_fall | -29.56 % | -39.81 % |
| plain | mux2_1 | S->X | positive_unate | rise_transition | -3.65 % | -39.89 % |
| plain | mux2_1 | S->X | positive_unate | fall_transition | -30.68 % | -42.82 % |
| plain | mux2_1 | S->X | negative_unate | cell_rise | -18.23 % | -36.61 % |
| plain | mux2_1 | S->X | negative_unate | cell_fall | -34.69 % | -45.43 % |
| plain | mux2_1 | S->X | negative_unate | rise_transition | -3.87 % | -40.51 % |
| plain | mux2_1 | S->X | negative_unate | fall_transition | -33.98 % | -44.14 % |
| plain | xor2_1 | A->X | positive_unate | cell_rise | -22.15 % | -41.91 % |
| plain | xor2_1 | A->X | positive_unate | cell_fall | -20.34 % | -33.27 % |
| plain | xor2_1 | A->X | positive_unate | rise_transition | -21.82 % | -51.15 % |
| plain | xor2_1 | A->X | positive_unate | fall_transition | -30.64 % | -49.04 % |
| plain | xor2_1 | A->X | negative_unate | cell_rise | -15.11 % | -36.43 % |
| plain | xor2_1 | A->X | negative_unate | cell_fall | -21.02 % | -50.89 % |
| plain | xor2_1 | A->X | negative_unate | rise_transition | -19.25 % | -45.04 % |
| plain | xor2_1 | A->X | negative_unate | fall_transition | -20.50 % | -50.52 % |
| plain | xor2_1 | B->X | positive_unate | cell_rise | -24.84 % | -53.03 % |
| plain | xor2_1 | B->X | positive_unate | cell_fall | -20.05 % | -35.23 % |
| plain | xor2_1 | B->X | positive_unate | rise_transition | -21.56 % | -52.14 % |
| plain | xor2_1 | B->X | positive_unate | fall_transition | -29.99 % | -49.23 % |
| plain | xor2_1 | B->X | negative_unate | cell_rise | -13.42 % | -41.22 % |
| plain | xor2_1 | B->X | negative_unate | cell_fall | -20.21 % | -62.41 % |
| plain | xor2_1 | B->X | negative_unate | rise_transition | -19.44 % | -51.03 % |
| plain | xor2_1 | B->X | negative_unate | fall_transition | -20.46 % | -51.07 % |

## Flops against the kit's tt tables (per corner)

CLK->Q: median |error| per cell and per table; timing checks: the median per constrained pin, then ours, the kit's and the difference per point (ns, ps, %). index: (clock slew, data slew) ns, min_pulse_width (clock slew) ns.

### tt
- CLK->Q sdfxtp_1: median |error| 4.15 %
- CLK->Q per table (median |error|): cell_rise 4.72 %, cell_fall 1.85 %, rise_transition 2.52 %, fall_transition 13.41 %

| cell | when | sense | table | median | worst |
|---|---|---|---|---|---|
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | cell_rise | -4.72 % | -7.30 % |
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | rise_transition | +1.83 % | -4.58 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | cell_rise | -4.89 % | -7.38 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | rise_transition | +1.71 % | -4.54 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | cell_rise | -4.73 % | -7.32 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | rise_transition | +1.74 % | -4.67 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | cell_rise | -4.70 % | -7.30 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | rise_transition | +1.79 % | -4.70 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | cell_fall | -1.85 % | -7.82 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | fall_transition | -13.35 % | -17.23 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | cell_fall | -1.84 % | -7.83 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | fall_transition | -13.37 % | -17.30 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | cell_fall | -1.86 % | -7.79 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | fall_transition | -13.37 % | -17.21 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | cell_fall | -1.88 % | -7.88 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | fall_transition | -13.59 % | -17.20 % |

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | 18 | 14.4 | 11.10 % |
| sdfxtp_1 | D | hold_rising | 18 | 22.4 | 16.80 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 16.7 | 5.98 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 12.6 | 7.34 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 15.9 | 4.38 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 36.4 | 17.73 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1358 | 0.1058 | +30.0 | +28.40 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.2466 | 0.2121 | +34.5 | +16.27 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.3569 | 0.3122 | +44.7 | +14.32 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0583 | 0.0434 | +15.0 | +34.58 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1640 | 0.1436 | +20.4 | +14.22 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.2641 | 0.2303 | +33.8 | +14.70 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.0463 | 0.0189 | +27.4 | +144.40 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1490 | 0.1167 | +32.2 | +27.61 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.2406 | 0.1985 | +42.1 | +21.20 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.2189 | 0.2327 | -13.8 | -5.95 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3731 | 0.3842 | -11.1 | -2.89 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6693 | 0.6809 | -11.6 | -1.70 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.1243 | 0.1325 | -8.2 | -6.19 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2794 | 0.2864 | -7.1 | -2.47 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5732 | 0.5806 | -7.4 | -1.28 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.0547 | 0.0507 | +4.0 | +7.98 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.2107 | 0.2046 | +6.1 | +2.98 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5004 | 0.4952 | +5.2 | +1.05 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0741 | -0.0725 | -1.7 | -2.31 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1785 | -0.1739 | -4.5 | -2.61 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.2618 | -0.2533 | -8.5 | -3.37 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0265 | -0.0223 | -4.2 | -18.88 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1276 | -0.1201 | -7.5 | -6.28 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.2111 | -0.1994 | -11.6 | -5.84 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | -0.0184 | -0.0015 | -16.9 | -1116.29 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1180 | -0.0981 | -19.9 | -20.26 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.1997 | -0.1762 | -23.5 | -13.34 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0905 | -0.1445 | +54.0 | +37.36 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2408 | -0.2972 | +56.4 | +18.98 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4513 | -0.5682 | +116.9 | +20.58 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | -0.0213 | -0.0589 | +37.6 | +63.91 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1746 | -0.2141 | +39.5 | +18.44 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4300 | -0.4887 | +58.7 | +12.02 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.0372 | 0.0131 | +24.1 | +183.63 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.1195 | -0.1408 | +21.3 | +15.16 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.3842 | -0.4216 | +37.4 | +8.87 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.1623 | 0.1375 | +24.8 | +18.01 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.2664 | 0.2426 | +23.7 | +9.78 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.3886 | 0.3684 | +20.2 | +5.50 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.0845 | 0.0739 | +10.6 | +14.37 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.1865 | 0.1778 | +8.8 | +4.92 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.3007 | 0.2950 | +5.8 | +1.95 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.0716 | 0.0495 | +22.1 | +44.78 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.1735 | 0.1521 | +21.4 | +14.05 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.2845 | 0.2669 | +17.6 | +6.58 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.2882 | 0.2974 | -9.2 | -3.10 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.4350 | 0.4355 | -0.5 | -0.12 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.7099 | 0.6931 | +16.8 | +2.43 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.1932 | 0.1984 | -5.2 | -2.64 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3408 | 0.3365 | +4.3 | +1.29 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.6168 | 0.5940 | +22.7 | +3.83 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.1249 | 0.1166 | +8.3 | +7.11 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.2725 | 0.2559 | +16.6 | +6.47 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.5470 | 0.5135 | +33.5 | +6.53 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.0947 | -0.0993 | +4.6 | +4.60 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.1922 | -0.1983 | +6.1 | +3.09 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.2900 | -0.3045 | +14.5 | +4.76 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0486 | -0.0503 | +1.8 | +3.55 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1470 | -0.1494 | +2.4 | +1.59 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.2470 | -0.2568 | +9.8 | +3.82 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | -0.0415 | -0.0308 | -10.7 | -34.81 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1399 | -0.1311 | -8.8 | -6.73 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2416 | -0.2397 | -2.0 | -0.81 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1222 | -0.1860 | +63.8 | +34.30 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.2659 | -0.3253 | +59.4 | +18.26 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.4794 | -0.5560 | +76.6 | +13.77 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.0664 | -0.1114 | +45.0 | +40.36 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.2111 | -0.2507 | +39.6 | +15.80 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4532 | -0.4924 | +39.2 | +7.96 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | -0.0209 | -0.0467 | +25.8 | +55.22 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.1677 | -0.1848 | +17.1 | +9.26 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.4197 | -0.4301 | +10.5 | +2.43 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.2909 | 0.2962 | -5.3 | -1.78 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.3640 | 0.3757 | -11.7 | -3.12 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.3965 | 0.4147 | -18.2 | -4.39 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.1961 | 0.1972 | -1.1 | -0.56 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.2701 | 0.2767 | -6.5 | -2.37 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.3031 | 0.3169 | -13.8 | -4.36 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.1276 | 0.1178 | +9.8 | +8.29 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.2021 | 0.1961 | +6.0 | +3.05 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.2706 | 0.2364 | +34.2 | +14.46 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.2294 | 0.2547 | -25.2 | -9.91 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.3781 | 0.3977 | -19.5 | -4.91 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.6361 | 0.6577 | -21.6 | -3.28 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1384 | 0.1544 | -16.0 | -10.37 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.2998 | 0.2974 | +2.4 | +0.81 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.5416 | 0.5574 | -15.8 | -2.83 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.1255 | 0.0702 | +55.3 | +78.69 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.2863 | 0.2132 | +73.2 | +34.32 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.4996 | 0.4744 | +25.1 | +5.30 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.0829 | -0.0859 | +3.0 | +3.46 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.1911 | -0.1922 | +1.1 | +0.58 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.2572 | -0.2862 | +29.0 | +10.14 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0369 | -0.0369 | +0.1 | +0.17 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1421 | -0.1408 | -1.3 | -0.92 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.1958 | -0.2324 | +36.6 | +15.74 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | -0.0286 | -0.0198 | -8.8 | -44.16 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.1089 | -0.1213 | +12.4 | +10.20 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1448 | -0.2104 | +65.6 | +31.19 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.0977 | -0.1665 | +68.7 | +41.28 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2386 | -0.3094 | +70.8 | +22.88 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.4415 | -0.5499 | +108.4 | +19.71 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | -0.0271 | -0.0784 | +51.3 | +65.40 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.1702 | -0.2214 | +51.2 | +23.11 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.4019 | -0.4716 | +69.7 | +14.78 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | 0.0322 | -0.0040 | +36.2 | +914.14 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.1143 | -0.1469 | +32.7 | +22.22 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.3529 | -0.3996 | +46.8 | +11.70 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1631 | 0.1278 | +35.3 | +27.63 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2668 | 0.2695 | -2.8 | -1.03 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |

### epSS
- CLK->Q sdfxtp_1: median |error| 21.66 %
- CLK->Q per table (median |error|): cell_rise 22.38 %, cell_fall 27.49 %, rise_transition 24.11 %, fall_transition 2.94 %

| cell | when | sense | table | median | worst |
|---|---|---|---|---|---|
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | cell_rise | +22.12 % | +27.02 % |
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | rise_transition | +24.18 % | +25.65 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | cell_rise | +22.38 % | +27.00 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | rise_transition | +24.07 % | +25.74 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | cell_rise | +22.38 % | +27.03 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | rise_transition | +24.09 % | +25.73 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | cell_rise | +22.41 % | +27.15 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | rise_transition | +24.15 % | +25.90 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | cell_fall | +27.38 % | +32.28 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | fall_transition | +2.96 % | +11.85 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | cell_fall | +27.48 % | +32.31 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | fall_transition | +2.84 % | +11.86 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | cell_fall | +27.52 % | +32.28 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | fall_transition | +3.07 % | +12.23 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | cell_fall | +27.49 % | +32.38 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | fall_transition | +2.57 % | +11.60 % |

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | 18 | 52.1 | 25.81 % |
| sdfxtp_1 | D | hold_rising | 18 | 41.5 | 37.89 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 62.3 | 19.97 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 32.9 | 24.36 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 67.9 | 21.95 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 47.2 | 27.24 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1831 | 0.1058 | +77.4 | +73.17 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.3139 | 0.2121 | +101.8 | +48.01 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.4854 | 0.3122 | +173.2 | +55.49 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0791 | 0.0434 | +35.8 | +82.46 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.2077 | 0.1436 | +64.1 | +44.62 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.3691 | 0.2303 | +138.8 | +60.29 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.0234 | 0.0189 | +4.5 | +23.75 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1493 | 0.1167 | +32.5 | +27.88 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.3012 | 0.1985 | +102.7 | +51.72 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.2840 | 0.2327 | +51.2 | +22.02 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.4402 | 0.3842 | +55.9 | +14.56 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.7627 | 0.6809 | +81.8 | +12.02 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.1548 | 0.1325 | +22.3 | +16.86 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.3121 | 0.2864 | +25.7 | +8.96 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.6335 | 0.5806 | +52.9 | +9.12 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.0268 | 0.0507 | -23.9 | -47.08 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.1843 | 0.2046 | -20.4 | -9.95 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5004 | 0.4952 | +5.3 | +1.06 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.1049 | -0.0725 | -32.4 | -44.78 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.2325 | -0.1739 | -58.5 | -33.66 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.3795 | -0.2533 | -126.2 | -49.84 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0349 | -0.0223 | -12.6 | -56.76 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1607 | -0.1201 | -40.7 | -33.87 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.3040 | -0.1994 | -104.6 | -52.47 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | 0.0148 | -0.0015 | +16.4 | +1079.71 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1092 | -0.0981 | -11.1 | -11.28 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.2501 | -0.1762 | -73.9 | -41.91 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.1098 | -0.1445 | +34.6 | +23.97 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2656 | -0.2972 | +31.6 | +10.62 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.5095 | -0.5682 | +58.8 | +10.34 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | -0.0170 | -0.0589 | +41.9 | +71.10 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1730 | -0.2141 | +41.1 | +19.18 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4573 | -0.4887 | +31.4 | +6.42 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.0934 | 0.0131 | +80.2 | +611.02 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.0660 | -0.1408 | +74.8 | +53.11 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.3588 | -0.4216 | +62.8 | +14.89 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.2181 | 0.1375 | +80.6 | +58.60 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.3404 | 0.2426 | +97.8 | +40.31 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.5209 | 0.3684 | +152.5 | +41.41 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.1142 | 0.0739 | +40.3 | +54.53 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.2348 | 0.1778 | +57.1 | +32.09 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.4088 | 0.2950 | +113.8 | +38.58 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.0576 | 0.0495 | +8.1 | +16.43 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.1783 | 0.1521 | +26.2 | +17.20 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.3493 | 0.2669 | +82.4 | +30.88 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.3650 | 0.2974 | +67.6 | +22.74 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.5223 | 0.4355 | +86.8 | +19.94 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.8191 | 0.6931 | +126.0 | +18.18 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.2381 | 0.1984 | +39.7 | +20.00 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3928 | 0.3365 | +56.3 | +16.73 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.6906 | 0.5940 | +96.5 | +16.25 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.1121 | 0.1166 | -4.5 | -3.85 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.2661 | 0.2559 | +10.2 | +3.98 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.5605 | 0.5135 | +47.0 | +9.16 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.1324 | -0.0993 | -33.1 | -33.30 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.2501 | -0.1983 | -51.7 | -26.07 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.4082 | -0.3045 | -103.7 | -34.04 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0644 | -0.0503 | -14.1 | -27.91 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1822 | -0.1494 | -32.8 | -21.95 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.3412 | -0.2568 | -84.4 | -32.86 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | -0.0152 | -0.0308 | +15.7 | +50.81 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1331 | -0.1311 | -2.1 | -1.57 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2940 | -0.2397 | -54.3 | -22.65 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1487 | -0.1860 | +37.3 | +20.04 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.3019 | -0.3253 | +23.4 | +7.20 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.5466 | -0.5560 | +9.4 | +1.70 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.0696 | -0.1114 | +41.8 | +37.50 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.2213 | -0.2507 | +29.4 | +11.74 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4901 | -0.4924 | +2.3 | +0.47 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | 0.0251 | -0.0467 | +71.8 | +153.81 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.1284 | -0.1848 | +56.4 | +30.51 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.4050 | -0.4301 | +25.2 | +5.85 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.3698 | 0.2962 | +73.6 | +24.86 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.4773 | 0.3757 | +101.7 | +27.06 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.5634 | 0.4147 | +148.7 | +35.85 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.2446 | 0.1972 | +47.4 | +24.05 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.3487 | 0.2767 | +72.0 | +26.03 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.4360 | 0.3169 | +119.1 | +37.58 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.1169 | 0.1178 | -0.9 | -0.78 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.2209 | 0.1961 | +24.8 | +12.66 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.3354 | 0.2364 | +99.0 | +41.88 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.2968 | 0.2547 | +42.1 | +16.54 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.4614 | 0.3977 | +63.7 | +16.03 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.7375 | 0.6577 | +79.8 | +12.13 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1833 | 0.1544 | +28.9 | +18.71 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.3564 | 0.2974 | +59.0 | +19.84 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.6083 | 0.5574 | +50.9 | +9.13 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.1262 | 0.0702 | +56.0 | +79.77 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.2984 | 0.2132 | +85.2 | +39.97 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.5472 | 0.4744 | +72.8 | +15.35 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.1169 | -0.0859 | -31.0 | -36.05 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.2469 | -0.1922 | -54.7 | -28.46 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.3773 | -0.2862 | -91.0 | -31.80 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0489 | -0.0369 | -12.0 | -32.49 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1775 | -0.1408 | -36.7 | -26.03 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.2913 | -0.2324 | -58.9 | -25.34 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | 0.0126 | -0.0198 | +32.4 | +163.34 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.0987 | -0.1213 | +22.6 | +18.66 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1890 | -0.2104 | +21.4 | +10.16 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.1186 | -0.1665 | +47.9 | +28.78 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2680 | -0.3094 | +41.4 | +13.38 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.5034 | -0.5499 | +46.5 | +8.46 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | -0.0240 | -0.0784 | +54.5 | +69.44 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.1734 | -0.2214 | +48.0 | +21.68 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.4327 | -0.4716 | +38.9 | +8.26 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | 0.0866 | -0.0040 | +90.6 | +2289.30 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.0665 | -0.1469 | +80.5 | +54.76 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.3313 | -0.3996 | +68.3 | +17.09 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.2163 | 0.1278 | +88.5 | +69.23 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.3484 | 0.2695 | +78.9 | +29.26 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |

### epFF
- CLK->Q sdfxtp_1: median |error| 18.64 %
- CLK->Q per table (median |error|): cell_rise 20.64 %, cell_fall 18.76 %, rise_transition 12.48 %, fall_transition 24.18 %

| cell | when | sense | table | median | worst |
|---|---|---|---|---|---|
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | cell_rise | -20.63 % | -31.60 % |
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | rise_transition | -12.43 % | -16.51 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | cell_rise | -20.69 % | -31.62 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | rise_transition | -12.52 % | -16.50 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | cell_rise | -20.57 % | -31.57 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | rise_transition | -12.49 % | -16.53 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | cell_rise | -20.66 % | -31.60 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | rise_transition | -12.47 % | -16.62 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | cell_fall | -18.83 % | -29.17 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | fall_transition | -24.13 % | -27.96 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | cell_fall | -18.75 % | -29.15 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | fall_transition | -24.15 % | -28.02 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | cell_fall | -18.77 % | -29.16 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | fall_transition | -24.15 % | -27.94 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | cell_fall | -18.75 % | -29.11 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | fall_transition | -24.35 % | -27.94 % |

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | 18 | 44.9 | 13.94 % |
| sdfxtp_1 | D | hold_rising | 18 | 35.7 | 25.21 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 38.3 | 11.65 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 36.9 | 22.78 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 57.6 | 19.57 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 44.6 | 25.55 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1080 | 0.1058 | +2.3 | +2.13 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.1967 | 0.2121 | -15.4 | -7.27 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.2512 | 0.3122 | -61.0 | -19.53 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0564 | 0.0434 | +13.0 | +30.04 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1378 | 0.1436 | -5.8 | -4.07 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.1823 | 0.2303 | -48.0 | -20.84 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.0842 | 0.0189 | +65.3 | +344.60 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1622 | 0.1167 | +45.5 | +38.96 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.2007 | 0.1985 | +2.1 | +1.08 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.1767 | 0.2327 | -56.1 | -24.09 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3282 | 0.3842 | -56.0 | -14.57 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.5947 | 0.6809 | -86.1 | -12.65 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.1148 | 0.1325 | -17.6 | -13.32 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2670 | 0.2864 | -19.4 | -6.79 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5363 | 0.5806 | -44.3 | -7.64 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.0980 | 0.0507 | +47.3 | +93.39 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.2507 | 0.2046 | +46.1 | +22.51 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5181 | 0.4952 | +23.0 | +4.63 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0574 | -0.0725 | +15.0 | +20.77 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1370 | -0.1739 | +36.9 | +21.22 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.1653 | -0.2533 | +88.0 | +34.75 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0316 | -0.0223 | -9.3 | -41.92 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1073 | -0.1201 | +12.8 | +10.67 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.1375 | -0.1994 | +61.9 | +31.03 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | -0.0633 | -0.0015 | -61.7 | -4073.40 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1376 | -0.0981 | -39.5 | -40.31 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.1676 | -0.1762 | +8.6 | +4.91 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0810 | -0.1445 | +63.5 | +43.93 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2250 | -0.2972 | +72.2 | +24.29 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4197 | -0.5682 | +148.5 | +26.13 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | -0.0338 | -0.0589 | +25.0 | +42.53 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1835 | -0.2141 | +30.5 | +14.27 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4189 | -0.4887 | +69.8 | +14.29 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | -0.0214 | 0.0131 | -34.6 | -263.26 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.1741 | -0.1408 | -33.3 | -23.61 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.4166 | -0.4216 | +5.0 | +1.18 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.1302 | 0.1375 | -7.3 | -5.29 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.2140 | 0.2426 | -28.7 | -11.81 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.2811 | 0.3684 | -87.3 | -23.69 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.0780 | 0.0739 | +4.1 | +5.56 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.1586 | 0.1778 | -19.2 | -10.79 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.2174 | 0.2950 | -77.5 | -26.29 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.1059 | 0.0495 | +56.4 | +114.03 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.1859 | 0.1521 | +33.8 | +22.20 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.2410 | 0.2669 | -25.9 | -9.69 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.2368 | 0.2974 | -60.7 | -20.39 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.3774 | 0.4355 | -58.1 | -13.35 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.6272 | 0.6931 | -65.9 | -9.51 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.1756 | 0.1984 | -22.8 | -11.49 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3170 | 0.3365 | -19.4 | -5.78 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.5708 | 0.5940 | -23.2 | -3.91 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.1602 | 0.1166 | +43.6 | +37.35 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.3020 | 0.2559 | +46.1 | +18.00 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.5562 | 0.5135 | +42.8 | +8.33 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.0749 | -0.0993 | +24.4 | +24.60 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.1502 | -0.1983 | +48.2 | +24.28 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.1925 | -0.3045 | +112.1 | +36.80 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0502 | -0.0503 | +0.1 | +0.25 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1267 | -0.1494 | +22.7 | +15.20 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.1724 | -0.2568 | +84.4 | +32.86 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | -0.0823 | -0.0308 | -51.5 | -167.13 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1589 | -0.1311 | -27.9 | -21.27 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2067 | -0.2397 | +33.0 | +13.75 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1086 | -0.1860 | +77.4 | +41.60 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.2435 | -0.3253 | +81.8 | +25.14 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.4377 | -0.5560 | +118.3 | +21.28 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.0748 | -0.1114 | +36.6 | +32.87 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.2134 | -0.2507 | +37.3 | +14.86 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4350 | -0.4924 | +57.4 | +11.66 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | -0.0721 | -0.0467 | -25.4 | -54.43 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.2126 | -0.1848 | -27.9 | -15.08 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.4445 | -0.4301 | -14.3 | -3.33 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.2378 | 0.2962 | -58.4 | -19.70 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.2837 | 0.3757 | -92.0 | -24.50 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.2755 | 0.4147 | -139.3 | -33.58 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.1768 | 0.1972 | -20.3 | -10.31 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.2229 | 0.2767 | -53.8 | -19.44 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.2098 | 0.3169 | -107.1 | -33.81 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.1611 | 0.1178 | +43.2 | +36.70 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.2076 | 0.1961 | +11.5 | +5.85 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.2279 | 0.2364 | -8.5 | -3.59 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.1864 | 0.2547 | -68.3 | -26.80 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.3257 | 0.3977 | -72.0 | -18.10 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.5577 | 0.6577 | -99.9 | -15.19 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1238 | 0.1544 | -30.7 | -19.85 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.2727 | 0.2974 | -24.8 | -8.32 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.5005 | 0.5574 | -56.9 | -10.21 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.1503 | 0.0702 | +80.1 | +114.03 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.2998 | 0.2132 | +86.6 | +40.63 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.4910 | 0.4744 | +16.6 | +3.50 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.0647 | -0.0859 | +21.2 | +24.65 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.1490 | -0.1922 | +43.2 | +22.49 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.1652 | -0.2862 | +121.0 | +42.28 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0407 | -0.0369 | -3.8 | -10.32 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1205 | -0.1408 | +20.3 | +14.41 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.1258 | -0.2324 | +106.6 | +45.86 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | -0.0735 | -0.0198 | -53.6 | -270.49 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.1301 | -0.1213 | -8.8 | -7.22 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1191 | -0.2104 | +91.3 | +43.37 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.0876 | -0.1665 | +78.8 | +47.37 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2198 | -0.3094 | +89.6 | +28.97 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.4044 | -0.5499 | +145.5 | +26.46 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | -0.0396 | -0.0784 | +38.8 | +49.45 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.1755 | -0.2214 | +45.9 | +20.75 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.3877 | -0.4716 | +83.9 | +17.80 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | -0.0256 | -0.0040 | -21.7 | -548.21 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.1646 | -0.1469 | -17.6 | -12.01 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.3824 | -0.3996 | +17.2 | +4.30 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1344 | 0.1278 | +6.6 | +5.13 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2170 | 0.2695 | -52.6 | -19.50 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |

### epFS
- CLK->Q sdfxtp_1: median |error| 7.02 %
- CLK->Q per table (median |error|): cell_rise 6.78 %, cell_fall 6.59 %, rise_transition 6.11 %, fall_transition 16.00 %

| cell | when | sense | table | median | worst |
|---|---|---|---|---|---|
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | cell_rise | -6.66 % | -23.94 % |
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | rise_transition | +6.19 % | +7.38 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | cell_rise | -6.66 % | -23.96 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | rise_transition | +6.07 % | +7.46 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | cell_rise | -6.79 % | -24.03 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | rise_transition | +6.07 % | +7.45 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | cell_rise | -6.82 % | -24.01 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | rise_transition | +6.12 % | +7.60 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | cell_fall | -6.66 % | -20.51 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | fall_transition | -15.94 % | -22.26 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | cell_fall | -6.58 % | -20.49 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | fall_transition | -16.04 % | -22.33 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | cell_fall | -6.58 % | -20.51 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | fall_transition | -15.96 % | -22.24 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | cell_fall | -6.59 % | -20.45 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | fall_transition | -16.26 % | -22.23 % |

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | 18 | 23.9 | 14.88 % |
| sdfxtp_1 | D | hold_rising | 18 | 42.9 | 15.45 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 35.8 | 13.92 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 44.5 | 18.15 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 31.3 | 11.13 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 45.9 | 25.02 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1278 | 0.1058 | +22.0 | +20.81 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.2164 | 0.2121 | +4.3 | +2.00 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.2686 | 0.3122 | -43.6 | -13.96 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0684 | 0.0434 | +25.0 | +57.70 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1505 | 0.1436 | +6.9 | +4.77 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.1939 | 0.2303 | -36.4 | -15.80 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.1024 | 0.0189 | +83.4 | +440.39 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1806 | 0.1167 | +63.9 | +54.72 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.2156 | 0.1985 | +17.1 | +8.61 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.2154 | 0.2327 | -17.3 | -7.43 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3691 | 0.3842 | -15.1 | -3.94 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6687 | 0.6809 | -12.2 | -1.79 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.1545 | 0.1325 | +22.0 | +16.59 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.3092 | 0.2864 | +22.8 | +7.96 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.6118 | 0.5806 | +31.2 | +5.37 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.1424 | 0.0507 | +91.7 | +181.00 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.2980 | 0.2046 | +93.4 | +45.64 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5987 | 0.4952 | +103.5 | +20.91 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0655 | -0.0725 | +7.0 | +9.65 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1459 | -0.1739 | +28.0 | +16.12 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.1746 | -0.2533 | +78.6 | +31.05 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0393 | -0.0223 | -17.1 | -76.60 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1158 | -0.1201 | +4.3 | +3.59 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.1423 | -0.1994 | +57.1 | +28.63 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | -0.0782 | -0.0015 | -76.6 | -5057.19 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1524 | -0.0981 | -54.3 | -55.35 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.1774 | -0.1762 | -1.2 | -0.68 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.1024 | -0.1445 | +42.1 | +29.16 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2536 | -0.2972 | +43.6 | +14.68 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4842 | -0.5682 | +84.0 | +14.78 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | -0.0567 | -0.0589 | +2.2 | +3.75 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.2099 | -0.2141 | +4.2 | +1.96 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4786 | -0.4887 | +10.1 | +2.07 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | -0.0459 | 0.0131 | -59.1 | -449.79 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.2022 | -0.1408 | -61.4 | -43.58 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.4785 | -0.4216 | -56.9 | -13.49 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.1518 | 0.1375 | +14.3 | +10.37 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.2324 | 0.2426 | -10.2 | -4.20 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.2953 | 0.3684 | -73.0 | -19.82 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.0917 | 0.0739 | +17.8 | +24.09 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.1692 | 0.1778 | -8.6 | -4.84 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.2246 | 0.2950 | -70.4 | -23.85 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.1259 | 0.0495 | +76.4 | +154.51 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.2030 | 0.1521 | +50.8 | +33.41 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.2526 | 0.2669 | -14.3 | -5.35 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.2896 | 0.2974 | -7.9 | -2.64 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.4350 | 0.4355 | -0.5 | -0.12 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.7062 | 0.6931 | +13.2 | +1.90 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.2302 | 0.1984 | +31.9 | +16.06 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3761 | 0.3365 | +39.6 | +11.78 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.6519 | 0.5940 | +57.8 | +9.73 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.2191 | 0.1166 | +102.5 | +87.93 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.3658 | 0.2559 | +109.9 | +42.94 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.6423 | 0.5135 | +128.9 | +25.10 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.0849 | -0.0993 | +14.5 | +14.56 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.1578 | -0.1983 | +40.5 | +20.42 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.1972 | -0.3045 | +107.3 | +35.25 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0600 | -0.0503 | -9.7 | -19.20 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1330 | -0.1494 | +16.4 | +10.98 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.1735 | -0.2568 | +83.3 | +32.45 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | -0.0992 | -0.0308 | -68.4 | -221.91 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1725 | -0.1311 | -41.4 | -31.62 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2141 | -0.2397 | +25.6 | +10.70 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1348 | -0.1860 | +51.2 | +27.52 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.2777 | -0.3253 | +47.6 | +14.63 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.4981 | -0.5560 | +57.9 | +10.41 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.1020 | -0.1114 | +9.4 | +8.43 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.2462 | -0.2507 | +4.4 | +1.77 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4914 | -0.4924 | +1.0 | +0.20 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | -0.1047 | -0.0467 | -58.1 | -124.37 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.2497 | -0.1848 | -64.9 | -35.14 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.5037 | -0.4301 | -73.6 | -17.10 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.2879 | 0.2962 | -8.3 | -2.79 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.3332 | 0.3757 | -42.5 | -11.30 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.3130 | 0.4147 | -101.7 | -24.53 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.2287 | 0.1972 | +31.5 | +16.00 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.2749 | 0.2767 | -1.8 | -0.64 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.2542 | 0.3169 | -62.7 | -19.79 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.2182 | 0.1178 | +100.3 | +85.16 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.2643 | 0.1961 | +68.2 | +34.76 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.2442 | 0.2364 | +7.8 | +3.31 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.2268 | 0.2547 | -27.9 | -10.97 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.3726 | 0.3977 | -25.1 | -6.31 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.6266 | 0.6577 | -31.1 | -4.73 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1657 | 0.1544 | +11.2 | +7.27 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.3121 | 0.2974 | +14.7 | +4.95 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.5711 | 0.5574 | +13.6 | +2.45 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.1843 | 0.0702 | +114.1 | +162.46 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.3457 | 0.2132 | +132.5 | +62.15 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.5695 | 0.4744 | +95.1 | +20.04 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.0737 | -0.0859 | +12.2 | +14.17 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.1585 | -0.1922 | +33.7 | +17.55 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.1872 | -0.2862 | +99.1 | +34.61 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0489 | -0.0369 | -12.0 | -32.51 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1298 | -0.1408 | +11.0 | +7.81 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.1507 | -0.2324 | +81.6 | +35.13 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | -0.0887 | -0.0198 | -68.9 | -347.51 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.1663 | -0.1213 | -45.0 | -37.13 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1475 | -0.2104 | +62.9 | +29.88 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.1101 | -0.1665 | +56.4 | +33.85 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2498 | -0.3094 | +59.7 | +19.29 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.4609 | -0.5499 | +89.0 | +16.18 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | -0.0626 | -0.0784 | +15.8 | +20.17 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.2037 | -0.2214 | +17.7 | +8.00 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.4403 | -0.4716 | +31.3 | +6.65 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | -0.0508 | -0.0040 | -46.8 | -1183.86 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.1945 | -0.1469 | -47.6 | -32.38 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.4365 | -0.3996 | -36.9 | -9.23 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1570 | 0.1278 | +29.2 | +22.82 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2617 | 0.2695 | -7.8 | -2.91 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |

### epSF
- CLK->Q sdfxtp_1: median |error| 5.59 %
- CLK->Q per table (median |error|): cell_rise 1.29 %, cell_fall 6.72 %, rise_transition 4.09 %, fall_transition 7.66 %

| cell | when | sense | table | median | worst |
|---|---|---|---|---|---|
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | cell_rise | +0.18 % | +15.39 % |
| sdfxtp_1 | (!D&SCD&SCE) | positive_unate | rise_transition | -4.07 % | -6.47 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | cell_rise | +0.11 % | +15.36 % |
| sdfxtp_1 | (D&!SCD&!SCE) | positive_unate | rise_transition | -4.12 % | -6.45 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | cell_rise | +0.28 % | +15.42 % |
| sdfxtp_1 | (D&SCD&!SCE) | positive_unate | rise_transition | -4.08 % | -6.57 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | cell_rise | +0.14 % | +15.39 % |
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | rise_transition | -4.09 % | -6.58 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | cell_fall | +6.71 % | +20.27 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | fall_transition | -7.66 % | -8.58 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | cell_fall | +6.68 % | +20.27 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | fall_transition | -7.62 % | -8.66 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | cell_fall | +6.73 % | +20.27 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | fall_transition | -7.64 % | -8.55 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | cell_fall | +6.76 % | +20.35 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | fall_transition | -7.72 % | -8.55 % |

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | 18 | 46.2 | 33.03 % |
| sdfxtp_1 | D | hold_rising | 18 | 71.0 | 34.10 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 42.2 | 22.46 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 74.2 | 23.55 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 22.9 | 7.56 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 79.4 | 28.07 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1557 | 0.1058 | +49.9 | +47.21 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.2900 | 0.2121 | +77.9 | +36.72 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.4700 | 0.3122 | +157.8 | +50.55 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0581 | 0.0434 | +14.8 | +34.03 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1896 | 0.1436 | +46.0 | +32.04 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.3583 | 0.2303 | +128.0 | +55.61 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | -0.0099 | 0.0189 | -28.8 | -152.08 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1200 | 0.1167 | +3.3 | +2.80 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.2803 | 0.1985 | +81.8 | +41.21 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.2226 | 0.2327 | -10.1 | -4.35 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3779 | 0.3842 | -6.4 | -1.66 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6689 | 0.6809 | -12.0 | -1.76 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.0902 | 0.1325 | -42.3 | -31.92 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2461 | 0.2864 | -40.3 | -14.08 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5342 | 0.5806 | -46.4 | -7.99 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | -0.0473 | 0.0507 | -98.0 | -193.31 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.1086 | 0.2046 | -96.1 | -46.95 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.3905 | 0.4952 | -104.7 | -21.14 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0927 | -0.0725 | -20.2 | -27.93 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.2232 | -0.1739 | -49.2 | -28.31 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.3764 | -0.2533 | -123.1 | -48.61 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0206 | -0.0223 | +1.7 | +7.55 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1490 | -0.1201 | -29.0 | -24.12 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.3013 | -0.1994 | -101.8 | -51.07 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | 0.0419 | -0.0015 | +43.4 | +2863.37 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.0857 | -0.0981 | +12.4 | +12.63 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.2368 | -0.1762 | -60.5 | -34.35 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0802 | -0.1445 | +64.3 | +44.50 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2314 | -0.2972 | +65.8 | +22.15 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4343 | -0.5682 | +134.0 | +23.57 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | 0.0172 | -0.0589 | +76.1 | +129.28 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1357 | -0.2141 | +78.3 | +36.60 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.3852 | -0.4887 | +103.5 | +21.18 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.1359 | 0.0131 | +122.7 | +934.55 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.0210 | -0.1408 | +119.8 | +85.10 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.2789 | -0.4216 | +142.7 | +33.85 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.1879 | 0.1375 | +50.4 | +36.67 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.3167 | 0.2426 | +74.1 | +30.55 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.5094 | 0.3684 | +141.1 | +38.29 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.0902 | 0.0739 | +16.4 | +22.14 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.2182 | 0.1778 | +40.4 | +22.73 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.4035 | 0.2950 | +108.6 | +36.81 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.0217 | 0.0495 | -27.8 | -56.11 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.1496 | 0.1521 | -2.5 | -1.64 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.3336 | 0.2669 | +66.7 | +24.99 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.2896 | 0.2974 | -7.8 | -2.63 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.4377 | 0.4355 | +2.2 | +0.49 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.7131 | 0.6931 | +20.0 | +2.89 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.1544 | 0.1984 | -44.0 | -22.18 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3037 | 0.3365 | -32.7 | -9.73 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.5784 | 0.5940 | -15.6 | -2.63 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.0197 | 0.1166 | -96.9 | -83.07 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.1684 | 0.2559 | -87.5 | -34.19 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.4405 | 0.5135 | -73.0 | -14.21 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.1175 | -0.0993 | -18.2 | -18.29 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.2421 | -0.1983 | -43.8 | -22.06 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.4119 | -0.3045 | -107.4 | -35.25 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0473 | -0.0503 | +3.0 | +6.05 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1723 | -0.1494 | -23.0 | -15.39 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.3445 | -0.2568 | -87.7 | -34.16 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | 0.0143 | -0.0308 | +45.2 | +146.56 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1113 | -0.1311 | +19.8 | +15.10 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2858 | -0.2397 | -46.1 | -19.25 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1127 | -0.1860 | +73.3 | +39.42 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.2580 | -0.3253 | +67.3 | +20.68 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.4740 | -0.5560 | +82.0 | +14.75 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.0275 | -0.1114 | +83.9 | +75.31 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.1734 | -0.2507 | +77.3 | +30.82 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4173 | -0.4924 | +75.1 | +15.25 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | 0.0791 | -0.0467 | +125.8 | +269.47 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.0695 | -0.1848 | +115.2 | +62.36 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.3224 | -0.4301 | +107.7 | +25.05 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.2966 | 0.2962 | +0.4 | +0.14 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.4024 | 0.3757 | +26.7 | +7.11 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.5017 | 0.4147 | +87.0 | +20.98 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.1632 | 0.1972 | -33.9 | -17.21 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.2701 | 0.2767 | -6.6 | -2.38 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.3879 | 0.3169 | +70.9 | +22.38 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.0267 | 0.1178 | -91.1 | -77.34 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.1412 | 0.1961 | -54.9 | -28.00 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.3132 | 0.2364 | +76.8 | +32.51 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.2356 | 0.2547 | -19.1 | -7.49 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.3975 | 0.3977 | -0.1 | -0.03 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.6450 | 0.6577 | -12.6 | -1.92 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1373 | 0.1544 | -17.1 | -11.07 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.2987 | 0.2974 | +1.3 | +0.42 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.5104 | 0.5574 | -47.1 | -8.44 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.0686 | 0.0702 | -1.6 | -2.27 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.2293 | 0.2132 | +16.2 | +7.58 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.4386 | 0.4744 | -35.8 | -7.54 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.1037 | -0.0859 | -17.8 | -20.74 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.2372 | -0.1922 | -45.0 | -23.40 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.3510 | -0.2862 | -64.8 | -22.64 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0333 | -0.0369 | +3.6 | +9.84 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1570 | -0.1408 | -16.2 | -11.48 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.2583 | -0.2324 | -26.0 | -11.17 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | 0.0681 | -0.0198 | +87.9 | +443.42 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.0444 | -0.1213 | +76.9 | +63.38 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1463 | -0.2104 | +64.1 | +30.47 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.0870 | -0.1665 | +79.4 | +47.71 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2300 | -0.3094 | +79.4 | +25.66 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.4353 | -0.5499 | +114.6 | +20.85 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | 0.0114 | -0.0784 | +89.8 | +114.51 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.1325 | -0.2214 | +88.9 | +40.17 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.3650 | -0.4716 | +106.6 | +22.60 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | 0.1310 | -0.0040 | +135.0 | +3411.72 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.0173 | -0.1469 | +129.7 | +88.25 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.2561 | -0.3996 | +143.5 | +35.91 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1806 | 0.1278 | +52.8 | +41.28 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2760 | 0.2695 | +6.5 | +2.39 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |


## Side-input states (tables are the latest state at each point)

Largest spread between a group's states over the grid, (max - min) / max (ps), per corner:

| corner | cell | arc | sense | states | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|

## Flop timing checks against the reference (tt, sdfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 1007 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.300.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.16313 ns) | 0.1631 | 0.1629 | in state SCD=1 SCE=0 | 0.028 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.266757 ns) | 0.2668 | 0.2677 | in state SCD=0 SCE=0 | 0.073 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.135796 ns) | 0.1358 | 0.1353 | in state SCD=1 SCE=0 | 0.070 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.246622 ns) | 0.2466 | 0.2460 | in state SCD=0 SCE=0 | 0.049 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.356918 ns) | 0.3569 | 0.3563 | in state SCD=0 SCE=0 | 0.034 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0583499 ns) | 0.0583 | 0.0580 | in state SCD=0 SCE=0 | 0.121 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.164021 ns) | 0.1640 | 0.1638 | in state SCD=0 SCE=0 | 0.027 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.264112 ns) | 0.2641 | 0.2636 | in state SCD=0 SCE=0 | 0.036 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0462985 ns) | 0.0463 | 0.0459 | in state SCD=0 SCE=0 | 0.152 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.14898 ns) | 0.1490 | 0.1485 | in state SCD=0 SCE=0 | 0.064 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.240621 ns) | 0.2406 | 0.2401 | in state SCD=0 SCE=0 | 0.040 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.218866 ns) | 0.2189 | 0.2180 | in state SCD=0 SCE=0 | 0.078 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.373116 ns) | 0.3731 | 0.3725 | in state SCD=0 SCE=0 | 0.032 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.669282 ns) | 0.6693 | 0.6689 | in state SCD=0 SCE=0 | 0.010 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.124262 ns) | 0.1243 | 0.1242 | in state SCD=0 SCE=0 | 0.016 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.279356 ns) | 0.2794 | 0.2790 | in state SCD=0 SCE=0 | 0.025 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.573202 ns) | 0.5732 | 0.5730 | in state SCD=0 SCE=0 | 0.008 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0547259 ns) | 0.0547 | 0.0546 | in state SCD=0 SCE=0 | 0.037 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.210735 ns) | 0.2107 | 0.2101 | in state SCD=0 SCE=0 | 0.057 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.500384 ns) | 0.5004 | 0.5000 | in state SCD=0 SCE=0 | 0.014 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0741383 ns) | -0.0741 | -0.0742 | in state SCD=0 SCE=0 | 0.027 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.178464 ns) | -0.1785 | -0.1784 | in state SCD=0 SCE=0 | 0.011 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.26181 ns) | -0.2618 | -0.2619 | in state SCD=0 SCE=0 | 0.008 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0264707 ns) | -0.0265 | -0.0267 | in state SCD=0 SCE=0 | 0.112 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.12761 ns) | -0.1276 | -0.1277 | in state SCD=0 SCE=0 | 0.016 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.211061 ns) | -0.2111 | -0.2112 | in state SCD=0 SCE=0 | 0.009 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0184341 ns) | -0.0184 | -0.0189 | in state SCD=0 SCE=0 | 0.237 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.117971 ns) | -0.1180 | -0.1183 | in state SCD=0 SCE=0 | 0.059 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.199725 ns) | -0.1997 | -0.2001 | in state SCD=0 SCE=0 | 0.035 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0905029 ns) | -0.0905 | -0.0900 | in state SCD=0 SCE=0 | 0.106 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.240795 ns) | -0.2408 | -0.2406 | in state SCD=0 SCE=0 | 0.019 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.451288 ns) | -0.4513 | -0.4516 | in state SCD=0 SCE=0 | 0.015 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0212512 ns) | -0.0213 | -0.0217 | in state SCD=0 SCE=0 | 0.237 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.174592 ns) | -0.1746 | -0.1745 | in state SCD=0 SCE=0 | 0.011 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.429992 ns) | -0.4300 | -0.4310 | in state SCD=0 SCE=0 | 0.045 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0372487 ns) | 0.0372 | 0.0366 | in state SCD=0 SCE=0 | 0.300 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.119476 ns) | -0.1195 | -0.1200 | in state SCD=0 SCE=0 | 0.079 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.384208 ns) | -0.3842 | -0.3853 | in state SCD=0 SCE=0 | 0.057 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.162265 ns) | 0.1623 | 0.1620 | in state D=0 SCE=1 | 0.028 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.26635 ns) | 0.2664 | 0.2658 | in state D=0 SCE=1 | 0.045 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.388607 ns) | 0.3886 | 0.3880 | in state D=0 SCE=1 | 0.031 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0844914 ns) | 0.0845 | 0.0841 | in state D=0 SCE=1 | 0.083 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.186536 ns) | 0.1865 | 0.1861 | in state D=0 SCE=1 | 0.051 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.300729 ns) | 0.3007 | 0.3006 | in state D=0 SCE=1 | 0.007 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0716074 ns) | 0.0716 | 0.0717 | in state D=0 SCE=1 | 0.028 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.17353 ns) | 0.1735 | 0.1732 | in state D=0 SCE=1 | 0.040 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.284467 ns) | 0.2845 | 0.2840 | in state D=0 SCE=1 | 0.033 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.2882 ns) | 0.2882 | 0.2871 | in state D=1 SCE=1 | 0.077 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.434974 ns) | 0.4350 | 0.4345 | in state D=1 SCE=1 | 0.022 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.709907 ns) | 0.7099 | 0.7101 | in state D=1 SCE=1 | 0.006 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.193157 ns) | 0.1932 | 0.1933 | in state D=1 SCE=1 | 0.010 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.3408 ns) | 0.3408 | 0.3404 | in state D=1 SCE=1 | 0.021 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.616788 ns) | 0.6168 | 0.6162 | in state D=1 SCE=1 | 0.019 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.12489 ns) | 0.1249 | 0.1250 | in state D=0 SCE=1 | 0.016 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.272467 ns) | 0.2725 | 0.2722 | in state D=0 SCE=1 | 0.017 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.547009 ns) | 0.5470 | 0.5467 | in state D=1 SCE=1 | 0.013 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0947493 ns) | -0.0947 | -0.0950 | in state D=1 SCE=1 | 0.047 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.192222 ns) | -0.1922 | -0.1920 | in state D=1 SCE=1 | 0.023 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.290039 ns) | -0.2900 | -0.2896 | in state D=1 SCE=1 | 0.033 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0485567 ns) | -0.0486 | -0.0492 | in state D=1 SCE=1 | 0.244 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.146993 ns) | -0.1470 | -0.1469 | in state D=1 SCE=1 | 0.014 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.246969 ns) | -0.2470 | -0.2471 | in state D=1 SCE=1 | 0.008 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0415387 ns) | -0.0415 | -0.0420 | in state D=1 SCE=1 | 0.226 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.13988 ns) | -0.1399 | -0.1401 | in state D=1 SCE=1 | 0.032 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.241649 ns) | -0.2416 | -0.2419 | in state D=1 SCE=1 | 0.019 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.122202 ns) | -0.1222 | -0.1223 | in state D=0 SCE=1 | 0.016 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.265906 ns) | -0.2659 | -0.2660 | in state D=0 SCE=1 | 0.008 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.479426 ns) | -0.4794 | -0.4798 | in state D=0 SCE=1 | 0.015 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0664268 ns) | -0.0664 | -0.0667 | in state D=0 SCE=1 | 0.068 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.211086 ns) | -0.2111 | -0.2113 | in state D=0 SCE=1 | 0.021 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.453208 ns) | -0.4532 | -0.4536 | in state D=0 SCE=1 | 0.015 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0209039 ns) | -0.0209 | -0.0211 | in state D=0 SCE=1 | 0.112 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.167651 ns) | -0.1677 | -0.1676 | in state D=0 SCE=1 | 0.012 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.419657 ns) | -0.4197 | -0.4198 | in state D=0 SCE=1 | 0.005 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.290906 ns) | 0.2909 | 0.2897 | in state D=1 SCD=0 | 0.085 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.363969 ns) | 0.3640 | 0.3637 | in state D=1 SCD=0 | 0.012 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.396516 ns) | 0.3965 | 0.3967 | in state D=1 SCD=0 | 0.011 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.196063 ns) | 0.1961 | 0.1960 | in state D=1 SCD=0 | 0.010 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.270112 ns) | 0.2701 | 0.2698 | in state D=1 SCD=0 | 0.026 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.303113 ns) | 0.3031 | 0.3028 | in state D=1 SCD=0 | 0.023 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.127593 ns) | 0.1276 | 0.1274 | in state D=1 SCD=0 | 0.035 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.20207 ns) | 0.2021 | 0.2017 | in state D=1 SCD=0 | 0.035 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.270553 ns) | 0.2706 | 0.2702 | in state D=0 SCD=1 | 0.026 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.229442 ns) | 0.2294 | 0.2288 | in state D=0 SCD=1 | 0.052 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.378112 ns) | 0.3781 | 0.3775 | in state D=1 SCD=0 | 0.032 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.636062 ns) | 0.6361 | 0.6360 | in state D=0 SCD=1 | 0.003 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.138433 ns) | 0.1384 | 0.1383 | in state D=1 SCD=0 | 0.014 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.299819 ns) | 0.2998 | 0.2993 | in state D=1 SCD=0 | 0.032 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.541624 ns) | 0.5416 | 0.5413 | in state D=0 SCD=1 | 0.013 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.125465 ns) | 0.1255 | 0.1254 | in state D=1 SCD=0 | 0.016 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.286341 ns) | 0.2863 | 0.2859 | in state D=1 SCD=0 | 0.033 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.499558 ns) | 0.4996 | 0.4992 | in state D=1 SCD=0 | 0.014 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0829196 ns) | -0.0829 | -0.0831 | in state D=0 SCD=1 | 0.054 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.191121 ns) | -0.1911 | -0.1910 | in state D=0 SCD=1 | 0.010 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.257219 ns) | -0.2572 | -0.2574 | in state D=1 SCD=0 | 0.017 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.036852 ns) | -0.0369 | -0.0375 | in state D=0 SCD=1 | 0.300 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.142112 ns) | -0.1421 | -0.1425 | in state D=0 SCD=1 | 0.049 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.195805 ns) | -0.1958 | -0.1962 | in state D=1 SCD=0 | 0.036 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0285812 ns) | -0.0286 | -0.0285 | in state D=1 SCD=0 | 0.050 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.10892 ns) | -0.1089 | -0.1093 | in state D=1 SCD=0 | 0.064 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.144782 ns) | -0.1448 | -0.1449 | in state D=1 SCD=0 | 0.014 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0977448 ns) | -0.0977 | -0.0978 | in state D=0 SCD=1 | 0.020 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.238626 ns) | -0.2386 | -0.2389 | in state D=0 SCD=1 | 0.019 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.441494 ns) | -0.4415 | -0.4421 | in state D=0 SCD=1 | 0.027 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0271357 ns) | -0.0271 | -0.0277 | in state D=0 SCD=1 | 0.300 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.170225 ns) | -0.1702 | -0.1701 | in state D=0 SCD=1 | 0.012 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.401937 ns) | -0.4019 | -0.4023 | in state D=0 SCD=1 | 0.017 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0322156 ns) | 0.0322 | 0.0316 | in state D=0 SCD=1 | 0.300 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.114272 ns) | -0.1143 | -0.1145 | in state D=0 SCD=1 | 0.039 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.352858 ns) | -0.3529 | -0.3533 | in state D=0 SCD=1 | 0.027 |

## Flop timing checks against the reference (epSS, sdfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 1012 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.362.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.216295 ns) | 0.2163 | 0.2157 | in state SCD=0 SCE=0 | 0.056 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.348396 ns) | 0.3484 | 0.3492 | in state SCD=0 SCE=0 | 0.049 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.183149 ns) | 0.1831 | 0.1832 | in state SCD=0 SCE=0 | 0.011 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.313943 ns) | 0.3139 | 0.3133 | in state SCD=0 SCE=0 | 0.038 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.485437 ns) | 0.4854 | 0.4851 | in state SCD=0 SCE=0 | 0.014 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.079109 ns) | 0.0791 | 0.0792 | in state SCD=0 SCE=0 | 0.025 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.207672 ns) | 0.2077 | 0.2072 | in state SCD=0 SCE=0 | 0.046 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.369106 ns) | 0.3691 | 0.3686 | in state SCD=0 SCE=0 | 0.026 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0234417 ns) | 0.0234 | 0.0231 | in state SCD=0 SCE=0 | 0.175 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.149289 ns) | 0.1493 | 0.1491 | in state SCD=0 SCE=0 | 0.030 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.301205 ns) | 0.3012 | 0.3009 | in state SCD=0 SCE=0 | 0.023 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.283962 ns) | 0.2840 | 0.2830 | in state SCD=0 SCE=0 | 0.069 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.440157 ns) | 0.4402 | 0.4398 | in state SCD=0 SCE=0 | 0.016 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.762665 ns) | 0.7627 | 0.7630 | in state SCD=0 SCE=0 | 0.009 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.154797 ns) | 0.1548 | 0.1551 | in state SCD=1 SCE=0 | 0.045 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.312094 ns) | 0.3121 | 0.3120 | in state SCD=1 SCE=0 | 0.006 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.633546 ns) | 0.6335 | 0.6334 | in state SCD=1 SCE=0 | 0.003 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0268183 ns) | 0.0268 | 0.0267 | in state SCD=1 SCE=0 | 0.050 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.184266 ns) | 0.1843 | 0.1840 | in state SCD=1 SCE=0 | 0.024 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.500424 ns) | 0.5004 | 0.5001 | in state SCD=1 SCE=0 | 0.014 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.104908 ns) | -0.1049 | -0.1051 | in state SCD=0 SCE=0 | 0.043 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.232474 ns) | -0.2325 | -0.2324 | in state SCD=0 SCE=0 | 0.009 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.379517 ns) | -0.3795 | -0.3793 | in state SCD=0 SCE=0 | 0.012 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0349064 ns) | -0.0349 | -0.0355 | in state SCD=0 SCE=0 | 0.300 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.160739 ns) | -0.1607 | -0.1611 | in state SCD=0 SCE=0 | 0.043 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.304044 ns) | -0.3040 | -0.3044 | in state SCD=0 SCE=0 | 0.023 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0148485 ns) | 0.0148 | 0.0145 | in state SCD=0 SCE=0 | 0.175 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.109164 ns) | -0.1092 | -0.1095 | in state SCD=0 SCE=0 | 0.064 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.250078 ns) | -0.2501 | -0.2504 | in state SCD=0 SCE=0 | 0.028 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.10985 ns) | -0.1098 | -0.1099 | in state SCD=0 SCE=0 | 0.018 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.265644 ns) | -0.2656 | -0.2659 | in state SCD=0 SCE=0 | 0.017 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.509457 ns) | -0.5095 | -0.5107 | in state SCD=0 SCE=0 | 0.048 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0170218 ns) | -0.0170 | -0.0176 | in state SCD=0 SCE=0 | 0.300 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.173011 ns) | -0.1730 | -0.1729 | in state SCD=0 SCE=0 | 0.012 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.457347 ns) | -0.4573 | -0.4584 | in state SCD=0 SCE=0 | 0.048 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0933773 ns) | 0.0934 | 0.0928 | in state SCD=0 SCE=0 | 0.129 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0660299 ns) | -0.0660 | -0.0664 | in state SCD=0 SCE=0 | 0.105 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.358799 ns) | -0.3588 | -0.3596 | in state SCD=1 SCE=0 | 0.047 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.218066 ns) | 0.2181 | 0.2184 | in state D=0 SCE=1 | 0.032 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.340434 ns) | 0.3404 | 0.3398 | in state D=0 SCE=1 | 0.035 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.520882 ns) | 0.5209 | 0.5205 | in state D=0 SCE=1 | 0.013 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.114156 ns) | 0.1142 | 0.1137 | in state D=0 SCE=1 | 0.084 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.234835 ns) | 0.2348 | 0.2341 | in state D=0 SCE=1 | 0.062 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.408782 ns) | 0.4088 | 0.4083 | in state D=0 SCE=1 | 0.023 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0575875 ns) | 0.0576 | 0.0572 | in state D=0 SCE=1 | 0.122 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.178312 ns) | 0.1783 | 0.1778 | in state D=0 SCE=1 | 0.053 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.349296 ns) | 0.3493 | 0.3488 | in state D=0 SCE=1 | 0.027 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.365034 ns) | 0.3650 | 0.3685 | in state D=0 SCE=1 | 0.189 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.522317 ns) | 0.5223 | 0.5224 | in state D=0 SCE=1 | 0.004 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.819056 ns) | 0.8191 | 0.8203 | in state D=1 SCE=1 | 0.030 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.238071 ns) | 0.2381 | 0.2385 | in state D=1 SCE=1 | 0.040 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.392768 ns) | 0.3928 | 0.3924 | in state D=1 SCE=1 | 0.018 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.690553 ns) | 0.6906 | 0.6907 | in state D=1 SCE=1 | 0.003 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.112106 ns) | 0.1121 | 0.1122 | in state D=0 SCE=1 | 0.018 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.266084 ns) | 0.2661 | 0.2657 | in state D=0 SCE=1 | 0.026 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.560522 ns) | 0.5605 | 0.5602 | in state D=0 SCE=1 | 0.012 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.132393 ns) | -0.1324 | -0.1322 | in state D=1 SCE=1 | 0.034 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.250056 ns) | -0.2501 | -0.2496 | in state D=1 SCE=1 | 0.038 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.408223 ns) | -0.4082 | -0.4071 | in state D=1 SCE=1 | 0.054 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0643959 ns) | -0.0644 | -0.0645 | in state D=1 SCE=1 | 0.031 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.182155 ns) | -0.1822 | -0.1825 | in state D=1 SCE=1 | 0.038 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.34116 ns) | -0.3412 | -0.3411 | in state D=1 SCE=1 | 0.006 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0151574 ns) | -0.0152 | -0.0154 | in state D=1 SCE=1 | 0.112 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.133113 ns) | -0.1331 | -0.1335 | in state D=1 SCE=1 | 0.052 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.293987 ns) | -0.2940 | -0.2941 | in state D=1 SCE=1 | 0.007 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.148716 ns) | -0.1487 | -0.1492 | in state D=0 SCE=1 | 0.064 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.30187 ns) | -0.3019 | -0.3010 | in state D=0 SCE=1 | 0.056 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.546571 ns) | -0.5466 | -0.5445 | in state D=0 SCE=1 | 0.077 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0696111 ns) | -0.0696 | -0.0702 | in state D=0 SCE=1 | 0.171 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.221255 ns) | -0.2213 | -0.2212 | in state D=0 SCE=1 | 0.009 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.49008 ns) | -0.4901 | -0.4895 | in state D=0 SCE=1 | 0.025 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0251187 ns) | 0.0251 | 0.0244 | in state D=0 SCE=1 | 0.362 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.128395 ns) | -0.1284 | -0.1282 | in state D=0 SCE=1 | 0.035 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.404974 ns) | -0.4050 | -0.4047 | in state D=0 SCE=1 | 0.011 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.369827 ns) | 0.3698 | 0.3738 | in state D=1 SCD=0 | 0.213 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.477341 ns) | 0.4773 | 0.4777 | in state D=1 SCD=0 | 0.015 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.563445 ns) | 0.5634 | 0.5649 | in state D=1 SCD=0 | 0.052 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.244587 ns) | 0.2446 | 0.2449 | in state D=1 SCD=0 | 0.029 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.348666 ns) | 0.3487 | 0.3484 | in state D=1 SCD=0 | 0.013 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.436039 ns) | 0.4360 | 0.4357 | in state D=1 SCD=0 | 0.016 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.116896 ns) | 0.1169 | 0.1170 | in state D=1 SCD=0 | 0.017 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.22092 ns) | 0.2209 | 0.2208 | in state D=1 SCD=0 | 0.009 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.335369 ns) | 0.3354 | 0.3355 | in state D=0 SCD=1 | 0.006 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.296803 ns) | 0.2968 | 0.2962 | in state D=0 SCD=1 | 0.041 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.461394 ns) | 0.4614 | 0.4612 | in state D=1 SCD=0 | 0.010 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.737453 ns) | 0.7375 | 0.7381 | in state D=0 SCD=1 | 0.016 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.183337 ns) | 0.1833 | 0.1832 | in state D=1 SCD=0 | 0.011 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.356415 ns) | 0.3564 | 0.3559 | in state D=1 SCD=0 | 0.027 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.608298 ns) | 0.6083 | 0.6079 | in state D=0 SCD=1 | 0.012 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.126219 ns) | 0.1262 | 0.1261 | in state D=1 SCD=0 | 0.016 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.2984 ns) | 0.2984 | 0.2980 | in state D=1 SCD=0 | 0.023 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.547229 ns) | 0.5472 | 0.5468 | in state D=1 SCD=0 | 0.017 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.116852 ns) | -0.1169 | -0.1171 | in state D=0 SCD=1 | 0.038 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.246945 ns) | -0.2469 | -0.2468 | in state D=0 SCD=1 | 0.008 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.377261 ns) | -0.3773 | -0.3775 | in state D=1 SCD=0 | 0.012 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0489102 ns) | -0.0489 | -0.0496 | in state D=0 SCD=1 | 0.292 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.17748 ns) | -0.1775 | -0.1778 | in state D=0 SCD=1 | 0.039 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.291251 ns) | -0.2913 | -0.2916 | in state D=1 SCD=0 | 0.024 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0125581 ns) | 0.0126 | 0.0121 | in state D=1 SCD=0 | 0.237 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0986618 ns) | -0.0987 | -0.0986 | in state D=1 SCD=0 | 0.020 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.18903 ns) | -0.1890 | -0.1894 | in state D=1 SCD=0 | 0.037 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.118556 ns) | -0.1186 | -0.1183 | in state D=0 SCD=1 | 0.038 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.268027 ns) | -0.2680 | -0.2683 | in state D=0 SCD=1 | 0.017 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.503361 ns) | -0.5034 | -0.5030 | in state D=0 SCD=1 | 0.014 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0239635 ns) | -0.0240 | -0.0247 | in state D=0 SCD=1 | 0.362 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.173394 ns) | -0.1734 | -0.1735 | in state D=0 SCD=1 | 0.012 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.432691 ns) | -0.4327 | -0.4326 | in state D=0 SCD=1 | 0.005 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0866307 ns) | 0.0866 | 0.0865 | in state D=0 SCD=1 | 0.023 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.066475 ns) | -0.0665 | -0.0666 | in state D=0 SCD=1 | 0.030 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.33131 ns) | -0.3313 | -0.3314 | in state D=0 SCD=1 | 0.006 |

## Flop timing checks against the reference (epFF, sdfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 1022 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.363.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.134376 ns) | 0.1344 | 0.1337 | in state SCD=1 SCE=0 | 0.108 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.216969 ns) | 0.2170 | 0.2177 | in state SCD=0 SCE=0 | 0.067 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.108017 ns) | 0.1080 | 0.1075 | in state SCD=0 SCE=0 | 0.088 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.19668 ns) | 0.1967 | 0.1958 | in state SCD=0 SCE=0 | 0.087 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.251228 ns) | 0.2512 | 0.2506 | in state SCD=0 SCE=0 | 0.048 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0563802 ns) | 0.0564 | 0.0560 | in state SCD=0 SCE=0 | 0.125 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.137758 ns) | 0.1378 | 0.1372 | in state SCD=0 SCE=0 | 0.087 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.182294 ns) | 0.1823 | 0.1819 | in state SCD=0 SCE=0 | 0.038 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0842216 ns) | 0.0842 | 0.0843 | in state SCD=0 SCE=0 | 0.024 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.162225 ns) | 0.1622 | 0.1618 | in state SCD=0 SCE=0 | 0.059 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.200683 ns) | 0.2007 | 0.2008 | in state SCD=0 SCE=0 | 0.010 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.17666 ns) | 0.1767 | 0.1762 | in state SCD=0 SCE=0 | 0.054 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.328242 ns) | 0.3282 | 0.3278 | in state SCD=0 SCE=0 | 0.029 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.594742 ns) | 0.5947 | 0.5941 | in state SCD=0 SCE=0 | 0.020 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.114828 ns) | 0.1148 | 0.1149 | in state SCD=0 SCE=0 | 0.017 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.266989 ns) | 0.2670 | 0.2666 | in state SCD=0 SCE=0 | 0.026 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.536274 ns) | 0.5363 | 0.5360 | in state SCD=0 SCE=0 | 0.008 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0980127 ns) | 0.0980 | 0.0978 | in state SCD=0 SCE=0 | 0.046 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.250695 ns) | 0.2507 | 0.2505 | in state SCD=0 SCE=0 | 0.018 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.518114 ns) | 0.5181 | 0.5178 | in state SCD=0 SCE=0 | 0.014 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0574152 ns) | -0.0574 | -0.0578 | in state SCD=0 SCE=0 | 0.121 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.13702 ns) | -0.1370 | -0.1372 | in state SCD=0 SCE=0 | 0.033 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.165253 ns) | -0.1653 | -0.1656 | in state SCD=0 SCE=0 | 0.042 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0316033 ns) | -0.0316 | -0.0321 | in state SCD=0 SCE=0 | 0.238 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.107254 ns) | -0.1073 | -0.1076 | in state SCD=0 SCE=0 | 0.065 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.13754 ns) | -0.1375 | -0.1379 | in state SCD=0 SCE=0 | 0.051 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0632521 ns) | -0.0633 | -0.0639 | in state SCD=0 SCE=0 | 0.188 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.137641 ns) | -0.1376 | -0.1380 | in state SCD=0 SCE=0 | 0.051 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.167577 ns) | -0.1676 | -0.1678 | in state SCD=0 SCE=0 | 0.027 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0810188 ns) | -0.0810 | -0.0805 | in state SCD=0 SCE=0 | 0.118 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.22501 ns) | -0.2250 | -0.2249 | in state SCD=0 SCE=0 | 0.009 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.419744 ns) | -0.4197 | -0.4206 | in state SCD=0 SCE=0 | 0.040 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0338439 ns) | -0.0338 | -0.0346 | in state SCD=0 SCE=0 | 0.363 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.183519 ns) | -0.1835 | -0.1840 | in state SCD=0 SCE=0 | 0.052 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.418906 ns) | -0.4189 | -0.4201 | in state SCD=0 SCE=0 | 0.058 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0214406 ns) | -0.0214 | -0.0218 | in state SCD=0 SCE=0 | 0.175 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.174075 ns) | -0.1741 | -0.1742 | in state SCD=0 SCE=0 | 0.011 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.416591 ns) | -0.4166 | -0.4177 | in state SCD=0 SCE=0 | 0.053 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.130226 ns) | 0.1302 | 0.1299 | in state D=0 SCE=1 | 0.054 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.213959 ns) | 0.2140 | 0.2134 | in state D=0 SCE=1 | 0.056 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.281095 ns) | 0.2811 | 0.2809 | in state D=0 SCE=1 | 0.016 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0779805 ns) | 0.0780 | 0.0778 | in state D=0 SCE=1 | 0.058 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.158597 ns) | 0.1586 | 0.1581 | in state D=0 SCE=1 | 0.060 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.217431 ns) | 0.2174 | 0.2170 | in state D=0 SCE=1 | 0.044 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.105859 ns) | 0.1059 | 0.1056 | in state D=0 SCE=1 | 0.043 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.18593 ns) | 0.1859 | 0.1855 | in state D=0 SCE=1 | 0.051 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.241028 ns) | 0.2410 | 0.2409 | in state D=0 SCE=1 | 0.008 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.236756 ns) | 0.2368 | 0.2362 | in state D=1 SCE=1 | 0.051 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.377363 ns) | 0.3774 | 0.3771 | in state D=1 SCE=1 | 0.012 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.627182 ns) | 0.6272 | 0.6267 | in state D=1 SCE=1 | 0.015 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.175592 ns) | 0.1756 | 0.1757 | in state D=1 SCE=1 | 0.011 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.317029 ns) | 0.3170 | 0.3167 | in state D=1 SCE=1 | 0.022 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.570836 ns) | 0.5708 | 0.5704 | in state D=1 SCE=1 | 0.017 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.160154 ns) | 0.1602 | 0.1601 | in state D=1 SCE=1 | 0.012 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.301962 ns) | 0.3020 | 0.3016 | in state D=1 SCE=1 | 0.023 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.556249 ns) | 0.5562 | 0.5559 | in state D=1 SCE=1 | 0.013 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0748883 ns) | -0.0749 | -0.0751 | in state D=1 SCE=1 | 0.060 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.150188 ns) | -0.1502 | -0.1503 | in state D=1 SCE=1 | 0.013 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.192458 ns) | -0.1925 | -0.1924 | in state D=1 SCE=1 | 0.010 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0502203 ns) | -0.0502 | -0.0509 | in state D=1 SCE=1 | 0.285 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.126663 ns) | -0.1267 | -0.1266 | in state D=1 SCE=1 | 0.016 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.172407 ns) | -0.1724 | -0.1725 | in state D=1 SCE=1 | 0.012 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0823098 ns) | -0.0823 | -0.0833 | in state D=1 SCE=1 | 0.234 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.158934 ns) | -0.1589 | -0.1593 | in state D=1 SCE=1 | 0.044 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.206746 ns) | -0.2067 | -0.2070 | in state D=1 SCE=1 | 0.022 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.108613 ns) | -0.1086 | -0.1080 | in state D=0 SCE=1 | 0.111 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.24353 ns) | -0.2435 | -0.2432 | in state D=0 SCE=1 | 0.029 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.437707 ns) | -0.4377 | -0.4376 | in state D=0 SCE=1 | 0.005 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0747694 ns) | -0.0748 | -0.0749 | in state D=0 SCE=1 | 0.027 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.213429 ns) | -0.2134 | -0.2133 | in state D=0 SCE=1 | 0.009 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.43495 ns) | -0.4350 | -0.4357 | in state D=0 SCE=1 | 0.033 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0720896 ns) | -0.0721 | -0.0728 | in state D=0 SCE=1 | 0.199 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.212638 ns) | -0.2126 | -0.2129 | in state D=0 SCE=1 | 0.021 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.444472 ns) | -0.4445 | -0.4449 | in state D=0 SCE=1 | 0.021 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.237828 ns) | 0.2378 | 0.2370 | in state D=1 SCD=0 | 0.072 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.283658 ns) | 0.2837 | 0.2831 | in state D=1 SCD=0 | 0.042 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.275487 ns) | 0.2755 | 0.2749 | in state D=0 SCD=1 | 0.044 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.176835 ns) | 0.1768 | 0.1766 | in state D=1 SCD=0 | 0.025 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.222867 ns) | 0.2229 | 0.2224 | in state D=1 SCD=0 | 0.043 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.209793 ns) | 0.2098 | 0.2094 | in state D=1 SCD=0 | 0.033 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.161062 ns) | 0.1611 | 0.1612 | in state D=1 SCD=0 | 0.012 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.207563 ns) | 0.2076 | 0.2073 | in state D=1 SCD=0 | 0.022 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.227883 ns) | 0.2279 | 0.2275 | in state D=0 SCD=1 | 0.031 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.186422 ns) | 0.1864 | 0.1858 | in state D=0 SCD=1 | 0.065 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.325668 ns) | 0.3257 | 0.3248 | in state D=0 SCD=1 | 0.052 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.557735 ns) | 0.5577 | 0.5573 | in state D=0 SCD=1 | 0.017 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.123778 ns) | 0.1238 | 0.1239 | in state D=0 SCD=1 | 0.016 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.272653 ns) | 0.2727 | 0.2722 | in state D=1 SCD=0 | 0.035 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.500506 ns) | 0.5005 | 0.5002 | in state D=0 SCD=1 | 0.014 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.150276 ns) | 0.1503 | 0.1506 | in state D=1 SCD=0 | 0.046 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.299794 ns) | 0.2998 | 0.2996 | in state D=1 SCD=0 | 0.015 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.491016 ns) | 0.4910 | 0.4909 | in state D=1 SCD=0 | 0.004 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0647214 ns) | -0.0647 | -0.0651 | in state D=0 SCD=1 | 0.108 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.149003 ns) | -0.1490 | -0.1489 | in state D=0 SCD=1 | 0.013 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.165209 ns) | -0.1652 | -0.1646 | in state D=1 SCD=0 | 0.073 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0407255 ns) | -0.0407 | -0.0408 | in state D=0 SCD=1 | 0.049 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.120526 ns) | -0.1205 | -0.1210 | in state D=0 SCD=1 | 0.079 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.125798 ns) | -0.1258 | -0.1260 | in state D=1 SCD=0 | 0.036 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0734531 ns) | -0.0735 | -0.0739 | in state D=0 SCD=1 | 0.129 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.130051 ns) | -0.1301 | -0.1304 | in state D=1 SCD=0 | 0.054 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.119142 ns) | -0.1191 | -0.1192 | in state D=1 SCD=0 | 0.017 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0876145 ns) | -0.0876 | -0.0878 | in state D=0 SCD=1 | 0.051 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.219794 ns) | -0.2198 | -0.2201 | in state D=0 SCD=1 | 0.032 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.404407 ns) | -0.4044 | -0.4056 | in state D=0 SCD=1 | 0.060 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0396402 ns) | -0.0396 | -0.0400 | in state D=0 SCD=1 | 0.175 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.175452 ns) | -0.1755 | -0.1758 | in state D=0 SCD=1 | 0.040 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.387704 ns) | -0.3877 | -0.3887 | in state D=0 SCD=1 | 0.050 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0256497 ns) | -0.0256 | -0.0260 | in state D=0 SCD=1 | 0.175 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.164572 ns) | -0.1646 | -0.1647 | in state D=0 SCD=1 | 0.012 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.382415 ns) | -0.3824 | -0.3833 | in state D=0 SCD=1 | 0.044 |

## Flop timing checks against the reference (epFS, sdfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 998 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.300.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.156985 ns) | 0.1570 | 0.1564 | in state SCD=0 SCE=0 | 0.077 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.261679 ns) | 0.2617 | 0.2627 | in state SCD=0 SCE=0 | 0.074 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.127769 ns) | 0.1278 | 0.1272 | in state SCD=0 SCE=0 | 0.094 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.216359 ns) | 0.2164 | 0.2158 | in state SCD=1 SCE=0 | 0.056 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.268615 ns) | 0.2686 | 0.2681 | in state SCD=1 SCE=0 | 0.035 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0683748 ns) | 0.0684 | 0.0680 | in state SCD=1 SCE=0 | 0.103 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.150458 ns) | 0.1505 | 0.1500 | in state SCD=1 SCE=0 | 0.063 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.19389 ns) | 0.1939 | 0.1934 | in state SCD=1 SCE=0 | 0.049 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.102368 ns) | 0.1024 | 0.1025 | in state SCD=1 SCE=0 | 0.020 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.180631 ns) | 0.1806 | 0.1803 | in state SCD=1 SCE=0 | 0.039 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.215629 ns) | 0.2156 | 0.2153 | in state SCD=1 SCE=0 | 0.033 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.215431 ns) | 0.2154 | 0.2147 | in state SCD=0 SCE=0 | 0.068 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.369079 ns) | 0.3691 | 0.3686 | in state SCD=0 SCE=0 | 0.026 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.668698 ns) | 0.6687 | 0.6683 | in state SCD=0 SCE=0 | 0.010 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.154451 ns) | 0.1545 | 0.1547 | in state SCD=0 SCE=0 | 0.029 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.309219 ns) | 0.3092 | 0.3089 | in state SCD=0 SCE=0 | 0.023 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.611778 ns) | 0.6118 | 0.6117 | in state SCD=0 SCE=0 | 0.003 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.142415 ns) | 0.1424 | 0.1423 | in state SCD=0 SCE=0 | 0.014 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.29803 ns) | 0.2980 | 0.2977 | in state SCD=0 SCE=0 | 0.024 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.598701 ns) | 0.5987 | 0.5985 | in state SCD=0 SCE=0 | 0.008 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0654683 ns) | -0.0655 | -0.0657 | in state SCD=0 SCE=0 | 0.069 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.145891 ns) | -0.1459 | -0.1465 | in state SCD=0 SCE=0 | 0.082 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.174643 ns) | -0.1746 | -0.1747 | in state SCD=0 SCE=0 | 0.011 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0393253 ns) | -0.0393 | -0.0399 | in state SCD=0 SCE=0 | 0.300 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.115761 ns) | -0.1158 | -0.1161 | in state SCD=0 SCE=0 | 0.060 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.142321 ns) | -0.1423 | -0.1428 | in state SCD=0 SCE=0 | 0.067 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0781624 ns) | -0.0782 | -0.0785 | in state SCD=0 SCE=0 | 0.089 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.15239 ns) | -0.1524 | -0.1527 | in state SCD=0 SCE=0 | 0.046 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.177427 ns) | -0.1774 | -0.1779 | in state SCD=0 SCE=0 | 0.053 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.102356 ns) | -0.1024 | -0.1019 | in state SCD=1 SCE=0 | 0.093 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.253591 ns) | -0.2536 | -0.2534 | in state SCD=1 SCE=0 | 0.018 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.484241 ns) | -0.4842 | -0.4843 | in state SCD=1 SCE=0 | 0.004 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0566786 ns) | -0.0567 | -0.0568 | in state SCD=1 SCE=0 | 0.035 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.209867 ns) | -0.2099 | -0.2102 | in state SCD=1 SCE=0 | 0.033 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.478618 ns) | -0.4786 | -0.4796 | in state SCD=1 SCE=0 | 0.041 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0459372 ns) | -0.0459 | -0.0464 | in state SCD=1 SCE=0 | 0.205 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.20219 ns) | -0.2022 | -0.2027 | in state SCD=1 SCE=0 | 0.047 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.478464 ns) | -0.4785 | -0.4794 | in state SCD=1 SCE=0 | 0.041 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.151756 ns) | 0.1518 | 0.1517 | in state D=0 SCE=1 | 0.013 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.232443 ns) | 0.2324 | 0.2318 | in state D=0 SCE=1 | 0.052 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.295341 ns) | 0.2953 | 0.2947 | in state D=0 SCE=1 | 0.041 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0916707 ns) | 0.0917 | 0.0918 | in state D=0 SCE=1 | 0.022 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.169181 ns) | 0.1692 | 0.1693 | in state D=0 SCE=1 | 0.012 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.224613 ns) | 0.2246 | 0.2243 | in state D=0 SCE=1 | 0.031 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.125882 ns) | 0.1259 | 0.1258 | in state D=0 SCE=1 | 0.016 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.202975 ns) | 0.2030 | 0.2025 | in state D=0 SCE=1 | 0.047 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.252616 ns) | 0.2526 | 0.2524 | in state D=0 SCE=1 | 0.018 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.289557 ns) | 0.2896 | 0.2892 | in state D=1 SCE=1 | 0.024 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.43496 ns) | 0.4350 | 0.4345 | in state D=1 SCE=1 | 0.022 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.706232 ns) | 0.7062 | 0.7061 | in state D=1 SCE=1 | 0.003 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.230248 ns) | 0.2302 | 0.2305 | in state D=1 SCE=1 | 0.020 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.376117 ns) | 0.3761 | 0.3758 | in state D=1 SCE=1 | 0.019 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.651868 ns) | 0.6519 | 0.6515 | in state D=1 SCE=1 | 0.011 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.219128 ns) | 0.2191 | 0.2196 | in state D=1 SCE=1 | 0.043 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.365785 ns) | 0.3658 | 0.3656 | in state D=1 SCE=1 | 0.012 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.642348 ns) | 0.6423 | 0.6421 | in state D=1 SCE=1 | 0.007 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0848618 ns) | -0.0849 | -0.0850 | in state D=1 SCE=1 | 0.024 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.157836 ns) | -0.1578 | -0.1575 | in state D=1 SCE=1 | 0.044 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.197194 ns) | -0.1972 | -0.1968 | in state D=1 SCE=1 | 0.036 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0600086 ns) | -0.0600 | -0.0606 | in state D=1 SCE=1 | 0.198 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.132961 ns) | -0.1330 | -0.1333 | in state D=1 SCE=1 | 0.053 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.173463 ns) | -0.1735 | -0.1736 | in state D=1 SCE=1 | 0.012 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0991899 ns) | -0.0992 | -0.0998 | in state D=1 SCE=1 | 0.120 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.172494 ns) | -0.1725 | -0.1728 | in state D=1 SCE=1 | 0.040 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.21405 ns) | -0.2141 | -0.2143 | in state D=1 SCE=1 | 0.021 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.134804 ns) | -0.1348 | -0.1352 | in state D=0 SCE=1 | 0.052 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.277692 ns) | -0.2777 | -0.2776 | in state D=0 SCE=1 | 0.007 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.498147 ns) | -0.4981 | -0.4986 | in state D=0 SCE=1 | 0.019 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.101991 ns) | -0.1020 | -0.1028 | in state D=0 SCE=1 | 0.165 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.246249 ns) | -0.2462 | -0.2465 | in state D=0 SCE=1 | 0.018 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.491404 ns) | -0.4914 | -0.4920 | in state D=0 SCE=1 | 0.024 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.104738 ns) | -0.1047 | -0.1056 | in state D=0 SCE=1 | 0.161 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.249701 ns) | -0.2497 | -0.2499 | in state D=0 SCE=1 | 0.018 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.503681 ns) | -0.5037 | -0.5042 | in state D=0 SCE=1 | 0.019 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.287915 ns) | 0.2879 | 0.2871 | in state D=1 SCD=0 | 0.059 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.33323 ns) | 0.3332 | 0.3333 | in state D=1 SCD=0 | 0.006 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.313015 ns) | 0.3130 | 0.3129 | in state D=1 SCD=0 | 0.006 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.22871 ns) | 0.2287 | 0.2285 | in state D=1 SCD=0 | 0.020 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.274895 ns) | 0.2749 | 0.2745 | in state D=1 SCD=0 | 0.025 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.254215 ns) | 0.2542 | 0.2537 | in state D=1 SCD=0 | 0.037 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.218158 ns) | 0.2182 | 0.2179 | in state D=1 SCD=0 | 0.021 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.264252 ns) | 0.2643 | 0.2640 | in state D=1 SCD=0 | 0.017 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.2442 ns) | 0.2442 | 0.2437 | in state D=0 SCD=1 | 0.039 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.226751 ns) | 0.2268 | 0.2264 | in state D=0 SCD=1 | 0.031 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.37256 ns) | 0.3726 | 0.3721 | in state D=1 SCD=0 | 0.026 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.626568 ns) | 0.6266 | 0.6265 | in state D=0 SCD=1 | 0.003 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.165665 ns) | 0.1657 | 0.1658 | in state D=0 SCD=1 | 0.012 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.31214 ns) | 0.3121 | 0.3117 | in state D=1 SCD=0 | 0.030 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.571054 ns) | 0.5711 | 0.5707 | in state D=0 SCD=1 | 0.012 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.184277 ns) | 0.1843 | 0.1844 | in state D=1 SCD=0 | 0.011 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.345676 ns) | 0.3457 | 0.3452 | in state D=1 SCD=0 | 0.028 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.569479 ns) | 0.5695 | 0.5691 | in state D=1 SCD=0 | 0.012 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0737182 ns) | -0.0737 | -0.0736 | in state D=0 SCD=1 | 0.027 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.158501 ns) | -0.1585 | -0.1586 | in state D=0 SCD=1 | 0.013 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.187172 ns) | -0.1872 | -0.1866 | in state D=1 SCD=0 | 0.064 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0489157 ns) | -0.0489 | -0.0495 | in state D=0 SCD=1 | 0.242 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.129829 ns) | -0.1298 | -0.1302 | in state D=0 SCD=1 | 0.054 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.150748 ns) | -0.1507 | -0.1508 | in state D=1 SCD=0 | 0.013 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0887239 ns) | -0.0887 | -0.0893 | in state D=0 SCD=1 | 0.134 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.166322 ns) | -0.1663 | -0.1662 | in state D=1 SCD=0 | 0.012 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.147534 ns) | -0.1475 | -0.1479 | in state D=1 SCD=0 | 0.047 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.110105 ns) | -0.1101 | -0.1099 | in state D=0 SCD=1 | 0.041 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.249753 ns) | -0.2498 | -0.2493 | in state D=0 SCD=1 | 0.038 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.460905 ns) | -0.4609 | -0.4604 | in state D=0 SCD=1 | 0.021 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0626028 ns) | -0.0626 | -0.0628 | in state D=0 SCD=1 | 0.072 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.203678 ns) | -0.2037 | -0.2038 | in state D=0 SCD=1 | 0.010 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.440286 ns) | -0.4403 | -0.4406 | in state D=0 SCD=1 | 0.016 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0508022 ns) | -0.0508 | -0.0514 | in state D=0 SCD=1 | 0.233 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.1945 ns) | -0.1945 | -0.1949 | in state D=0 SCD=1 | 0.036 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.436506 ns) | -0.4365 | -0.4371 | in state D=0 SCD=1 | 0.027 |

## Flop timing checks against the reference (epSF, sdfxtp_1)

Each entry's reference: the smallest D offset (pulse width) at which the flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the reference's own search to 0.2 ps in every state, the worst (largest) state's standing for the entry; Q load 0.5 fF; 948 trials. The error as a share of the point bound max(5 %, 2 ps): worst 0.300.

| entry | written (ns) | reference (ns) | state | share of the bound |
|---|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns (written 0.180572 ns) | 0.1806 | 0.1803 | in state SCD=1 SCE=0 | 0.025 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns (written 0.275977 ns) | 0.2760 | 0.2768 | in state SCD=0 SCE=0 | 0.061 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns (written 0.625 ns) | 0.6250 | 0.6250 | in state SCD=0 SCE=0 | 0.000 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns (written 1.875 ns) | 1.8750 | 1.8750 | in state SCD=0 SCE=0 | 0.000 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.155693 ns) | 0.1557 | 0.1552 | in state SCD=0 SCE=0 | 0.061 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.289986 ns) | 0.2900 | 0.2895 | in state SCD=0 SCE=0 | 0.033 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.470035 ns) | 0.4700 | 0.4698 | in state SCD=0 SCE=0 | 0.010 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0581098 ns) | 0.0581 | 0.0582 | in state SCD=0 SCE=0 | 0.034 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.18961 ns) | 0.1896 | 0.1897 | in state SCD=0 SCE=0 | 0.011 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.358321 ns) | 0.3583 | 0.3578 | in state SCD=0 SCE=0 | 0.027 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.00986596 ns) | -0.0099 | -0.0100 | in state SCD=0 SCE=0 | 0.050 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.120014 ns) | 0.1200 | 0.1195 | in state SCD=0 SCE=0 | 0.079 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.280345 ns) | 0.2803 | 0.2801 | in state SCD=0 SCE=0 | 0.016 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.222589 ns) | 0.2226 | 0.2217 | in state SCD=0 SCE=0 | 0.077 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.377851 ns) | 0.3779 | 0.3774 | in state SCD=0 SCE=0 | 0.025 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.668879 ns) | 0.6689 | 0.6684 | in state SCD=0 SCE=0 | 0.014 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0901834 ns) | 0.0902 | 0.0900 | in state SCD=0 SCE=0 | 0.050 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.246097 ns) | 0.2461 | 0.2457 | in state SCD=0 SCE=0 | 0.028 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.534204 ns) | 0.5342 | 0.5339 | in state SCD=0 SCE=0 | 0.013 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written -0.0472898 ns) | -0.0473 | -0.0475 | in state SCD=0 SCE=0 | 0.095 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.108561 ns) | 0.1086 | 0.1085 | in state SCD=0 SCE=0 | 0.018 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.390464 ns) | 0.3905 | 0.3902 | in state SCD=0 SCE=0 | 0.012 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0926998 ns) | -0.0927 | -0.0929 | in state SCD=0 SCE=0 | 0.048 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.223167 ns) | -0.2232 | -0.2233 | in state SCD=0 SCE=0 | 0.009 |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.376379 ns) | -0.3764 | -0.3765 | in state SCD=0 SCE=0 | 0.005 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0205873 ns) | -0.0206 | -0.0208 | in state SCD=0 SCE=0 | 0.112 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.149035 ns) | -0.1490 | -0.1494 | in state SCD=1 SCE=0 | 0.047 |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.301256 ns) | -0.3013 | -0.3015 | in state SCD=0 SCE=0 | 0.015 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0418816 ns) | 0.0419 | 0.0413 | in state SCD=0 SCE=0 | 0.291 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0857055 ns) | -0.0857 | -0.0861 | in state SCD=0 SCE=0 | 0.081 |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.236753 ns) | -0.2368 | -0.2369 | in state SCD=0 SCE=0 | 0.008 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.080183 ns) | -0.0802 | -0.0798 | in state SCD=0 SCE=0 | 0.088 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.231373 ns) | -0.2314 | -0.2313 | in state SCD=0 SCE=0 | 0.009 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.434261 ns) | -0.4343 | -0.4345 | in state SCD=0 SCE=0 | 0.010 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0172453 ns) | 0.0172 | 0.0168 | in state SCD=0 SCE=0 | 0.237 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.135718 ns) | -0.1357 | -0.1359 | in state SCD=0 SCE=0 | 0.033 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.385231 ns) | -0.3852 | -0.3860 | in state SCD=0 SCE=0 | 0.038 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.135865 ns) | 0.1359 | 0.1354 | in state SCD=0 SCE=0 | 0.070 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0209808 ns) | -0.0210 | -0.0213 | in state SCD=0 SCE=0 | 0.175 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.278886 ns) | -0.2789 | -0.2794 | in state SCD=0 SCE=0 | 0.034 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.187915 ns) | 0.1879 | 0.1876 | in state D=0 SCE=1 | 0.037 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.316736 ns) | 0.3167 | 0.3161 | in state D=0 SCE=1 | 0.038 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.509419 ns) | 0.5094 | 0.5089 | in state D=0 SCE=1 | 0.019 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0902294 ns) | 0.0902 | 0.0898 | in state D=0 SCE=1 | 0.106 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.218187 ns) | 0.2182 | 0.2177 | in state D=0 SCE=1 | 0.044 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.403545 ns) | 0.4035 | 0.4034 | in state D=0 SCE=1 | 0.005 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0217093 ns) | 0.0217 | 0.0214 | in state D=0 SCE=1 | 0.175 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.149646 ns) | 0.1496 | 0.1494 | in state D=0 SCE=1 | 0.030 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.333586 ns) | 0.3336 | 0.3331 | in state D=0 SCE=1 | 0.029 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.289591 ns) | 0.2896 | 0.2885 | in state D=0 SCE=1 | 0.076 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.437651 ns) | 0.4377 | 0.4372 | in state D=0 SCE=1 | 0.022 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.713064 ns) | 0.7131 | 0.7127 | in state D=0 SCE=1 | 0.010 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.154378 ns) | 0.1544 | 0.1546 | in state D=0 SCE=1 | 0.029 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.303735 ns) | 0.3037 | 0.3034 | in state D=0 SCE=1 | 0.023 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.578421 ns) | 0.5784 | 0.5781 | in state D=0 SCE=1 | 0.012 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0197362 ns) | 0.0197 | 0.0200 | in state D=0 SCE=1 | 0.112 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.168417 ns) | 0.1684 | 0.1685 | in state D=0 SCE=1 | 0.012 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.440497 ns) | 0.4405 | 0.4403 | in state D=0 SCE=1 | 0.010 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.117484 ns) | -0.1175 | -0.1176 | in state D=1 SCE=1 | 0.017 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.242101 ns) | -0.2421 | -0.2420 | in state D=1 SCE=1 | 0.008 |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.411902 ns) | -0.4119 | -0.4116 | in state D=1 SCE=1 | 0.017 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0472991 ns) | -0.0473 | -0.0474 | in state D=1 SCE=1 | 0.042 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.172348 ns) | -0.1723 | -0.1727 | in state D=1 SCE=1 | 0.041 |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.344496 ns) | -0.3445 | -0.3443 | in state D=1 SCE=1 | 0.013 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.014346 ns) | 0.0143 | 0.0137 | in state D=1 SCE=1 | 0.300 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.111273 ns) | -0.1113 | -0.1116 | in state D=1 SCE=1 | 0.063 |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.285841 ns) | -0.2858 | -0.2856 | in state D=1 SCE=1 | 0.016 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.112666 ns) | -0.1127 | -0.1124 | in state D=0 SCE=1 | 0.040 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.258034 ns) | -0.2580 | -0.2576 | in state D=0 SCE=1 | 0.037 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.474023 ns) | -0.4740 | -0.4728 | in state D=0 SCE=1 | 0.052 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0274989 ns) | -0.0275 | -0.0281 | in state D=0 SCE=1 | 0.300 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.173429 ns) | -0.1734 | -0.1733 | in state D=0 SCE=1 | 0.012 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.417282 ns) | -0.4173 | -0.4171 | in state D=0 SCE=1 | 0.011 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0791092 ns) | 0.0791 | 0.0789 | in state D=0 SCE=1 | 0.057 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0695488 ns) | -0.0695 | -0.0692 | in state D=0 SCE=1 | 0.101 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.322398 ns) | -0.3224 | -0.3223 | in state D=0 SCE=1 | 0.006 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.296618 ns) | 0.2966 | 0.2953 | in state D=1 SCD=0 | 0.091 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.402374 ns) | 0.4024 | 0.4020 | in state D=1 SCD=0 | 0.017 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.501746 ns) | 0.5017 | 0.5016 | in state D=1 SCD=0 | 0.004 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.163233 ns) | 0.1632 | 0.1633 | in state D=1 SCD=0 | 0.012 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.27008 ns) | 0.2701 | 0.2697 | in state D=1 SCD=0 | 0.026 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.387863 ns) | 0.3879 | 0.3874 | in state D=0 SCD=1 | 0.025 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0266956 ns) | 0.0267 | 0.0265 | in state D=1 SCD=0 | 0.112 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.141178 ns) | 0.1412 | 0.1407 | in state D=0 SCD=1 | 0.068 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.313219 ns) | 0.3132 | 0.3131 | in state D=0 SCD=1 | 0.006 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written 0.235607 ns) | 0.2356 | 0.2355 | in state D=1 SCD=0 | 0.008 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written 0.397526 ns) | 0.3975 | 0.3969 | in state D=1 SCD=0 | 0.030 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written 0.645042 ns) | 0.6450 | 0.6446 | in state D=0 SCD=1 | 0.015 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.137348 ns) | 0.1373 | 0.1372 | in state D=1 SCD=0 | 0.015 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written 0.298662 ns) | 0.2987 | 0.2988 | in state D=1 SCD=0 | 0.007 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written 0.510357 ns) | 0.5104 | 0.5100 | in state D=0 SCD=1 | 0.014 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0686158 ns) | 0.0686 | 0.0684 | in state D=1 SCD=0 | 0.066 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written 0.229348 ns) | 0.2293 | 0.2289 | in state D=1 SCD=0 | 0.042 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written 0.438649 ns) | 0.4386 | 0.4382 | in state D=1 SCD=0 | 0.022 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.103704 ns) | -0.1037 | -0.1038 | in state D=0 SCD=1 | 0.019 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.23722 ns) | -0.2372 | -0.2369 | in state D=0 SCD=1 | 0.030 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.351038 ns) | -0.3510 | -0.3503 | in state D=1 SCD=0 | 0.041 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written -0.0332832 ns) | -0.0333 | -0.0339 | in state D=0 SCD=1 | 0.300 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.156993 ns) | -0.1570 | -0.1572 | in state D=1 SCD=0 | 0.029 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.258331 ns) | -0.2583 | -0.2586 | in state D=1 SCD=0 | 0.017 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.0680881 ns) | 0.0681 | 0.0679 | in state D=1 SCD=0 | 0.066 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0444115 ns) | -0.0444 | -0.0443 | in state D=1 SCD=0 | 0.045 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.146289 ns) | -0.1463 | -0.1466 | in state D=1 SCD=0 | 0.048 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns (written -0.0870474 ns) | -0.0870 | -0.0868 | in state D=0 SCD=1 | 0.052 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns (written -0.230025 ns) | -0.2300 | -0.2299 | in state D=0 SCD=1 | 0.009 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns (written -0.435255 ns) | -0.4353 | -0.4356 | in state D=0 SCD=1 | 0.016 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns (written 0.0113755 ns) | 0.0114 | 0.0112 | in state D=0 SCD=1 | 0.112 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns (written -0.13246 ns) | -0.1325 | -0.1324 | in state D=0 SCD=1 | 0.015 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns (written -0.365032 ns) | -0.3650 | -0.3651 | in state D=0 SCD=1 | 0.005 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns (written 0.131045 ns) | 0.1310 | 0.1304 | in state D=0 SCD=1 | 0.092 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns (written -0.0172631 ns) | -0.0173 | -0.0175 | in state D=0 SCD=1 | 0.112 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns (written -0.256125 ns) | -0.2561 | -0.2565 | in state D=0 SCD=1 | 0.027 |

## Off-grid (tt)

108 points, 672 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.582 of the allowed error at sky130_fd_sc_hdll__mux2_1 A0->X delay_rise group when (A1&!S) slew 0.98798 ns load 0.0019631 pF; against direct runs, the worst is 0.582 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.582 | nan |
| sdfxtp_1 | 0.294 | nan |

## Placed-and-routed path (tt)

```
path check (reg2_hdll), corner tt: ok
  u0 (sdfxtp_1) CLK^->Qv when (D*!SCD)*SCE 1 state(s) load   5.624 fF  delay sta  341.127 spice  341.608 ps ( -0.14 %)  slew sta   48.053 spice   48.382 ps ( -0.68 %)  [lumped C: delay -0.18 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*SCD)*!SCE 1 state(s) load   5.624 fF  delay sta  341.002 spice  341.456 ps ( -0.13 %)  slew sta   47.974 spice   48.311 ps ( -0.70 %)  [lumped C: delay -0.17 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*SCE 1 state(s) load   5.624 fF  delay sta  341.193 spice  341.699 ps ( -0.15 %)  slew sta   48.053 spice   48.382 ps ( -0.68 %)  [lumped C: delay -0.19 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*!SCE 1 state(s) load   5.624 fF  delay sta  341.002 spice  341.456 ps ( -0.13 %)  slew sta   47.974 spice   48.311 ps ( -0.70 %)  [lumped C: delay -0.17 %]  own state D=0,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*SCE 1 state(s) load   5.624 fF  delay sta  339.642 spice  339.772 ps ( -0.04 %)  slew sta   99.250 spice   99.378 ps ( -0.13 %)  [lumped C: delay -0.08 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*!SCE 1 state(s) load   5.624 fF  delay sta  339.559 spice  339.687 ps ( -0.04 %)  slew sta   99.251 spice   99.376 ps ( -0.13 %)  [lumped C: delay -0.08 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*!SCD)*!SCE 1 state(s) load   5.624 fF  delay sta  339.023 spice  339.226 ps ( -0.06 %)  slew sta   99.221 spice   99.353 ps ( -0.13 %)  [lumped C: delay -0.10 %]  own state D=1,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (!D*SCD)*SCE 1 state(s) load   5.624 fF  delay sta  339.571 spice  339.691 ps ( -0.04 %)  slew sta   99.250 spice   99.376 ps ( -0.13 %)  [lumped C: delay -0.08 %]  (group off the design's side levels)
  u5 (mux2_1) A0^->X^ when A1*!S 1 state(s) load  10.159 fF  delay sta  197.595 spice  197.817 ps ( -0.11 %)  slew sta  163.301 spice  163.708 ps ( -0.25 %)  [lumped C: delay -0.31 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv when A1*!S 1 state(s) load  10.159 fF  delay sta  335.463 spice  337.007 ps ( -0.46 %)  slew sta  116.145 spice  117.324 ps ( -1.00 %)  [lumped C: delay -0.56 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^ when !A1*!S 1 state(s) load  10.159 fF  delay sta  196.056 spice  196.204 ps ( -0.08 %)  slew sta  161.990 spice  162.551 ps ( -0.34 %)  [lumped C: delay -0.28 %]  (group off the design's side levels)
  u5 (mux2_1) A0v->Xv when !A1*!S 1 state(s) load  10.159 fF  delay sta  304.388 spice  306.099 ps ( -0.56 %)  slew sta  124.932 spice  127.055 ps ( -1.67 %)  [lumped C: delay -0.67 %]  (group off the design's side levels)
  u6 (mux2_1) S^->Xv when A0*!A1 1 state(s) load   6.263 fF  delay sta  368.055 spice  370.361 ps ( -0.62 %)  slew sta   96.893 spice   97.614 ps ( -0.74 %)  [lumped C: delay -0.66 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^ when A0*!A1 1 state(s) load   6.263 fF  delay sta  261.109 spice  261.378 ps ( -0.10 %)  slew sta  111.135 spice  111.285 ps ( -0.13 %)  [lumped C: delay -0.17 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^ when !A0*A1 1 state(s) load   6.263 fF  delay sta  186.450 spice  187.167 ps ( -0.38 %)  slew sta  111.130 spice  111.091 ps ( +0.03 %)  [lumped C: delay -0.47 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv when !A0*A1 1 state(s) load   6.263 fF  delay sta  364.176 spice  365.272 ps ( -0.30 %)  slew sta   96.054 spice   96.774 ps ( -0.74 %)  [lumped C: delay -0.34 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 1042.767 ps spice 1042.965 ps (-0.02 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.128 fF
    register launch: capture u9 on the endpoint, clocked by clk, SCD=0,SCE=0 held
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 57 edges off their delays (16 IOPATH lines edge-qualified; OpenSTA's own SDF: 0 edges off)
  SDF lines: {'iopath': 12, 'iopath_posedge': 16, 'iopath_negedge': 0, 'setup': 12, 'hold': 12, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF), 1 allowed (cell LEF)
  timings: pnr_wall 3.02 s, or_read 0.06 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 2.78 s, or_extract 0.00 s, or_write 0.01 s, sta 0.64 s, spice_arcs 7.19 s, spice_arcs_lumped 9.95 s, spice_path 8.49 s, sdf 0.34 s, total 29.71 s
```

## Sign-off timing, derated (tt)

setup slack 3.677 ns, hold slack 0.584 ns, late derate ratio 1.050000, early 0.949985

```
sign-off timing, corner tt (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3677.077 ps (u0/Q->u9/D, arrival 1094.905 ps, underated 1042.767 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049998)
  hold slack 584.423 ps (din->u0/D, arrival 500.722 ps, underated 500.760 ps; path delay ratio 0.949985)
  worst slew 0.3048 ns (limit 1.5), worst load 0.02109 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3677.077 ps (u0/Q->u9/D, arrival 1094.905 ps, required 4771.982 ps)
  register to register hold: slack 773.456 ps (u0/Q->u9/D, arrival 688.605 ps, required -84.850 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epSS)

108 points, 672 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.925 of the allowed error at sky130_fd_sc_hdll__mux2_1 A0->X slew_fall group when (A1&!S) slew 0.98798 ns load 0.0019631 pF; against direct runs, the worst is 0.925 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.925 | nan |
| sdfxtp_1 | 0.256 | nan |

## Placed-and-routed path (epSS)

```
path check (reg2_hdll), corner epSS: ok
  u0 (sdfxtp_1) CLK^->Qv when (D*!SCD)*SCE 1 state(s) load   6.026 fF  delay sta  440.237 spice  440.935 ps ( -0.16 %)  slew sta   59.162 spice   59.602 ps ( -0.74 %)  [lumped C: delay -0.21 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*SCD)*!SCE 1 state(s) load   6.026 fF  delay sta  440.457 spice  441.040 ps ( -0.13 %)  slew sta   59.269 spice   59.698 ps ( -0.72 %)  [lumped C: delay -0.18 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*SCE 1 state(s) load   6.026 fF  delay sta  440.228 spice  441.036 ps ( -0.18 %)  slew sta   59.162 spice   59.602 ps ( -0.74 %)  [lumped C: delay -0.23 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*!SCE 1 state(s) load   6.026 fF  delay sta  440.322 spice  440.903 ps ( -0.13 %)  slew sta   59.161 spice   59.602 ps ( -0.74 %)  [lumped C: delay -0.18 %]  own state D=0,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*SCE 1 state(s) load   6.026 fF  delay sta  436.101 spice  436.213 ps ( -0.03 %)  slew sta  127.408 spice  127.686 ps ( -0.22 %)  [lumped C: delay -0.07 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*!SCE 1 state(s) load   6.026 fF  delay sta  435.980 spice  436.089 ps ( -0.02 %)  slew sta  127.407 spice  127.693 ps ( -0.22 %)  [lumped C: delay -0.07 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*!SCD)*!SCE 1 state(s) load   6.026 fF  delay sta  435.979 spice  436.089 ps ( -0.03 %)  slew sta  127.407 spice  127.693 ps ( -0.22 %)  [lumped C: delay -0.07 %]  own state D=1,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (!D*SCD)*SCE 1 state(s) load   6.026 fF  delay sta  435.153 spice  435.378 ps ( -0.05 %)  slew sta  127.370 spice  127.664 ps ( -0.23 %)  [lumped C: delay -0.10 %]  (group off the design's side levels)
  u5 (mux2_1) A0^->X^ when A1*!S 1 state(s) load  10.401 fF  delay sta  257.761 spice  258.111 ps ( -0.14 %)  slew sta  204.199 spice  204.698 ps ( -0.24 %)  [lumped C: delay -0.34 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv when A1*!S 1 state(s) load  10.401 fF  delay sta  440.094 spice  442.152 ps ( -0.47 %)  slew sta  143.439 spice  145.017 ps ( -1.09 %)  [lumped C: delay -0.57 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^ when !A1*!S 1 state(s) load  10.401 fF  delay sta  256.429 spice  256.664 ps ( -0.09 %)  slew sta  202.354 spice  203.058 ps ( -0.35 %)  [lumped C: delay -0.30 %]  (group off the design's side levels)
  u5 (mux2_1) A0v->Xv when !A1*!S 1 state(s) load  10.401 fF  delay sta  401.220 spice  403.548 ps ( -0.58 %)  slew sta  156.056 spice  158.884 ps ( -1.78 %)  [lumped C: delay -0.69 %]  (group off the design's side levels)
  u6 (mux2_1) S^->Xv when A0*!A1 1 state(s) load   6.650 fF  delay sta  492.789 spice  495.652 ps ( -0.58 %)  slew sta  121.308 spice  122.100 ps ( -0.65 %)  [lumped C: delay -0.62 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^ when A0*!A1 1 state(s) load   6.650 fF  delay sta  345.443 spice  345.652 ps ( -0.06 %)  slew sta  142.510 spice  142.821 ps ( -0.22 %)  [lumped C: delay -0.13 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^ when !A0*A1 1 state(s) load   6.650 fF  delay sta  248.954 spice  249.430 ps ( -0.19 %)  slew sta  142.302 spice  142.571 ps ( -0.19 %)  [lumped C: delay -0.28 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv when !A0*A1 1 state(s) load   6.650 fF  delay sta  482.160 spice  483.195 ps ( -0.21 %)  slew sta  120.480 spice  121.269 ps ( -0.65 %)  [lumped C: delay -0.25 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 1365.603 ps spice 1363.066 ps (+0.19 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.097 fF
    register launch: capture u9 on the endpoint, clocked by clk, SCD=0,SCE=0 held
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 57 edges off their delays (16 IOPATH lines edge-qualified; OpenSTA's own SDF: 0 edges off)
  SDF lines: {'iopath': 12, 'iopath_posedge': 16, 'iopath_negedge': 0, 'setup': 12, 'hold': 12, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF), 1 allowed (cell LEF)
  timings: pnr_wall 3.09 s, or_read 0.10 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 2.77 s, or_extract 0.00 s, or_write 0.01 s, sta 0.77 s, spice_arcs 12.50 s, spice_arcs_lumped 7.54 s, spice_path 6.64 s, sdf 0.28 s, total 30.94 s
```

## Sign-off timing, derated (epSS)

setup slack 3.271 ns, hold slack 0.615 ns, late derate ratio 1.050000, early 0.950042

```
sign-off timing, corner epSS (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3271.084 ps (u0/Q->u9/D, arrival 1433.883 ps, underated 1365.603 ps; path delay ratio 1.050000: cells 1.050000, nets 1.050041)
  hold slack 615.168 ps (din->u0/D, arrival 500.936 ps, underated 500.986 ps; path delay ratio 0.950042)
  worst slew 0.3909 ns (limit 1.5), worst load 0.02217 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3271.084 ps (u0/Q->u9/D, arrival 1433.883 ps, required 4704.967 ps)
  register to register hold: slack 1021.342 ps (u0/Q->u9/D, arrival 897.884 ps, required -123.458 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epFF)

108 points, 672 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.729 of the allowed error at sky130_fd_sc_hdll__mux2_1 A0->X delay_rise group when (A1&!S) slew 0.98798 ns load 0.0019631 pF; against direct runs, the worst is 0.729 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.729 | nan |
| sdfxtp_1 | 0.331 | nan |

## Placed-and-routed path (epFF)

```
path check (reg2_hdll), corner epFF: ok
  u0 (sdfxtp_1) CLK^->Qv when (D*!SCD)*SCE 1 state(s) load   5.536 fF  delay sta  283.213 spice  283.688 ps ( -0.17 %)  slew sta   41.794 spice   42.056 ps ( -0.62 %)  [lumped C: delay -0.21 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*SCD)*!SCE 1 state(s) load   5.536 fF  delay sta  283.091 spice  283.553 ps ( -0.16 %)  slew sta   41.729 spice   42.000 ps ( -0.65 %)  [lumped C: delay -0.20 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*SCE 1 state(s) load   5.536 fF  delay sta  283.291 spice  283.771 ps ( -0.17 %)  slew sta   41.794 spice   42.055 ps ( -0.62 %)  [lumped C: delay -0.21 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*!SCE 1 state(s) load   5.536 fF  delay sta  283.091 spice  283.554 ps ( -0.16 %)  slew sta   41.729 spice   42.000 ps ( -0.65 %)  [lumped C: delay -0.20 %]  own state D=0,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*SCE 1 state(s) load   5.536 fF  delay sta  284.391 spice  284.608 ps ( -0.08 %)  slew sta   84.446 spice   84.499 ps ( -0.06 %)  [lumped C: delay -0.12 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*!SCE 1 state(s) load   5.536 fF  delay sta  284.731 spice  284.890 ps ( -0.06 %)  slew sta   84.469 spice   84.518 ps ( -0.06 %)  [lumped C: delay -0.10 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*!SCD)*!SCE 1 state(s) load   5.536 fF  delay sta  284.334 spice  284.549 ps ( -0.08 %)  slew sta   84.446 spice   84.499 ps ( -0.06 %)  [lumped C: delay -0.11 %]  own state D=1,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (!D*SCD)*SCE 1 state(s) load   5.536 fF  delay sta  284.342 spice  284.555 ps ( -0.07 %)  slew sta   84.446 spice   84.499 ps ( -0.06 %)  [lumped C: delay -0.11 %]  (group off the design's side levels)
  u5 (mux2_1) A0^->X^ when A1*!S 1 state(s) load   9.551 fF  delay sta  159.233 spice  159.414 ps ( -0.11 %)  slew sta  133.165 spice  133.467 ps ( -0.23 %)  [lumped C: delay -0.29 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv when A1*!S 1 state(s) load   9.551 fF  delay sta  277.264 spice  278.280 ps ( -0.37 %)  slew sta  100.603 spice  101.432 ps ( -0.82 %)  [lumped C: delay -0.45 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^ when !A1*!S 1 state(s) load   9.551 fF  delay sta  157.637 spice  157.747 ps ( -0.07 %)  slew sta  132.072 spice  132.486 ps ( -0.31 %)  [lumped C: delay -0.25 %]  (group off the design's side levels)
  u5 (mux2_1) A0v->Xv when !A1*!S 1 state(s) load   9.551 fF  delay sta  249.402 spice  250.355 ps ( -0.38 %)  slew sta  105.432 spice  106.950 ps ( -1.42 %)  [lumped C: delay -0.48 %]  (group off the design's side levels)
  u6 (mux2_1) S^->Xv when A0*!A1 1 state(s) load   6.139 fF  delay sta  300.313 spice  301.670 ps ( -0.45 %)  slew sta   86.142 spice   86.858 ps ( -0.82 %)  [lumped C: delay -0.48 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^ when A0*!A1 1 state(s) load   6.139 fF  delay sta  215.399 spice  215.545 ps ( -0.07 %)  slew sta   93.955 spice   94.010 ps ( -0.06 %)  [lumped C: delay -0.12 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^ when !A0*A1 1 state(s) load   6.139 fF  delay sta  149.631 spice  150.080 ps ( -0.30 %)  slew sta   93.852 spice   93.837 ps ( +0.02 %)  [lumped C: delay -0.38 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv when !A0*A1 1 state(s) load   6.139 fF  delay sta  301.263 spice  302.226 ps ( -0.32 %)  slew sta   85.075 spice   85.784 ps ( -0.83 %)  [lumped C: delay -0.35 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 863.227 ps spice 864.063 ps (-0.10 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.148 fF
    register launch: capture u9 on the endpoint, clocked by clk, SCD=0,SCE=0 held
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 57 edges off their delays (16 IOPATH lines edge-qualified; OpenSTA's own SDF: 0 edges off)
  SDF lines: {'iopath': 12, 'iopath_posedge': 16, 'iopath_negedge': 0, 'setup': 12, 'hold': 12, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF), 1 allowed (cell LEF)
  timings: pnr_wall 2.89 s, or_read 0.11 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 2.55 s, or_extract 0.00 s, or_write 0.01 s, sta 1.29 s, spice_arcs 12.41 s, spice_arcs_lumped 7.47 s, spice_path 5.58 s, sdf 0.31 s, total 30.02 s
```

## Sign-off timing, derated (epFF)

setup slack 3.906 ns, hold slack 0.567 ns, late derate ratio 1.050000, early 0.949990

```
sign-off timing, corner epFF (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3906.242 ps (u0/Q->u9/D, arrival 906.388 ps, underated 863.227 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049959)
  hold slack 567.105 ps (din->u0/D, arrival 500.534 ps, underated 500.562 ps; path delay ratio 0.949990)
  worst slew 0.2576 ns (limit 1.5), worst load 0.02076 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3906.242 ps (u0/Q->u9/D, arrival 906.388 ps, required 4812.630 ps)
  register to register hold: slack 629.680 ps (u0/Q->u9/D, arrival 564.857 ps, required -64.823 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epFS)

108 points, 672 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.703 of the allowed error at sky130_fd_sc_hdll__mux2_1 A0->X delay_rise slew 0.98798 ns load 0.0019631 pF; against direct runs, the worst is 0.703 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.703 | nan |
| sdfxtp_1 | 0.322 | nan |

## Placed-and-routed path (epFS)

```
path check (reg2_hdll), corner epFS: ok
  u0 (sdfxtp_1) CLK^->Qv when (D*!SCD)*SCE 1 state(s) load   5.640 fF  delay sta  331.886 spice  332.459 ps ( -0.17 %)  slew sta   46.892 spice   47.217 ps ( -0.69 %)  [lumped C: delay -0.22 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*SCD)*!SCE 1 state(s) load   5.640 fF  delay sta  331.886 spice  332.421 ps ( -0.16 %)  slew sta   46.892 spice   47.217 ps ( -0.69 %)  [lumped C: delay -0.20 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*SCE 1 state(s) load   5.640 fF  delay sta  331.958 spice  332.571 ps ( -0.18 %)  slew sta   46.892 spice   47.218 ps ( -0.69 %)  [lumped C: delay -0.23 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*!SCE 1 state(s) load   5.640 fF  delay sta  331.886 spice  332.421 ps ( -0.16 %)  slew sta   46.892 spice   47.217 ps ( -0.69 %)  [lumped C: delay -0.20 %]  own state D=0,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*SCE 1 state(s) load   5.640 fF  delay sta  334.626 spice  334.874 ps ( -0.07 %)  slew sta  103.565 spice  103.713 ps ( -0.14 %)  [lumped C: delay -0.12 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*!SCE 1 state(s) load   5.640 fF  delay sta  334.549 spice  334.795 ps ( -0.07 %)  slew sta  103.565 spice  103.712 ps ( -0.14 %)  [lumped C: delay -0.12 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*!SCD)*!SCE 1 state(s) load   5.640 fF  delay sta  335.108 spice  335.277 ps ( -0.05 %)  slew sta  103.596 spice  103.740 ps ( -0.14 %)  [lumped C: delay -0.09 %]  own state D=1,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (!D*SCD)*SCE 1 state(s) load   5.640 fF  delay sta  335.121 spice  335.284 ps ( -0.05 %)  slew sta  103.596 spice  103.740 ps ( -0.14 %)  [lumped C: delay -0.09 %]  (group off the design's side levels)
  u5 (mux2_1) A0^->X^ when A1*!S 1 state(s) load  10.210 fF  delay sta  194.971 spice  195.188 ps ( -0.11 %)  slew sta  169.876 spice  170.326 ps ( -0.26 %)  [lumped C: delay -0.32 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv when A1*!S 1 state(s) load  10.210 fF  delay sta  337.914 spice  339.623 ps ( -0.50 %)  slew sta  119.734 spice  120.889 ps ( -0.96 %)  [lumped C: delay -0.61 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^ when !A1*!S 1 state(s) load  10.210 fF  delay sta  192.885 spice  193.032 ps ( -0.08 %)  slew sta  168.913 spice  169.523 ps ( -0.36 %)  [lumped C: delay -0.29 %]  (group off the design's side levels)
  u5 (mux2_1) A0v->Xv when !A1*!S 1 state(s) load  10.210 fF  delay sta  302.186 spice  303.665 ps ( -0.49 %)  slew sta  123.672 spice  125.806 ps ( -1.70 %)  [lumped C: delay -0.60 %]  (group off the design's side levels)
  u6 (mux2_1) S^->Xv when A0*!A1 1 state(s) load   6.284 fF  delay sta  362.130 spice  364.672 ps ( -0.70 %)  slew sta  102.060 spice  102.987 ps ( -0.90 %)  [lumped C: delay -0.73 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^ when A0*!A1 1 state(s) load   6.284 fF  delay sta  259.183 spice  259.402 ps ( -0.08 %)  slew sta  115.180 spice  115.322 ps ( -0.12 %)  [lumped C: delay -0.15 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^ when !A0*A1 1 state(s) load   6.284 fF  delay sta  177.078 spice  178.148 ps ( -0.60 %)  slew sta  115.357 spice  115.181 ps ( +0.15 %)  [lumped C: delay -0.69 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv when !A0*A1 1 state(s) load   6.284 fF  delay sta  366.288 spice  367.527 ps ( -0.34 %)  slew sta  100.568 spice  101.473 ps ( -0.89 %)  [lumped C: delay -0.37 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 1038.223 ps spice 1037.782 ps (+0.04 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.148 fF
    register launch: capture u9 on the endpoint, clocked by clk, SCD=0,SCE=0 held
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 57 edges off their delays (16 IOPATH lines edge-qualified; OpenSTA's own SDF: 0 edges off)
  SDF lines: {'iopath': 12, 'iopath_posedge': 16, 'iopath_negedge': 0, 'setup': 12, 'hold': 12, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF), 1 allowed (cell LEF)
  timings: pnr_wall 2.27 s, or_read 0.06 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 1.98 s, or_extract 0.00 s, or_write 0.01 s, sta 0.06 s, spice_arcs 7.50 s, spice_arcs_lumped 10.12 s, spice_path 9.19 s, sdf 0.34 s, total 29.61 s
```

## Sign-off timing, derated (epFS)

setup slack 3.679 ns, hold slack 0.575 ns, late derate ratio 1.050000, early 0.950025

```
sign-off timing, corner epFS (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3678.831 ps (u0/Q->u9/D, arrival 1090.134 ps, underated 1038.223 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049944)
  hold slack 575.293 ps (din->u0/D, arrival 500.724 ps, underated 500.762 ps; path delay ratio 0.950025)
  worst slew 0.3187 ns (limit 1.5), worst load 0.02109 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3678.831 ps (u0/Q->u9/D, arrival 1090.134 ps, required 4768.965 ps)
  register to register hold: slack 749.742 ps (u0/Q->u9/D, arrival 673.647 ps, required -76.095 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epSF)

108 points, 672 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.668 of the allowed error at sky130_fd_sc_hdll__mux2_1 A1->X slew_fall group when (A0&S) slew 0.98798 ns load 0.0019631 pF; against direct runs, the worst is 0.668 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.668 | nan |
| sdfxtp_1 | 0.263 | nan |

## Placed-and-routed path (epSF)

```
path check (reg2_hdll), corner epSF: ok
  u0 (sdfxtp_1) CLK^->Qv when (D*!SCD)*SCE 1 state(s) load   5.597 fF  delay sta  363.643 spice  364.094 ps ( -0.12 %)  slew sta   50.644 spice   50.971 ps ( -0.64 %)  [lumped C: delay -0.16 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*SCD)*!SCE 1 state(s) load   5.597 fF  delay sta  363.550 spice  363.968 ps ( -0.11 %)  slew sta   50.555 spice   50.891 ps ( -0.66 %)  [lumped C: delay -0.15 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*SCE 1 state(s) load   5.597 fF  delay sta  363.698 spice  364.159 ps ( -0.13 %)  slew sta   50.644 spice   50.972 ps ( -0.64 %)  [lumped C: delay -0.16 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Qv when (!D*!SCD)*!SCE 1 state(s) load   5.597 fF  delay sta  363.550 spice  363.968 ps ( -0.11 %)  slew sta   50.555 spice   50.891 ps ( -0.66 %)  [lumped C: delay -0.15 %]  own state D=0,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*SCE 1 state(s) load   5.597 fF  delay sta  356.696 spice  356.893 ps ( -0.06 %)  slew sta   93.497 spice   93.588 ps ( -0.10 %)  [lumped C: delay -0.10 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*SCD)*!SCE 1 state(s) load   5.597 fF  delay sta  357.145 spice  357.262 ps ( -0.03 %)  slew sta   93.529 spice   93.621 ps ( -0.10 %)  [lumped C: delay -0.07 %]  (group off the design's side levels)
  u0 (sdfxtp_1) CLK^->Q^ when (D*!SCD)*!SCE 1 state(s) load   5.597 fF  delay sta  356.605 spice  356.800 ps ( -0.05 %)  slew sta   93.497 spice   93.588 ps ( -0.10 %)  [lumped C: delay -0.09 %]  own state D=1,SCD=0,SCE=0: delay +0.00 % slew +0.00 % vs max
  u0 (sdfxtp_1) CLK^->Q^ when (!D*SCD)*SCE 1 state(s) load   5.597 fF  delay sta  356.619 spice  356.803 ps ( -0.05 %)  slew sta   93.497 spice   93.588 ps ( -0.10 %)  [lumped C: delay -0.09 %]  (group off the design's side levels)
  u5 (mux2_1) A0^->X^ when A1*!S 1 state(s) load  10.097 fF  delay sta  206.332 spice  206.687 ps ( -0.17 %)  slew sta  155.856 spice  156.179 ps ( -0.21 %)  [lumped C: delay -0.36 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0v->Xv when A1*!S 1 state(s) load  10.097 fF  delay sta  349.701 spice  351.288 ps ( -0.45 %)  slew sta  121.030 spice  122.299 ps ( -1.04 %)  [lumped C: delay -0.55 %]  own state A1=1,S=0: delay +0.00 % slew +0.00 % vs max
  u5 (mux2_1) A0^->X^ when !A1*!S 1 state(s) load  10.097 fF  delay sta  205.614 spice  205.843 ps ( -0.11 %)  slew sta  153.660 spice  154.127 ps ( -0.30 %)  [lumped C: delay -0.30 %]  (group off the design's side levels)
  u5 (mux2_1) A0v->Xv when !A1*!S 1 state(s) load  10.097 fF  delay sta  321.970 spice  323.897 ps ( -0.59 %)  slew sta  132.321 spice  134.467 ps ( -1.60 %)  [lumped C: delay -0.70 %]  (group off the design's side levels)
  u6 (mux2_1) S^->Xv when A0*!A1 1 state(s) load   6.239 fF  delay sta  391.032 spice  393.255 ps ( -0.57 %)  slew sta   99.606 spice  100.383 ps ( -0.77 %)  [lumped C: delay -0.60 %]  (group off the design's side levels)
  u6 (mux2_1) Sv->X^ when A0*!A1 1 state(s) load   6.239 fF  delay sta  277.021 spice  277.407 ps ( -0.14 %)  slew sta  106.884 spice  107.063 ps ( -0.17 %)  [lumped C: delay -0.20 %]  (group off the design's side levels)
  u6 (mux2_1) S^->X^ when !A0*A1 1 state(s) load   6.239 fF  delay sta  203.664 spice  204.171 ps ( -0.25 %)  slew sta  106.679 spice  106.815 ps ( -0.13 %)  [lumped C: delay -0.33 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  u6 (mux2_1) Sv->Xv when !A0*A1 1 state(s) load   6.239 fF  delay sta  380.482 spice  381.540 ps ( -0.28 %)  slew sta   99.010 spice   99.784 ps ( -0.78 %)  [lumped C: delay -0.31 %]  own state A0=0,A1=1: delay +0.00 % slew +0.00 % vs max
  path u0/CLK^->u9/Dv: sta 1095.847 ps spice 1096.696 ps (-0.08 %); deck side levels: 3/3 stages ok, 0 corrected
    register launch: clock source clk as OpenSTA wrote it: rising edges at 0.5, 5.5, 10.5 ns; the second is measured
    register launch: launch u0/D: 1 until 1.75 ns (mid first high phase), then 0; OpenSTA held it at 0 from t=0
    register launch: bare pin u9/CLK: its Liberty pin cap 2.104 fF
    register launch: capture u9 on the endpoint, clocked by clk, SCD=0,SCE=0 held
    launch Q before the measured edge: 1.8 V
  SDF read-back: 0 warning/error lines, 0 unannotated arcs/checks, 0 of 57 edges off their delays (16 IOPATH lines edge-qualified; OpenSTA's own SDF: 0 edges off)
  SDF lines: {'iopath': 12, 'iopath_posedge': 16, 'iopath_negedge': 0, 'setup': 12, 'hold': 12, 'width': 4}; flop lines missing: none; read in OpenSTA's default analysis type, 2 check edges change (a check's max on its min)
  OpenROAD: 0 warning line(s) outside the allow-list, 10 allowed (tech LEF), 1 allowed (cell LEF)
  timings: pnr_wall 2.54 s, or_read 0.06 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 2.30 s, or_extract 0.00 s, or_write 0.01 s, sta 0.41 s, spice_arcs 12.51 s, spice_arcs_lumped 7.59 s, spice_path 6.08 s, sdf 0.32 s, total 29.51 s
```

## Sign-off timing, derated (epSF)

setup slack 3.623 ns, hold slack 0.590 ns, late derate ratio 1.050000, early 0.950004

```
sign-off timing, corner epSF (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3622.794 ps (u0/Q->u9/D, arrival 1150.639 ps, underated 1095.847 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049921)
  hold slack 590.066 ps (din->u0/D, arrival 500.720 ps, underated 500.758 ps; path delay ratio 0.950004)
  worst slew 0.2857 ns (limit 1.5), worst load 0.02109 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3622.794 ps (u0/Q->u9/D, arrival 1150.639 ps, required 4773.433 ps)
  register to register hold: slack 832.495 ps (u0/Q->u9/D, arrival 729.572 ps, required -102.923 ps)
  registers: 2, 0 unclocked
```

## Multi-corner STA (one OpenSTA session, every corner)

worst setup slack 3.271 ns at epSS, worst hold slack 0.567 ns at epFF

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| epFF | 3.9062 | 0.5671 |
| epFS | 3.6788 | 0.5753 |
| epSF | 3.6228 | 0.5901 |
| epSS | 3.2711 | 0.6152 |
| tt | 3.6771 | 0.5844 |
