# Figures not yet met

The one list of what Wacor does not yet meet or has not yet built; CI prints it on every
run, and no release is cut while it holds a row. Every limit named here is the
specification's (`spec/accuracy.toml`); none is widened for a class of arcs or cells.
A cell whose model misses one is left out of all five corners' Liberty files of its
library (`LEFT_OUT.toml`), and sign-off measures it again at every corner and fails when it
passes, so each row below stays true or CI goes red. Figures: the default job (100 dies, seed 1), commit 4920bd0
(sign-off PASS, 0 of 8,391 checks missed, hd and hdll, with this list), which measured
every listed figure as the run `LEFT_OUT.toml` names (commit 00ee29b) did; CI's job (50
dies) measures the same tt values.

## Cells left out of the written libraries

Written: sky130_fd_sc_hd mux2_1 and dfxtp_1; sky130_fd_sc_hdll mux2_1 and sdfxtp_1.

| figure | target | measured | why |
|---|---|---|---|
| sky130_fd_sc_hd nand3_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 1.08, epSS 0.92, epFF 1.56, epFS 1.98, epSF 0.80 (worst 1.975, epFS: sky130_fd_sc_hd__nand3_1 A->Y delay_fall slew 0.98798 ns load 0.0020686 pF; 11 of 380 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hd inv_8, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 1.64, epSS 1.78, epFF 1.84, epFS 1.89, epSF 1.49 (worst 1.895, epFS: sky130_fd_sc_hd__inv_8 A->Y delay_fall slew 0.42862 ns load 0.1535 pF; 28 of 160 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index (steps of 2.3x): the delay bends between grid slews (the input alone drives the switching device) and the table reads it low mid-interval; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hd a21oi_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 2.28, epSS 1.38, epFF 1.79, epFS 2.14, epSF 1.11 (worst 2.279, tt: sky130_fd_sc_hd__a21oi_1 B1->Y delay_fall slew 0.98798 ns load 0.0017449 pF; 26 of 400 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hd o22ai_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 1.07, epSS 0.85, epFF 1.79, epFS 2.20, epSF 0.79 (worst 2.202, epFS: sky130_fd_sc_hd__o22ai_1 B2->Y delay_fall slew 0.98798 ns load 0.0017395 pF; 12 of 480 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hd xor2_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 1.01, epSS 0.82, epFF 1.52, epFS 1.87, epSF 0.77 (worst 1.868, epFS: sky130_fd_sc_hd__xor2_1 B->X delay_fall negative_unate group slew 0.98798 ns load 0.0017609 pF; 7 of 720 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hdll nand3_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 0.97, epSS 0.81, epFF 1.33, epFS 1.47, epSF 0.75 (worst 1.471, epFS: sky130_fd_sc_hdll__nand3_1 A->Y delay_fall slew 0.98798 ns load 0.0018783 pF; 6 of 360 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hdll inv_8, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 1.52, epSS 1.59, epFF 1.84, epFS 1.91, epSF 1.44 (worst 1.912, epFS: sky130_fd_sc_hdll__inv_8 A->Y delay_fall review point slew 0.3937 ns load 0.03532 pF; 33 of 180 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index (steps of 2.3x): the delay bends between grid slews (the input alone drives the switching device) and the table reads it low mid-interval; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hdll a21oi_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 1.87, epSS 1.15, epFF 1.65, epFS 1.81, epSF 1.02 (worst 1.874, tt: sky130_fd_sc_hdll__a21oi_1 B1->Y delay_fall group when (!A1&A2) slew 0.98798 ns load 0.0015713 pF; 48 of 800 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hdll o22ai_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 1.35, epSS 0.96, epFF 1.81, epFS 1.99, epSF 0.87 (worst 1.992, epFS: sky130_fd_sc_hdll__o22ai_1 B2->Y delay_fall group when (!A1&A2&!B1) slew 0.98798 ns load 0.0015544 pF; 47 of 2000 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hdll xor2_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | worst point, share of the bound: tt 0.89, epSS 0.73, epFF 1.24, epFS 1.36, epSF 0.72 (worst 1.360, epFS: sky130_fd_sc_hdll__xor2_1 B->X delay_fall group when (A) slew 0.98798 ns load 0.0015768 pF; 4 of 720 checks above the bound over the five corners); default job (100 dies, seed 1), commit 4920bd0 | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index) |
| sky130_fd_sc_hd inv_8, extracted, left out of the library: median \|error\| against the kit's tt tables | 10 %, the specification's (extracted netlists) | 13.0 % over 196 points (median signed per table: cell_fall -15.1 %, rise_transition -13.1 %, fall_transition -10.1 %, cell_rise -9.0 %); default job (100 dies, seed 1), commit 4920bd0 | The model family, not the characterisation: the kit's own combined-family tt models through the same extracted netlist and decks give 5.3 %. Wacor's corners are built on the legacy family (it carries the kit's statistical parameters), whose nominal drives this cell's devices faster than the family the kit's tables came from. Meeting 10 % needs the legacy nominal brought to the combined family at these sizes (issue 19, the kit's nominal), which would move every corner |
| sky130_fd_sc_hdll inv_8, extracted, left out of the library: median \|error\| against the kit's tt tables | 10 %, the specification's (extracted netlists) | 14.7 % over 196 points (median signed per table: rise_transition -17.0 %, cell_fall -16.6 %, fall_transition -11.7 %, cell_rise -10.1 %); default job (100 dies, seed 1), commit 4920bd0 | The model family, not the characterisation: the kit's own combined-family tt models through the same extracted netlist and decks give 7.0 %. Wacor's corners are built on the legacy family (it carries the kit's statistical parameters), whose nominal drives this cell's devices faster than the family the kit's tables came from. Meeting 10 % needs the legacy nominal brought to the combined family at these sizes (issue 19, the kit's nominal), which would move every corner |
| sky130_fd_sc_hd dfxtp_1, plain netlist (never written; its extracted model is): median \|error\| against the kit's tt tables, CLK->Q and the timing checks | 25 %, the specification's (plain netlists) | CLK->Q 32.4 % over 196 points, our tables fast; timing checks (setup, hold, min_pulse_width, every point pooled) 31.5 %; the extracted model, written: CLK->Q 3.9 %; default job (100 dies, seed 1), commit 4920bd0 | The plain netlist has no wiring capacitance, and the flop's clock-to-output path runs through internal nodes (clock inverters, master and slave latches, the output inverter) that no output load dominates, so every internal stage is fast; the kit's own combined-family tt models through the same plain netlist give 24.8 % (CLK->Q) and 28.1 % (checks). Meeting 25 % needs wiring capacitance in a netlist the specification calls plain |
| sky130_fd_sc_hdll sdfxtp_1, plain netlist (never written; its extracted model is): median \|error\| against the kit's tt tables, CLK->Q and the timing checks | 25 %, the specification's (plain netlists) | CLK->Q 34.7 % over 784 points, our tables fast; timing checks (setup, hold, min_pulse_width, every point pooled) 23.9 %; the extracted model, written: CLK->Q 4.1 %; default job (100 dies, seed 1), commit 4920bd0 | The plain netlist has no wiring capacitance, and the flop's clock-to-output path runs through internal nodes (clock inverters, master and slave latches, the output inverter) that no output load dominates, so every internal stage is fast; the kit's own combined-family tt models through the same plain netlist give 26.7 % (CLK->Q) and 20.9 % (checks). Meeting 25 % needs wiring capacitance in a netlist the specification calls plain |

## Review points above the bound

A review draw of unseen points (random, its own seed, an independent deck and Magic
extraction) on the hd and hdll tt and epSS samples found these fifteen values above the
point bound; sign-off checks each point at every corner (`wacor/signoff/offgrid_points.py`).
Each is a falling output in a table of a cell now left out; the values are sign-off's own
measurement in the run named.

| figure | target | measured | why |
|---|---|---|---|
| Review point: sky130_fd_sc_hd nand3_1 A->Y (left out), cell_fall, tt, slew 0.9614 ns, load 0.00221 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.10812 ns vs direct 0.11412 ns: 1.05x the bound (the same point at all five corners: worst 1.82x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hd inv_8 A->Y (left out), cell_fall, tt, slew 0.8223 ns, load 0.00385 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library -0.00725 ns vs direct -0.00515 ns: 1.05x the bound (the same point at all five corners: worst 1.40x at epSS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hd inv_8 A->Y (left out), cell_fall, tt, slew 0.8069 ns, load 0.57649 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.45970 ns vs direct 0.49464 ns: 1.41x the bound (the same point at all five corners: worst 1.62x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hd a21oi_1 B1->Y (left out), cell_fall, tt, slew 0.7548 ns, load 0.00395 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.07909 ns vs direct 0.08329 ns: 1.01x the bound (the same point at all five corners: worst 1.84x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hd a21oi_1 B1->Y (left out), cell_fall, tt, slew 0.9348 ns, load 0.00845 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.13354 ns vs direct 0.14299 ns: 1.32x the bound (the same point at all five corners: worst 1.97x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hd inv_8 A->Y (left out), cell_fall, epSS, slew 0.8223 ns, load 0.00385 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.02388 ns vs direct 0.02669 ns: 1.40x the bound (the same point at all five corners: worst 1.40x at epSS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hd inv_8 A->Y (left out), cell_fall, epSS, slew 0.8069 ns, load 0.57649 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.53465 ns vs direct 0.56752 ns: 1.16x the bound (the same point at all five corners: worst 1.62x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hd a21oi_1 B1->Y (left out), cell_fall, epSS, slew 0.9348 ns, load 0.00845 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.18598 ns vs direct 0.19679 ns: 1.10x the bound (the same point at all five corners: worst 1.97x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y (left out), cell_fall, tt, slew 0.3937 ns, load 0.03532 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.06591 ns vs direct 0.07118 ns: 1.48x the bound (the same point at all five corners: worst 1.91x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y (left out), cell_fall, tt, slew 1.2168 ns, load 0.44505 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.42051 ns vs direct 0.45151 ns: 1.37x the bound (the same point at all five corners: worst 1.57x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y (left out), cell_fall, tt, slew 0.893 ns, load 0.25895 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.27696 ns vs direct 0.29280 ns: 1.08x the bound (the same point at all five corners: worst 1.26x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y (left out), cell_fall, epSS, slew 0.3937 ns, load 0.03532 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.08509 ns vs direct 0.09090 ns: 1.28x the bound (the same point at all five corners: worst 1.91x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y (left out), cell_fall, epSS, slew 1.2168 ns, load 0.44505 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.49506 ns vs direct 0.52710 ns: 1.22x the bound (the same point at all five corners: worst 1.57x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hdll a21oi_1 B1->Y group when (!A1&!A2) (left out), cell_fall, tt, slew 0.7936 ns, load 0.00136 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.04084 ns vs direct 0.04331 ns: 1.14x the bound (the same point at all five corners: worst 1.14x at tt); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |
| Review point: sky130_fd_sc_hdll o22ai_1 B1->Y group when (A1&A2&!B2) (left out), cell_fall, tt, slew 1.0264 ns, load 0.00125 pF | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.08525 ns vs direct 0.08980 ns: 1.01x the bound (the same point at all five corners: worst 1.94x at epFS); default job (100 dies, seed 1), commit 4920bd0 | Found by a review draw of unseen points (issue 15) and checked at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around it, so the error is the grid's (issue 17) |

## Not yet built

| figure | target | measured | why |
|---|---|---|---|
| Timing checks (setup, hold, min_pulse_width) of both flops held to the point bound at unseen points between their grid points, and their tables refined where they bend (issue 27; the last part of issue 17's item 1) | max(5 %, 2 ps), the specification's point bound (1.00 of it), at every corner, check, pin and state; a flop that misses left out | not judged: at their grid points they are (the reference's own search to 0.2 ps: worst share of the bound hd dfxtp_1 0.226–0.362, hdll sdfxtp_1 0.300–0.363 over the five corners; sign-off of the default job's characterisation at a02934d, 100 dies, seed 1, run at the commit that brought the search), but no constraint table is checked between its points and the adaptive index (wacor/char/refine.py) refines delay and transition tables only (combinational and CLK->Q). A review with an independent deck at d05a5c2 (issue 27's measurement) found at unseen points hd dfxtp_1 10 of 20 values above the bound at tt (worst setup rise at clock 0.103 / data 0.028 ns, library 60.6 ps vs direct 44.0 ps: 7.5x) and 9 of 20 at epFS (8.7x), hdll sdfxtp_1 5 of 20 at each (5.2x at epFS); built for it so far: OpenSTA's reading of the constraint tables at given slews (wacor/signoff/refs/refchecks.py, tests/test_refchecks.py) | The unseen points for constraint tables, their searches, the refinement of the 3-point constraint grid and the flops' leaving the library are not built. Cost is the obstacle: a constraint point is a search (1.98 core-s a point in the default job at b947d51, 33 times a delay point), and the review's dense lines put the dfxtp_1 tt setup table on the bound only after five added clock slews in 0.1–0.8 ns, so a refined constraint grid is several times the kit's 3x3 in every check and state; the reference's search at grid points already costs the default job's sign-off 499 s against 398 s without it |
| The adaptive table index on by default (issue 17): every written table refined where its own interpolation bends, so that every cell left out above for an off-grid miss is written again | every written arc within max(5 %, 2 ps), the specification's point bound, at its unseen points, at every corner of the default job, with `.ci/run` within 45 minutes on two cores | built and measured, not on: `refine = true` (job key; wacor/char/refine.py, rounds.py; tests/test_refine.py, test_refine_char.py, test_unseen.py). CI's job with it on (commit 7d25ca6, 50 dies, seed 1, two cores, nothing else simulating on them): sign-off PASS, 0 of 2,859 checks missed, nand3_1, a21oi_1, o22ai_1, mux2_1, xor2_1 and dfxtp_1 written (inv_8 left out for its kit-table median alone), off-grid worst 0.66 (tt) and 0.69 (epFS) of the bound; its pipeline 1,725 s (characterisation 1,468 s, of which 978 s the kit's grid and the first probes, 478 s the later rounds) against 631 s of characterisation without it (d26efd4, the same two cores), and the test phase then 1,137 s with 51 tests to adapt (adapted since): about 50 minutes in all | CI's 45 minutes: the rule's probes and added lines cost 1.4x the kit grid's characterisation core-seconds on CI's cells (1,933 of 3,327 core-s, commit 3f3b8f9 on eight cores); cutting it needs fewer probes (a screen from the grid's own second differences would have skipped 45 % of the first probes on CI's tables with none above the rule's fraction, measured offline on that run, not built) or a smaller CI sample |
| Planted faults as switches in the product: `wacor/liberty/faults.py` (`plant_fault`), `half_vds` in `wacor/stats/measure.py` and `mc.py` (VT without the Vds/2 term), `plant_mixup` and `mixup_sweep` in `wacor/signoff/twins.py` (and `twins_report.py`'s `main`, which plants), `with_wire=False` in `wacor/signoff/pathfiles.py` (the no-wire-cap fault), `single_check` in `wacor/signoff/mcmm.py`, `rerun_arcs` in `wacor/signoff/pathcheck.py` | 0 fault switches in `wacor/`: each planted bug a patch a test applies to a copy (issue 18) | 7 modules with a switch or test-only machinery (read at commit 47b841c) | Built before the rule; issue 18 moves them into `tests/` as patches on a copy. Not part of issue 15's change |
| Phase 2: Latin-hypercube statistical libraries (Zhang & Liou, "Worst-case analysis and statistical simulation of MOSFET devices based on parametric test data", Section 3.2) | statistical model sets from a Latin-hypercube sample of the 5 retained principal components (the default job's k), each set's nine parameters fitted and played back (1 % / 2 mV) and its Liberty proven as the corners' are | 0 sets built (not started) | Phase 2 of the brief; the first release's accuracy, speed, adaptive index, proof machinery and the kit's nominal come first (issues 15 to 19) |
| Phase 2: ring-oscillator delay-spread study (the same paper, Section 4) | the stage-delay spread of an inverter ring oscillator over the 100 Monte Carlo dies, against the Latin-hypercube sets and the 4 equal-probability corners | 0 rings simulated (not started) | Phase 2 of the brief, after the Latin-hypercube libraries it is compared with |
