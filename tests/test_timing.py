"""Derated sign-off timing (wacor/signoff/timing.py, wacor/signoff/tools/sta/signoff_timing.tcl).

A four-stage netlist with a hand-written SPEF (tests/cases/path/timing4*), timed with
a Wacor Liberty of the synthetic tables, the spec's SDC and its derate preamble:
the late derate multiplies cell and net delays alike (the ratio gate), a clock period
just below the one that leaves zero setup slack misses the setup gate (and one just
above holds it), a max_capacitance (max_transition) just below the largest load
(slew) makes a violator, just above none. The routed sign-off path itself is timed in
tests/test_pathcheck.py, tests/test_reg8.py and tests/test_pathdesign.py (the
designs built from the written cells) through the PathReport's fields.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from cases import synthetic
from wacor.signoff import sdc, timing
from wacor.core import gates
from wacor.liberty import writer as liberty

CASES = Path(__file__).resolve().parent / "cases" / "path"
VERILOG = CASES / "timing4.v"
SPEF = CASES / "timing4_spef.txt"
TOP = "timing4"
CASE = {"en": 1}
CORNER = "epSS"
STEP = 1e-3          # how far past each limit: 1 ps, 1e-3 of the load / slew
# derate ratios: a tenth of the gate (gates.DERATE_RATIO_TOL, 1e-3); OpenSTA's 32-bit
# times leave ~1e-7
RATIO_ABS = gates.DERATE_RATIO_TOL / 10


@pytest.fixture(scope="module")
def spec():
    return sdc.load_spec()


@pytest.fixture(scope="module")
def lib(kitlib, tmp_path_factory):
    recs = synthetic.cells({n: kitlib.cells[n].grid() for n in synthetic.CELLS})
    p = tmp_path_factory.mktemp("lib") / "sky130_fd_sc_hd__epSS_025C_1v80.lib"
    liberty.write_liberty(p, kitlib.header, recs, "epSS", "sky130_fd_sc_hd", kitlib.cells)
    return p


def run(lib, spec, work, **changes):
    s = dataclasses.replace(spec, **changes) if changes else spec
    return timing.signoff_timing(lib, VERILOG, TOP, SPEF, s, CORNER, work, case_analysis=CASE)


@pytest.fixture(scope="module")
def base(lib, spec, tmp_path_factory):
    return run(lib, spec, tmp_path_factory.mktemp("base"))


def _gate(rep, name):
    (g,) = [g for g in rep.gates if g.gate == name]
    return g


# ---- independent computation of the hand case, from the SPEF, the synthetic Liberty
# and the spec (nothing read from an OpenSTA run)
def _spef_nets() -> dict[str, dict]:
    """Per net of timing4_spef.txt: total capacitance (pF); its connections as
    (kind *P/*I, SPEF node, pin name, direction, cell); node caps (fF); resistors."""
    names, nets, cur, section = {}, {}, None, None
    for line in SPEF.read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("//"):
            continue
        if w[0] == "*NAME_MAP":
            section = "names"
        elif section == "names" and w[0][1:].isdigit():
            names[w[0]] = w[1]
        elif w[0] == "*D_NET":
            cur = nets.setdefault(names[w[1]], {"total_pf": float(w[2]) * 1e-3, "conn": [],
                                                "caps_ff": {}, "res": []})
            section = None
        elif w[0] in ("*CONN", "*CAP", "*RES"):
            section = w[0]
        elif w[0] == "*END":
            cur = section = None
        elif section == "*CONN":
            inst, _, port = w[1].partition(":")
            pin = f"{names[inst]}/{port}" if port else w[1]
            cur["conn"].append((w[0], w[1], pin, w[2], w[4] if len(w) > 4 else None))
        elif section == "*CAP":
            cur["caps_ff"][w[1]] = float(w[2])
        elif section == "*RES":
            cur["res"].append((w[1], w[2], float(w[3])))
    return nets


def _pin_caps_pf(net: dict, spec) -> dict[str, float]:
    """What sits on each connection node beyond the SPEF: the synthetic Liberty's
    capacitance of an input pin, the spec's load on an output port."""
    out = {}
    for kind, node, pin, d, cell in net["conn"]:
        if kind == "*I" and d == "I":
            ins, _, _, _, caps, _, _ = synthetic.CELLS[cell]
            out[node] = caps[ins.index(pin.split("/")[1])]
        elif kind == "*P" and d == "O":
            out[node] = spec.output_load_pf
    return out


def _driver(net: dict) -> tuple[str, str]:
    (drv,) = [(node, pin) for kind, node, pin, d, _ in net["conn"]
              if (kind, d) in (("*P", "I"), ("*I", "O"))]
    return drv


def _driver_loads(spec) -> dict[str, float]:
    """The load each driver (cell output or input port) sees, in pF."""
    return {_driver(net)[1]: net["total_pf"] + sum(_pin_caps_pf(net, spec).values())
            for net in _spef_nets().values()}


def _elmore_ns(spec) -> dict[str, float]:
    """Elmore delay (ns) from its driver to every input pin of a net: the sum, over the
    resistors on the way, of R times all the capacitance beyond it."""
    out = {}
    for net in _spef_nets().values():
        cap = {n: c * 1e-15 for n, c in net["caps_ff"].items()}
        for node, c in _pin_caps_pf(net, spec).items():
            cap[node] = cap.get(node, 0.0) + c * 1e-12
        adj: dict[str, list] = {}
        for a, b, r in net["res"]:
            adj.setdefault(a, []).append((b, r))
            adj.setdefault(b, []).append((a, r))
        root = _driver(net)[0]

        def beyond(n, parent):        # capacitance of the subtree at n
            return cap.get(n, 0.0) + sum(beyond(m, n) for m, _ in adj.get(n, []) if m != parent)

        def walk(n, parent, t):
            delay[n] = t
            for m, r in adj.get(n, []):
                if m != parent:
                    walk(m, n, t + r * beyond(m, n))
        delay: dict[str, float] = {}
        walk(root, None, 0.0)
        for kind, node, pin, d, _ in net["conn"]:
            if (kind, d) in (("*I", "I"), ("*P", "O")):       # every load: pins, port
                out[pin] = delay[node] / 1e-9
    return out


def test_the_hand_case_holds_every_gate(base, spec):
    r = base
    assert r.ok, r.summary()
    assert {g.gate for g in r.gates} == {
        "no_sta_warnings", "setup_slack", "hold_slack", "no_max_slew_violators",
        "no_max_capacitance_violators", "derate_late", "derate_early"}
    # the spec's values are the ones applied
    assert (r.derate_late, r.derate_early) == (spec.derate_late, spec.derate_early)
    text = Path(r.sdc).read_text()
    assert f"set_max_capacitance {spec.max_capacitance_pf!r}" in text
    assert f"set_max_transition {spec.max_transition_ns!r}" in text
    assert "set_case_analysis 1 [get_ports {en}]" in text
    pre = Path(r.preamble).read_text()
    assert f"set_timing_derate -late {spec.derate_late!r}" in pre
    # the path: din through the four cells to dout, a cell arc and a net arc a stage
    s = r.setup
    assert (s.startpoint, s.endpoint) == ("din", "dout")
    assert [p.pin for p in s.points] == ["din", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A",
                                         "u3/Y", "u4/A", "u4/Y", "dout"]
    assert [p.kind for p in s.points].count("cell") == 4
    assert [p.kind for p in s.points].count("net") == 5
    # slack = period - output delay - arrival (the clock is ideal, not derated)
    assert r.setup_slack_ns == pytest.approx(
        spec.clock_period_ns - spec.output_delay_ns - s.arrival_ns, abs=1e-6)
    assert r.hold_slack_ns == pytest.approx(r.hold.arrival_ns + spec.output_delay_ns, abs=1e-6)
    # the startpoint is the input delay, which no derate touches
    # (OpenSTA keeps times as 32-bit floats: 0.5 ns reads back as 0.49999998 ns)
    assert s.points[0].arrival_ns == pytest.approx(spec.input_delay_ns, rel=1e-7)
    assert s.points[0].arrival_underated_ns == pytest.approx(spec.input_delay_ns, rel=1e-7)
    print("\n" + r.summary())


def test_the_late_derate_multiplies_cell_and_net_delays(base, spec):
    s, h = base.setup, base.hold
    # every net driven by a cell carries a delay of its own (the SPEF's resistance),
    # so nets count: independent computation, the Elmore delay of the hand RC tree
    # (physics: a ramp far slower than the net, 0.09-0.41 ns against RC <= 10 ps, is
    # delayed by the net's first moment; 5 % covers the rest). din, driven by the port
    # itself rather than a cell, is left out.
    elmore = _elmore_ns(spec)
    pts = s.points
    nets = [(a, b) for a, b in zip(pts, pts[1:]) if b.kind == "net" and a.pin != "din"]
    assert [b.pin for _, b in nets] == ["u2/A", "u3/A", "u4/A", "dout"]
    for a, b in nets:
        assert b.arrival_underated_ns - a.arrival_underated_ns == pytest.approx(
            elmore[b.pin], rel=0.05), b.pin
    assert s.cell_delay_ns / s.cell_delay_underated_ns == pytest.approx(spec.derate_late, abs=RATIO_ABS)
    assert s.net_delay_ns / s.net_delay_underated_ns == pytest.approx(spec.derate_late, abs=RATIO_ABS)
    assert base.late_ratio == pytest.approx(spec.derate_late, abs=RATIO_ABS)
    assert h.ratio == pytest.approx(spec.derate_early, abs=RATIO_ABS)
    # the derated arrival is not the underated one: the derate acts (on a delay the
    # nets above already make non-zero)
    assert s.arrival_ns - s.arrival_underated_ns == pytest.approx(
        (spec.derate_late - 1) * s.delay_underated_ns, abs=1e-6)


def test_derates_follow_the_spec(lib, spec, base, tmp_path):
    """Other derates in the spec: the ratio follows them and the gate holds; the
    underated figures do not move; no derate at all gives ratio 1, which the gate at
    the spec's 1.05 would miss."""
    r = run(lib, spec, tmp_path / "d", derate_late=1.1, derate_early=0.9)
    assert r.ok, r.summary()
    assert r.late_ratio == pytest.approx(1.1, abs=RATIO_ABS)
    assert r.early_ratio == pytest.approx(0.9, abs=RATIO_ABS)
    assert r.setup.arrival_underated_ns == pytest.approx(base.setup.arrival_underated_ns, rel=1e-7)
    one = run(lib, spec, tmp_path / "one", derate_late=1.0, derate_early=1.0)
    assert one.late_ratio == pytest.approx(1.0, abs=1e-6)
    assert one.setup.arrival_ns == pytest.approx(base.setup.arrival_underated_ns, rel=1e-7)
    missed = gates.derate_ratio(one.late_ratio, spec.derate_late, "late", "no derate applied")
    assert not missed.ok


@pytest.mark.parametrize("delta,ok", [(+STEP, True), (-STEP, False)])
def test_setup_slack_gate_just_past_its_limit(lib, spec, base, tmp_path, delta, ok):
    """The period that leaves exactly zero setup slack, +- 1 ps."""
    period = spec.clock_period_ns - base.setup_slack_ns + delta
    r = run(lib, spec, tmp_path, clock_period_ns=period)
    g = _gate(r, "setup_slack")
    assert g.ok == ok and g.value == pytest.approx(delta, abs=1e-5), g    # 1 % of the step
    assert _gate(r, "hold_slack").ok
    assert r.ok == ok


def test_every_load_is_the_spef_plus_the_pins(spec, base):
    """Each checked driver's load, as OpenSTA reads it, against the independent sum of
    the SPEF net, the Liberty pin capacitances on it and the spec's output load
    (float32: 1e-6). en is held constant by the case analysis: not checked."""
    loads = _driver_loads(spec)
    got = {c.pin: c.value for c in base.limit_checks if c.check == "max_capacitance"}
    assert set(got) == set(loads) - {"en"}
    for pin, v in got.items():
        assert v == pytest.approx(loads[pin], rel=1e-6), pin
    assert base.worst_capacitance_pf == pytest.approx(max(got.values()), rel=1e-6)


@pytest.mark.parametrize("factor,ok", [(1 + STEP, True), (1 - STEP, False)])
def test_max_capacitance_gate_just_past_its_limit(lib, spec, base, tmp_path, factor, ok):
    """max_capacitance 1e-3 above / below the largest load any driver sees: u1/Y and
    u3/Y, 8 fF of wire + the inv_8 pin (independent computation: _driver_loads)."""
    loads = {p: v for p, v in _driver_loads(spec).items() if p != "en"}
    worst = max(loads.values())
    heaviest = {p for p, v in loads.items() if v == worst}
    assert heaviest == {"u1/Y", "u3/Y"}
    r = run(lib, spec, tmp_path, max_capacitance_pf=worst * factor)
    g = _gate(r, "no_max_capacitance_violators")
    assert g.ok == ok, r.summary()
    assert _gate(r, "no_max_slew_violators").ok
    assert r.worst_capacitance_pf == pytest.approx(worst, rel=1e-6)     # float32
    if not ok:
        assert {(v.check, v.pin) for v in r.violators} == {
            ("max_capacitance", p) for p in heaviest}
        assert g.value == len(heaviest)
        # STEP x 24.1 fF = 24 aF over: inside OpenSTA's fuzzy 1 fF (1e-15 in SI units,
        # timing.py), so its own count says none; the gate compares exactly and does
        # not lean on that count
        assert worst * STEP < 1e-3
        assert r.sta_violation_counts["max_capacitance"] == 0


def test_opensta_counts_a_violation_past_its_fuzzy_band(lib, spec, base, tmp_path):
    """2 fF under the largest load (twice OpenSTA's fuzzy 1 fF): OpenSTA's own count
    and list agree with ours."""
    r = run(lib, spec, tmp_path, max_capacitance_pf=base.worst_capacitance_pf - 0.002)
    assert r.sta_violation_counts["max_capacitance"] == r.violation_counts["max_capacitance"] == 2
    assert {v.pin for v in r.sta_violators} == {v.pin for v in r.violators} == {"u1/Y", "u3/Y"}
    assert not r.ok


@pytest.mark.parametrize("factor,ok", [(1 + STEP, True), (1 - STEP, False)])
def test_max_transition_gate_just_past_its_limit(lib, spec, base, tmp_path, factor, ok):
    """The worst slew is u1's falling output into u2's inv_8 pin (24.1 fF on the
    nand3's weak pull-down). Independent computation: the synthetic nand3 A->Y
    fall_transition at the spec's input transition and the net's whole load. Physics:
    OpenSTA's effective capacitance lies below the whole load, by about the net's
    400 ohm over the driver's ~12 kohm (the table's 17.1 ns/pF / ln 4), 3 %: within
    10 % below; and the input ramp's and the wire's own slew add at most 2 % on top."""
    worst = base.worst_slew_ns
    table = lambda s, c: 0.009 + 0.09 * s + 1.9 * 9.0 * c       # noqa: E731 (synthetic.py)
    est = table(spec.input_transition_ns, _driver_loads(spec)["u1/Y"])
    assert 0.90 * est < worst < 1.02 * est, (worst, est)
    r = run(lib, spec, tmp_path, max_transition_ns=worst * factor)
    assert _gate(r, "no_max_slew_violators").ok == ok, r.summary()
    assert _gate(r, "no_max_capacitance_violators").ok
    if not ok:
        assert {v.check for v in r.violators} == {"max_slew"}


def test_a_planted_liberty_warning_fails_the_run(lib, spec, tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(lib.read_text().replace('timing_sense : "negative_unate"',
                                           'timing_sense : "sideways_unate"', 1))
    with pytest.raises(timing.TimingError) as exc:
        timing.signoff_timing(bad, VERILOG, TOP, SPEF, spec, CORNER, tmp_path / "w",
                              case_analysis=CASE)
    assert exc.value.tool == "OpenSTA" and "signoff_timing.tcl" in exc.value.script
    assert "sideways_unate" in str(exc.value)


def test_without_case_analysis_the_side_input_paths_are_timed(lib, spec, tmp_path):
    """en free: en has an input delay and paths of its own (both nand3s), so the
    case analysis the caller passes is what keeps them out."""
    r = timing.signoff_timing(lib, VERILOG, TOP, SPEF, spec, CORNER, tmp_path)
    assert "set_case_analysis" not in Path(r.sdc).read_text()
    assert re.search(r"set_input_delay .* \[get_ports \{din en\}\]", Path(r.sdc).read_text())
    # the worst paths now start at en (both nand3s see it; B/C are the slower pins)
    assert r.setup.startpoint == "en" and r.hold.startpoint == "en"


def test_results_and_violators_parsers():
    text = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
u4/A                                    0.20    0.32   -0.12 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
u3/Y                                    0.02    0.02   -0.00 (VIOLATED)

"""
    v = timing.parse_violators(text)
    assert [(x.check, x.pin, x.slack) for x in v] == [("max_slew", "u4/A", -0.12),
                                                      ("max_capacitance", "u3/Y", -0.0)]
    with pytest.raises(timing.TimingError, match="cannot parse"):
        timing.parse_violators(text + "u9/Y something else\n")
    with pytest.raises(timing.TimingError, match="incomplete"):
        timing.parse_results("SLACK max 1.0\nSLACK min 1.0\nDONE\n")
    with pytest.raises(timing.TimingError, match="no constrained"):
        timing.parse_results("NOPATH derated_max\n")
    with pytest.raises(timing.TimingError, match="cannot parse"):
        timing.parse_results("SLACK max 1.0 extra\n")
    assert timing.netlist_ports(VERILOG, TOP) == (["din", "en"], ["dout"])


# ------------------------------------------------------------------ registers
# (the routed register-to-register design itself: tests/test_reg8.py)
_FAKE_LIMITS = ("max slew\nPin Limit Value Slack\n----\n"
                "dout 1.500000000 0.100000000 1.400000000 (MET)\n"
                "max capacitance\nPin Limit Value Slack\n----\n"
                "dout 0.100000000 0.010000000 0.090000000 (MET)\n")


def _fake_results(registers: str = "", reg_paths: tuple[str, ...] = ()) -> str:
    """A results file: two-point din->dout paths (0.3 ns, derates exact), then the
    register lines given."""
    lines = ["SLACK max 4.0", "SLACK min 0.5"]
    for tag, slack, k in (("derated_max", 4.0, 1.05), ("derated_min", 0.5, 0.95),
                          ("underated_max", 4.0, 1.0), ("underated_min", 0.5, 1.0)):
        lines += [f"PATH {tag} {slack * 1e-9!r} 8e-10 2e-9 din dout",
                  f"POINT {tag} din ^ 5e-10", f"POINT {tag} dout v {5e-10 + 3e-10 * k!r}"]
    if registers:
        lines.append(registers)
    for tag in reg_paths:
        lines += [f"PATH {tag} 3e-09 1.8e-09 4.9e-09 u0/Q u9/D",
                  f"POINT {tag} u0/CLK ^ 1e-12", f"POINT {tag} u9/D ^ 1.8e-09"]
    lines += ["VIOLATIONS max_slew 0", "VIOLATIONS max_capacitance 0",
              "WORST max_slew 1.4 1.5", "WORST max_capacitance 0.09 0.1", "DONE"]
    return "\n".join(lines) + "\n"


def test_register_lines_parse_and_must_be_complete():
    both = ("reg2reg_max", "reg2reg_min")
    r = timing.parse_results(_fake_results("REGISTERS 2 2", both))
    assert r["registers"] == (2, 2) and set(r["paths"]) >= set(both)
    assert timing.parse_results(_fake_results("REGISTERS 2 2\nNOREG reg2reg_max\n"
                                              "NOREG reg2reg_min"))["noreg"] == set(both)
    assert timing.parse_results(_fake_results())["registers"] is None   # no register lines
    assert timing.parse_results(_fake_results("REGISTERS 0 0"))["registers"] == (0, 0)
    for regs, paths in (("REGISTERS 2 2", ()), ("REGISTERS 2 2", ("reg2reg_max",)),
                        ("REGISTERS 0 0", both), ("", both),
                        ("REGISTERS 2 2\nNOREG reg2reg_max", both)):
        with pytest.raises(timing.TimingError, match="register paths"):
            timing.parse_results(_fake_results(regs, paths))
    # no constrained path at all, with registers no clock reaches: the hint names them
    with pytest.raises(timing.TimingError, match="2 of 2 registers reached by no clock"):
        timing.parse_results("NOPATH derated_max\nREGISTERS 2 0\n")


def _fake_run(results: str):
    def run(liberty, verilog, top, spef, spec, corner, work_dir, case_analysis, clock_port):
        texts = {"results": results, "violators": "", "limits": _FAKE_LIMITS, "checks": ""}
        files = {k: work_dir / f"{k}.txt" for k in texts}
        for k, f in files.items():
            f.write_text(texts[k])
        return (type("Run", (), {"gate": gates.zero_count(0, "sta_warnings", "fake")})(),
                work_dir / "d.sdc", work_dir / "preamble.tcl", files)
    return run


@pytest.mark.parametrize("clocked,ok", [(2, True), (1, False)])
def test_a_register_no_clock_reaches_misses_the_gate(tmp_path, monkeypatch, clocked, ok):
    """Two registers, both (ok) or one (one past the zero limit) reached by a clock of
    the SDC; the register-to-register paths are recorded."""
    monkeypatch.setattr(timing, "_run_sta", _fake_run(_fake_results(
        f"REGISTERS 2 {clocked}", ("reg2reg_max", "reg2reg_min"))))
    ins = []
    for name in ("x.lib", "x.v", "x.spef"):
        (tmp_path / name).write_text("")
        ins.append(tmp_path / name)
    r = timing.signoff_timing(ins[0], ins[1], "top", ins[2], sdc.load_spec(), "tt",
                              tmp_path / "w", clock_port="clk")
    g = _gate(r, "no_unclocked_registers")
    assert (g.ok, g.value) == (ok, 2 - clocked) and r.ok is ok
    assert (r.registers, r.unclocked_registers) == (2, 2 - clocked)
    assert r.reg2reg_setup.slack_ns == pytest.approx(3.0)
    assert (r.reg2reg_setup.startpoint, r.reg2reg_hold.endpoint) == ("u0/Q", "u9/D")
    assert "register to register setup: slack 3000.000 ps" in r.summary()


def test_a_design_without_registers_gets_no_register_gate(base):
    assert base.registers == 0 and base.reg2reg_setup is None and base.reg2reg_hold is None
    assert "no_unclocked_registers" not in {g.gate for g in base.gates}
