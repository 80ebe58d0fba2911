"""The char stage against independent simulations, planted faults and its own rules.

The reference is wacor.signoff.refs.reference (decks wacor/signoff/refs/decks/ref_edge.sp and
ref_edge_point.sp, points batched by wacor.signoff.refs.refbatch): a PWL edge with explicit
corner times, ngspice's meas, the output edge from
the measured levels and side inputs from its own function evaluator. Nothing of
wacor.char's deck, stimulus, measurement or function parser is used for it.
"""
from __future__ import annotations

import dataclasses
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from cases import synthetic
from wacor.signoff.refs import reference
from wacor.core import gates, records
from wacor.char import stage as char
from wacor.char import sources as char_sources
from wacor.char import runner as char_runner
from wacor.char import arcs as char_arcs
from wacor.char.common import CharError
from wacor.core.errors import StageOutputError
from wacor.char.sources import ModelSource, include_line
from wacor.char.waveform import MeasureError, Thresholds, measure_edge
from wacor.char.functions import parse_function
from wacor.char.arcs import sensitising_states, side_inputs_for
from wacor.char.stage import simulate_arc_points
from wacor.core.config import Config
from wacor.char.extract import cell_netlist, read_netlist
from wacor.liberty.writer import MIN_TRANSITION_NS, LibertyWriteError, write_liberty
from wacor.core.kit import NoKit, open_kit
from wacor.liberty.kitlib import KitCell, KitPin
from wacor.core.spice import SpiceError

LIB = "sky130_fd_sc_hd"
NAND3, INV8 = f"{LIB}__nand3_1", f"{LIB}__inv_8"
GRID = [0, 6]          # a 2x2 corner subset of each 7x7 grid: smallest and largest

# side-input levels written by hand from the cells' logic (nand3: the others at 1)
HAND_SIDES = {
    (NAND3, "A"): {"B": 1, "C": 1},
    (NAND3, "B"): {"A": 1, "C": 1},
    (NAND3, "C"): {"A": 1, "B": 1},
    (INV8, "A"): {},
}




@pytest.fixture(scope="session")
def models(hd_models):
    """The nominal deck cut to hd's bins (conftest.hd_models): this module simulates
    hd's scope cells only, and the cut deck gives the full deck's results."""
    return hd_models

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("char")



@pytest.fixture(scope="module")
def combined(kit, work):
    return char_sources.build_kit_combined_deck(kit, work / "kit_tt")


# two (netlist kind, model family) cases: the legacy tt deck on extracted netlists and
# the kit's combined tt models on plain netlists
CASES_KF = [("extracted", "tt"), ("plain", "kit_tt")]


@pytest.fixture(scope="module", params=CASES_KF, ids=[f"{k}-{f}" for k, f in CASES_KF])
def case(request, kit, work, models, combined):
    kind, family = request.param
    mfile = models if family == "tt" else combined
    src = ModelSource(family, include_line(mfile), mfile, "legacy" if family == "tt"
                      else "combined")
    out = char.characterise([NAND3, INV8], kit, LIB, [src], [kind], GRID, work, 2)
    return {"kind": kind, "family": family, "models": mfile, "source": src,
            "chars": {c.name: c for c in out[(family, kind)]}}


@pytest.fixture(scope="module")
def chars(case):
    return case["chars"]


def test_unknown_kit_is_nokit():
    with pytest.raises(NoKit):
        open_kit("nokit")


# ------------------------------------------------------------------ the independent reference
def _meas(out: str) -> dict[str, float]:
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return vals


@pytest.fixture(scope="module")
def independent(kit, kitlib, work, case):
    """wacor.signoff.refs.reference at every characterised point of every arc, both input edges
    (its own side inputs from the function; output edges from the measured levels)."""
    h = kitlib.header
    chars, models, kind = case["chars"], case["models"], case["kind"]
    tag = f"{kind}_{case['family']}"
    jobs = []
    for name, cc in chars.items():
        net = cell_netlist(kit, LIB, name, kind, work / "char" / "netlists" / LIB)
        func = next(p.function for p in cc.pins if p.direction == "output")
        inputs = [p.name for p in cc.pins if p.direction == "input"]
        for arc in cc.arcs:
            sides = reference.side_inputs(func, arc.related_pin, inputs)
            t = arc.cell_rise
            for i, s in enumerate(t.index_1):
                for j, c in enumerate(t.index_2):
                    for edge in ("rise", "fall"):
                        jobs.append(((name, arc.related_pin, arc.pin, i, j, edge), dict(
                            cell=name, netlist=net.path, models=models,
                            related_pin=arc.related_pin, out_pin=arc.pin, sides=sides,
                            in_edge=edge, slew_ns=s, load_pf=c, header=h,
                            work_dir=work / "indep" / tag / f"{name}_{arc.related_pin}_{i}{j}{edge}")))
    with ThreadPoolExecutor(max_workers=2) as pool:
        res = list(pool.map(lambda j: reference.simulate_edge(**j[1]), jobs))
    return {k: r for (k, _), r in zip(jobs, res)}


def _allowed(ref: float) -> float:
    return max(gates.POINT_REL_TOL * abs(ref), gates.POINT_ABS_TOL_NS)


def test_tables_agree_with_independent_runs(chars, independent):
    misses = []
    n = 0
    worst = 0.0
    for name, cc in chars.items():
        for arc in cc.arcs:
            for i, s in enumerate(arc.cell_rise.index_1):
                for j, c in enumerate(arc.cell_rise.index_2):
                    for edge in ("rise", "fall"):
                        ind = independent[(name, arc.related_pin, arc.pin, i, j, edge)]
                        oe = ind.out_edge
                        for table, ref in ((f"cell_{oe}", ind.delay_ns),
                                           (f"{oe}_transition", ind.transition_ns)):
                            val = getattr(arc, table).values[i][j]
                            r = gates.point(val, ref, f"{name} {arc.related_pin} {table} "
                                                      f"s={s} c={c}")
                            n += 1
                            worst = max(worst, r.value)
                            if not r.ok:
                                misses.append(f"{r} ours {val:.5g} ref {ref:.5g}")
    assert n == 4 * 4 * 4          # 4 arcs x 4 points x (delay, slew) x 2 edges
    print(f"worst point error / allowed: {worst:.2e}")
    assert not misses, "\n".join(misses)


def test_the_comparison_would_catch_a_swap(chars, independent):
    """On every arc some point has rise and fall apart by more than the tolerance, so a
    rise/fall swap there could not pass the comparison above."""
    for name, cc in chars.items():
        for arc in cc.arcs:
            caught = False
            for i in range(2):
                for j in range(2):
                    for kind in ("cell", "transition"):
                        if kind == "cell":
                            r, f = arc.cell_rise.values[i][j], arc.cell_fall.values[i][j]
                        else:
                            r, f = (arc.rise_transition.values[i][j],
                                    arc.fall_transition.values[i][j])
                        if abs(r - f) > _allowed(r) and abs(r - f) > _allowed(f):
                            caught = True
            assert caught, f"{name} {arc.related_pin}: rise/fall too close to test a swap"


def test_sense_and_side_inputs(chars, independent, kitlib):
    vdd = kitlib.header.vdd_v
    for name, cc in chars.items():
        func = next(p.function for p in cc.pins if p.direction == "output")
        inputs = [p.name for p in cc.pins if p.direction == "input"]
        for arc in cc.arcs:
            assert arc.states == [HAND_SIDES[(name, arc.related_pin)]]
            for i in range(2):
                for j in range(2):
                    rise = independent[(name, arc.related_pin, arc.pin, i, j, "rise")]
                    fall = independent[(name, arc.related_pin, arc.pin, i, j, "fall")]
                    # independent: input rising drives the output from high to low
                    # (within the reference's own start and settle bands of the rails)
                    hi, lo = vdd * (1 - reference.START_FRAC), vdd * reference.SETTLE_FRAC
                    assert rise.out_first_v > hi and rise.out_last_v < lo
                    assert fall.out_first_v < vdd - hi and fall.out_last_v > vdd - lo
                    # char's sense is the one the reference measures
                    assert arc.timing_sense == reference.sense_of(rise.out_edge, fall.out_edge)
            assert arc.timing_sense == "negative_unate"
            assert arc.when == ""


def test_input_capacitance_agrees_with_independent_charge(chars, independent):
    for name, cc in chars.items():
        for pin in cc.pins:
            if pin.direction != "input":
                continue
            ref = [independent[(name, pin.name, cc.arcs[0].pin, 0, 0, e)].cap_pf
                   for e in ("rise", "fall")]
            ref_c = sum(ref) / 2
            assert ref_c > 0
            r = gates.capacitance(pin.capacitance_pf, ref_c, f"{name}/{pin.name}")
            assert r.ok, (str(r), ref)


def _gate_area_um2(kit, work, cell: str, kind: str, pin: str) -> float:
    """Sum of W*L over the transistors whose gate is `pin`, from the simulated netlist."""
    net = cell_netlist(kit, LIB, cell, kind, work / "char" / "netlists" / LIB)
    return sum(d.w_um * d.l_um for d in net.devices if d.g == pin)


def test_input_capacitance_scales_with_gate_area(kit, work, case, chars):
    """Physics: inv_8's A drives eight of the NMOS/PMOS pairs nand3_1's A drives (same
    devices, oxide and length), so its capacitance is the gate-area ratio (8) times
    nand3_1's, within gates.CAP_REL_TOL (the extracted wiring moves it ~4 %). A
    factor of 2 (or 1000) on either cell is far outside."""
    area = {n: _gate_area_um2(kit, work, n, case["kind"], "A") for n in (NAND3, INV8)}
    assert area[INV8] / area[NAND3] == pytest.approx(8.0, rel=1e-12)
    cap = {n: next(p.capacitance_pf for p in chars[n].pins if p.name == "A")
           for n in (NAND3, INV8)}
    r = gates.capacitance(cap[INV8] / cap[NAND3], area[INV8] / area[NAND3],
                          "inv_8/A over nand3_1/A vs gate-area ratio")
    assert r.ok, (str(r), cap, area)


def test_grid_subset_indices_are_the_kits(case, chars, kitlib):
    for name, cc in chars.items():
        slews, loads = kitlib.cells[name].grid()
        for arc in cc.arcs:
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                t = getattr(arc, k)
                assert t.index_1 == [slews[i] for i in GRID]
                assert t.index_2 == [loads[i] for i in GRID]
                assert len(t.values) == 2 and all(len(r) == 2 for r in t.values)
                if k.endswith("transition"):
                    assert all(v > 0 for r in t.values for v in r)
        assert cc.netlist_kind == case["kind"] and cc.corner == case["family"]


def test_results_resume_from_disk(kit, work, case, chars, monkeypatch):
    """A second run reads every point back and starts no ngspice."""
    def no_run(*a, **k):
        raise AssertionError("ngspice started although every point is on disk")
    monkeypatch.setattr(char_runner, "run_ngspice", no_run)
    again = char.characterise([NAND3, INV8], kit, LIB, [case["source"]], [case["kind"]], GRID,
                              work, 2)
    for cc in again[(case["family"], case["kind"])]:
        assert cc.arcs[0].cell_fall.values == chars[cc.name].arcs[0].cell_fall.values


# ------------------------------------------------------------------ planted faults at the gate
# nand3_1 through wacor.char with the kit's combined tt models (they take any length:
# the legacy cards have no bin at W = 0.65 um, L = 0.30 um), its Liberty written with
# the kit header, and that Liberty held by sign-off's reference gate
# (refs.reference.check_liberty: the same models, the CLEAN extracted netlist).
GATE_GRID = [1, 5]                                  # kit grid positions characterised
GATE_POINTS = ((0, 0), (0, 1), (1, 0), (1, 1))      # every point of the 2x2 tables
GATE_ARCS = ("A->Y", "B->Y", "C->Y")
GATE_KEYS = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
KEY_TABLE = {"delay_rise": "cell_rise", "delay_fall": "cell_fall",
             "slew_rise": "rise_transition", "slew_fall": "fall_transition"}


class _Gate:
    """One characterisation per planted fault (memoised) and the reference gate on it."""

    def __init__(self, kit, kitlib, work, combined):
        self.kit, self.kitlib, self.combined = kit, kitlib, combined
        self.dir = work / "gate"
        self.nets = self.dir / "netlists"
        self.clean = cell_netlist(kit, LIB, NAND3, "extracted", self.nets)
        self._cells: dict[str, records.CellChar] = {}

    def cells(self, tag: str, patches=()) -> records.CellChar:
        """nand3_1 characterised by wacor.char with `patches` ((object, name, value))
        set for the run only."""
        if tag not in self._cells:
            src = ModelSource("kit_tt", include_line(self.combined), self.combined, "combined")
            with pytest.MonkeyPatch.context() as mp:
                for obj, name, value in patches:
                    mp.setattr(obj, name, value)
                out = char.characterise([NAND3], self.kit, LIB, [src], ["extracted"],
                                        GATE_GRID, self.dir / tag, 2, nets_dir=self.nets)
            (self._cells[tag],) = out[("kit_tt", "extracted")]
        return self._cells[tag]

    def liberty(self, tag: str, cell: records.CellChar) -> Path:
        return write_liberty(self.dir / tag / "nand3_1.lib", self.kitlib.header, [cell],
                             "kit_tt", LIB, self.kitlib.cells)

    def held(self, tag: str, cell: records.CellChar) -> list[gates.GateResult]:
        """The Liberty of `cell` against the reference (cached: one reference run)."""
        return reference.check_liberty(self.liberty(tag, cell), self.combined,
                                       {NAND3: self.clean.path}, self.kitlib.path,
                                       self.dir / "reference", points=GATE_POINTS)


@pytest.fixture(scope="module")
def gate(kit, kitlib, work, combined):
    return _Gate(kit, kitlib, work, combined)


def _points(results) -> dict[tuple[str, str], list[gates.GateResult]]:
    """The point results by (arc, key), in GATE_POINTS order."""
    out: dict[tuple[str, str], list[gates.GateResult]] = {}
    for r in results:
        if r.gate == "point":
            f = r.where.split()
            out.setdefault((f[1], f[2]), []).append(r)
    assert sorted(out) == sorted((a, k) for a in GATE_ARCS for k in GATE_KEYS)
    assert all(len(v) == len(GATE_POINTS) for v in out.values())
    return out


def _values(cell: records.CellChar, arc: str, key: str) -> list[float]:
    a = next(x for x in cell.arcs if f"{x.related_pin}->{x.pin}" == arc)
    t = getattr(a, KEY_TABLE[key]).values
    return [t[i][j] for i, j in GATE_POINTS]


def _show(tag: str, good, bad, pts) -> None:
    """The planted fault's table values against the good run's, per arc and table
    point, and the gate's verdicts at its own points (run pytest -s)."""
    for arc in GATE_ARCS:
        for key in GATE_KEYS:
            vals = " ".join(f"{g * 1e3:.2f}->{b * 1e3:.2f}" for g, b in
                            zip(_values(good, arc, key), _values(bad, arc, key)))
            ratios = "; ".join(f"{r.value:.2f} at {r.where.split(key, 1)[-1].strip()}"
                               for r in pts[(arc, key)])
            print(f"[{tag}] {arc} {key} ps {vals} | gate {ratios}")


def test_the_good_netlist_passes_the_reference_gate(gate):
    res = gate.held("good", gate.cells("good"))
    assert len(res) == len(GATE_ARCS) * (len(GATE_POINTS) * len(GATE_KEYS) + 1) + 3
    assert [str(r) for r in res if not r.ok] == []


def test_doubled_length_is_caught_by_the_reference_gate(gate):
    """A's NMOS with twice its length, planted after extraction (so extract's device
    check cannot stop it): the reference on the clean netlist misses it by value.
    Measured: the NMOS stack is in series in every output fall, so every arc's fall
    (delay and, but for B/C at the largest slew and smallest load, transition) moves
    out of max(5 %, 2 ps) at every point; no arc escapes. At the largest load the rise
    (the PMOS of the arc and the load) stays inside on every arc; pin A's capacitance
    misses (A's NMOS gate area doubles), B's and C's do not."""
    lines = gate.clean.path.read_text().splitlines()
    k = next(i for i, l in enumerate(lines)
             if l.startswith("X") and l.split()[2] == "A" and "nfet_01v8" in l)
    assert "l=0.15" in lines[k]
    lines[k] = lines[k].replace("l=0.15", "l=0.3")
    faulty = gate.dir / "nand3_1_long_a.sp"
    faulty.write_text("\n".join(lines) + "\n")

    def read_faulty(kit, library, cell, kind, out_dir):     # char's cell_netlist, planted
        return read_netlist(faulty, cell, kind)
    good = gate.cells("good")
    bad = gate.cells("long_a", [(char, "cell_netlist", read_faulty)])
    res = gate.held("long_a", bad)
    pts = _points(res)
    _show("long_a", good, bad, pts)
    for arc in GATE_ARCS:
        assert all(not r.ok and r.value > 1 for r in pts[(arc, "delay_fall")]), arc
        assert all(b > g for g, b in zip(_values(good, arc, "delay_fall"),
                                         _values(bad, arc, "delay_fall")))
        for key in ("delay_rise", "slew_rise"):     # largest load: j = 1
            assert all(r.ok for (i, j), r in zip(GATE_POINTS, pts[(arc, key)]) if j == 1)
    assert all(not r.ok for r in pts[("A->Y", "slew_fall")])
    caps = {r.where.split("/")[-1]: r for r in res if r.gate == "capacitance"}
    print("[long_a] pin capacitance:", "; ".join(str(r) for r in caps.values()))
    assert not caps["A"].ok and caps["A"].value > gates.CAP_REL_TOL
    assert caps["B"].ok and caps["C"].ok
    assert all(r.ok for r in res if r.gate == "sense")


def _header_read_as(**attrs):
    """Thresholds.from_header as if the kit header said `attrs`: char's reading only
    (the Liberty and the reference keep the kit's header)."""
    real = Thresholds.from_header.__func__
    return classmethod(lambda cls, h: real(cls, dataclasses.replace(
        h, attrs=dict(h.attrs, **attrs))))


def _both_edges(stem: str, value: float) -> dict[str, str]:
    return {f"{stem}_{e}": str(value) for e in ("rise", "fall")}


def test_slew_thresholds_moved_are_caught_by_value(gate, kitlib):
    """The header's 20/80 read as 10/90 by char: every transition of every arc comes
    out longer and misses the reference gate at every point."""
    lo, hi = (kitlib.header.num(f"slew_{w}_threshold_pct_rise") for w in ("lower", "upper"))
    moved = {**_both_edges("slew_lower_threshold_pct", lo / 2),
             **_both_edges("slew_upper_threshold_pct", 100 - (100 - hi) / 2)}
    assert (lo, hi) == (20.0, 80.0) and moved["slew_upper_threshold_pct_fall"] == "90.0"
    good = gate.cells("good")
    bad = gate.cells("slew_10_90", [(Thresholds, "from_header", _header_read_as(**moved))])
    pts = _points(gate.held("slew_10_90", bad))
    _show("slew_10_90", good, bad, pts)
    for arc in GATE_ARCS:
        for key in ("slew_rise", "slew_fall"):
            assert all(not r.ok for r in pts[(arc, key)]), (arc, key)
            assert all(b > g * (1 + gates.POINT_REL_TOL) for g, b in
                       zip(_values(good, arc, key), _values(bad, arc, key)))


def test_output_delay_threshold_moved_is_caught_by_value(gate, kitlib):
    """The output's 50 % read as 40 %: a rising output passes 40 % earlier, a falling
    one later; every delay of every arc misses the reference gate, every transition
    is the good one."""
    mid = kitlib.header.num("output_threshold_pct_rise")
    assert mid == 50.0 == kitlib.header.num("output_threshold_pct_fall")
    good = gate.cells("good")
    bad = gate.cells("out_40", [(Thresholds, "from_header", _header_read_as(
        **_both_edges("output_threshold_pct", mid - 10)))])
    pts = _points(gate.held("out_40", bad))
    _show("out_40", good, bad, pts)
    for arc in GATE_ARCS:
        for key, later in (("delay_rise", False), ("delay_fall", True)):
            assert all(not r.ok for r in pts[(arc, key)]), (arc, key)
            assert all((b > g) == later for g, b in zip(_values(good, arc, key),
                                                          _values(bad, arc, key)))
        for key in ("slew_rise", "slew_fall"):
            assert _values(bad, arc, key) == _values(good, arc, key)


def _output_levels_swapped():
    """Thresholds.edge_levels with the output's two slew thresholds exchanged."""
    real = Thresholds.edge_levels

    def swapped(self, edge, side):
        lv = real(self, edge, side)
        if side != "output":
            return lv
        return dataclasses.replace(lv, first_v=lv.second_v, second_v=lv.first_v)
    return swapped


def test_output_slew_thresholds_swapped_give_a_value_the_writer_refuses(gate):
    """Swapped, char measures what it measured: every transition is the good one
    negated (no SpiceError), the delays are untouched; the Liberty writer refuses the
    first non-positive transition, naming the arc, the table, the point and the value."""
    good = gate.cells("good")
    bad = gate.cells("swapped", [(Thresholds, "edge_levels", _output_levels_swapped())])
    for arc in GATE_ARCS:
        for key in GATE_KEYS:
            g, b = _values(good, arc, key), _values(bad, arc, key)
            assert b == ([-x for x in g] if key.startswith("slew") else g), (arc, key)
    first = _values(bad, "A->Y", "slew_rise")[0]
    with pytest.raises(LibertyWriteError) as ei:
        gate.liberty("swapped", bad)
    msg = str(ei.value)
    assert f"{NAND3} A->Y rise_transition: {first:.6g} ns at slew[0]" in msg, msg
    assert first < 0


# ------------------------------------------------------------------ measurement, synthetic
def _edge_wave(edge: str, vdd: float, step: float | None) -> tuple[np.ndarray, np.ndarray]:
    """A linear rail-to-rail edge over 100 ps from 20 ps, held 1 ns: sampled at its
    corners only (step None: every threshold inside one segment) or every `step`."""
    knots = [0.0, 20e-12, 120e-12, 1.12e-9]
    t = np.array(knots) if step is None else np.arange(0.0, knots[-1] + step / 2, step)
    v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return t, np.interp(t, knots, [v0, v0, v1, v1])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("step", [None, 1e-12], ids=["corners", "1ps"])
def test_measured_edge_is_what_was_measured(kitlib, edge, step):
    """Thresholds as char reads them from the header, and as it would read them moved or
    swapped: each gives its own value on the same edge; swapped gives the slew time
    negated (before: a silently negative value on the corner-sampled edge, a 'no
    crossing' SpiceError on the 1 ps one)."""
    h = kitlib.header
    t, v = _edge_wave(edge, h.vdd_v, step)
    at = lambda pct: 20e-12 + (pct if edge == "rise" else 100 - pct) / 100 * 100e-12  # noqa: E731
    lo, hi = h.num(f"slew_lower_threshold_pct_{edge}"), h.num(f"slew_upper_threshold_pct_{edge}")
    mid = h.num(f"output_threshold_pct_{edge}")

    def measured(**attrs):
        th = Thresholds.from_header(dataclasses.replace(h, attrs=dict(h.attrs, **attrs)))
        return measure_edge(t, v, edge, th.edge_levels(edge, "output"), "output")
    good = measured()
    assert good.t_mid_s == pytest.approx(at(mid), rel=1e-9)
    assert good.span_s == pytest.approx((hi - lo) / 100 * 100e-12, rel=1e-9)
    swapped = measured(**{f"slew_lower_threshold_pct_{edge}": str(hi),
                          f"slew_upper_threshold_pct_{edge}": str(lo)})
    assert swapped.span_s == pytest.approx(-good.span_s, rel=1e-9)
    moved = measured(**{f"slew_lower_threshold_pct_{edge}": "10",
                        f"slew_upper_threshold_pct_{edge}": "90"})
    assert moved.span_s == pytest.approx(0.8 * 100e-12, rel=1e-9)
    assert measured(**{f"output_threshold_pct_{edge}": "40"}).t_mid_s == pytest.approx(
        at(40), rel=1e-9)


def test_a_level_not_crossed_exactly_once_is_an_error(kitlib):
    """Each level once, in the edge's direction: a glitch back through a threshold
    (three crossings), a runt that never reaches it and an edge the other way are
    MeasureErrors naming the level; a sample exactly at a level is one crossing."""
    th = Thresholds.from_header(kitlib.header)
    lv = th.edge_levels("rise", "output")
    vdd, up = th.vdd_v, lv.second_v
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-11
    cases = {"crossed 3 times": [0, 0, vdd, up - 0.01, vdd, vdd],
             "crossed 0 times": [0, 0, up - 0.01, up - 0.01, up - 0.01, up - 0.01],
             "crossed 1 times (fall": [vdd, vdd, 0, 0, 0, 0]}
    for what, v in cases.items():
        with pytest.raises(MeasureError, match=re.escape(what)):
            measure_edge(t, np.array(v, dtype=float), "rise", lv, "output")
    v = np.array([0, 0, up, vdd, vdd, vdd], dtype=float)
    got = measure_edge(t, v, "rise", lv, "output")
    assert got.t_second_s == pytest.approx(2e-11, rel=1e-12)


# ------------------------------------------------------------------ the writer's transition check
@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("value,ok", [(math.ulp(0.0), True), (0.0, False), (-math.ulp(0.0), False)],
                         ids=["just_inside", "at_the_bound", "just_past"])
def test_writer_refuses_a_non_positive_transition(kitlib, tmp_path, table, value, ok):
    """A transition must be > MIN_TRANSITION_NS (0: a time between two thresholds of
    one edge); a delay may be negative and is written."""
    assert MIN_TRANSITION_NS == 0.0
    (cell,) = synthetic.cells({NAND3: kitlib.cells[NAND3].grid()}, corner="tt")
    arc = cell.arcs[1]
    getattr(arc, table).values[2][3] = value
    arc.cell_rise.values[0][0] = -0.004
    path = tmp_path / "x.lib"
    if ok:
        write_liberty(path, kitlib.header, [cell], "tt", LIB, kitlib.cells)
        assert path.exists()
        return
    with pytest.raises(LibertyWriteError, match=re.escape(
            f"{NAND3} B->Y {table}: {value:.6g} ns at slew[2]")):
        write_liberty(path, kitlib.header, [cell], "tt", LIB, kitlib.cells)
    assert not path.exists()


# ------------------------------------------------------------------ failures
def test_failed_point_raises_spice_error_naming_deck_and_point(kit, kitlib, work, models):
    arc = kitlib.cells[NAND3].timings[0]
    # the second point's load is negative: that run breaks down in ngspice
    pts = [(0.01, 0.0005), (0.01, -0.002)]
    with pytest.raises(SpiceError) as ei:
        simulate_arc_points(NAND3, arc, pts, models, "plain", work / "fail",
                            kitlib.header)
    msg = str(ei.value)
    assert ei.value.deck.endswith("deck.sp") and Path(ei.value.deck).exists()
    assert NAND3 in msg and "A->Y" in msg and "slew 0.01" in msg and "load -0.002" in msg


def test_output_that_never_toggles_is_an_error_not_a_value(kit, kitlib, work, models):
    """A netlist whose pull-down is cut: the output never falls; SpiceError, no value."""
    net = cell_netlist(kit, LIB, NAND3, "plain", work / "stuck" / "netlists")
    text = net.path.read_text()
    stuck = work / "stuck" / "nand3_1_open.sp"
    # the NMOS at the bottom of the stack (source VGND) loses its ground
    stuck.write_text(re.sub(r"^(X\d+ )VGND( C )", r"\1nfloat\2", text, flags=re.M))
    assert stuck.read_text() != text
    arc = kitlib.cells[NAND3].timings[0]
    with pytest.raises(SpiceError) as ei:
        simulate_arc_points(NAND3, arc, [(0.01, 0.0005)], models, "plain", work / "stuck",
                            kitlib.header, netlist=stuck)
    assert "slew 0.01" in str(ei.value) and "load 0.0005" in str(ei.value)


def test_measured_output_edge_that_contradicts_the_function_is_a_char_error(kit, kitlib,
                                                                             work, models):
    """nand3_1's netlist with an inverter after it (an AND3 under the NAND3 name): the
    output edge is read from the waveform (input rise -> output rise), so it disagrees
    with the function: CharError naming the cell, the arc and the point."""
    net = cell_netlist(kit, LIB, NAND3, "plain", work / "and3" / "netlists")
    text = net.path.read_text()
    core = f"{NAND3}__core"
    body = re.sub(rf"^\.subckt {NAND3} ", f".subckt {core} ", text, flags=re.M)
    wrapped = work / "and3" / "and3_as_nand3.sp"
    wrapped.write_text(body + f"\n.subckt {NAND3} A B C VGND VNB VPB VPWR Y\n"
                       f"xcore A B C VGND VNB VPB VPWR yn {core}\n"
                       "X100 Y yn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
                       "X101 Y yn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                       ".ends\n")
    arc = kitlib.cells[NAND3].timings[0]
    with pytest.raises(CharError) as ei:
        simulate_arc_points(NAND3, arc, [(0.05, 0.002)], models, "plain", work / "and3",
                            kitlib.header, netlist=wrapped)
    msg = str(ei.value)
    assert NAND3 in msg and "A->Y" in msg and "slew 0.05" in msg and "load 0.002" in msg
    assert "the output rises (measured" in msg and "says it falls" in msg


# ------------------------------------------------------------------ the stage's models
def _corners_json(run_dir: Path, ss_label: str = "SS") -> None:
    zero = {}
    cs = records.CornerSet(k=1, explained_variance=[1.0], corners=[
        records.Corner("TT", "TT", [0], [0.0], 0.0, zero),
        records.Corner("SS", ss_label, [-1], [-3.0], 3.0, zero)])
    records.save(run_dir / "corners" / "corners.json", cs)


def _models_file(run_dir: Path, lc: str) -> Path:
    p = run_dir / "fit" / "models" / lc / "models.lib.sp"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f"* {lc}\n")
    return p


def test_stage_takes_only_the_fit_models_it_is_asked_for(kit, tmp_path):
    """tt plus ep<label> for each configured corner, each from fit/models; no
    stand-ins, and a stray model folder is not characterised."""
    cfg = Config(characterise=["SS"])
    with pytest.raises(StageOutputError, match="corners.json does not exist: run `wacor corners"):
        char_sources.model_sources(cfg, tmp_path, kit)
    _corners_json(tmp_path)
    with pytest.raises(CharError) as ei:                      # no models at all
        char_sources.model_sources(cfg, tmp_path, kit)
    assert "tt" in str(ei.value) and "epSS" in str(ei.value)
    assert "run `wacor fit` first" in str(ei.value)
    _models_file(tmp_path, "tt")
    with pytest.raises(CharError) as ei:                      # tt only
        char_sources.model_sources(cfg, tmp_path, kit)
    assert "epSS" in str(ei.value) and "'tt'" not in str(ei.value)
    with pytest.raises(CharError, match="epSS"):              # the stage itself
        char.run(cfg, tmp_path)
    ep = _models_file(tmp_path, "epSS")
    _models_file(tmp_path, "epFF")                            # stray: not asked for
    srcs = char_sources.model_sources(cfg, tmp_path, kit)
    assert [s.libcorner for s in srcs] == ["tt", "epSS", "kit_tt"]
    assert srcs[1].path == ep and srcs[1].family == "legacy" and str(ep.resolve()) in srcs[1].include
    assert srcs[2].family == "combined"
    assert not hasattr(char, "standin_slow_values")


def test_ep_corners_take_only_the_signoff_kind():
    """tt and kit_tt with every kind (the kit comparison); ep corners extracted only,
    the kind their Liberty is written from."""
    kinds = ["extracted", "plain"]
    assert char.kinds_for("tt", kinds) == kinds == char.kinds_for("kit_tt", kinds)
    for lc in ("epSS", "epFF", "epFS", "epSF"):
        assert char.kinds_for(lc, kinds) == ["extracted"]


def test_stage_names_the_corner_by_its_label(kit, tmp_path):
    """The SS corner labelled FS by its own figures is characterised as epFS."""
    _corners_json(tmp_path, ss_label="FS")
    _models_file(tmp_path, "tt")
    _models_file(tmp_path, "epSS")                            # the wrong name: not used
    with pytest.raises(CharError, match="epFS"):
        char_sources.model_sources(Config(characterise=["SS"]), tmp_path, kit)
    _models_file(tmp_path, "epFS")
    srcs = char_sources.model_sources(Config(characterise=["SS"]), tmp_path, kit)
    assert [s.libcorner for s in srcs] == ["tt", "epFS", "kit_tt"]


# ------------------------------------------------------------------ the input ramp
def _ramp_time(kit, kitlib, work, models, derate: float, slew: float, edge: str) -> float:
    """Render wacor.char's own deck for one point and measure its input ramp with
    ngspice's meas (between the kit header's slew thresholds)."""
    h = dataclasses.replace(kitlib.header, attrs=dict(kitlib.header.attrs,
                                                      slew_derate_from_library=str(derate)))
    th = Thresholds.from_header(h)
    kc = kitlib.cells[NAND3]
    side, out = side_inputs_for(kc, "A", "Y", "negative_unate")
    plan = char_arcs.ArcPlan("A", "Y", "negative_unate", "", side, out)
    net = cell_netlist(kit, LIB, NAND3, "plain", work / "ramp" / "netlists")
    slews, loads = kc.grid()
    job = char_runner.EdgeJob(NAND3, "plain", "tt", net, include_line(models), "-", kc, plan, edge,
                              th, max(loads))              # the kit grid's largest load
    p = char_runner.PointSpec(slew, loads[0])
    deck = char_runner._render_batch(job, [(0, p, 5e-9)])
    d = "RISE" if edge == "rise" else "FALL"
    # the kit header's slew thresholds of this edge, in the order the ramp passes them
    lo, hi = (h.num(f"slew_{w}_threshold_pct_{edge}") / 100 * h.vdd_v for w in ("lower", "upper"))
    a, b = (lo, hi) if edge == "rise" else (hi, lo)
    deck = deck.replace("destroy all",
                        f"meas tran ramp TRIG v(p_a) VAL={a} {d}=1 TARG v(p_a) VAL={b} {d}=1")
    folder = work / "ramp" / f"d{derate}_{edge}_{slew}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    return _meas(proc.stdout)["ramp"] / 1e-9


@pytest.mark.parametrize("derate", [1.0, 0.75])
def test_input_ramp_threshold_time_is_the_slew(kit, kitlib, work, models, derate):
    """The ramp's measured 20-80 % time is slew * slew_derate_from_library (Liberty:
    table transitions are derated to give the trip-point time), i.e. the slew itself
    for hd (d = 1.0); a library transition is the measured time / d."""
    for slew, edge in ((0.0531329, "rise"), (0.650743, "fall")):
        got = _ramp_time(kit, kitlib, work, models, derate, slew, edge)
        assert got == pytest.approx(slew * derate, rel=1e-4), (derate, slew, edge)
        th = Thresholds.from_header(dataclasses.replace(
            kitlib.header, attrs=dict(kitlib.header.attrs, slew_derate_from_library=str(derate))))
        assert th.lib_transition(got * 1e-9) == pytest.approx(slew, rel=1e-4)


# ------------------------------------------------------------------ model families
def test_sizes_resolve_in_both_model_families(kit, work, models, combined):
    """W/L of every device as the simulator sees them (op-point listing), for both
    netlist kinds, in the legacy deck and in the kit's combined-tt deck."""
    for mfile in (models, combined):
        for kind in ("extracted", "plain"):
            net = cell_netlist(kit, LIB, NAND3, kind, work / "sizes" / "netlists")
            folder = work / "sizes" / f"{mfile.parent.name}_{kind}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "op.sp").write_text(
                f'* sizes\n.include "{mfile}"\n.include "{net.path}"\n'
                f".options num_threads=1\nX1 a b c 0 0 vdd vdd y {NAND3}\n"
                "vdd vdd 0 1.8\nva a 0 1.8\nvb b 0 1.8\nvc c 0 1.8\n"
                ".control\nop\nshow all : w l\n.endc\n.end\n")
            out = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=300).stdout
            ws, ls, names = [], [], []
            for line in out.splitlines():
                f = line.split()
                if f[:1] == ["device"]:
                    names = f[1:]
                elif f[:1] in (["w"], ["l"]):
                    vals = [float(x) for n, x in zip(names, f[1:]) if n.startswith("m.")]
                    (ws if f[0] == "w" else ls).extend(vals)
            assert sorted(ws) == pytest.approx([6.5e-7] * 3 + [1e-6] * 3), (mfile, kind, out)
            assert ls == pytest.approx([1.5e-7] * 6), (mfile, kind)


def test_small_combined_deck_equals_the_full_library(kit, kitlib, work, combined):
    """The two-device combined deck gives the full sky130.lib.spice tt result."""
    arc = kitlib.cells[INV8].timings[0]
    slews, loads = kitlib.cells[INV8].grid()
    pts = [(slews[2], loads[4])]
    small = simulate_arc_points(INV8, arc, pts, combined, "plain", work / "cmp_small",
                                kitlib.header)
    full = simulate_arc_points(INV8, arc, pts, f'.lib "{kit.combined_lib}" tt', "plain",
                               work / "cmp_full", kitlib.header)
    for a, b in zip(small[0], full[0]):
        assert a == pytest.approx(b, rel=1e-6)


# ------------------------------------------------------------------ pure logic
def test_function_parser():
    f = parse_function("(!A) | (!B) | (!C)")
    assert [f({"A": a, "B": b, "C": c}) for a in (0, 1) for b in (0, 1) for c in (0, 1)] == \
        [1, 1, 1, 1, 1, 1, 1, 0]
    g = parse_function("(A1&A2) | B1")
    assert g({"A1": 1, "A2": 1, "B1": 0}) == 1 and g({"A1": 1, "A2": 0, "B1": 0}) == 0
    x = parse_function("(A&!B) | (!A&B)")
    assert [x({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [0, 1, 1, 0]
    assert parse_function("A ^ B")({"A": 1, "B": 1}) == 0
    assert parse_function("A' B")({"A": 0, "B": 1}) == 1
    assert parse_function("!((A1|A2)&(B1|B2))").pins == {"A1", "A2", "B1", "B2"}
    with pytest.raises(ValueError):
        parse_function("(A&B")


def _fake_cell(func: str, inputs: list[str]) -> KitCell:
    pins = {p: KitPin(p, "input") for p in inputs}
    pins["Y"] = KitPin("Y", "output", function=func)
    return KitCell("fake", 1.0, pins, [], {})


def test_every_sensitising_state_from_the_function():
    a21oi = _fake_cell("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"])
    states = [s for s, _ in sensitising_states(a21oi, "B1", "Y", "negative_unate")]
    assert states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert [s for s, _ in sensitising_states(a21oi, "A1", "Y", "negative_unate")] == [
        {"A2": 1, "B1": 0}]
    o22ai = _fake_cell("(!B1&!B2) | (!A1&!A2)", ["A1", "A2", "B1", "B2"])
    states = [s for s, _ in sensitising_states(o22ai, "A1", "Y", "negative_unate")]
    assert states == [{"A2": 0, "B1": 0, "B2": 1}, {"A2": 0, "B1": 1, "B2": 0},
                      {"A2": 0, "B1": 1, "B2": 1}]
    mux2 = _fake_cell("(A0&!S) | (A1&S)", ["A0", "A1", "S"])
    assert [s for s, _ in sensitising_states(mux2, "A0", "Y", "positive_unate")] == [
        {"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert [s for s, _ in sensitising_states(mux2, "S", "Y", "negative_unate")] == [
        {"A0": 1, "A1": 0}]
    # non_unate takes both senses' states; `when` narrows them
    xor = _fake_cell("(A&!B) | (!A&B)", ["A", "B"])
    assert [s for s, _ in sensitising_states(xor, "A", "Y", "non_unate")] == [{"B": 0},
                                                                              {"B": 1}]
    assert [s for s, _ in sensitising_states(mux2, "A0", "Y", "positive_unate",
                                             when="A1")] == [{"A1": 1, "S": 0}]
    with pytest.raises(CharError, match="when"):
        sensitising_states(mux2, "A0", "Y", "positive_unate", when="Q")


def test_side_inputs_from_the_function():
    o22ai = _fake_cell("(!A1&!A2) | (!B1&!B2)", ["A1", "A2", "B1", "B2"])
    side, out = side_inputs_for(o22ai, "A1", "Y", "negative_unate")
    assert side["A2"] == 0 and (side["B1"] or side["B2"]) and out == {0: 1, 1: 0}
    xor = _fake_cell("(A&!B) | (!A&B)", ["A", "B"])
    assert side_inputs_for(xor, "A", "Y", "positive_unate")[0] == {"B": 0}
    assert side_inputs_for(xor, "A", "Y", "negative_unate")[0] == {"B": 1}
    mux2 = _fake_cell("(A0&!S) | (A1&S)", ["A0", "A1", "S"])
    side, _ = side_inputs_for(mux2, "S", "Y", "positive_unate")
    assert side == {"A0": 0, "A1": 1}
    side, _ = side_inputs_for(mux2, "A0", "Y", "positive_unate", when="!S&A1")
    assert side == {"A1": 1, "S": 0}
    with pytest.raises(CharError):
        side_inputs_for(_fake_cell("A&B", ["A", "B"]), "A", "Y", "negative_unate")
