# Figures not yet met

The one list of what Wacor does not yet meet or has not yet built; CI prints it on every
run, and no release is cut while it holds a row. Every limit here is the specification's
(`spec/accuracy.toml`); none is widened for a class of arcs or cells. A cell whose model
misses one is left out of all five corners' Liberty files of its library
(`LEFT_OUT.toml`); sign-off measures it again at every corner and fails when it passes,
so each row below stays true or CI goes red. Figures: the default job (100 dies, seed 1), commit 00ee29b (its sign-off: PASS, 0 of
8,103 checks missed, with this list); CI's job (commit dd76c20, 50 dies) measured the
same tt values.

## Cells left out of the written libraries

Written: `sky130_fd_sc_hd` mux2_1 and dfxtp_1; `sky130_fd_sc_hdll` mux2_1 and sdfxtp_1.

| figure | target | measured | why |
|---|---|---|---|
| sky130_fd_sc_hd nand3_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 1.08, epSS 0.92, epFF 1.56, epFS 1.98, epSF 0.80; worst 1.976 at epFS, A->Y cell_fall, slew 0.988 ns, load 2.07 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hd inv_8, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 1.64, epSS 1.78, epFF 1.84, epFS 1.90, epSF 1.49; worst 1.895 at epFS, A->Y cell_fall, slew 0.429 ns, load 153.5 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index (steps of 2.3x): the delay bends between grid slews (the input alone drives the switching device) and the table reads it low mid-interval; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hd a21oi_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 2.28, epSS 1.38, epFF 1.79, epFS 2.15, epSF 1.11; worst 2.279 at tt, B1->Y cell_fall, slew 0.988 ns, load 1.74 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hd o22ai_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 1.07, epFF 1.79, epFS 2.20 (epSS and epSF within the bound); worst 2.202 at epFS, B2->Y cell_fall, slew 0.988 ns, load 1.74 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hd xor2_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 1.01, epFF 1.52, epFS 1.87 (epSS and epSF within the bound); worst 1.868 at epFS, B->X cell_fall (negative_unate group), slew 0.988 ns, load 1.76 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hdll nand3_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 0.97, epFF 1.33, epFS 1.47 (epSS and epSF within the bound); worst 1.471 at epFS, A->Y cell_fall, slew 0.988 ns, load 1.88 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hdll inv_8, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 1.52, epSS 1.59, epFF 1.84, epFS 1.91, epSF 1.44; worst 1.912 at epFS, A->Y cell_fall at the review point slew 0.394 ns, load 35.3 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index (steps of 2.3x): the delay bends between grid slews (the input alone drives the switching device) and the table reads it low mid-interval; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hdll a21oi_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 1.87, epSS 1.15, epFF 1.65, epFS 1.81, epSF 1.02; worst 1.874 at tt, B1->Y cell_fall, group when (!A1&A2), slew 0.988 ns, load 1.57 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hdll o22ai_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 1.35, epSS 0.96, epFF 1.81, epFS 1.99, epSF 0.87; worst 1.992 at epFS, B2->Y cell_fall, group when (!A1&A2&!B1), slew 0.988 ns, load 1.55 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hdll xor2_1, extracted, left out of the library: OpenSTA's delay and slew from the written tables against direct ngspice runs of the independent reference at unseen points, worst point | max(5 %, 2 ps), the specification's point bound (1.00 of it) | share of the bound, worst point per corner: tt 0.89, epFF 1.24, epFS 1.36 (epSS and epSF within the bound); worst 1.360 at epFS, B->X cell_fall, group when (A), slew 0.988 ns, load 1.58 fF; default job (100 dies, seed 1), commit 00ee29b | Bilinear interpolation on the kit's 7-point slew index: the falling delay bows between the last two grid slews (0.651 and 1.5 ns, 2.3x apart) and the table reads it low; at its grid points the table equals direct runs (the reference: under 1e-3 of the bound). Needs index points where the table bends (issue 17, the adaptive index); out of all five corners' files of the library until it passes |
| sky130_fd_sc_hd inv_8, extracted, left out of the library: median \|error\| against the kit's tt tables | 10 %, the specification's (extracted netlists) | 13.0 % over 196 points (median signed: cell_fall -15.1 %, rise_transition -13.1 %, fall_transition -10.1 %, cell_rise -9.0 %); default job (100 dies, seed 1), commit 00ee29b | The model family, not the characterisation: the kit's own combined-family tt models through the same extracted netlist and decks give 5.3 %. Wacor's corners are built on the legacy family (it carries the kit's statistical parameters), whose nominal drives this cell's devices faster than the family the kit's tables came from. Meeting 10 % needs the legacy nominal brought to the combined family at these sizes (issue 19, the kit's nominal), which would move every corner |
| sky130_fd_sc_hdll inv_8, extracted, left out of the library: median \|error\| against the kit's tt tables | 10 %, the specification's (extracted netlists) | 14.7 % over 196 points; default job (100 dies, seed 1), commit 00ee29b | The model family, not the characterisation: the kit's own combined-family tt models through the same extracted netlist and decks give 7.0 %. Wacor's corners are built on the legacy family (it carries the kit's statistical parameters), whose nominal drives this cell's devices faster than the family the kit's tables came from. Meeting 10 % needs the legacy nominal brought to the combined family at these sizes (issue 19, the kit's nominal), which would move every corner |
| sky130_fd_sc_hd dfxtp_1, plain netlist (never written; its extracted model is): median \|error\| against the kit's tt tables, CLK->Q and the timing checks | 25 %, the specification's (plain netlists) | CLK->Q 32.4 % over 196 points (cell_rise 33 %, cell_fall 41 %, fall_transition 26 %, rise_transition 7 %; our tables fast); timing checks (setup, hold, min_pulse_width, every point pooled) 31.5 %; the extracted model, written: CLK->Q 3.9 %, checks 9.4 %; default job (100 dies, seed 1), commit 00ee29b | The plain netlist has no wiring capacitance, and the flop's clock-to-output path runs through internal nodes (clock inverters, master and slave latches, the output inverter) that no output load dominates, so every internal stage is fast; the kit's own combined-family tt models through the same plain netlist give 24.8 % (CLK->Q) and 28.1 % (checks). Meeting 25 % needs wiring capacitance in a netlist the specification calls plain |
| sky130_fd_sc_hdll sdfxtp_1, plain netlist (never written; its extracted model is): median \|error\| against the kit's tt tables, CLK->Q | 25 %, the specification's (plain netlists) | CLK->Q 34.7 % over 784 points; its timing checks 23.9 % (within 25 %); the extracted model, written: CLK->Q 4.1 %, checks 7.7 %; default job (100 dies, seed 1), commit 00ee29b | The plain netlist has no wiring capacitance, and the flop's clock-to-output path runs through internal nodes (clock inverters, master and slave latches, the output inverter) that no output load dominates, so every internal stage is fast; the kit's own combined-family tt models through the same plain netlist give 26.7 % (CLK->Q). Meeting 25 % needs wiring capacitance in a netlist the specification calls plain |

## Review points above the bound

A review draw of unseen points (random, its own seed, an independent deck and Magic
extraction) on the hd and hdll tt and epSS samples found these fifteen values above the
point bound. Sign-off checks each point at every corner (`wacor/signoff/offgrid_points.py`);
the values are sign-off's own measurement. Each is a falling output of a cell now left out.

| figure | target | measured | why |
|---|---|---|---|
| Review point: sky130_fd_sc_hd nand3_1 A->Y, the pair (hd: no `when`), cell_fall, tt, slew 0.9614 ns, load 0.00221 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.10812 ns vs direct 0.11412 ns: 1.05x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hd inv_8 A->Y, the pair (hd: no `when`), cell_fall, tt, slew 0.8223 ns, load 0.00385 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library -0.00725 ns vs direct -0.00515 ns: 1.05x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hd inv_8 A->Y, the pair (hd: no `when`), cell_fall, tt, slew 0.8069 ns, load 0.57649 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.45970 ns vs direct 0.49464 ns: 1.41x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hd a21oi_1 B1->Y, the pair (hd: no `when`), cell_fall, tt, slew 0.7548 ns, load 0.00395 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.07909 ns vs direct 0.08329 ns: 1.01x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hd a21oi_1 B1->Y, the pair (hd: no `when`), cell_fall, tt, slew 0.9348 ns, load 0.00845 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.13354 ns vs direct 0.14299 ns: 1.32x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hd inv_8 A->Y, the pair (hd: no `when`), cell_fall, epSS, slew 0.8223 ns, load 0.00385 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.02388 ns vs direct 0.02669 ns: 1.40x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hd inv_8 A->Y, the pair (hd: no `when`), cell_fall, epSS, slew 0.8069 ns, load 0.57649 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.53465 ns vs direct 0.56752 ns: 1.16x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hd a21oi_1 B1->Y, the pair (hd: no `when`), cell_fall, epSS, slew 0.9348 ns, load 0.00845 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.18598 ns vs direct 0.19679 ns: 1.10x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y, the pair as OpenSTA combines its groups, cell_fall, tt, slew 0.3937 ns, load 0.03532 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.06591 ns vs direct 0.07118 ns: 1.48x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y, the pair as OpenSTA combines its groups, cell_fall, tt, slew 1.2168 ns, load 0.44505 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.42051 ns vs direct 0.45151 ns: 1.37x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y, the pair as OpenSTA combines its groups, cell_fall, tt, slew 0.893 ns, load 0.25895 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.27696 ns vs direct 0.29280 ns: 1.08x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y, the pair as OpenSTA combines its groups, cell_fall, epSS, slew 0.3937 ns, load 0.03532 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.08509 ns vs direct 0.09090 ns: 1.28x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hdll inv_8 A->Y, the pair as OpenSTA combines its groups, cell_fall, epSS, slew 1.2168 ns, load 0.44505 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.49506 ns vs direct 0.52710 ns: 1.22x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hdll a21oi_1 B1->Y, group when (!A1&!A2), cell_fall, tt, slew 0.7936 ns, load 0.00136 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.04084 ns vs direct 0.04331 ns: 1.14x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |
| Review point: sky130_fd_sc_hdll o22ai_1 B1->Y, group when (A1&A2&!B2), cell_fall, tt, slew 1.0264 ns, load 0.00125 pF (the cell left out) | max(5 %, 2 ps), the specification's point bound (1.00 of it) | library 0.08525 ns vs direct 0.08980 ns: 1.01x the bound; default job (100 dies, seed 1), commit 00ee29b | Found by a review draw of unseen points (issue 15) and checked by sign-off at every corner since, on the left-out cell's tables; the table equals direct runs at the four grid points around the point, so the error is the grid's (issue 17, the adaptive index) |

## Not yet built

| figure | target | measured | why |
|---|---|---|---|
| Phase 2: Latin-hypercube statistical libraries (Zhang & Liou, "Worst-case analysis and statistical simulation of MOSFET devices based on parametric test data", Section 3.2) | model sets from a Latin-hypercube sample of the retained principal components (k = 5 in the default job), each set's nine parameters fitted and played back (1 % / 2 mV) and its Liberty proven as the corners' are | 0 sets built (not started) | Phase 2 of the brief; the first release's accuracy, speed, adaptive index, proof machinery and the kit's nominal come first (issues 15 to 19) |
| Phase 2: ring-oscillator delay-spread study (the same paper, Section 4) | the stage-delay spread of an inverter ring oscillator over the 100 Monte Carlo dies, against the Latin-hypercube sets and the 4 equal-probability corners | 0 rings simulated (not started) | Phase 2 of the brief, after the Latin-hypercube libraries it is compared with |
