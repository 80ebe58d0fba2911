"""Labels mean what they say at cell level (wacor.cellorder): each corner's delays on
its label's side of tt's, at every grid point where tt's delay exceeds 5 ps; and the
skew mislabel (epFS's models written under epSF) caught by those delays."""
from __future__ import annotations

import copy
import shutil
from pathlib import Path

import pytest

from cases import synthetic
from cases.liberty_cut import whole_sample
from wacor.core import gates
from wacor.core.config import load_config
from wacor.signoff import cellorder
from wacor.liberty.reader import read_back

LIB = "sky130_fd_sc_hd"
CORNERS = {f"ep{c}": c for c in load_config("ci").characterise}   # CI's sample
# the skews run in the default job (its committed samples), not in CI's sample
SAMPLES = Path(__file__).resolve().parents[1] / "samples"
SKEW, OTHER = "FS", "SF"


# --------------------------------------------------------------- the gate itself
@pytest.mark.parametrize("expect", [1, -1])
def test_order_gate_just_inside_and_just_past(expect):
    tt = 0.1
    inside = gates.corner_order(tt * (1 + expect * 1e-9), tt, expect, "x")
    assert inside.ok and 0 < inside.value < 2e-9
    on = gates.corner_order(tt, tt, expect, "x")                # equal is not "later"
    assert not on.ok and on.value == 0
    past = gates.corner_order(tt * (1 - expect * 1e-9), tt, expect, "x")
    assert not past.ok and -2e-9 < past.value < 0
    assert not gates.corner_order(float("nan"), tt, expect, "x").ok
    assert not gates.corner_order(tt, 0.0, expect, "x").ok
    with pytest.raises(ValueError):
        gates.corner_order(tt, tt, 0, "x")


@pytest.mark.parametrize("label,table,sense,want", [
    ("SS", "cell_rise", "negative_unate", 1), ("SS", "cell_fall", "positive_unate", 1),
    ("FF", "cell_fall", "non_unate", -1), ("FF", "cell_rise", "negative_unate", -1),
    # skews: a rising output of an inverting stage is PMOS-driven, a falling one NMOS
    ("FS", "cell_rise", "negative_unate", 1), ("FS", "cell_fall", "negative_unate", -1),
    ("SF", "cell_rise", "negative_unate", -1), ("SF", "cell_fall", "negative_unate", 1),
    # both devices on both edges of a multi-stage arc: no skew expectation
    ("FS", "cell_rise", "positive_unate", None), ("SF", "cell_fall", "non_unate", None),
    ("TT", "cell_rise", "negative_unate", None), ("TS", "cell_rise", "negative_unate", 1),
    ("TS", "cell_fall", "negative_unate", None),
])
def test_expected_sign(label, table, sense, want):
    assert cellorder.expected_sign(label, table, sense) == want


def test_bad_label_is_an_error():
    with pytest.raises(ValueError, match="two letters"):
        cellorder.expected_sign("epSS", "cell_rise", "negative_unate")


# ------------------------------------------------------ synthetic libraries
@pytest.fixture(scope="module")
def grids(kitlib):
    return {n: kitlib.cells[n].grid() for n in synthetic.CELLS}


def _scaled(cells, rise: float, fall: float):
    out = copy.deepcopy(cells)
    for c in out:
        for a in c.arcs:
            a.cell_rise.values = [[v * rise for v in r] for r in a.cell_rise.values]
            a.cell_fall.values = [[v * fall for v in r] for r in a.cell_fall.values]
    return out


@pytest.mark.parametrize("label,rise,fall", [
    ("SS", 1.01, 1.01), ("FF", 0.99, 0.99), ("FS", 1.01, 0.99), ("SF", 0.99, 1.01)])
def test_each_label_passes_its_own_move_and_misses_every_other(grids, label, rise, fall):
    tt = synthetic.cells(grids, corner="tt")
    ep = _scaled(tt, rise, fall)
    n_tables = 2 * sum(len(c.arcs) for c in tt)
    res = cellorder.check_order(label, "ep" + label, ep, tt)
    assert len(res) == n_tables and all(r.ok for r in res), [str(r) for r in res if not r.ok]
    assert all(r.value == pytest.approx(0.01, rel=1e-6) for r in res)
    for other in {"SS", "FF", "FS", "SF"} - {label}:
        bad = cellorder.check_order(other, "ep" + other, ep, tt)
        # the tables whose expected side differs miss, by the value (-1 %), no others
        wrong = [r for r in bad if not r.ok]
        n_diff = sum(1 for t in ("cell_rise", "cell_fall")
                     if cellorder.expected_sign(other, t, "negative_unate")
                     != cellorder.expected_sign(label, t, "negative_unate"))
        assert len(wrong) == n_diff * n_tables // 2
        assert all(r.value == pytest.approx(-0.01, rel=1e-6) for r in wrong)


def test_skews_are_not_checked_on_a_cell_with_a_non_inverting_arc(grids):
    """A cell with any positive_unate (or non_unate) arc has more than one stage: a
    skew says nothing about which device drives an edge of any of its arcs (mux2's
    S->X negative_unate group runs through an internal inverter), SS/FF still do."""
    tt = synthetic.cells(grids, corner="tt")
    for c in tt:
        c.arcs[0].timing_sense = "positive_unate"
    ep = _scaled(tt, 1.01, 0.99)
    assert cellorder.check_order("FS", "epFS", ep, tt) == []
    assert len(cellorder.check_order("SS", "epSS", _scaled(tt, 1.01, 1.01), tt)) == \
        2 * sum(len(c.arcs) for c in tt)
    assert cellorder.expected_sign("FS", "cell_rise", "negative_unate", False) is None
    assert cellorder.expected_sign("FS", "cell_rise", "negative_unate", True) == 1


def test_points_at_or_below_5ps_are_not_compared(grids):
    """One point moved the wrong way: caught when tt there is just above 5 ps, not
    when it is at 5 ps."""
    tt = synthetic.cells(grids, corner="tt")
    for at, caught in ((gates.ORDER_MIN_TT_DELAY_NS * (1 + 1e-6), True),
                       (gates.ORDER_MIN_TT_DELAY_NS, False)):
        t2 = copy.deepcopy(tt)
        t2[0].arcs[0].cell_fall.values[0][0] = at
        ep = _scaled(t2, 1.02, 1.02)
        ep[0].arcs[0].cell_fall.values[0][0] = at * 0.9          # earlier at SS
        res = cellorder.check_order("SS", "epSS", ep, t2)
        miss = [r for r in res if not r.ok]
        assert (len(miss) == 1) == caught, [str(r) for r in miss]
        if caught:
            assert "cell_fall" in miss[0].where and miss[0].value == pytest.approx(-0.1)


@pytest.mark.parametrize("ratio,compared", [
    (gates.ORDER_MIN_TRANSITION_RATIO * (1 + 1e-3), True),     # just inside: compared
    (gates.ORDER_MIN_TRANSITION_RATIO, True),                  # at the limit: compared
    (gates.ORDER_MIN_TRANSITION_RATIO * (1 - 1e-3), False)])   # just past: ramp-set
def test_only_points_whose_delay_the_drive_sets_are_compared(grids, ratio, compared):
    """One point moved the wrong way, with tt's output transition there set to `ratio`
    times the input slew: caught only where the drive sets the delay."""
    tt = synthetic.cells(grids, corner="tt")
    i, j = 3, 2
    a = tt[0].arcs[0]
    a.fall_transition.values[i][j] = ratio * a.cell_fall.index_1[i]
    ep = _scaled(tt, 1.02, 1.02)
    ep[0].arcs[0].cell_fall.values[i][j] = a.cell_fall.values[i][j] * 0.9   # earlier at SS
    miss = [r for r in cellorder.check_order("SS", "epSS", ep, tt) if not r.ok]
    assert (len(miss) == 1) == compared, [str(r) for r in miss]
    if compared:
        assert "cell_fall" in miss[0].where and miss[0].value == pytest.approx(-0.1)
    assert cellorder.drive_set(ratio * 0.2, 0.2) == compared


def test_a_cell_or_arc_missing_from_tt_is_an_error(grids):
    tt = synthetic.cells(grids, corner="tt")
    ep = _scaled(tt, 1.02, 1.02)
    with pytest.raises(ValueError, match="not in the tt library"):
        cellorder.check_order("SS", "epSS", ep, tt[:1])


# ---------------------------------------------------------- the CI run's libraries
def _lib(run, corner):
    """A corner's Liberty of a run folder; of the samples, every cell the default job
    characterised (the cells LEFT_OUT.toml keeps out merged in: their tables are the
    corner's own measurement, and the skew check needs single-stage cells)."""
    if run == SAMPLES:
        return whole_sample(LIB, corner)
    return run / "liberty" / f"{LIB}__{corner}_025C_1v80.lib"


@pytest.mark.parametrize("folder", ["liberty", "liberty/left_out"])
def test_every_written_corner_is_on_its_side_of_tt(ci_run, folder):
    """The CI run's libraries, written and left out (sign-off checks both: a label is
    the corner's): every delay table on its label's side of tt."""
    def lib(lc):
        return ci_run / folder / f"{LIB}__{lc}_025C_1v80.lib"
    libs = {lc: (lab, lib(lc)) for lc, lab in CORNERS.items()}
    res = cellorder.check_libraries(lib("tt"), libs)
    cells = read_back(lib("tt")).cells
    n_single = sum(len(c.arcs) for c in cells
                   if all(a.timing_sense == "negative_unate" for a in c.arcs))
    n_arcs = sum(len(c.arcs) for c in cells)
    # both delay tables of every arc at SS/FF; a skew only on the single-stage cells
    want = sum(2 * (n_arcs if lab in ("SS", "FF") else n_single) for lab in CORNERS.values())
    assert len(res) == want
    gates.require(res)
    if res:
        assert min(r.value for r in res) > 0


@pytest.mark.parametrize("skew", [SKEW, OTHER])
def test_planted_skew_mislabel_caught_by_delays(skew, tmp_path):
    """A skew corner's committed Liberty (the default job's epFS) written under the
    other skew's label (epSF), and the other way round. Caught on both edges of every
    single-stage arc by the value, the delay on the wrong side of tt's; under its own
    label it passes."""
    SKEW, OTHER = skew, skew[::-1]
    planted = tmp_path / f"{LIB}__ep{OTHER}_025C_1v80.lib"
    shutil.copy(_lib(SAMPLES, f"ep{SKEW}"), planted)
    res = cellorder.check_libraries(_lib(SAMPLES, "tt"), {f"ep{OTHER}": (OTHER, planted)})
    assert res and not any(r.ok for r in res), [str(r) for r in res if r.ok]
    assert all(r.value < 0 for r in res)
    tables = {r.where.split(" than tt")[0] for r in res}
    rise_side = "later" if OTHER == "FS" else "earlier"   # FS: the PMOS edge later
    fall_side = "earlier" if OTHER == "FS" else "later"
    assert any(f"A->Y cell_rise {rise_side}" in t for t in tables)
    assert any(f"A->Y cell_fall {fall_side}" in t for t in tables)
    with pytest.raises(gates.GateFailure, match=f"corner_order ep{OTHER}"):
        gates.require(res)
    good = cellorder.check_libraries(_lib(SAMPLES, "tt"),
                                     {f"ep{SKEW}": (SKEW, _lib(SAMPLES, f"ep{SKEW}"))})
    assert good and all(r.ok for r in good)
