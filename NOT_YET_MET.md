# Figures not yet met

The one list of figures Wacor does not yet meet. CI prints it on every run; no
release is cut while it holds a row.

| figure | target | measured | why |
|---|---|---|---|
| Off-grid interpolated delay/slew vs direct ngspice, x8 inverter arcs (every corner, worst point) | max(5 %, 2 ps) (brief) | default job (100 dies), worst point inv_8 A->Y cell_fall at slew 0.429 ns, load 0.154 pF at every corner: tt 1.64x the bound, epSS 1.49x, epFF 1.84x, epFS 1.89x, epSF 1.45x. Every nand3_1 point is within the brief's bound. Sign-off holds the class "x8 inverters" (inv_8) to max(10 %, 4 ps), twice the brief, the most it allows; every other arc to the brief's bound | Bilinear interpolation on the kit's geometric 7x7 grid: delay is not linear in input slew between 0.28 and 0.65 ns. OpenSTA equals our own bilinear reading of the table to < 0.1 % at every point (gated at max(5 %, 2 ps)), and the tables equal independent runs at grid points to ~1e-4 of the bound, so the error is the grid's. Meeting 5 % needs a finer slew index than the kit's, which the brief fixes. |
| Median \|error\| against the kit's tt tables per cell, x8 inverter (inv_8), extracted netlists | 10 % (brief) | default job, our tt: inv_8 13.0 % (cell_fall -15.1 %, rise_transition -13.1 %, fall_transition -10.1 %, cell_rise -9.0 % median signed); every other cell within 10 % (nand3_1 5.6 %, a21oi_1 4.8 %, o22ai_1 8.3 %, mux2_1 6.7 %, xor2_1 2.5 %). Sign-off holds the class "x8 inverters" to 20 %, twice the brief, the most it allows | The model family, not the characterisation: the kit's own combined-family tt models run through the same extracted inv_8 netlist and the same decks give 5.3 %. Wacor's corners are built on the legacy family (it carries the kit's statistical parameters), whose nominal drives this cell's devices faster than the family the kit's tables came from. Meeting 10 % needs the legacy nominal brought to the combined family at these sizes, which would move every corner. |
