# Wacor sign-off report (default (sky130_fd_sc_hdll))

Overall: **PASS**

| section | checks | missed |
|---|---|---|
| sta_read | 10 | 0 |
| yosys | 25 | 0 |
| kit_median | 56 | 0 |
| model_cover | 5 | 0 |
| reference_tt | 348 | 0 |
| reference_epSS | 348 | 0 |
| reference_epFF | 348 | 0 |
| reference_epFS | 348 | 0 |
| reference_epSF | 348 | 0 |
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
  - now: point worst 0.0002367 (limit 1), 0 of 220 missed; left_out_reference_epSF: sky130_fd_sc_hdll__inv_8 A->Y slew_rise slew_rise[1] 0.0230506 ns slew_fall[5] 0.650743 ns load[1] 0.0016768 pF
  - now: capacitance worst 0.0007272 (limit 0.05), 0 of 5 missed; left_out_reference_epFF: sky130_fd_sc_hdll__inv_8/A
  - now: interpolated worst 1.912 (limit 1), 33 of 180 missed; left_out_offgrid_epFS: sky130_fd_sc_hdll__inv_8 A->Y delay_fall review point slew 0.3937 ns load 0.03532 pF
- listed: sky130_fd_sc_hdll a21oi_1 (extracted): interpolated 1.874 (limit 1) at tt, B1->Y delay_fall group when (!A1&A2) slew 0.98798 ns load 0.0015713 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.04844 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__a21oi_1 vs kit tt (980 points)
  - now: sense worst 0 (limit 0), 0 of 35 missed; kit_median: sky130_fd_sc_hdll__a21oi_1 A1->Y when (A2&!B1) negative_unate (reference negative_unate)
  - now: point worst 0.0003295 (limit 1), 0 of 1040 missed; left_out_reference_epSF: sky130_fd_sc_hdll__a21oi_1 A1->Y slew_fall slew_rise[1] 0.0230506 ns slew_fall[5] 0.650743 ns load[1] 0.0010727 pF
  - now: capacitance worst -0.001168 (limit 0.05), 0 of 15 missed; left_out_reference_epSS: sky130_fd_sc_hdll__a21oi_1/A2
  - now: interpolated worst 1.874 (limit 1), 48 of 800 missed; left_out_offgrid_tt: sky130_fd_sc_hdll__a21oi_1 B1->Y delay_fall group when (!A1&A2) slew 0.98798 ns load 0.0015713 pF
- listed: sky130_fd_sc_hdll o22ai_1 (extracted): interpolated 1.992 (limit 1) at epFS, B2->Y delay_fall group when (!A1&A2&!B1) slew 0.98798 ns load 0.0015544 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.04775 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__o22ai_1 vs kit tt (2352 points)
  - now: sense worst 0 (limit 0), 0 of 92 missed; kit_median: sky130_fd_sc_hdll__o22ai_1 A1->Y when (!A2&!B1&B2) negative_unate (reference negative_unate)
  - now: point worst 0.0004421 (limit 1), 0 of 2640 missed; left_out_reference_epSF: sky130_fd_sc_hdll__o22ai_1 A1->Y slew_fall slew_rise[1] 0.0230506 ns slew_fall[5] 0.650743 ns load[1] 0.001065 pF
  - now: capacitance worst -0.001273 (limit 0.05), 0 of 20 missed; left_out_reference_epFF: sky130_fd_sc_hdll__o22ai_1/A2
  - now: interpolated worst 1.992 (limit 1), 47 of 2000 missed; left_out_offgrid_epFS: sky130_fd_sc_hdll__o22ai_1 B2->Y delay_fall group when (!A1&A2&!B1) slew 0.98798 ns load 0.0015544 pF
- listed: sky130_fd_sc_hdll nand3_1 (extracted): interpolated 1.471 (limit 1) at epFS, A->Y delay_fall slew 0.98798 ns load 0.0018783 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.05793 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__nand3_1 vs kit tt (588 points)
  - now: sense worst 0 (limit 0), 0 of 18 missed; kit_median: sky130_fd_sc_hdll__nand3_1 A->Y when (B&C) negative_unate (reference negative_unate)
  - now: point worst 0.0003326 (limit 1), 0 of 480 missed; left_out_reference_epSS: sky130_fd_sc_hdll__nand3_1 C->Y slew_fall slew_rise[1] 0.0230506 ns slew_fall[5] 0.650743 ns load[1] 0.0012083 pF
  - now: capacitance worst -0.0007418 (limit 0.05), 0 of 15 missed; left_out_reference_epSS: sky130_fd_sc_hdll__nand3_1/C
  - now: interpolated worst 1.471 (limit 1), 6 of 360 missed; left_out_offgrid_epFS: sky130_fd_sc_hdll__nand3_1 A->Y delay_fall slew 0.98798 ns load 0.0018783 pF
- listed: sky130_fd_sc_hdll xor2_1 (extracted): interpolated 1.36 (limit 1) at epFS, B->X delay_fall group when (A) slew 0.98798 ns load 0.0015768 pF; default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_extracted worst 0.02134 (limit 0.1), 0 of 1 missed; kit_median: extracted tt sky130_fd_sc_hdll__xor2_1 vs kit tt (784 points)
  - now: sense worst 0 (limit 0), 0 of 34 missed; kit_median: sky130_fd_sc_hdll__xor2_1 A->X when (!B) positive_unate (reference positive_unate)
  - now: point worst 0.0004086 (limit 1), 0 of 960 missed; left_out_reference_epSS: sky130_fd_sc_hdll__xor2_1 B->X slew_fall slew_rise[1] 0.0230506 ns slew_fall[5] 0.650743 ns load[1] 0.0010752 pF
  - now: capacitance worst -0.002903 (limit 0.05), 0 of 10 missed; left_out_reference_epSS: sky130_fd_sc_hdll__xor2_1/A
  - now: interpolated worst 1.36 (limit 1), 4 of 720 missed; left_out_offgrid_epFS: sky130_fd_sc_hdll__xor2_1 B->X delay_fall group when (A) slew 0.98798 ns load 0.0015768 pF
- listed: sky130_fd_sc_hdll sdfxtp_1 (plain): kit_median_plain 0.3468 (limit 0.25) at tt, CLK->Q vs the kit's tt tables (784 points); default job (100 dies, seed 1), commit 00ee29b
  - now: kit_median_plain worst 0.3468 (limit 0.25), 1 of 1 missed; kit_median: plain tt sky130_fd_sc_hdll__sdfxtp_1 vs kit tt (784 points)
  - now: sense worst 0 (limit 0), 0 of 8 missed; kit_median: sky130_fd_sc_hdll__sdfxtp_1 CLK->Q when (!D&SCD&SCE) positive_unate (reference positive_unate)
  - now: kit_median_checks_plain worst 0.2393 (limit 0.25), 0 of 1 missed; kit_median: plain tt timing checks vs kit tt (114 points)

## Against the kit's tt tables

| models | netlist | median abs error |
|---|---|---|
| tt | extracted | 5.55 % |
| tt | plain | 19.25 % |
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
| o22ai_1 | - | 18.92 % | 5.38 % | 9.81 % |
| xor2_1 | - | 21.24 % | 9.51 % | 12.93 % |

Left out (LEFT_OUT.toml), each on its own, our tt: nand3_1 (extracted) 5.79 %, inv_8 (extracted) 14.73 %, a21oi_1 (extracted) 4.84 %, o22ai_1 (extracted) 4.77 %, xor2_1 (extracted) 2.13 %, sdfxtp_1 (plain) 34.68 %

The kit's tables follow more closely: {'extracted': 'legacy (tt)', 'plain': 'combined (kit_tt)'}

Per arc and table (our tt):

| netlist | cell | arc | sense | table | median | worst |
|---|---|---|---|---|---|---|
| extracted | mux2_1 | A0->X | positive_unate | cell_rise | +5.55 % | +10.18 % |
| extracted | mux2_1 | A0->X | positive_unate | cell_fall | -4.37 % | -8.93 % |
| extracted | mux2_1 | A0->X | positive_unate | rise_transition | +7.88 % | +9.46 % |
| extracted | mux2_1 | A0->X | positive_unate | fall_transition | -9.28 % | -15.28 % |
| extracted | mux2_1 | A0->X | positive_unate | cell_rise | +5.53 % | +10.14 % |
| extracted | mux2_1 | A0->X | positive_unate | cell_fall | -4.50 % | -8.98 % |
| extracted | mux2_1 | A0->X | positive_unate | rise_transition | +7.46 % | +9.59 % |
| extracted | mux2_1 | A0->X | positive_unate | fall_transition | -9.08 % | -15.56 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_rise | +6.65 % | +10.91 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_fall | -4.98 % | -9.26 % |
| extracted | mux2_1 | A1->X | positive_unate | rise_transition | +8.15 % | +9.47 % |
| extracted | mux2_1 | A1->X | positive_unate | fall_transition | -9.85 % | -15.34 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_rise | +6.54 % | +10.29 % |
| extracted | mux2_1 | A1->X | positive_unate | cell_fall | -5.40 % | -9.35 % |
| extracted | mux2_1 | A1->X | positive_unate | rise_transition | +7.41 % | +9.61 % |
| extracted | mux2_1 | A1->X | positive_unate | fall_transition | -9.39 % | -15.57 % |
| extracted | mux2_1 | S->X | positive_unate | cell_rise | +5.47 % | +10.87 % |
| extracted | mux2_1 | S->X | positive_unate | cell_fall | -3.75 % | -8.39 % |
| extracted | mux2_1 | S->X | positive_unate | rise_transition | +8.12 % | +9.51 % |
| extracted | mux2_1 | S->X | positive_unate | fall_transition | -9.70 % | -15.51 % |
| extracted | mux2_1 | S->X | negative_unate | cell_rise | +4.71 % | +9.46 % |
| extracted | mux2_1 | S->X | negative_unate | cell_fall | -6.62 % | -10.16 % |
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
| extracted | sdfxtp_1 | CLK->Q | negative_unate | cell_fall | -1.85 % | -7.80 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | fall_transition | -13.35 % | -17.23 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | cell_fall | -1.84 % | -7.82 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | fall_transition | -13.37 % | -17.30 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | cell_fall | -1.86 % | -7.79 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | fall_transition | -13.37 % | -17.21 % |
| extracted | sdfxtp_1 | CLK->Q | negative_unate | cell_fall | -1.88 % | -7.87 % |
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
| plain | a21oi_1 | B1->Y | negative_unate | cell_rise | -6.56 % | -31.41 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_fall | -20.95 % | -486.59 % |
| plain | a21oi_1 | B1->Y | negative_unate | rise_transition | -13.62 % | -40.23 % |
| plain | a21oi_1 | B1->Y | negative_unate | fall_transition | -17.17 % | -47.57 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_rise | -5.34 % | -29.26 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_fall | -20.56 % | -552.24 % |
| plain | a21oi_1 | B1->Y | negative_unate | rise_transition | -13.24 % | -37.56 % |
| plain | a21oi_1 | B1->Y | negative_unate | fall_transition | -16.68 % | -47.72 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_rise | -6.43 % | -25.46 % |
| plain | a21oi_1 | B1->Y | negative_unate | cell_fall | -20.61 % | -375.16 % |
| plain | a21oi_1 | B1->Y | negative_unate | rise_transition | -14.48 % | -34.16 % |
| plain | a21oi_1 | B1->Y | negative_unate | fall_transition | -15.92 % | -45.23 % |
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
- CLK->Q per table (median |error|): cell_rise 4.72 %, cell_fall 1.86 %, rise_transition 2.52 %, fall_transition 13.41 %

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
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | cell_fall | -1.85 % | -7.80 % |
| sdfxtp_1 | (!D&!SCD&!SCE) | negative_unate | fall_transition | -13.35 % | -17.23 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | cell_fall | -1.84 % | -7.82 % |
| sdfxtp_1 | (!D&!SCD&SCE) | negative_unate | fall_transition | -13.37 % | -17.30 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | cell_fall | -1.86 % | -7.79 % |
| sdfxtp_1 | (!D&SCD&!SCE) | negative_unate | fall_transition | -13.37 % | -17.21 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | cell_fall | -1.88 % | -7.87 % |
| sdfxtp_1 | (D&!SCD&SCE) | negative_unate | fall_transition | -13.59 % | -17.20 % |

| cell | pin | check | points | median |ours - kit| (ps) | median |error| |
|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | 18 | 14.5 | 10.74 % |
| sdfxtp_1 | D | hold_rising | 18 | 22.5 | 16.83 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 16.7 | 5.93 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 12.7 | 7.44 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 15.8 | 4.38 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 36.5 | 17.76 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1356 | 0.1058 | +29.9 | +28.26 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.2461 | 0.2121 | +34.0 | +16.02 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.3563 | 0.3122 | +44.1 | +14.14 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0584 | 0.0434 | +15.0 | +34.59 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1645 | 0.1436 | +20.9 | +14.57 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.2643 | 0.2303 | +34.0 | +14.76 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.0462 | 0.0189 | +27.3 | +144.13 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1485 | 0.1167 | +31.8 | +27.23 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.2403 | 0.1985 | +41.7 | +21.02 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.2187 | 0.2327 | -14.0 | -6.02 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3727 | 0.3842 | -11.5 | -2.99 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6688 | 0.6809 | -12.1 | -1.78 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.1239 | 0.1325 | -8.6 | -6.47 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2790 | 0.2864 | -7.4 | -2.58 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5733 | 0.5806 | -7.3 | -1.25 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.0544 | 0.0507 | +3.7 | +7.35 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.2101 | 0.2046 | +5.4 | +2.65 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5002 | 0.4952 | +5.0 | +1.01 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0738 | -0.0725 | -1.3 | -1.78 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1782 | -0.1739 | -4.3 | -2.47 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.2617 | -0.2533 | -8.4 | -3.32 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0266 | -0.0223 | -4.3 | -19.34 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1274 | -0.1201 | -7.3 | -6.12 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.2106 | -0.1994 | -11.2 | -5.63 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | -0.0187 | -0.0015 | -17.2 | -1136.13 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1177 | -0.0981 | -19.6 | -19.96 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.1998 | -0.1762 | -23.5 | -13.35 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0900 | -0.1445 | +54.5 | +37.70 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2405 | -0.2972 | +56.7 | +19.07 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4516 | -0.5682 | +116.7 | +20.53 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | -0.0213 | -0.0589 | +37.6 | +63.80 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1747 | -0.2141 | +39.4 | +18.41 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4298 | -0.4887 | +58.9 | +12.06 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.0371 | 0.0131 | +23.9 | +182.27 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.1193 | -0.1408 | +21.5 | +15.26 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.3842 | -0.4216 | +37.3 | +8.86 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.1623 | 0.1375 | +24.8 | +18.04 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.2661 | 0.2426 | +23.5 | +9.67 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.3884 | 0.3684 | +20.0 | +5.44 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.0845 | 0.0739 | +10.6 | +14.33 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.1867 | 0.1778 | +9.0 | +5.04 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.3009 | 0.2950 | +5.9 | +2.00 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.0719 | 0.0495 | +22.4 | +45.35 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.1734 | 0.1521 | +21.3 | +13.99 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.2844 | 0.2669 | +17.5 | +6.55 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.2879 | 0.2974 | -9.5 | -3.19 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.4344 | 0.4355 | -1.1 | -0.26 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.7102 | 0.6931 | +17.1 | +2.47 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.1928 | 0.1984 | -5.6 | -2.83 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3406 | 0.3365 | +4.1 | +1.21 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.6166 | 0.5940 | +22.5 | +3.79 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.1249 | 0.1166 | +8.3 | +7.15 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.2723 | 0.2559 | +16.4 | +6.41 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.5469 | 0.5135 | +33.4 | +6.51 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.0945 | -0.0993 | +4.8 | +4.82 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.1917 | -0.1983 | +6.6 | +3.33 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.2903 | -0.3045 | +14.3 | +4.69 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0491 | -0.0503 | +1.2 | +2.48 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1468 | -0.1494 | +2.5 | +1.69 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.2472 | -0.2568 | +9.6 | +3.75 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | -0.0419 | -0.0308 | -11.1 | -35.90 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1401 | -0.1311 | -9.0 | -6.89 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2418 | -0.2397 | -2.1 | -0.86 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1216 | -0.1860 | +64.4 | +34.60 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.2661 | -0.3253 | +59.2 | +18.21 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.4795 | -0.5560 | +76.5 | +13.77 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.0656 | -0.1114 | +45.8 | +41.09 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.2114 | -0.2507 | +39.3 | +15.67 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4530 | -0.4924 | +39.4 | +7.99 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | -0.0208 | -0.0467 | +25.9 | +55.49 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.1675 | -0.1848 | +17.3 | +9.36 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.4194 | -0.4301 | +10.7 | +2.49 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.2905 | 0.2962 | -5.7 | -1.93 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.3638 | 0.3757 | -11.8 | -3.15 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.3966 | 0.4147 | -18.2 | -4.38 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.1961 | 0.1972 | -1.1 | -0.54 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.2705 | 0.2767 | -6.2 | -2.23 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.3031 | 0.3169 | -13.9 | -4.37 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.1273 | 0.1178 | +9.4 | +8.02 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.2020 | 0.1961 | +5.9 | +3.01 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.2704 | 0.2364 | +34.0 | +14.38 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.2295 | 0.2547 | -25.2 | -9.90 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.3777 | 0.3977 | -19.9 | -5.01 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.6361 | 0.6577 | -21.5 | -3.27 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1383 | 0.1544 | -16.1 | -10.43 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.2995 | 0.2974 | +2.1 | +0.71 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.5418 | 0.5574 | -15.6 | -2.79 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.1255 | 0.0702 | +55.3 | +78.77 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.2862 | 0.2132 | +73.0 | +34.27 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.4992 | 0.4744 | +24.7 | +5.21 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.0828 | -0.0859 | +3.1 | +3.61 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.1910 | -0.1922 | +1.3 | +0.65 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.2576 | -0.2862 | +28.6 | +10.00 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0371 | -0.0369 | -0.2 | -0.46 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1421 | -0.1408 | -1.3 | -0.92 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.1957 | -0.2324 | +36.7 | +15.78 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | -0.0283 | -0.0198 | -8.4 | -42.55 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.1094 | -0.1213 | +11.9 | +9.82 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1447 | -0.2104 | +65.7 | +31.23 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.0972 | -0.1665 | +69.2 | +41.58 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2390 | -0.3094 | +70.4 | +22.75 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.4414 | -0.5499 | +108.6 | +19.74 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | -0.0273 | -0.0784 | +51.1 | +65.15 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.1699 | -0.2214 | +51.5 | +23.24 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.4016 | -0.4716 | +70.1 | +14.86 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | 0.0323 | -0.0040 | +36.3 | +916.42 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.1144 | -0.1469 | +32.6 | +22.17 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.3530 | -0.3996 | +46.6 | +11.66 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1639 | 0.1278 | +36.1 | +28.21 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2674 | 0.2695 | -2.1 | -0.79 % |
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
| sdfxtp_1 | (D&SCD&SCE) | positive_unate | cell_rise | +22.41 % | +27.14 % |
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
| sdfxtp_1 | D | setup_rising | 18 | 51.9 | 24.91 % |
| sdfxtp_1 | D | hold_rising | 18 | 41.2 | 38.06 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 62.1 | 20.01 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 33.2 | 24.42 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 68.2 | 21.96 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 47.2 | 27.26 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1828 | 0.1058 | +77.1 | +72.86 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.3138 | 0.2121 | +101.7 | +47.97 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.4857 | 0.3122 | +173.5 | +55.58 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0795 | 0.0434 | +36.1 | +83.27 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.2073 | 0.1436 | +63.6 | +44.32 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.3690 | 0.2303 | +138.7 | +60.24 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.0229 | 0.0189 | +4.0 | +21.05 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1493 | 0.1167 | +32.5 | +27.86 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.3010 | 0.1985 | +102.4 | +51.60 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.2838 | 0.2327 | +51.1 | +21.96 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.4399 | 0.3842 | +55.7 | +14.50 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.7626 | 0.6809 | +81.8 | +12.01 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.1550 | 0.1325 | +22.5 | +17.01 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.3124 | 0.2864 | +25.9 | +9.05 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.6334 | 0.5806 | +52.8 | +9.09 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.0270 | 0.0507 | -23.7 | -46.70 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.1844 | 0.2046 | -20.2 | -9.88 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5002 | 0.4952 | +5.0 | +1.01 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.1054 | -0.0725 | -32.9 | -45.41 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.2323 | -0.1739 | -58.3 | -33.55 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.3794 | -0.2533 | -126.1 | -49.81 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0348 | -0.0223 | -12.6 | -56.43 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1610 | -0.1201 | -40.9 | -34.10 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.3044 | -0.1994 | -105.0 | -52.67 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | 0.0146 | -0.0015 | +16.1 | +1064.09 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1094 | -0.0981 | -11.3 | -11.50 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.2503 | -0.1762 | -74.1 | -42.02 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.1099 | -0.1445 | +34.6 | +23.94 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2653 | -0.2972 | +31.9 | +10.74 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.5094 | -0.5682 | +58.8 | +10.35 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | -0.0176 | -0.0589 | +41.3 | +70.17 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1731 | -0.2141 | +41.0 | +19.14 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4572 | -0.4887 | +31.5 | +6.45 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.0929 | 0.0131 | +79.7 | +607.19 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.0662 | -0.1408 | +74.6 | +52.98 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.3593 | -0.4216 | +62.3 | +14.78 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.2177 | 0.1375 | +80.2 | +58.31 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.3400 | 0.2426 | +97.3 | +40.11 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.5207 | 0.3684 | +152.4 | +41.36 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.1139 | 0.0739 | +40.0 | +54.18 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.2346 | 0.1778 | +56.8 | +31.96 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.4085 | 0.2950 | +113.6 | +38.50 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.0573 | 0.0495 | +7.9 | +15.89 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.1778 | 0.1521 | +25.7 | +16.88 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.3492 | 0.2669 | +82.3 | +30.85 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.3648 | 0.2974 | +67.4 | +22.67 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.5221 | 0.4355 | +86.6 | +19.89 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.8186 | 0.6931 | +125.5 | +18.11 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.2383 | 0.1984 | +39.9 | +20.12 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3927 | 0.3365 | +56.2 | +16.70 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.6913 | 0.5940 | +97.2 | +16.37 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.1121 | 0.1166 | -4.5 | -3.85 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.2657 | 0.2559 | +9.8 | +3.84 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.5604 | 0.5135 | +46.9 | +9.13 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.1325 | -0.0993 | -33.2 | -33.38 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.2503 | -0.1983 | -52.0 | -26.19 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.4080 | -0.3045 | -103.5 | -33.97 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0641 | -0.0503 | -13.8 | -27.35 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1825 | -0.1494 | -33.2 | -22.20 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.3410 | -0.2568 | -84.2 | -32.78 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | -0.0153 | -0.0308 | +15.5 | +50.24 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1334 | -0.1311 | -2.4 | -1.82 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2940 | -0.2397 | -54.3 | -22.65 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1496 | -0.1860 | +36.4 | +19.55 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.3021 | -0.3253 | +23.2 | +7.13 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.5468 | -0.5560 | +9.2 | +1.65 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.0694 | -0.1114 | +42.0 | +37.72 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.2214 | -0.2507 | +29.3 | +11.69 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4904 | -0.4924 | +2.0 | +0.41 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | 0.0248 | -0.0467 | +71.5 | +153.17 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.1285 | -0.1848 | +56.3 | +30.47 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.4052 | -0.4301 | +24.9 | +5.79 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.3694 | 0.2962 | +73.2 | +24.73 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.4771 | 0.3757 | +101.5 | +27.01 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.5633 | 0.4147 | +148.5 | +35.81 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.2450 | 0.1972 | +47.8 | +24.25 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.3491 | 0.2767 | +72.4 | +26.18 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.4356 | 0.3169 | +118.7 | +37.45 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.1168 | 0.1178 | -1.0 | -0.89 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.2210 | 0.1961 | +25.0 | +12.73 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.3357 | 0.2364 | +99.4 | +42.03 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.2966 | 0.2547 | +41.9 | +16.47 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.4616 | 0.3977 | +63.9 | +16.08 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.7370 | 0.6577 | +79.3 | +12.06 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1833 | 0.1544 | +28.9 | +18.70 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.3559 | 0.2974 | +58.5 | +19.68 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.6085 | 0.5574 | +51.1 | +9.16 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.1261 | 0.0702 | +55.9 | +79.60 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.2979 | 0.2132 | +84.8 | +39.76 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.5469 | 0.4744 | +72.5 | +15.28 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.1171 | -0.0859 | -31.2 | -36.35 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.2465 | -0.1922 | -54.3 | -28.25 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.3774 | -0.2862 | -91.1 | -31.84 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0491 | -0.0369 | -12.2 | -33.00 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1778 | -0.1408 | -37.0 | -26.26 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.2912 | -0.2324 | -58.8 | -25.30 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | 0.0126 | -0.0198 | +32.4 | +163.40 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.0986 | -0.1213 | +22.7 | +18.72 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1890 | -0.2104 | +21.4 | +10.19 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.1180 | -0.1665 | +48.4 | +29.10 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2683 | -0.3094 | +41.1 | +13.29 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.5033 | -0.5499 | +46.6 | +8.48 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | -0.0243 | -0.0784 | +54.1 | +68.98 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.1736 | -0.2214 | +47.8 | +21.58 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.4331 | -0.4716 | +38.5 | +8.17 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | 0.0867 | -0.0040 | +90.7 | +2292.30 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.0662 | -0.1469 | +80.7 | +54.94 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.3314 | -0.3996 | +68.2 | +17.06 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.2166 | 0.1278 | +88.8 | +69.47 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.3484 | 0.2695 | +78.9 | +29.28 % |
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
| sdfxtp_1 | D | setup_rising | 18 | 45.2 | 13.87 % |
| sdfxtp_1 | D | hold_rising | 18 | 35.8 | 25.27 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 38.2 | 11.68 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 37.0 | 22.80 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 57.9 | 19.64 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 44.5 | 25.53 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1080 | 0.1058 | +2.2 | +2.08 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.1961 | 0.2121 | -16.0 | -7.55 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.2508 | 0.3122 | -61.4 | -19.66 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0561 | 0.0434 | +12.8 | +29.47 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1372 | 0.1436 | -6.4 | -4.47 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.1822 | 0.2303 | -48.0 | -20.86 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.0847 | 0.0189 | +65.8 | +347.21 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1625 | 0.1167 | +45.7 | +39.15 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.2008 | 0.1985 | +2.3 | +1.16 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.1767 | 0.2327 | -56.1 | -24.09 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3283 | 0.3842 | -55.9 | -14.56 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.5942 | 0.6809 | -86.7 | -12.73 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.1150 | 0.1325 | -17.5 | -13.18 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2671 | 0.2864 | -19.4 | -6.76 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5360 | 0.5806 | -44.6 | -7.69 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.0981 | 0.0507 | +47.4 | +93.61 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.2511 | 0.2046 | +46.4 | +22.69 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5178 | 0.4952 | +22.7 | +4.58 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0575 | -0.0725 | +15.0 | +20.66 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1369 | -0.1739 | +37.0 | +21.27 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.1651 | -0.2533 | +88.2 | +34.83 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0318 | -0.0223 | -9.6 | -42.94 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1075 | -0.1201 | +12.6 | +10.49 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.1376 | -0.1994 | +61.8 | +31.00 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | -0.0637 | -0.0015 | -62.1 | -4099.69 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1376 | -0.0981 | -39.5 | -40.27 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.1674 | -0.1762 | +8.8 | +5.01 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0801 | -0.1445 | +64.4 | +44.58 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2248 | -0.2972 | +72.5 | +24.38 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4196 | -0.5682 | +148.6 | +26.16 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | -0.0341 | -0.0589 | +24.8 | +42.12 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1836 | -0.2141 | +30.5 | +14.24 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4190 | -0.4887 | +69.7 | +14.27 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | -0.0215 | 0.0131 | -34.6 | -263.38 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.1733 | -0.1408 | -32.5 | -23.06 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.4166 | -0.4216 | +5.0 | +1.18 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.1300 | 0.1375 | -7.5 | -5.45 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.2139 | 0.2426 | -28.8 | -11.85 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.2811 | 0.3684 | -87.2 | -23.67 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.0778 | 0.0739 | +3.9 | +5.31 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.1585 | 0.1778 | -19.2 | -10.82 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.2174 | 0.2950 | -77.6 | -26.30 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.1057 | 0.0495 | +56.2 | +113.71 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.1859 | 0.1521 | +33.7 | +22.18 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.2413 | 0.2669 | -25.6 | -9.59 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.2366 | 0.2974 | -60.8 | -20.43 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.3772 | 0.4355 | -58.3 | -13.39 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.6268 | 0.6931 | -66.3 | -9.56 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.1755 | 0.1984 | -22.8 | -11.51 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3166 | 0.3365 | -19.8 | -5.90 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.5704 | 0.5940 | -23.6 | -3.98 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.1599 | 0.1166 | +43.3 | +37.14 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.3016 | 0.2559 | +45.7 | +17.86 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.5562 | 0.5135 | +42.7 | +8.32 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.0747 | -0.0993 | +24.7 | +24.83 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.1504 | -0.1983 | +47.9 | +24.15 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.1923 | -0.3045 | +112.3 | +36.87 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0506 | -0.0503 | -0.3 | -0.51 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1264 | -0.1494 | +23.0 | +15.40 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.1725 | -0.2568 | +84.3 | +32.84 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | -0.0827 | -0.0308 | -51.9 | -168.42 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1592 | -0.1311 | -28.1 | -21.46 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2071 | -0.2397 | +32.6 | +13.59 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1081 | -0.1860 | +77.9 | +41.89 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.2435 | -0.3253 | +81.8 | +25.13 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.4379 | -0.5560 | +118.1 | +21.23 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.0746 | -0.1114 | +36.8 | +33.00 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.2135 | -0.2507 | +37.2 | +14.83 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4348 | -0.4924 | +57.6 | +11.70 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | -0.0725 | -0.0467 | -25.8 | -55.30 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.2123 | -0.1848 | -27.5 | -14.90 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.4444 | -0.4301 | -14.3 | -3.32 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.2377 | 0.2962 | -58.5 | -19.76 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.2833 | 0.3757 | -92.4 | -24.59 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.2753 | 0.4147 | -139.4 | -33.62 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.1767 | 0.1972 | -20.5 | -10.40 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.2226 | 0.2767 | -54.0 | -19.53 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.2101 | 0.3169 | -106.9 | -33.72 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.1611 | 0.1178 | +43.3 | +36.71 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.2079 | 0.1961 | +11.8 | +6.00 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.2278 | 0.2364 | -8.6 | -3.62 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.1864 | 0.2547 | -68.3 | -26.81 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.3250 | 0.3977 | -72.7 | -18.28 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.5574 | 0.6577 | -100.2 | -15.24 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1239 | 0.1544 | -30.5 | -19.78 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.2722 | 0.2974 | -25.2 | -8.48 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.5001 | 0.5574 | -57.3 | -10.28 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.1506 | 0.0702 | +80.4 | +114.47 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.3001 | 0.2132 | +87.0 | +40.79 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.4909 | 0.4744 | +16.4 | +3.47 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.0647 | -0.0859 | +21.2 | +24.65 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.1489 | -0.1922 | +43.3 | +22.52 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.1651 | -0.2862 | +121.2 | +42.34 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0408 | -0.0369 | -3.9 | -10.63 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1206 | -0.1408 | +20.2 | +14.36 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.1260 | -0.2324 | +106.4 | +45.79 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | -0.0732 | -0.0198 | -53.4 | -269.10 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.1301 | -0.1213 | -8.8 | -7.28 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1192 | -0.2104 | +91.2 | +43.37 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.0873 | -0.1665 | +79.2 | +47.55 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2195 | -0.3094 | +89.9 | +29.06 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.4046 | -0.5499 | +145.3 | +26.42 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | -0.0393 | -0.0784 | +39.1 | +49.84 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.1757 | -0.2214 | +45.7 | +20.63 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.3875 | -0.4716 | +84.2 | +17.85 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | -0.0255 | -0.0040 | -21.6 | -545.44 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.1642 | -0.1469 | -17.2 | -11.73 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.3825 | -0.3996 | +17.1 | +4.27 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1346 | 0.1278 | +6.8 | +5.29 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2166 | 0.2695 | -52.9 | -19.63 % |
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
| sdfxtp_1 | D | setup_rising | 18 | 23.8 | 14.92 % |
| sdfxtp_1 | D | hold_rising | 18 | 43.3 | 15.22 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 35.8 | 13.90 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 44.7 | 18.53 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 31.0 | 11.10 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 45.6 | 25.02 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1274 | 0.1058 | +21.7 | +20.50 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.2161 | 0.2121 | +4.0 | +1.88 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.2683 | 0.3122 | -43.9 | -14.05 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0684 | 0.0434 | +25.0 | +57.65 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1500 | 0.1436 | +6.4 | +4.46 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.1939 | 0.2303 | -36.3 | -15.78 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | 0.1028 | 0.0189 | +83.8 | +442.60 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1808 | 0.1167 | +64.0 | +54.83 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.2154 | 0.1985 | +16.8 | +8.48 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.2151 | 0.2327 | -17.6 | -7.56 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3688 | 0.3842 | -15.4 | -4.01 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6688 | 0.6809 | -12.1 | -1.78 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.1550 | 0.1325 | +22.5 | +17.01 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.3089 | 0.2864 | +22.5 | +7.86 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.6122 | 0.5806 | +31.5 | +5.43 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | 0.1424 | 0.0507 | +91.7 | +181.01 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.2979 | 0.2046 | +93.3 | +45.60 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.5988 | 0.4952 | +103.6 | +20.92 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0656 | -0.0725 | +6.8 | +9.44 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.1467 | -0.1739 | +27.2 | +15.66 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.1746 | -0.2533 | +78.7 | +31.07 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0393 | -0.0223 | -17.1 | -76.66 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1159 | -0.1201 | +4.2 | +3.50 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.1426 | -0.1994 | +56.8 | +28.50 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | -0.0779 | -0.0015 | -76.4 | -5042.64 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.1525 | -0.0981 | -54.4 | -55.50 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.1776 | -0.1762 | -1.4 | -0.79 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.1018 | -0.1445 | +42.7 | +29.57 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2533 | -0.2972 | +43.9 | +14.78 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4842 | -0.5682 | +84.0 | +14.78 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | -0.0566 | -0.0589 | +2.3 | +3.88 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.2098 | -0.2141 | +4.2 | +1.98 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.4788 | -0.4887 | +10.0 | +2.04 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | -0.0460 | 0.0131 | -59.1 | -449.94 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.2023 | -0.1408 | -61.5 | -43.69 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.4785 | -0.4216 | -56.9 | -13.49 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.1515 | 0.1375 | +14.0 | +10.21 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.2322 | 0.2426 | -10.4 | -4.30 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.2951 | 0.3684 | -73.2 | -19.88 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.0917 | 0.0739 | +17.8 | +24.10 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.1697 | 0.1778 | -8.1 | -4.57 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.2247 | 0.2950 | -70.3 | -23.82 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.1261 | 0.0495 | +76.6 | +154.95 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.2027 | 0.1521 | +50.6 | +33.25 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.2527 | 0.2669 | -14.2 | -5.31 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.2895 | 0.2974 | -8.0 | -2.68 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.4344 | 0.4355 | -1.1 | -0.26 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.7061 | 0.6931 | +13.0 | +1.88 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.2300 | 0.1984 | +31.6 | +15.93 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3764 | 0.3365 | +40.0 | +11.88 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.6517 | 0.5940 | +57.7 | +9.71 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.2194 | 0.1166 | +102.8 | +88.13 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.3661 | 0.2559 | +110.2 | +43.05 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.6423 | 0.5135 | +128.9 | +25.10 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.0846 | -0.0993 | +14.7 | +14.82 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.1580 | -0.1983 | +40.4 | +20.36 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.1970 | -0.3045 | +107.5 | +35.30 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0604 | -0.0503 | -10.0 | -19.89 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1332 | -0.1494 | +16.2 | +10.83 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.1733 | -0.2568 | +83.5 | +32.52 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | -0.0997 | -0.0308 | -68.9 | -223.63 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1725 | -0.1311 | -41.4 | -31.59 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2145 | -0.2397 | +25.2 | +10.51 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1343 | -0.1860 | +51.7 | +27.80 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.2773 | -0.3253 | +48.0 | +14.75 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.4978 | -0.5560 | +58.2 | +10.46 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.1024 | -0.1114 | +9.0 | +8.06 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.2466 | -0.2507 | +4.1 | +1.64 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4912 | -0.4924 | +1.2 | +0.24 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | -0.1052 | -0.0467 | -58.5 | -125.28 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.2497 | -0.1848 | -64.9 | -35.12 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.5040 | -0.4301 | -73.9 | -17.18 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.2879 | 0.2962 | -8.3 | -2.79 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.3333 | 0.3757 | -42.4 | -11.28 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.3126 | 0.4147 | -102.1 | -24.62 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.2283 | 0.1972 | +31.1 | +15.80 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.2748 | 0.2767 | -1.9 | -0.69 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.2540 | 0.3169 | -62.9 | -19.86 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.2182 | 0.1178 | +100.4 | +85.20 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.2643 | 0.1961 | +68.2 | +34.76 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.2439 | 0.2364 | +7.5 | +3.18 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.2269 | 0.2547 | -27.8 | -10.91 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.3722 | 0.3977 | -25.5 | -6.41 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.6268 | 0.6577 | -30.9 | -4.69 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1656 | 0.1544 | +11.1 | +7.19 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.3124 | 0.2974 | +14.9 | +5.02 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.5711 | 0.5574 | +13.7 | +2.46 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.1844 | 0.0702 | +114.2 | +162.62 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.3456 | 0.2132 | +132.4 | +62.09 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.5692 | 0.4744 | +94.8 | +19.98 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.0738 | -0.0859 | +12.1 | +14.13 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.1587 | -0.1922 | +33.5 | +17.44 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.1875 | -0.2862 | +98.7 | +34.49 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0491 | -0.0369 | -12.2 | -33.00 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1300 | -0.1408 | +10.8 | +7.66 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.1509 | -0.2324 | +81.5 | +35.07 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | -0.0888 | -0.0198 | -69.0 | -348.05 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.1658 | -0.1213 | -44.5 | -36.71 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1475 | -0.2104 | +62.9 | +29.88 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.1099 | -0.1665 | +56.6 | +33.98 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2495 | -0.3094 | +59.9 | +19.35 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.4611 | -0.5499 | +88.8 | +16.15 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | -0.0626 | -0.0784 | +15.8 | +20.16 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.2041 | -0.2214 | +17.3 | +7.83 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.4406 | -0.4716 | +31.1 | +6.58 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | -0.0507 | -0.0040 | -46.8 | -1181.78 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.1949 | -0.1469 | -47.9 | -32.63 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.4365 | -0.3996 | -36.8 | -9.22 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1570 | 0.1278 | +29.2 | +22.86 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2615 | 0.2695 | -8.0 | -2.97 % |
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
| sdfxtp_1 | D | setup_rising | 18 | 46.7 | 33.51 % |
| sdfxtp_1 | D | hold_rising | 18 | 70.8 | 34.10 % |
| sdfxtp_1 | SCD | setup_rising | 18 | 42.3 | 22.49 % |
| sdfxtp_1 | SCD | hold_rising | 18 | 74.2 | 23.54 % |
| sdfxtp_1 | SCE | setup_rising | 18 | 23.0 | 7.63 % |
| sdfxtp_1 | SCE | hold_rising | 18 | 79.7 | 28.04 % |
| sdfxtp_1 | CLK | min_pulse_width | 6 | 2.0 | 0.32 % |

| cell | pin | check | table | index | ours (ns) | kit (ns) | ours - kit (ps) | % |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 0.1556 | 0.1058 | +49.9 | +47.16 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 0.5 | 0.2900 | 0.2121 | +77.9 | +36.71 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.01, 1.5 | 0.4700 | 0.3122 | +157.8 | +50.54 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.01 | 0.0584 | 0.0434 | +15.0 | +34.59 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 0.5 | 0.1902 | 0.1436 | +46.6 | +32.42 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 0.5, 1.5 | 0.3580 | 0.2303 | +127.7 | +55.47 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.01 | -0.0097 | 0.0189 | -28.7 | -151.26 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 0.5 | 0.1200 | 0.1167 | +3.2 | +2.76 % |
| sdfxtp_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 0.2802 | 0.1985 | +81.7 | +41.14 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 0.2223 | 0.2327 | -10.4 | -4.48 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 0.5 | 0.3777 | 0.3842 | -6.5 | -1.69 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.01, 1.5 | 0.6682 | 0.6809 | -12.7 | -1.86 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.01 | 0.0900 | 0.1325 | -42.5 | -32.05 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 0.5 | 0.2457 | 0.2864 | -40.7 | -14.22 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 0.5, 1.5 | 0.5338 | 0.5806 | -46.8 | -8.06 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.01 | -0.0476 | 0.0507 | -98.3 | -193.92 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 0.5 | 0.1090 | 0.2046 | -95.7 | -46.74 % |
| sdfxtp_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 0.3902 | 0.4952 | -105.0 | -21.20 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -0.0927 | -0.0725 | -20.3 | -27.96 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 0.5 | -0.2233 | -0.1739 | -49.3 | -28.37 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.01, 1.5 | -0.3767 | -0.2533 | -123.4 | -48.73 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.01 | -0.0206 | -0.0223 | +1.7 | +7.63 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 0.5 | -0.1495 | -0.1201 | -29.4 | -24.48 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 0.5, 1.5 | -0.3011 | -0.1994 | -101.7 | -51.00 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.01 | 0.0418 | -0.0015 | +43.3 | +2860.19 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 0.5 | -0.0861 | -0.0981 | +12.0 | +12.20 % |
| sdfxtp_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -0.2367 | -0.1762 | -60.4 | -34.29 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -0.0801 | -0.1445 | +64.4 | +44.58 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 0.5 | -0.2315 | -0.2972 | +65.7 | +22.10 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.01, 1.5 | -0.4345 | -0.5682 | +133.7 | +23.52 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.01 | 0.0170 | -0.0589 | +75.9 | +128.81 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -0.1358 | -0.2141 | +78.2 | +36.55 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 0.5, 1.5 | -0.3850 | -0.4887 | +103.8 | +21.23 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.01 | 0.1357 | 0.0131 | +122.6 | +933.66 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 0.5 | -0.0214 | -0.1408 | +119.4 | +84.81 % |
| sdfxtp_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -0.2787 | -0.4216 | +142.9 | +33.90 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.01 | 0.1874 | 0.1375 | +49.9 | +36.31 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 0.5 | 0.3166 | 0.2426 | +74.0 | +30.50 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.01, 1.5 | 0.5091 | 0.3684 | +140.7 | +38.20 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.01 | 0.0900 | 0.0739 | +16.1 | +21.85 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 0.5 | 0.2184 | 0.1778 | +40.6 | +22.82 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 0.5, 1.5 | 0.4034 | 0.2950 | +108.4 | +36.77 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.01 | 0.0212 | 0.0495 | -28.3 | -57.17 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 0.5 | 0.1500 | 0.1521 | -2.1 | -1.41 % |
| sdfxtp_1 | SCD | setup_rising | rise_constraint | 1.5, 1.5 | 0.3331 | 0.2669 | +66.2 | +24.82 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.01 | 0.2889 | 0.2974 | -8.5 | -2.85 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 0.5 | 0.4372 | 0.4355 | +1.7 | +0.38 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.01, 1.5 | 0.7125 | 0.6931 | +19.4 | +2.80 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.01 | 0.1544 | 0.1984 | -43.9 | -22.15 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 0.5 | 0.3038 | 0.3365 | -32.7 | -9.71 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 0.5, 1.5 | 0.5785 | 0.5940 | -15.6 | -2.62 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.01 | 0.0200 | 0.1166 | -96.6 | -82.83 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 0.5 | 0.1690 | 0.2559 | -86.9 | -33.94 % |
| sdfxtp_1 | SCD | setup_rising | fall_constraint | 1.5, 1.5 | 0.4405 | 0.5135 | -72.9 | -14.21 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.01 | -0.1171 | -0.0993 | -17.8 | -17.92 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 0.5 | -0.2420 | -0.1983 | -43.7 | -22.03 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.01, 1.5 | -0.4121 | -0.3045 | -107.5 | -35.31 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.01 | -0.0468 | -0.0503 | +3.5 | +6.95 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 0.5 | -0.1726 | -0.1494 | -23.2 | -15.53 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 0.5, 1.5 | -0.3443 | -0.2568 | -87.5 | -34.07 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.01 | 0.0139 | -0.0308 | +44.7 | +145.21 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 0.5 | -0.1110 | -0.1311 | +20.0 | +15.28 % |
| sdfxtp_1 | SCD | hold_rising | rise_constraint | 1.5, 1.5 | -0.2855 | -0.2397 | -45.8 | -19.09 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.01 | -0.1126 | -0.1860 | +73.4 | +39.46 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 0.5 | -0.2578 | -0.3253 | +67.5 | +20.75 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.01, 1.5 | -0.4740 | -0.5560 | +82.0 | +14.75 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.01 | -0.0273 | -0.1114 | +84.1 | +75.47 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 0.5 | -0.1736 | -0.2507 | +77.1 | +30.75 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 0.5, 1.5 | -0.4173 | -0.4924 | +75.1 | +15.24 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.01 | 0.0793 | -0.0467 | +125.9 | +269.80 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 0.5 | -0.0695 | -0.1848 | +115.2 | +62.37 % |
| sdfxtp_1 | SCD | hold_rising | fall_constraint | 1.5, 1.5 | -0.3224 | -0.4301 | +107.8 | +25.05 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.01 | 0.2966 | 0.2962 | +0.4 | +0.15 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 0.5 | 0.4022 | 0.3757 | +26.5 | +7.05 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.01, 1.5 | 0.5015 | 0.4147 | +86.7 | +20.91 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.01 | 0.1633 | 0.1972 | -33.8 | -17.16 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 0.5 | 0.2705 | 0.2767 | -6.2 | -2.23 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 0.5, 1.5 | 0.3880 | 0.3169 | +71.1 | +22.43 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.01 | 0.0264 | 0.1178 | -91.4 | -77.57 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 0.5 | 0.1412 | 0.1961 | -54.9 | -27.99 % |
| sdfxtp_1 | SCE | setup_rising | rise_constraint | 1.5, 1.5 | 0.3134 | 0.2364 | +77.0 | +32.60 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.01 | 0.2351 | 0.2547 | -19.6 | -7.69 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 0.5 | 0.3972 | 0.3977 | -0.5 | -0.12 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.01, 1.5 | 0.6443 | 0.6577 | -13.4 | -2.03 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.01 | 0.1372 | 0.1544 | -17.2 | -11.15 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 0.5 | 0.2987 | 0.2974 | +1.3 | +0.43 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 0.5, 1.5 | 0.5104 | 0.5574 | -47.1 | -8.44 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.01 | 0.0684 | 0.0702 | -1.8 | -2.59 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 0.5 | 0.2291 | 0.2132 | +15.9 | +7.47 % |
| sdfxtp_1 | SCE | setup_rising | fall_constraint | 1.5, 1.5 | 0.4385 | 0.4744 | -36.0 | -7.58 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.01 | -0.1036 | -0.0859 | -17.7 | -20.58 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 0.5 | -0.2368 | -0.1922 | -44.5 | -23.17 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.01, 1.5 | -0.3508 | -0.2862 | -64.6 | -22.57 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.01 | -0.0333 | -0.0369 | +3.6 | +9.71 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 0.5 | -0.1573 | -0.1408 | -16.5 | -11.73 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 0.5, 1.5 | -0.2588 | -0.2324 | -26.4 | -11.37 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.01 | 0.0684 | -0.0198 | +88.2 | +444.87 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 0.5 | -0.0438 | -0.1213 | +77.5 | +63.89 % |
| sdfxtp_1 | SCE | hold_rising | rise_constraint | 1.5, 1.5 | -0.1464 | -0.2104 | +64.0 | +30.42 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.01 | -0.0864 | -0.1665 | +80.1 | +48.09 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 0.5 | -0.2300 | -0.3094 | +79.4 | +25.66 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.01, 1.5 | -0.4352 | -0.5499 | +114.7 | +20.85 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.01 | 0.0117 | -0.0784 | +90.1 | +114.94 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 0.5 | -0.1327 | -0.2214 | +88.7 | +40.08 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 0.5, 1.5 | -0.3650 | -0.4716 | +106.6 | +22.60 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.01 | 0.1310 | -0.0040 | +134.9 | +3410.20 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 0.5 | -0.0172 | -0.1469 | +129.7 | +88.27 % |
| sdfxtp_1 | SCE | hold_rising | fall_constraint | 1.5, 1.5 | -0.2565 | -0.3996 | +143.1 | +35.81 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.01 | 0.1805 | 0.1278 | +52.7 | +41.20 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | rise_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.01 | 0.2762 | 0.2695 | +6.7 | +2.47 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 0.5 | 0.6250 | 0.6270 | -2.0 | -0.32 % |
| sdfxtp_1 | CLK | min_pulse_width | fall_constraint | 1.5 | 1.8750 | 1.8770 | -2.0 | -0.11 % |


## Side-input states (tables are the latest state at each point)

Largest spread between a group's states over the grid, (max - min) / max (ps), per corner:

| corner | cell | arc | sense | states | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|

## Flop timing checks against the reference (tt, sdfxtp_1)

At every entry a D edge (or pulse) 20 ps inside the written value must capture with CLK->Q at most 1.1 x the far-edge CLK->Q (ratio <= 1) and one 20 ps outside must not (ratio > 1; inf: no capture); Q load 0.5 fF. Worst inside 0.987, least outside 1.015.

| entry | written (ns) | inside | outside |
|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns | 0.1639 | 0.919 | inf |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.909 | floor |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns | 0.2674 | 0.927 | inf |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.907 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1356 | 0.958 | 1.075 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.2461 | 0.959 | 1.074 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.3563 | 0.960 | 1.068 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0584 | 0.936 | 1.284 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.1645 | 0.940 | 1.134 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.2643 | 0.950 | 1.083 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0462 | 0.926 | inf |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1485 | 0.929 | 1.265 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2403 | 0.940 | 1.077 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2187 | 0.926 | inf |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3727 | 0.927 | inf |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.6688 | 0.922 | 2.094 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1239 | 0.931 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2790 | 0.930 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5733 | 0.926 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0544 | 0.935 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2101 | 0.934 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5002 | 0.932 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0738 | 0.903 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1782 | 0.907 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.2617 | 0.917 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0266 | 0.897 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1274 | 0.898 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.2106 | 0.904 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0187 | 0.891 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1177 | 0.892 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.1998 | 0.896 | inf |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0900 | 0.971 | 1.045 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2405 | 0.977 | 1.038 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4516 | 0.987 | 1.015 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0213 | 0.968 | 1.049 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1747 | 0.971 | 1.047 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4298 | 0.982 | 1.023 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0371 | 0.970 | 1.051 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1193 | 0.970 | 1.050 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.3842 | 0.978 | 1.031 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1623 | 0.958 | 1.074 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.2661 | 0.958 | 1.072 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.3884 | 0.959 | 1.067 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0845 | 0.937 | 1.249 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.1867 | 0.938 | 1.171 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.3009 | 0.947 | 1.105 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0719 | 0.927 | inf |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1734 | 0.928 | 1.425 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2844 | 0.934 | 1.116 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2879 | 0.927 | 1.877 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.4344 | 0.928 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.7102 | 0.926 | 1.632 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1928 | 0.930 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3406 | 0.929 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.6166 | 0.926 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1249 | 0.933 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2723 | 0.933 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5469 | 0.931 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0945 | 0.906 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1917 | 0.908 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.2903 | 0.915 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0491 | 0.898 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1468 | 0.898 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.2472 | 0.902 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0419 | 0.892 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1401 | 0.892 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2418 | 0.894 | inf |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1216 | 0.975 | 1.033 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2661 | 0.978 | 1.032 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4795 | 0.985 | 1.017 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0656 | 0.972 | 1.037 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.2114 | 0.975 | 1.038 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4530 | 0.982 | 1.024 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0208 | 0.972 | 1.045 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1675 | 0.973 | 1.045 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.4194 | 0.979 | 1.032 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2905 | 0.927 | 1.905 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3638 | 0.928 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.3966 | 0.943 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1961 | 0.929 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2705 | 0.929 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.3031 | 0.935 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1273 | 0.933 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2020 | 0.933 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2704 | 0.938 | 1.085 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2295 | 0.942 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3777 | 0.958 | 1.353 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.6361 | 0.924 | 1.558 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1383 | 0.937 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2995 | 0.937 | 1.258 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5418 | 0.927 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1255 | 0.927 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2862 | 0.927 | 1.816 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.4992 | 0.928 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0828 | 0.938 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1910 | 0.954 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.2576 | 0.977 | 1.035 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0371 | 0.941 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1421 | 0.954 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.1957 | 0.970 | 1.044 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0283 | 0.971 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1094 | 0.971 | 1.051 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.1447 | 0.970 | 1.052 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0972 | 0.971 | 1.043 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2390 | 0.976 | 1.040 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4414 | 0.984 | 1.018 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0273 | 0.968 | 1.048 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1699 | 0.971 | 1.045 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4016 | 0.980 | 1.028 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0323 | 0.970 | 1.048 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1144 | 0.972 | 1.049 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.3530 | 0.978 | 1.034 |

## Flop timing checks against the reference (epSS, sdfxtp_1)

At every entry a D edge (or pulse) 20 ps inside the written value must capture with CLK->Q at most 1.1 x the far-edge CLK->Q (ratio <= 1) and one 20 ps outside must not (ratio > 1; inf: no capture); Q load 0.5 fF. Worst inside 0.988, least outside 1.013.

| entry | written (ns) | inside | outside |
|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns | 0.2166 | 0.928 | inf |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.909 | floor |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns | 0.3484 | 0.940 | 1.274 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.896 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1828 | 0.965 | 1.065 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3138 | 0.963 | 1.062 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.4857 | 0.964 | 1.056 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0795 | 0.944 | 1.126 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2073 | 0.946 | 1.123 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.3690 | 0.955 | 1.086 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0229 | 0.935 | 1.117 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1493 | 0.935 | 1.101 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.3010 | 0.944 | 1.074 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2838 | 0.940 | 1.199 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.4399 | 0.941 | 1.214 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.7626 | 0.940 | 1.215 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1550 | 0.937 | 1.635 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3124 | 0.936 | 1.506 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.6334 | 0.935 | 1.366 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0270 | 0.938 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1844 | 0.937 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5002 | 0.937 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1054 | 0.907 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2323 | 0.909 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.3794 | 0.917 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0348 | 0.899 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1610 | 0.900 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.3044 | 0.905 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0146 | 0.896 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1094 | 0.896 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2503 | 0.900 | inf |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1099 | 0.974 | 1.037 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2653 | 0.976 | 1.034 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.5094 | 0.987 | 1.013 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0176 | 0.972 | 1.040 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1731 | 0.973 | 1.038 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4572 | 0.982 | 1.022 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0929 | 0.974 | 1.037 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.0662 | 0.973 | 1.037 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.3593 | 0.979 | 1.027 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2177 | 0.965 | 1.066 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3400 | 0.964 | 1.062 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.5207 | 0.965 | 1.058 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1139 | 0.945 | 1.126 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2346 | 0.945 | 1.125 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.4085 | 0.952 | 1.104 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0573 | 0.935 | 1.108 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1778 | 0.935 | 1.108 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.3492 | 0.939 | 1.086 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.3648 | 0.949 | 1.269 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.5221 | 0.943 | 1.189 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.8186 | 0.946 | 1.230 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.2383 | 0.936 | 1.594 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3927 | 0.936 | 1.468 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.6913 | 0.934 | 1.377 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1121 | 0.937 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2657 | 0.937 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5604 | 0.936 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1325 | 0.912 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2503 | 0.914 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4080 | 0.919 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0641 | 0.899 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1825 | 0.900 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.3410 | 0.903 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0153 | 0.896 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1334 | 0.896 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2940 | 0.898 | inf |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1496 | 0.979 | 1.030 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.3021 | 0.981 | 1.031 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.5468 | 0.988 | 1.018 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0694 | 0.975 | 1.031 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.2214 | 0.977 | 1.032 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4904 | 0.984 | 1.024 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0248 | 0.976 | 1.032 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1285 | 0.976 | 1.034 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.4052 | 0.981 | 1.027 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.3694 | 0.951 | 1.319 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.4771 | 0.945 | 1.208 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.5633 | 0.946 | 1.232 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.2450 | 0.936 | 1.532 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3491 | 0.935 | 1.418 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.4356 | 0.936 | 1.539 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1168 | 0.937 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2210 | 0.936 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.3357 | 0.942 | 1.075 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2966 | 0.954 | 1.205 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.4616 | 0.963 | 1.062 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.7370 | 0.942 | 1.219 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1833 | 0.946 | 1.127 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3559 | 0.946 | 1.128 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.6085 | 0.940 | 1.329 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1261 | 0.935 | 1.114 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2979 | 0.936 | 1.111 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5469 | 0.935 | 1.108 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1171 | 0.946 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2465 | 0.956 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.3774 | 0.979 | 1.030 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0491 | 0.946 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1778 | 0.955 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.2912 | 0.974 | 1.036 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0126 | 0.974 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.0986 | 0.974 | 1.036 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.1890 | 0.973 | 1.036 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1180 | 0.974 | 1.036 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2683 | 0.977 | 1.035 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.5033 | 0.986 | 1.018 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0243 | 0.972 | 1.039 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1736 | 0.974 | 1.038 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4331 | 0.981 | 1.027 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0867 | 0.974 | 1.036 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.0662 | 0.974 | 1.037 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.3314 | 0.979 | 1.029 |

## Flop timing checks against the reference (epFF, sdfxtp_1)

At every entry a D edge (or pulse) 20 ps inside the written value must capture with CLK->Q at most 1.1 x the far-edge CLK->Q (ratio <= 1) and one 20 ps outside must not (ratio > 1; inf: no capture); Q load 0.5 fF. Worst inside 0.985, least outside 1.016.

| entry | written (ns) | inside | outside |
|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns | 0.1346 | 0.914 | inf |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.909 | floor |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns | 0.2166 | 0.916 | inf |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.910 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1080 | 0.954 | 1.071 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.1961 | 0.955 | 1.070 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.2508 | 0.957 | 1.063 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0561 | 0.931 | inf |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.1372 | 0.938 | 1.490 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.1822 | 0.949 | 1.076 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0847 | 0.922 | inf |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1625 | 0.927 | inf |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2008 | 0.941 | 1.097 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1767 | 0.914 | inf |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3283 | 0.914 | inf |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.5942 | 0.911 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1150 | 0.926 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2671 | 0.924 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5360 | 0.919 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0981 | 0.935 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2511 | 0.933 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5178 | 0.929 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0575 | 0.903 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1369 | 0.907 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.1651 | 0.918 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0318 | 0.895 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1075 | 0.897 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.1376 | 0.903 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0637 | 0.886 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1376 | 0.887 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.1674 | 0.892 | inf |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0801 | 0.968 | 1.049 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2248 | 0.977 | 1.037 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4196 | 0.985 | 1.016 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0341 | 0.966 | 1.061 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1836 | 0.970 | 1.055 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4190 | 0.981 | 1.027 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0215 | 0.967 | 1.064 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1733 | 0.969 | 1.059 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.4166 | 0.977 | 1.036 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1300 | 0.954 | 1.072 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.2139 | 0.954 | 1.069 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.2811 | 0.956 | 1.065 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0778 | 0.932 | inf |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.1585 | 0.935 | inf |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.2174 | 0.945 | 1.107 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1057 | 0.924 | inf |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1859 | 0.925 | inf |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2413 | 0.933 | 1.479 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2366 | 0.913 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3772 | 0.914 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.6268 | 0.912 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1755 | 0.924 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3166 | 0.924 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5704 | 0.919 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1599 | 0.934 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.3016 | 0.933 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5562 | 0.928 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0747 | 0.904 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1504 | 0.907 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.1923 | 0.916 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0506 | 0.896 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1264 | 0.896 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.1725 | 0.901 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0827 | 0.887 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1592 | 0.888 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2071 | 0.891 | inf |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1081 | 0.974 | 1.039 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2435 | 0.978 | 1.034 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4379 | 0.985 | 1.019 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0746 | 0.971 | 1.048 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.2135 | 0.974 | 1.046 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4348 | 0.982 | 1.026 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0725 | 0.970 | 1.055 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.2123 | 0.971 | 1.053 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.4444 | 0.978 | 1.036 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2377 | 0.913 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.2833 | 0.914 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.2753 | 0.956 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1767 | 0.924 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2226 | 0.925 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.2101 | 0.944 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1611 | 0.932 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2079 | 0.932 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2278 | 0.939 | 1.143 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1864 | 0.939 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3250 | 0.954 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.5574 | 0.919 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1239 | 0.931 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2722 | 0.932 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5001 | 0.920 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1506 | 0.927 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.3001 | 0.925 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.4909 | 0.927 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0647 | 0.932 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1489 | 0.953 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.1651 | 0.975 | 1.040 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0408 | 0.939 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1206 | 0.953 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.1260 | 0.969 | 1.057 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0732 | 0.964 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1301 | 0.968 | 1.062 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.1192 | 0.967 | 1.064 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0873 | 0.968 | 1.048 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2195 | 0.974 | 1.039 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4046 | 0.983 | 1.019 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0393 | 0.966 | 1.059 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1757 | 0.970 | 1.055 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.3875 | 0.979 | 1.030 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0255 | 0.969 | 1.060 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1642 | 0.971 | 1.057 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.3825 | 0.978 | 1.038 |

## Flop timing checks against the reference (epFS, sdfxtp_1)

At every entry a D edge (or pulse) 20 ps inside the written value must capture with CLK->Q at most 1.1 x the far-edge CLK->Q (ratio <= 1) and one 20 ps outside must not (ratio > 1; inf: no capture); Q load 0.5 fF. Worst inside 0.987, least outside 1.015.

| entry | written (ns) | inside | outside |
|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns | 0.1570 | 0.920 | inf |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.909 | floor |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns | 0.2615 | 0.919 | inf |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.906 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1274 | 0.960 | 1.054 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.2161 | 0.960 | 1.054 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.2683 | 0.962 | 1.052 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0684 | 0.941 | 1.570 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.1500 | 0.948 | 1.115 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.1939 | 0.956 | 1.059 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1028 | 0.927 | inf |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1808 | 0.931 | 1.409 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2154 | 0.943 | 1.075 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2151 | 0.916 | inf |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3688 | 0.916 | inf |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.6688 | 0.912 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1550 | 0.928 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3089 | 0.927 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.6122 | 0.921 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1424 | 0.939 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2979 | 0.937 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5988 | 0.933 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0656 | 0.903 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1467 | 0.906 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.1746 | 0.918 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0393 | 0.894 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1159 | 0.896 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.1426 | 0.902 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0779 | 0.885 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1525 | 0.886 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.1776 | 0.891 | inf |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1018 | 0.974 | 1.038 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2533 | 0.978 | 1.034 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4842 | 0.987 | 1.015 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0566 | 0.971 | 1.047 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.2098 | 0.973 | 1.044 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4788 | 0.983 | 1.023 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0460 | 0.971 | 1.049 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.2023 | 0.972 | 1.049 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.4785 | 0.980 | 1.030 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1515 | 0.961 | 1.053 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.2322 | 0.961 | 1.052 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.2951 | 0.961 | 1.050 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0917 | 0.943 | 1.750 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.1697 | 0.945 | 1.156 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.2247 | 0.953 | 1.075 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1261 | 0.928 | inf |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2027 | 0.930 | inf |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2527 | 0.937 | 1.125 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2895 | 0.916 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.4344 | 0.917 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.7061 | 0.914 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.2300 | 0.926 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3764 | 0.924 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.6517 | 0.921 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.2194 | 0.937 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.3661 | 0.936 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.6423 | 0.932 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0846 | 0.905 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1580 | 0.908 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.1970 | 0.917 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0604 | 0.895 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1332 | 0.895 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.1733 | 0.899 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0997 | 0.886 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1725 | 0.886 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2145 | 0.890 | inf |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1343 | 0.977 | 1.028 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2773 | 0.980 | 1.028 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4978 | 0.985 | 1.016 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.1024 | 0.976 | 1.035 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.2466 | 0.977 | 1.035 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4912 | 0.984 | 1.022 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.1052 | 0.975 | 1.041 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.2497 | 0.976 | 1.041 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.5040 | 0.982 | 1.029 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2879 | 0.916 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3333 | 0.917 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.3126 | 0.940 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.2283 | 0.926 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2748 | 0.926 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.2540 | 0.926 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.2182 | 0.935 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2643 | 0.936 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2439 | 0.941 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2269 | 0.940 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3722 | 0.960 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.6268 | 0.930 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1656 | 0.930 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3124 | 0.942 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5711 | 0.922 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1844 | 0.928 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.3456 | 0.928 | inf |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.5692 | 0.929 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0738 | 0.932 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.1587 | 0.948 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.1875 | 0.980 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0491 | 0.938 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1300 | 0.947 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.1509 | 0.974 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0888 | 0.955 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1658 | 0.972 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.1475 | 0.972 | 1.049 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1099 | 0.974 | 1.038 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2495 | 0.978 | 1.035 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4611 | 0.985 | 1.019 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0626 | 0.972 | 1.046 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.2041 | 0.974 | 1.044 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4406 | 0.982 | 1.027 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0507 | 0.973 | 1.046 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1949 | 0.975 | 1.047 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.4365 | 0.980 | 1.031 |

## Flop timing checks against the reference (epSF, sdfxtp_1)

At every entry a D edge (or pulse) 20 ps inside the written value must capture with CLK->Q at most 1.1 x the far-edge CLK->Q (ratio <= 1) and one 20 ps outside must not (ratio > 1; inf: no capture); Q load 0.5 fF. Worst inside 0.987, least outside 1.015.

| entry | written (ns) | inside | outside |
|---|---|---|---|
| CLK->CLK min_pulse_width rise_constraint clk_slew[0] 0.01 ns | 0.1805 | 0.921 | inf |
| CLK->CLK min_pulse_width rise_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.909 | floor |
| CLK->CLK min_pulse_width rise_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[0] 0.01 ns | 0.2762 | 0.931 | 1.346 |
| CLK->CLK min_pulse_width fall_constraint clk_slew[1] 0.5 ns | 0.6250 | 0.908 | floor |
| CLK->CLK min_pulse_width fall_constraint clk_slew[2] 1.5 ns | 1.8750 | 0.909 | floor |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1556 | 0.957 | 1.086 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.2900 | 0.957 | 1.084 |
| CLK->D setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.4700 | 0.960 | 1.071 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0584 | 0.935 | 1.179 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.1902 | 0.937 | 1.144 |
| CLK->D setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.3580 | 0.949 | 1.097 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0097 | 0.935 | 1.303 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1200 | 0.936 | 1.183 |
| CLK->D setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.2802 | 0.946 | 1.077 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2223 | 0.932 | 1.245 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3777 | 0.932 | 1.251 |
| CLK->D setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.6682 | 0.931 | 1.242 |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0900 | 0.933 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2457 | 0.932 | inf |
| CLK->D setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5338 | 0.931 | 1.475 |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | -0.0476 | 0.933 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1090 | 0.932 | inf |
| CLK->D setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.3902 | 0.932 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0927 | 0.906 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2233 | 0.909 | inf |
| CLK->D hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.3767 | 0.918 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0206 | 0.901 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1495 | 0.902 | inf |
| CLK->D hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.3011 | 0.908 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0418 | 0.897 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.0861 | 0.898 | inf |
| CLK->D hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2367 | 0.901 | inf |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0801 | 0.968 | 1.051 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2315 | 0.975 | 1.043 |
| CLK->D hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4345 | 0.987 | 1.015 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0170 | 0.966 | 1.050 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1358 | 0.969 | 1.047 |
| CLK->D hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.3850 | 0.980 | 1.026 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1357 | 0.969 | 1.048 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.0214 | 0.970 | 1.049 |
| CLK->D hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2787 | 0.977 | 1.031 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.1874 | 0.958 | 1.088 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3166 | 0.957 | 1.084 |
| CLK->SCD setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.5091 | 0.960 | 1.075 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0900 | 0.936 | 1.169 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2184 | 0.936 | 1.157 |
| CLK->SCD setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.4034 | 0.944 | 1.121 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0212 | 0.936 | 1.293 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1500 | 0.935 | 1.193 |
| CLK->SCD setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.3331 | 0.941 | 1.121 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2889 | 0.932 | 1.226 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.4372 | 0.933 | 1.238 |
| CLK->SCD setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.7125 | 0.932 | 1.226 |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1544 | 0.932 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.3038 | 0.931 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5785 | 0.930 | 1.562 |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0200 | 0.931 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1690 | 0.931 | inf |
| CLK->SCD setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.4405 | 0.931 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1171 | 0.908 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2420 | 0.910 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4121 | 0.916 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0468 | 0.901 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1726 | 0.902 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.3443 | 0.905 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0139 | 0.898 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.1110 | 0.898 | inf |
| CLK->SCD hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2855 | 0.900 | inf |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1126 | 0.974 | 1.040 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2578 | 0.977 | 1.037 |
| CLK->SCD hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4740 | 0.986 | 1.019 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0273 | 0.970 | 1.041 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1736 | 0.973 | 1.041 |
| CLK->SCD hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.4173 | 0.981 | 1.027 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0793 | 0.971 | 1.044 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.0695 | 0.972 | 1.046 |
| CLK->SCD hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.3224 | 0.977 | 1.033 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2966 | 0.932 | 1.216 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.4022 | 0.934 | 1.247 |
| CLK->SCE setup_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.5015 | 0.955 | 1.255 |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1633 | 0.932 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2705 | 0.932 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.3880 | 0.947 | 1.098 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0264 | 0.931 | inf |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.1412 | 0.935 | 1.298 |
| CLK->SCE setup_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.3134 | 0.944 | 1.085 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | 0.2351 | 0.958 | 1.176 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | 0.3972 | 0.958 | 1.086 |
| CLK->SCE setup_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | 0.6443 | 0.932 | 1.238 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.1372 | 0.936 | 1.181 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | 0.2987 | 0.936 | 1.177 |
| CLK->SCE setup_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | 0.5104 | 0.933 | 1.452 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0684 | 0.936 | 1.297 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | 0.2291 | 0.936 | 1.252 |
| CLK->SCE setup_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | 0.4385 | 0.936 | 1.232 |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.1036 | 0.951 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2368 | 0.966 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.3508 | 0.974 | 1.043 |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | -0.0333 | 0.956 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1573 | 0.969 | inf |
| CLK->SCE hold_rising rise_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.2588 | 0.968 | 1.049 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.0684 | 0.969 | 1.047 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.0438 | 0.969 | 1.048 |
| CLK->SCE hold_rising rise_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.1464 | 0.969 | 1.049 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[0] 0.01 ns | -0.0864 | 0.968 | 1.048 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[1] 0.5 ns | -0.2300 | 0.973 | 1.044 |
| CLK->SCE hold_rising fall_constraint clk_slew[0] 0.01 ns d_slew[2] 1.5 ns | -0.4352 | 0.984 | 1.019 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[0] 0.01 ns | 0.0117 | 0.966 | 1.049 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[1] 0.5 ns | -0.1327 | 0.969 | 1.048 |
| CLK->SCE hold_rising fall_constraint clk_slew[1] 0.5 ns d_slew[2] 1.5 ns | -0.3650 | 0.978 | 1.031 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[0] 0.01 ns | 0.1310 | 0.969 | 1.047 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[1] 0.5 ns | -0.0172 | 0.970 | 1.048 |
| CLK->SCE hold_rising fall_constraint clk_slew[2] 1.5 ns d_slew[2] 1.5 ns | -0.2565 | 0.977 | 1.035 |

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
  timings: pnr_wall 5.84 s, or_read 0.17 s, or_floorplan 0.00 s, or_pins 0.01 s, or_place 0.00 s, or_route 5.16 s, or_extract 0.01 s, or_write 0.03 s, sta 0.12 s, spice_arcs 27.35 s, spice_arcs_lumped 26.38 s, spice_path 14.43 s, sdf 0.60 s, total 74.88 s
```

## Sign-off timing, derated (tt)

setup slack 3.677 ns, hold slack 0.584 ns, late derate ratio 1.050000, early 0.949985

```
sign-off timing, corner tt (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3677.312 ps (u0/Q->u9/D, arrival 1094.905 ps, underated 1042.767 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049998)
  hold slack 584.143 ps (din->u0/D, arrival 500.722 ps, underated 500.760 ps; path delay ratio 0.949985)
  worst slew 0.3048 ns (limit 1.5), worst load 0.02109 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3677.312 ps (u0/Q->u9/D, arrival 1094.905 ps, required 4772.217 ps)
  register to register hold: slack 773.176 ps (u0/Q->u9/D, arrival 688.605 ps, required -84.571 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epSS)

108 points, 672 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.926 of the allowed error at sky130_fd_sc_hdll__mux2_1 A0->X slew_fall group when (A1&!S) slew 0.98798 ns load 0.0019631 pF; against direct runs, the worst is 0.926 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.926 | nan |
| sdfxtp_1 | 0.255 | nan |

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
  timings: pnr_wall 5.89 s, or_read 0.17 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 5.27 s, or_extract 0.01 s, or_write 0.03 s, sta 0.12 s, spice_arcs 27.86 s, spice_arcs_lumped 27.65 s, spice_path 18.57 s, sdf 0.70 s, total 80.95 s
```

## Sign-off timing, derated (epSS)

setup slack 3.271 ns, hold slack 0.615 ns, late derate ratio 1.050000, early 0.950042

```
sign-off timing, corner epSS (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3271.179 ps (u0/Q->u9/D, arrival 1433.883 ps, underated 1365.603 ps; path delay ratio 1.050000: cells 1.050000, nets 1.050041)
  hold slack 615.439 ps (din->u0/D, arrival 500.936 ps, underated 500.986 ps; path delay ratio 0.950042)
  worst slew 0.3909 ns (limit 1.5), worst load 0.02217 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3271.178 ps (u0/Q->u9/D, arrival 1433.883 ps, required 4705.061 ps)
  register to register hold: slack 1021.579 ps (u0/Q->u9/D, arrival 897.884 ps, required -123.695 ps)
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
  timings: pnr_wall 5.28 s, or_read 0.17 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 4.79 s, or_extract 0.01 s, or_write 0.03 s, sta 0.12 s, spice_arcs 22.88 s, spice_arcs_lumped 21.81 s, spice_path 13.53 s, sdf 0.70 s, total 64.46 s
```

## Sign-off timing, derated (epFF)

setup slack 3.906 ns, hold slack 0.567 ns, late derate ratio 1.050000, early 0.949990

```
sign-off timing, corner epFF (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3906.205 ps (u0/Q->u9/D, arrival 906.388 ps, underated 863.227 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049959)
  hold slack 567.187 ps (din->u0/D, arrival 500.534 ps, underated 500.562 ps; path delay ratio 0.949990)
  worst slew 0.2576 ns (limit 1.5), worst load 0.02076 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3906.205 ps (u0/Q->u9/D, arrival 906.388 ps, required 4812.593 ps)
  register to register hold: slack 629.765 ps (u0/Q->u9/D, arrival 564.857 ps, required -64.908 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epFS)

108 points, 672 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.703 of the allowed error at sky130_fd_sc_hdll__mux2_1 A0->X delay_rise slew 0.98798 ns load 0.0019631 pF; against direct runs, the worst is 0.703 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.703 | nan |
| sdfxtp_1 | 0.321 | nan |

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
  timings: pnr_wall 6.20 s, or_read 0.18 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 5.62 s, or_extract 0.01 s, or_write 0.03 s, sta 0.12 s, spice_arcs 26.56 s, spice_arcs_lumped 26.56 s, spice_path 16.52 s, sdf 0.69 s, total 76.80 s
```

## Sign-off timing, derated (epFS)

setup slack 3.679 ns, hold slack 0.576 ns, late derate ratio 1.050000, early 0.950025

```
sign-off timing, corner epFS (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3679.003 ps (u0/Q->u9/D, arrival 1090.134 ps, underated 1038.223 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049944)
  hold slack 575.524 ps (din->u0/D, arrival 500.724 ps, underated 500.762 ps; path delay ratio 0.950025)
  worst slew 0.3187 ns (limit 1.5), worst load 0.02109 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3679.003 ps (u0/Q->u9/D, arrival 1090.134 ps, required 4769.138 ps)
  register to register hold: slack 749.984 ps (u0/Q->u9/D, arrival 673.647 ps, required -76.336 ps)
  registers: 2, 0 unclocked
```

## Off-grid (epSF)

108 points, 672 checks (OpenSTA against our own reading of the table, and against direct runs); worst 0.665 of the allowed error at sky130_fd_sc_hdll__mux2_1 A1->X slew_fall group when (A0&S) slew 0.98798 ns load 0.0019631 pF; against direct runs, the worst is 0.665 of the specification's point bound max(5 %, 2 ps).

| cell | worst, of the point bound | at review points |
|---|---|---|
| mux2_1 | 0.665 | nan |
| sdfxtp_1 | 0.262 | nan |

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
  timings: pnr_wall 5.14 s, or_read 0.16 s, or_floorplan 0.00 s, or_pins 0.00 s, or_place 0.00 s, or_route 4.56 s, or_extract 0.01 s, or_write 0.03 s, sta 0.12 s, spice_arcs 26.09 s, spice_arcs_lumped 24.22 s, spice_path 14.94 s, sdf 0.61 s, total 71.29 s
```

## Sign-off timing, derated (epSF)

setup slack 3.623 ns, hold slack 0.590 ns, late derate ratio 1.050000, early 0.950004

```
sign-off timing, corner epSF (reg2_hdll): ok
  derates early 0.95 late 1.05; clock 5 ns; limits max_transition 1.5 ns, max_capacitance 0.1 pF
  setup slack 3623.050 ps (u0/Q->u9/D, arrival 1150.639 ps, underated 1095.847 ps; path delay ratio 1.050000: cells 1.050000, nets 1.049921)
  hold slack 590.066 ps (din->u0/D, arrival 500.720 ps, underated 500.758 ps; path delay ratio 0.950004)
  worst slew 0.2857 ns (limit 1.5), worst load 0.02109 pF (limit 0.1); violators: none [OpenSTA's own count: {'max_slew': 0, 'max_capacitance': 0}]
  register to register setup: slack 3623.049 ps (u0/Q->u9/D, arrival 1150.639 ps, required 4773.688 ps)
  register to register hold: slack 832.539 ps (u0/Q->u9/D, arrival 729.572 ps, required -102.967 ps)
  registers: 2, 0 unclocked
```

## Multi-corner STA (one OpenSTA session, every corner)

worst setup slack 3.271 ns at epSS, worst hold slack 0.567 ns at epFF

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| epFF | 3.9062 | 0.5672 |
| epFS | 3.6790 | 0.5755 |
| epSF | 3.6230 | 0.5901 |
| epSS | 3.2712 | 0.6154 |
| tt | 3.6773 | 0.5841 |
