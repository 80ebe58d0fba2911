"""The char stage against independent simulations, planted faults and its own rules.

The reference is wacor.reference (deck wacor/decks/ref_edge.sp): one ngspice process
per point, a PWL edge with explicit corner times, ngspice's .meas, the output edge from
the measured levels and side inputs from its own function evaluator. Nothing of
wacor.char's deck, stimulus, measurement or function parser is used for it.
"""
from __future__ import annotations

import dataclasses
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wacor.signoff.refs import reference
from wacor.core import gates, records
from wacor.char import stage as char
from wacor.char import sources as char_sources
from wacor.char import runner as char_runner
from wacor.char import arcs as char_arcs
from wacor.char.common import CharError
from wacor.core.errors import StageOutputError
from wacor.char.sources import ModelSource, include_line
from wacor.char.waveform import Thresholds
from wacor.char.functions import parse_function
from wacor.char.arcs import side_inputs_for
from wacor.char.stage import simulate_arc_points
from wacor.core.config import Config
from wacor.char.extract import cell_netlist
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
    return {"kind": kind, "family": family, "models": mfile,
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
    """wacor.reference at every characterised point of every arc, both input edges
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


def test_sense_and_side_inputs(chars, independent):
    for name, cc in chars.items():
        func = next(p.function for p in cc.pins if p.direction == "output")
        inputs = [p.name for p in cc.pins if p.direction == "input"]
        for arc in cc.arcs:
            assert arc.side_inputs == HAND_SIDES[(name, arc.related_pin)]
            assert reference.side_inputs(func, arc.related_pin, inputs) == arc.side_inputs
            for i in range(2):
                for j in range(2):
                    rise = independent[(name, arc.related_pin, arc.pin, i, j, "rise")]
                    fall = independent[(name, arc.related_pin, arc.pin, i, j, "fall")]
                    # independent: input rising drives the output from high to low
                    assert rise.out_first_v > 0.9 * 1.8 and rise.out_last_v < 0.1 * 1.8
                    assert fall.out_first_v < 0.1 * 1.8 and fall.out_last_v > 0.9 * 1.8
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
            assert abs(pin.capacitance_pf - ref_c) <= 0.05 * ref_c, (name, pin.name,
                                                                    pin.capacitance_pf, ref)
        # capacitance is a pin figure, in pF: a few fF for nand3_1, tens for inv_8
    assert 0.001 < chars[NAND3].pins[0].capacitance_pf < 0.005
    assert 0.010 < chars[INV8].pins[0].capacitance_pf < 0.040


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
    m = case["models"]
    src = ModelSource(case["family"], include_line(m), m, "?")
    again = char.characterise([NAND3, INV8], kit, LIB, [src], [case["kind"]], GRID, work, 2)
    for cc in again[(case["family"], case["kind"])]:
        assert cc.arcs[0].cell_fall.values == chars[cc.name].arcs[0].cell_fall.values


# ------------------------------------------------------------------ planted fault
def test_planted_fault_doubled_length_moves_the_arc(kit, kitlib, work, combined):
    """nand3_1's NMOS with gate A gets twice its length: the A->Y output fall (through
    that transistor) moves outside the point tolerance; caught by value, no error."""
    net = cell_netlist(kit, LIB, NAND3, "extracted", work / "fault" / "netlists")
    lines = net.path.read_text().splitlines()
    k = next(i for i, l in enumerate(lines)
             if l.startswith("X") and l.split()[2] == "A" and "nfet_01v8" in l)
    assert "l=0.15" in lines[k]
    lines[k] = lines[k].replace("l=0.15", "l=0.3")
    faulty = work / "fault" / "nand3_1_long_a.sp"
    faulty.write_text("\n".join(lines) + "\n")
    slews, loads = kitlib.cells[NAND3].grid()
    pts = [(slews[3], loads[3]), (slews[1], loads[5])]
    arc = kitlib.cells[NAND3].timings[0]
    assert arc.related_pin == "A"
    # the kit's combined (continuous) models: the legacy cards are binned and have no
    # bin at W=0.65/L=0.30, where ngspice stops with "could not find a valid modelname"
    good = simulate_arc_points(NAND3, arc, pts, combined, "extracted", work / "fault" / "good",
                               kitlib.header)
    bad = simulate_arc_points(NAND3, arc, pts, combined, "extracted", work / "fault" / "bad",
                              kitlib.header, netlist=faulty)
    for g, b in zip(good, bad):
        assert not gates.point(b[1], g[1], "cell_fall A").ok     # the fall moves
        assert b[1] > g[1]                                        # ... slower
        assert b[3] > g[3]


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
    ngspice's meas (20 % to 80 % of VDD)."""
    h = dataclasses.replace(kitlib.header, attrs=dict(kitlib.header.attrs,
                                                      slew_derate_from_library=str(derate)))
    th = Thresholds.from_header(h)
    kc = kitlib.cells[NAND3]
    side, out = side_inputs_for(kc, "A", "Y", "negative_unate")
    plan = char_arcs.ArcPlan("A", "Y", "negative_unate", "", side, out)
    net = cell_netlist(kit, LIB, NAND3, "plain", work / "ramp" / "netlists")
    job = char_runner.EdgeJob(NAND3, "plain", "tt", net, include_line(models), "-", kc, plan, edge,
                       th, 0.1465)
    p = char_runner.PointSpec(slew, 0.002)
    deck = char_runner._render_batch(job, [(0, p, 5e-9)])
    d = "RISE" if edge == "rise" else "FALL"
    a, b = (0.36, 1.44) if edge == "rise" else (1.44, 0.36)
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
