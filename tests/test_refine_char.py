"""The adaptive index in the char stage (wacor.char.rounds) on a real cell: inv_8 on the
last two intervals of the kit's slew and load indices (grid positions 4, 5, 6), at tt,
extracted, where its falling delay bends most (the issue's inv_8 misses). Its refined
tables are held against the independent reference (wacor.signoff.refs.reference, its
own deck and measurement) at points no line or probe touched, within the
specification's point bound; a rerun reuses every point and writes the same bytes."""
from __future__ import annotations

import json
import math

import pytest

from wacor.char import stage as char
from wacor.char.extract import cell_netlist
from wacor.char.sources import ModelSource, include_line
from wacor.core import gates
from wacor.signoff import offgrid
from wacor.signoff.refs import reference

LIB = "sky130_fd_sc_hd"
INV8 = f"{LIB}__inv_8"
GRID = [4, 5, 6]


@pytest.fixture(scope="module")
def refined(kit, hd_models, tmp_path_factory):
    work = tmp_path_factory.mktemp("refine_char")
    src = ModelSource("tt", include_line(hd_models), hd_models, "legacy")
    out = char.characterise([INV8], kit, LIB, [src], ["extracted"], GRID, work, 2,
                            refine_written=True)
    (cell,) = out[("tt", "extracted")]
    return work, src, cell


def test_lines_are_added_between_the_kit_points_and_the_kit_points_stay(refined, kitlib):
    work, _, cell = refined
    slews, loads = kitlib.cells[INV8].grid()
    (arc,) = cell.arcs
    t = arc.cell_fall
    kit_s, kit_c = [slews[i] for i in GRID], [loads[i] for i in GRID]
    assert set(kit_s) <= set(t.index_1) and set(kit_c) <= set(t.index_2)
    added = [s for s in t.index_1 if s not in kit_s] + [c for c in t.index_2 if c not in kit_c]
    assert added, "inv_8's falling delay bends here: the rule must add lines"
    assert all(kit_s[0] < s < kit_s[-1] for s in t.index_1 if s not in kit_s)
    assert all(kit_c[0] < c < kit_c[-1] for c in t.index_2 if c not in kit_c)
    # each output edge's delay and transition share one grid (the edges their own)
    assert (arc.fall_transition.index_1, arc.fall_transition.index_2) == (t.index_1,
                                                                          t.index_2)
    r = arc.cell_rise
    assert (arc.rise_transition.index_1, arc.rise_transition.index_2) == (r.index_1,
                                                                          r.index_2)
    assert set(kit_s) <= set(r.index_1) and set(kit_c) <= set(r.index_2)
    # every probe (both edges' together) lies off the grid of the edge it probed
    assert arc.probes and all(not (p[0] in t.index_1 and p[1] in t.index_2)
                              or not (p[0] in r.index_1 and p[1] in r.index_2)
                              for p in arc.probes)
    rec = json.loads((work / "char" / "refine.json").read_text())
    units = {u["edge"]: u for u in rec["units"]}
    assert set(units) == {"rise", "fall"}
    assert units["fall"]["grid"] == [len(t.index_1), len(t.index_2)]
    assert units["rise"]["grid"] == [len(r.index_1), len(r.index_2)]
    assert all(u["unmet"] == [] for u in units.values())


def test_unseen_points_are_within_the_bound_against_the_independent_reference(
        refined, kit, kitlib, hd_models):
    """Sign-off's own unseen points for this grid (fixed fractions, placed off every
    line and probe), each read by bilinear interpolation of the written tables against
    the reference's direct run, both input edges."""
    work, _, cell = refined
    (arc,) = cell.arcs
    ((pts, _),) = offgrid._pair_points(cell, offgrid.OFFGRID_FRACTIONS, {}).values()
    pts = [(s, c) for s, c, _ in pts]
    net = cell_netlist(kit, LIB, INV8, "extracted", work / "ref_nets")
    worst = 0.0
    for k, (s, c) in enumerate(pts):
        for edge in ("rise", "fall"):
            r = reference.simulate_edge(
                cell=INV8, netlist=net.path, models=hd_models, related_pin="A",
                out_pin="Y", sides={}, in_edge=edge, slew_ns=s, load_pf=c,
                header=kitlib.header, work_dir=work / "ref" / f"{k}{edge}")
            out = r.out_edge
            for table, value in ((f"cell_{out}", r.delay_ns),
                                 (f"{out}_transition", r.transition_ns)):
                got = offgrid.bilinear(getattr(arc, table), s, c)
                share = gates.point(got, value, table).value
                assert math.isfinite(share)
                worst = max(worst, share)
    assert worst <= 1.0, worst


def test_a_rerun_reuses_every_point_and_writes_the_same_bytes(refined, kit, hd_models):
    work, src, _ = refined
    path = work / "char" / "tt" / "extracted" / "cells.json"
    before = path.read_bytes()
    char.characterise([INV8], kit, LIB, [src], ["extracted"], GRID, work, 2,
                      refine_written=True)
    assert path.read_bytes() == before
