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
| sky130_fd_sc_hd inv_8, extracted, left out of the library: median \|error\| against the kit's tt tables | 10 %, the specification's (extracted netlists) | 13.0 % over 196 points (median signed per table: cell_fall -15.1 %, rise_transition -13.1 %, fall_transition -10.1 %, cell_rise -9.0 %); default job (100 dies, seed 1), commit 4920bd0 | The model family, not the characterisation: the kit's own combined-family tt models through the same extracted netlist and decks give 5.3 %. Wacor's corners are built on the legacy family (it carries the kit's statistical parameters), whose nominal drives this cell's devices faster than the family the kit's tables came from. Meeting 10 % needs the legacy nominal brought to the combined family at these sizes (issue 19, the kit's nominal), which would move every corner |
| sky130_fd_sc_hdll inv_8, extracted, left out of the library: median \|error\| against the kit's tt tables | 10 %, the specification's (extracted netlists) | 14.7 % over 196 points (median signed per table: rise_transition -17.0 %, cell_fall -16.6 %, fall_transition -11.7 %, cell_rise -10.1 %); default job (100 dies, seed 1), commit 4920bd0 | The model family, not the characterisation: the kit's own combined-family tt models through the same extracted netlist and decks give 7.0 %. Wacor's corners are built on the legacy family (it carries the kit's statistical parameters), whose nominal drives this cell's devices faster than the family the kit's tables came from. Meeting 10 % needs the legacy nominal brought to the combined family at these sizes (issue 19, the kit's nominal), which would move every corner |
| sky130_fd_sc_hd dfxtp_1, plain netlist (never written; its extracted model is): median \|error\| against the kit's tt tables, CLK->Q and the timing checks | 25 %, the specification's (plain netlists) | CLK->Q 32.4 % over 196 points, our tables fast; timing checks (setup, hold, min_pulse_width, every point pooled) 31.5 %; the extracted model, written: CLK->Q 3.9 %; default job (100 dies, seed 1), commit 4920bd0 | The plain netlist has no wiring capacitance, and the flop's clock-to-output path runs through internal nodes (clock inverters, master and slave latches, the output inverter) that no output load dominates, so every internal stage is fast; the kit's own combined-family tt models through the same plain netlist give 24.8 % (CLK->Q) and 28.1 % (checks). Meeting 25 % needs wiring capacitance in a netlist the specification calls plain |
| sky130_fd_sc_hdll sdfxtp_1, plain netlist (never written; its extracted model is): median \|error\| against the kit's tt tables, CLK->Q and the timing checks | 25 %, the specification's (plain netlists) | CLK->Q 34.7 % over 784 points, our tables fast; timing checks (setup, hold, min_pulse_width, every point pooled) 23.9 %; the extracted model, written: CLK->Q 4.1 %; default job (100 dies, seed 1), commit 4920bd0 | The plain netlist has no wiring capacitance, and the flop's clock-to-output path runs through internal nodes (clock inverters, master and slave latches, the output inverter) that no output load dominates, so every internal stage is fast; the kit's own combined-family tt models through the same plain netlist give 26.7 % (CLK->Q) and 20.9 % (checks). Meeting 25 % needs wiring capacitance in a netlist the specification calls plain |

## Not yet built

| figure | target | measured | why |
|---|---|---|---|
| Timing checks (setup, hold, min_pulse_width) of both flops held to the point bound at unseen points between their grid points, and their tables refined where they bend (issue 27; the last part of issue 17's item 1) | max(5 %, 2 ps), the specification's point bound (1.00 of it), at every corner, check, pin and state; a flop that misses left out | not judged: at their grid points they are (the reference's own search to 0.2 ps: worst share of the bound hd dfxtp_1 0.226–0.362, hdll sdfxtp_1 0.300–0.363 over the five corners; sign-off of the default job's characterisation at a02934d, 100 dies, seed 1, run at the commit that brought the search), but no constraint table is checked between its points and the adaptive index (wacor/char/refine.py) refines delay and transition tables only (combinational and CLK->Q). A review with an independent deck at d05a5c2 (issue 27's measurement) found at unseen points hd dfxtp_1 10 of 20 values above the bound at tt (worst setup rise at clock 0.103 / data 0.028 ns, library 60.6 ps vs direct 44.0 ps: 7.5x) and 9 of 20 at epFS (8.7x), hdll sdfxtp_1 5 of 20 at each (5.2x at epFS); built for it so far: OpenSTA's reading of the constraint tables at given slews (wacor/signoff/refs/refchecks.py, tests/test_refchecks.py) | The unseen points for constraint tables, their searches, the refinement of the 3-point constraint grid and the flops' leaving the library are not built. Cost is the obstacle: a constraint point is a search (1.98 core-s a point in the default job at b947d51, 33 times a delay point), and the review's dense lines put the dfxtp_1 tt setup table on the bound only after five added clock slews in 0.1–0.8 ns, so a refined constraint grid is several times the kit's 3x3 in every check and state; the reference's search at grid points already costs the default job's sign-off 499 s against 398 s without it |
| Planted faults as switches in the product: `wacor/liberty/faults.py` (`plant_fault`), `half_vds` in `wacor/stats/measure.py` and `mc.py` (VT without the Vds/2 term), `plant_mixup` and `mixup_sweep` in `wacor/signoff/twins.py` (and `twins_report.py`'s `main`, which plants), `with_wire=False` in `wacor/signoff/pathfiles.py` (the no-wire-cap fault), `single_check` in `wacor/signoff/mcmm.py`, `rerun_arcs` in `wacor/signoff/pathcheck.py` | 0 fault switches in `wacor/`: each planted bug a patch a test applies to a copy (issue 18) | 7 modules with a switch or test-only machinery (read at commit 47b841c) | Built before the rule; issue 18 moves them into `tests/` as patches on a copy. Not part of issue 15's change |
| Phase 2: Latin-hypercube statistical libraries (Zhang & Liou, "Worst-case analysis and statistical simulation of MOSFET devices based on parametric test data", Section 3.2) | statistical model sets from a Latin-hypercube sample of the 5 retained principal components (the default job's k), each set's nine parameters fitted and played back (1 % / 2 mV) and its Liberty proven as the corners' are | 0 sets built (not started) | Phase 2 of the brief; the first release's accuracy, speed, adaptive index, proof machinery and the kit's nominal come first (issues 15 to 19) |
| Phase 2: ring-oscillator delay-spread study (the same paper, Section 4) | the stage-delay spread of an inverter ring oscillator over the 100 Monte Carlo dies, against the Latin-hypercube sets and the 4 equal-probability corners | 0 rings simulated (not started) | Phase 2 of the brief, after the Latin-hypercube libraries it is compared with |
