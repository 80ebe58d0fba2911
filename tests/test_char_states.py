"""Multi-state and non-unate arcs end to end: wacor.char's tables of a21oi_1 (B1: three
sensitising states) and xor2_1 (A and B: a positive_unate and a negative_unate group
each) against the independent reference (wacor.signoff.refs.reference, its own deck,
its own reading of the function and its own states), point by point, at
gates.point's bound. The reference takes the latest of a group's states as the
tables must; so char taking the earliest state, or one state only, or the two groups
of a non-unate pair the other way round, misses here by value (a21oi B1 cell_rise
differs by ~40 % between its states, xor2's two groups by more than the bound)."""
import pytest

from wacor.char import stage as char
from wacor.char.sources import ModelSource, include_line
from wacor.core import gates
from wacor.signoff.refs import reference

LIB = "sky130_fd_sc_hd"
A21OI, XOR2 = f"{LIB}__a21oi_1", f"{LIB}__xor2_1"
GRID = [0, 3]          # 2x2: the fastest input and the middle of the grid
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")



@pytest.fixture(scope="session")
def models(hd_models):
    """The nominal deck cut to hd's bins (conftest.hd_models): this module simulates
    hd's scope cells only, and the cut deck gives the full deck's results."""
    return hd_models

@pytest.fixture(scope="module")
def states_case(kit, models, tmp_path_factory):
    work = tmp_path_factory.mktemp("char_states")
    src = ModelSource("tt", include_line(models), models, "legacy")
    out = char.characterise([A21OI, XOR2], kit, LIB, [src], ["extracted"], GRID, work, 2)
    cells = {c.name: c for c in out[("tt", "extracted")]}
    nets = {c: work / "char" / "netlists" / LIB / f"{c}.extracted.sp" for c in cells}
    from wacor.liberty.kitlib import kit_liberty_path
    sim = reference.reference_simulator(models, nets, kit_liberty_path(kit, LIB),
                                        work / "ref", reference.functions_of_cells(
                                            list(cells.values())), n_workers=2)
    return cells, sim, work


def _agreement(cells, sim) -> list[gates.GateResult]:
    res = []
    for cell in cells.values():
        for arc in cell.arcs:
            pts = [(s, c) for s in arc.cell_rise.index_1 for c in arc.cell_rise.index_2]
            ref = sim(cell.name, arc, pts)
            for k, (s, c) in enumerate(pts):
                i, j = arc.cell_rise.index_1.index(s), arc.cell_rise.index_2.index(c)
                for t, want in zip(TABLES, ref[k]):
                    got = getattr(arc, t).values[i][j]
                    res.append(gates.point(got, want, f"{cell.name} {arc.related_pin}->"
                                           f"{arc.pin} {arc.timing_sense} {t} [{i},{j}]"))
    return res


def test_states_planned_and_kept(states_case):
    cells, _, _ = states_case
    b1 = next(a for a in cells[A21OI].arcs if a.related_pin == "B1")
    assert b1.states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    # measured: one PMOS of the A1/A2 pair on instead of both makes the rise slower
    assert b1.state_spread["cell_rise"] > 0.10
    xa = {a.timing_sense: a for a in cells[XOR2].arcs if a.related_pin == "A"}
    assert set(xa) == {"positive_unate", "negative_unate"}
    assert xa["positive_unate"].states == [{"B": 0}]
    assert xa["negative_unate"].states == [{"B": 1}]


def test_every_table_agrees_with_the_independent_reference(states_case):
    cells, sim, _ = states_case
    res = _agreement(cells, sim)
    misses = [str(r) for r in res if not r.ok]
    assert len(res) == (3 + 4) * 4 * 4 and not misses, misses   # 7 groups, 2x2, 4 tables


def test_the_earliest_state_would_miss(states_case, kit, models, monkeypatch):
    """char planted to write each table from the EARLIEST state (min taken for max):
    run again in the same folder (every point reused from disk), it misses by value on
    a21oi B1, the only group here with more than one state."""
    from wacor.char import combinational
    cells, sim, work = states_case
    latest = combinational.latest_of_states

    def earliest(per_state):
        neg = [{k: [[-v for v in row] for row in t] for k, t in st.items()}
               for st in per_state]
        tabs, rel, ns = latest(neg)
        return {k: [[-v for v in row] for row in t] for k, t in tabs.items()}, rel, ns

    monkeypatch.setattr(combinational, "latest_of_states", earliest)
    src = ModelSource("tt", include_line(models), models, "legacy")
    out = char.characterise([A21OI, XOR2], kit, LIB, [src], ["extracted"], GRID,
                            work, 2)
    bad = {c.name: c for c in out[("tt", "extracted")]}
    misses = [r for r in _agreement(bad, sim) if not r.ok]
    assert misses and all("B1->Y" in r.where for r in misses), [str(r) for r in misses]
    assert any("cell_rise" in r.where for r in misses)


def test_swapped_xor_groups_would_miss(states_case):
    cells, sim, _ = states_case
    import copy
    bad = copy.deepcopy(cells)
    xa = [a for a in bad[XOR2].arcs if a.related_pin == "A"]
    xa[0].timing_sense, xa[1].timing_sense = xa[1].timing_sense, xa[0].timing_sense
    xa[0].states, xa[1].states = xa[1].states, xa[0].states
    misses = [r for r in _agreement(bad, sim) if not r.ok]
    assert misses and all("A->X" in r.where for r in misses)


def test_reported_state_spread_agrees_with_independent_runs(states_case, kit, models):
    """The spread char reports for a21oi B1 (the largest (max - min) / max between its
    states over the characterised points) against the same figure from the reference's
    own edge runs of each state (its deck, its states), table by table."""
    from wacor.liberty.kitlib import kit_liberty_path
    from wacor.signoff.refs.reffunction import sensitising_states
    cells, _, work = states_case
    cell = cells[A21OI]
    arc = next(a for a in cell.arcs if a.related_pin == "B1")
    func = next(p.function for p in cell.pins if p.direction == "output")
    states = sensitising_states(func, "B1", ["A1", "A2", "B1"], "negative_unate")
    header = kit_liberty_path(kit, LIB)
    net = work / "char" / "netlists" / LIB / f"{A21OI}.extracted.sp"
    per_state = []
    for k, st in enumerate(states):
        rows = {}
        for s in arc.cell_rise.index_1:
            for c in arc.cell_rise.index_2:
                e = {edge: reference.simulate_edge(A21OI, net, models, "B1", "Y", st, edge, s,
                                                   c, header, work / "spread" / f"s{k}_{edge}"
                                                   f"_{s:g}_{c:g}") for edge in ("rise", "fall")}
                by = {r.out_edge: r for r in e.values()}
                rows[(s, c)] = {"cell_rise": by["rise"].delay_ns, "cell_fall": by["fall"].delay_ns,
                                "rise_transition": by["rise"].transition_ns,
                                "fall_transition": by["fall"].transition_ns}
        per_state.append(rows)
    for t in TABLES:
        ref = max((max(v) - min(v)) / max(v) for pt in per_state[0]
                  for v in [[st[pt][t] for st in per_state]])
        assert arc.state_spread[t] == pytest.approx(ref, abs=0.005), t
    assert arc.state_spread["cell_rise"] > 0.10      # the figure is not trivially zero
