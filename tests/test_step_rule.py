"""The characterisation's maximum time step (wacor/char/runner.py max_step_s, and
wacor/char/clocked.py clk_q_trial's): a point's first settling window over 2000 (a
flop's CLK->Q trial: over 1000), at least 1 ps, instead of 1 ps everywhere. Each value it
gives is held to the same point simulated with a 0.25 ps step everywhere (1 ps errs
0.01-0.02 ps from 0.1 ps on these points, 0.25 ps less), within the step's budget:
max(0.1 %, 0.1 ps), a fiftieth of the specification's relative term and a twentieth
of its absolute one (max(5 %, 2 ps)). The points are those where the rule's step is
largest: the smallest input slew at the largest load (hd inv_8 A, nand3_1 A, and
dfxtp_1's CLK->Q), with the largest slew at the largest load beside them (not for
the flop). A rule
twenty times coarser must miss the budget on the same points (the test can fail)."""
from __future__ import annotations

import math

import pytest

from wacor.char import clocked, flop, runner
from wacor.char.extract import cell_netlist
from wacor.char.flopcell import plan_flop
from wacor.char.sources import ModelSource, include_line
from wacor.char.stage import simulate_arc_points
from wacor.char.waveform import Thresholds
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library

LIB = "sky130_fd_sc_hd"
INV8, NAND3, DFF = f"{LIB}__inv_8", f"{LIB}__nand3_1", f"{LIB}__dfxtp_1"
BUDGET_PCT, BUDGET_PS = 0.1, 0.1
FINE_S = 0.25e-12


@pytest.fixture(scope="session")
def models(hd_models):
    return hd_models


@pytest.fixture(scope="module")
def lib(kit):
    return read_kit_library(kit_liberty_path(kit, LIB), [INV8, NAND3, DFF])


def _misses(got, ref) -> list[str]:
    """Each value outside max(BUDGET_PCT %, BUDGET_PS) of the fine run's (ns); a value
    that is not finite, or a missing one, misses."""
    out = [] if len(got) == len(ref) else [f"{len(got)} values against {len(ref)}"]
    for k, (a, b) in enumerate(zip(got, ref)):
        if not (math.isfinite(a) and math.isfinite(b)) or \
                abs(a - b) * 1e3 > max(BUDGET_PCT / 100 * abs(b) * 1e3, BUDGET_PS):
            out.append(f"value {k}: {a:.6f} vs {b:.6f} ns ({(a - b) * 1e3:+.3f} ps)")
    return out


def _comb(lib, cell, models, work):
    kc = lib.cells[cell]
    slews, loads = kc.grid()
    arc = [t for t in kc.timings if t.related_pin == "A"][0]
    pts = [(slews[0], loads[-1]), (slews[-1], loads[-1])]
    return [v for row in simulate_arc_points(cell, arc, pts, models, "extracted", work,
                                             lib.header)
            for v in row]


# the budget's own edges (no ngspice): 1 ns, where 0.1 % (1 ps) is the larger term, and
# 50 ps, where 0.1 ps is; each just inside and just past, above and below
@pytest.mark.parametrize("ref_ns, dev_ps, miss", [
    (1.0, 0.99, False), (1.0, 1.01, True), (1.0, -0.99, False), (1.0, -1.01, True),
    (0.05, 0.099, False), (0.05, 0.101, True), (0.05, -0.099, False), (0.05, -0.101, True)])
def test_the_budget_at_its_edges(ref_ns, dev_ps, miss):
    others = [0.2, 0.3]           # values that agree: one item alone decides
    got = [0.2, ref_ns + dev_ps * 1e-3, 0.3]
    assert bool(_misses(got, [0.2, ref_ns, 0.3])) is miss
    assert not _misses(others, others)


@pytest.mark.parametrize("got", [[0.2, math.nan], [0.2, math.inf], [0.2]])
def test_a_garbled_or_missing_value_misses(got):
    assert _misses(got, [0.2, 0.3])


@pytest.fixture(scope="module")
def fine(lib, models, tmp_path_factory):
    """Each combinational cell's values at FINE_S everywhere (computed once)."""
    got = {}
    with pytest.MonkeyPatch.context() as m:
        _fine(m)
        for cell in (INV8, NAND3):
            got[cell] = _comb(lib, cell, models, tmp_path_factory.mktemp("fine"))
    return got


def _fine(monkeypatch):
    monkeypatch.setattr(runner, "TSTEP_S", FINE_S)
    monkeypatch.setattr(runner, "STEPS_PER_WINDOW", 1e15)
    monkeypatch.setattr(clocked, "TSTEP_S", FINE_S)
    monkeypatch.setattr(clocked, "STEPS_PER_WINDOW", 1e15)


@pytest.mark.parametrize("cell", [INV8, NAND3])
def test_combinational_points_within_the_step_budget(lib, models, tmp_path, fine, cell):
    got = _comb(lib, cell, models, tmp_path / "rule")
    ref = fine[cell]
    # the rule is in force at these points: its step is above 1 ps at the largest load
    decks = list((tmp_path / "rule").rglob("deck.sp"))
    steps = [float(l.split()[1]) for d in decks for l in d.read_text().splitlines()
             if l.startswith("tran ")]
    assert max(steps) > 2e-12, steps
    assert len(got) == len(ref) == 8      # 2 points x (delay, transition) x 2 edges
    assert not _misses(got, ref), _misses(got, ref)


def test_a_coarser_rule_misses_the_budget(lib, models, tmp_path, monkeypatch, fine):
    """STEPS_PER_WINDOW 100 (20x coarser): the same comparison must fail."""
    monkeypatch.setattr(runner, "STEPS_PER_WINDOW", 100)
    got = _comb(lib, INV8, models, tmp_path / "coarse")
    assert _misses(got, fine[INV8])


def _clk_q(kit, lib, models, work) -> list[float]:
    src = ModelSource("tt", include_line(models), models, "legacy")
    net = cell_netlist(kit, LIB, DFF, "extracted", work / "nets")
    plan = plan_flop(src, "extracted", DFF, net, lib.cells[DFF],
                     Thresholds.from_header(lib.header), [0, 6], [0], work)
    out = []
    for task in plan.clk_q:
        # the smallest clock slew at the largest load: the rule's largest step there
        pts = [(s, c) for s, c in task.points
               if c == max(c2 for _, c2 in task.points) and s == min(s2 for s2, _ in task.points)]
        task.points = pts
        for r in task.run():
            out += [r.clk_q_ns, r.q_transition_ns]
    return out


def test_clk_to_q_points_within_the_step_budget(kit, lib, models, tmp_path, monkeypatch):
    got = _clk_q(kit, lib, models, tmp_path / "rule")
    with monkeypatch.context() as m:
        _fine(m)
        ref = _clk_q(kit, lib, models, tmp_path / "fine")
    assert len(got) == len(ref) == 4      # Q rise and fall x (delay, transition)
    assert not _misses(got, ref), _misses(got, ref)
    steps = [float(l.split()[1]) for d in (tmp_path / "rule").rglob("deck.sp")
             for l in d.read_text().splitlines() if l.startswith("tran ")]
    assert max(steps) > 2e-12, steps
    assert flop.TSTEP_S == 1e-12
