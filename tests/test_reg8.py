"""The register-to-register path check (wacor/signoff/pathcheck.py on reg8, the design
wacor/signoff/pathdesign.py builds from a Liberty holding all seven hd cells, held to
the committed designs/reg8.v by tests/test_pathdesign.py).

reg8: a launch dfxtp_1 whose Q runs through path8's eight stages into a capture
dfxtp_1, clocked by the spec's clock (real on port clk, propagated). The check holds
the launch flop's clock-to-output arc (both Q edges, its own initialised deck) and every
gate arc of path8 against ngspice, the register-launched write_path_spice deck (the
launch flop initialised, the capture flop on the endpoint) against OpenSTA's arrival,
and the SDF with each flop's edge-qualified IOPATH, SETUP and HOLD lines read back.
Planted faults: OpenSTA's launch deck as written (the flop never initialised: a named
error), a Liberty whose dfxtp_1 CLK->Q cell_rise is doubled (caught on that arc by
value). The derated sign-off timing and the multi-corner session of the routed reg8
close it. (The pure unit test of the initialising tolerance, INIT_LEVEL_TOL, sits with
the other unit pieces in tests/test_pathcheck.py.)
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from cases.liberty_cut import run_liberty
from cases.path_fixtures import spec  # noqa: F401 (a fixture the tests take)
from wacor.signoff import pathcheck as pc
from wacor.signoff import pathdesign, pathfiles, pathspice


# ------------------------------------------------------------------ register to register
# reg8: a launch dfxtp_1 whose Q runs through path8's eight stages into a capture
# dfxtp_1, clocked by the spec's clock (real on port clk, propagated). Its inputs are
# given: $WACOR_REG_LIBERTY (a Liberty holding path8's six cells and dfxtp_1),
# $WACOR_REG_MODELS (the models it was characterised with) and $WACOR_REG_CORNER (the
# spec corner whose RC rules extract it; tt by default); without them, CI's pipeline
# Liberty of that corner with the cells LEFT_OUT.toml keeps out of it merged back
# (liberty/left_out/: the same models, the same writer; tests/cases/liberty_cut.py)
# and that corner's fitted models as sign-off cut them to its cells' bins (ci_run;
# wacor.char.modelscope). The netlists are the kit's cells extracted at run time. The structure tests hold on any such Liberty; the gate
# tests (test_reg8_holds_every_gate and the planted clock-to-output table) need one
# characterised with the models given.
REG_CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def reg_inputs(kit, request, tmp_path_factory):
    from wacor.char.extract import cell_netlist
    from wacor.liberty.kitlib import cell_names
    corner = os.environ.get("WACOR_REG_CORNER", "tt")
    if os.environ.get("WACOR_REG_LIBERTY"):
        lib = Path(os.environ["WACOR_REG_LIBERTY"])
        models = Path(os.environ["WACOR_REG_MODELS"])
    else:
        run = request.getfixturevalue("ci_run")
        lib = run_liberty(run, "sky130_fd_sc_hd", corner, tmp_path_factory.mktemp("lib"))
        models = run / "signoff" / "models" / corner / "models.lib.sp"  # sign-off's own
    assert set(pathdesign.REG8.cells) <= cell_names(lib), f"{lib} lacks reg8's cells"
    d = tmp_path_factory.mktemp("reg8")
    nets = [cell_netlist(kit, "sky130_fd_sc_hd", c, "extracted", d / "netlists").path
            for c in pathdesign.REG8.cells]
    return {"run": d, "liberty": lib, "models": models, "netlists": nets, "corner": corner}


@pytest.fixture(scope="module")
def reg_report(reg_inputs, spec):
    i = reg_inputs
    return pc.check_path(i["run"] / "path", i["liberty"], i["models"], i["netlists"],
                         spec.rc_rules(i["corner"]), i["corner"], spec)


def test_reg8_is_path8_between_two_flops(tmp_path):
    """Built when the Liberty holds dfxtp_1 as well as the six; its eight stages are
    path8's (cells, order, side ports and levels), the launch flop's D a port, the
    capture flop's Q the output, both clocked by port clk."""
    r8, p8 = pathdesign.REG8, pathdesign.PATH8
    assert pathdesign.choose_design(set(r8.cells)) == r8
    assert pathdesign.choose_design(set(r8.cells) - {REG_CELL}) == p8
    r8, p8 = (pathdesign.write_design(d, tmp_path) for d in (r8, p8))
    ports, insts = pathfiles.read_verilog_netlist(r8.verilog)
    _, insts8 = pathfiles.read_verilog_netlist(p8.verilog)
    for k in range(1, 9):
        u = f"u{k}"
        assert insts[u].cell == insts8[u].cell
        side = {p: n for p, n in insts[u].conns.items() if n.startswith("c_")}
        assert side == {p: n for p, n in insts8[u].conns.items() if n.startswith("c_")}
    assert insts["u1"].conns["A"] == insts["u0"].conns["Q"]
    assert insts["u9"].conns["D"] == insts["u8"].conns["X"]
    assert (insts["u0"].cell, insts["u9"].cell) == (REG_CELL, REG_CELL)
    assert insts["u0"].conns["D"] == "din" and insts["u9"].conns["Q"] == "dout"
    assert insts["u0"].conns["CLK"] == insts["u9"].conns["CLK"] == r8.clock_port == "clk"
    assert ports["clk"] == "input" and r8.case_values == p8.case_values
    assert (r8.startpoint, r8.endpoint, r8.launch, r8.capture) == ("u0/CLK", "u9/D", "u0", "u9")


def _clk_pin_slew(report) -> float:
    """OpenSTA's slew at the launch flop's clock pin, from its report_checks text."""
    log = (Path(report.run_dir) / "sta" / "sta.log").read_text()
    text = pathfiles.section(log, "checks_text")
    (line,) = [ln for ln in text.splitlines() if re.search(r"\^ u0/CLK \(", ln)]
    return float(line.split()[0])


def test_reg8_check_runs_the_register_path(reg_report, reg_inputs):
    """What holds on any Liberty of the seven cells: the arcs (the launch flop's
    clock-to-output first, both Q edges, at OpenSTA's clock-pin slew), the
    write_path_spice deck launched by the flop (initialised, the capture flop on the
    endpoint) and the SDF with the flop's lines read back whole."""
    r = reg_report
    assert r.top == "reg8" and r.clock_port == "clk"
    assert "set_propagated_clock" in Path(r.sdc_file).read_text()
    clkq = [a for a in r.arcs if a.inst == "u0"]
    assert [(a.from_pin, a.to_pin, a.in_edge, a.out_edge) for a in clkq] == [
        ("CLK", "Q", "rise", "rise"), ("CLK", "Q", "rise", "fall")]
    assert [a.states[0]["side"] for a in clkq] == [{"D": 1}, {"D": 0}]
    assert all(a.timing_sense == "rising_edge" and a.on_path for a in clkq)
    slew = _clk_pin_slew(r)
    for a in clkq:
        assert a.input_slew_ns == pytest.approx(slew, abs=1e-6)
        # the deck's clock ramps: 20-80 % of each is OpenSTA's slew
        deck = next((Path(r.run_dir) / "spice" / "arcs_rc").glob(f"arc*_u0_CLKrise_{a.out_edge}_*.sp"))
        pwl = [float(x.rstrip("n")) for x in re.search(r"^vin in 0 pwl\((.*)\)$", deck.read_text(),
                                                        re.M).group(1).split()]
        assert (pwl[4] - pwl[2]) * 0.6 == pytest.approx(slew, rel=1e-6)
    assert len(r.arcs) == 24 and {a.inst for a in r.arcs} == {f"u{k}" for k in range(9)}
    p = r.path
    assert p.pins[0] == "u0/CLK^" and p.pins[-1][:4] == "u9/D"
    assert len(p.stages) == 9 and all(s["ok"] and s["deck_sense"] == s["sense"] for s in p.stages)
    assert p.stages[0]["sense"] == "rising_edge" and p.corrections == []
    q_fall = p.pins[1] == "u0/Qv"
    assert p.launch_q_before_v == pytest.approx(1.8 if q_fall else 0.0, abs=0.18)
    fixed = Path(p.deck).read_text()
    assert re.search(r"^v\d+ u0/D 0 pwl\(0 \S+ ", fixed, re.M)
    assert re.search(r"^xwacor_u9 clk u9/D .* sky130_fd_sc_hd__dfxtp_1$", fixed, re.M)
    assert re.search(r"^cwacor_pin_u9_CLK u9/CLK 0 ", fixed, re.M)
    assert any("bare pin u9/CLK" in n for n in p.launch_fixes)
    # the SDF: every flop line there and read back, no warning, nothing unannotated
    assert r.sdf_warning_lines == [] and r.sdf_unannotated == 0 and r.sdf_mismatch_lines == []
    assert r.sdf_flop_missing == []
    assert (r.sdf_line_counts["setup"], r.sdf_line_counts["hold"]) == (4, 4)
    assert r.sdf_line_counts["iopath_posedge"] == 8      # u0, u9 and six sense pairs
    assert {"u0 CLK->Q: (posedge CLK)", "u9 CLK->Q: (posedge CLK)"} <= set(r.sdf_edge_qualified)
    assert "no_sdf_flop_lines" in {g.gate for g in r.gates}
    print("\n" + r.summary())


def test_reg8_holds_every_gate(reg_report):
    """The Liberty's tables against ngspice on the same models: every report_dcalc arc
    (the flop's clock-to-output included) within gates.point, the register-launched
    path within gates.path."""
    assert reg_report.ok, reg_report.summary()


def test_the_launch_flop_as_opensta_writes_it_is_not_initialised(reg_report, tmp_path):
    """OpenSTA 3.1.0 holds the launch flop's D at the captured level from t=0: the
    first clock edge already sets Q, the measured one moves nothing. The same deck with
    that constant D is a named error (the flop was not initialised), not a number."""
    from wacor.core.spice import run_ngspice
    p = reg_report.path
    text = Path(p.deck).read_text()
    want = 1 if p.pins[1] == "u0/Q^" else 0
    asis = re.sub(r"^(v\d+) u0/D 0 pwl\(.*\)$", lambda m: f"{m.group(1)} u0/D 0 {1.8 * want:.3f}",
                  text, count=1, flags=re.M)
    assert asis != text
    deck = tmp_path / "asis.sp"
    deck.write_text(asis)
    for sub in Path(p.deck).parent.glob("*.subckt"):       # the deck includes it beside it
        (tmp_path / sub.name).write_text(sub.read_text())
    # nothing moves after the measured edge: the arrival .meas fails too (ngspice's
    # "Error: measure ..." lines let through here to read the launch Q)
    out = run_ngspice(deck, point="planted constant D", allow=("Error: measure",))
    assert re.search(r"^Error: measure\s+wacor_arrival", out, re.M)
    with pytest.raises(pathspice.SpiceError, match="not initialised"):
        pathspice.check_initialised(pathspice.find_value(out, "wacor_q_before"), 1 - want, 1.8,
                                    deck, "planted constant D")


def test_planted_clk_to_q_table_x2_misses_on_that_arc(reg_inputs, spec, reg_report, tmp_path):
    """dfxtp_1 CLK->Q cell_rise doubled: against the same check on the Liberty as
    given, the delay gate newly misses on the launch flop's CLK^->Q^ arc and on no
    other arc, no slew gate moves; the path gate misses if the worst path launches Q
    rising."""
    i, base = reg_inputs, reg_report
    bad = tmp_path / "x2.lib"
    bad.write_text(_scale_group_table(i["liberty"].read_text(), REG_CELL, "Q", "CLK",
                                      "cell_rise", 2.0))
    r = pc.check_path(tmp_path / "run", bad, i["models"], i["netlists"],
                      spec.rc_rules(i["corner"]), i["corner"], spec)
    was = {a.where: a for a in base.arcs}
    assert was["u0 (dfxtp_1) CLK^->Q^"].delay_gate.ok, base.summary()
    newly = {a.where for a in r.arcs if not a.delay_gate.ok and was[a.where].delay_gate.ok}
    assert newly == {"u0 (dfxtp_1) CLK^->Q^"}, r.summary()
    assert {a.where: a.slew_gate.ok for a in r.arcs} == {w: a.slew_gate.ok for w, a in was.items()}
    assert not r.ok
    assert r.path.gate.ok is (r.path.pins[1] != "u0/Q^")


def _braced(text: str, start: int) -> int:
    """The index just past the group whose '{' is the first at or after start."""
    i, depth = text.index("{", start), 0
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return i


def _scale_group_table(text: str, cell: str, pin: str, related: str, table: str,
                       k: float) -> str:
    """A copy of a Liberty text with one table of the timing group of `pin` related to
    `related` multiplied by k (the group read whole, whatever comes before its
    related_pin: the kit writes the tables first)."""
    c0 = text.index(f'cell ("{cell}")')
    c1 = _braced(text, c0)
    p0 = text.index(f'pin ("{pin}")', c0, c1)
    p1 = _braced(text, p0)
    hits = []
    for m in re.finditer(r"\btiming \(\)", text[p0:p1]):
        t0 = p0 + m.start()
        t1 = _braced(text, t0)
        if re.search(r'related_pin : "' + related + '"', text[t0:t1]):
            hits.append((t0, t1))
    (t0, t1), = hits
    g0 = text.index(f"{table} (", t0, t1)
    m = re.compile(r"values\s*\(").search(text, g0, t1)     # Wacor: "values (", kit: "values("
    v0 = m.end()
    v1 = text.index(");", v0)
    vals = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: repr(float(m.group(0)) * k),
                  text[v0:v1])
    return text[:v0] + vals + text[v1:]


def test_signoff_timing_and_mcmm_of_the_routed_reg8(reg_inputs, reg_report, spec, tmp_path):
    """The derated sign-off run of the routed reg8 with its clock real on port clk:
    every gate held, the register-to-register setup and hold recorded, the underated
    setup arrival the one the path check compared with ngspice; with a virtual clock
    (no clock port) the registers are untimed: a named error. One OpenSTA session over
    two corners (the second a renamed copy of the library) gives each corner's slacks
    as timed alone."""
    from wacor.signoff import mcmm, timing
    i, r = reg_inputs, reg_report
    args = (i["liberty"], Path(r.routed_verilog), r.top, Path(r.spef), spec, r.corner)
    rep = timing.signoff_timing(*args, tmp_path / "t", case_analysis=r.case_analysis,
                                clock_port=r.clock_port)
    assert rep.ok, rep.summary()
    assert (rep.registers, rep.unclocked_registers) == (2, 0)
    s, h = rep.reg2reg_setup, rep.reg2reg_hold
    assert s.endpoint == h.endpoint == "u9/D" and s.slack_ns > 0 and h.slack_ns > 0
    # the worst slacks (worst_slack, ns) are at most the register paths' (path ends, s)
    assert rep.setup_slack_ns <= s.slack_ns + timing.SLACK_AGREE_NS
    assert rep.hold_slack_ns <= h.slack_ns + timing.SLACK_AGREE_NS
    assert rep.setup.endpoint == "u9/D"
    assert rep.setup.arrival_underated_ns == pytest.approx(r.path.sta_arrival_ns, abs=1e-5)
    with pytest.raises(timing.TimingError, match="registers reached by no clock"):
        timing.signoff_timing(*args, tmp_path / "v", case_analysis=r.case_analysis)
    copy = tmp_path / "copy.lib"
    text = i["liberty"].read_text()
    name = re.search(r'library\s*\(\s*"?([^")\s]+)', text).group(1)
    copy.write_text(text.replace(name, name + "_copy", 1))
    libs = {r.corner: i["liberty"], "copy": copy}
    mm = mcmm.mcmm_timing(libs, Path(r.routed_verilog), r.top, {c: Path(r.spef) for c in libs},
                          spec, tmp_path / "mm", case_analysis=r.case_analysis,
                          clock_port=r.clock_port)
    assert mm.ok, mm.summary()
    for c in libs:
        assert mm.corners[c].setup_slack_ns == pytest.approx(rep.setup_slack_ns, abs=1e-6)
        assert mm.corners[c].hold_slack_ns == pytest.approx(rep.hold_slack_ns, abs=1e-6)
