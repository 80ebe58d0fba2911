"""The placed-and-routed path through the hdll twins (issue #10 item 4):
wacor/signoff/pathcheck.py on reg8_hdll (built by wacor/signoff/pathdesign.py from a
Liberty holding the seven hdll cells; the committed designs/reg8_hdll.v).

reg8_hdll: a launch sdfxtp_1 (the scan flop, hd dfxtp_1's twin) whose Q runs through
path8's eight stages in hdll cells into a capture sdfxtp_1; each flop's SCE and SCD on
ports held by case analysis (SCE = 0: the D flop; SCD = 0). hdll writes one timing
group per side state (`when`), the flop's CLK->Q too (eight groups), and report_dcalc
prints every group of a pin pair without naming it: each block is paired with its group
(by order, checked on edges and delay) and held against ngspice in that group's state;
the design's own group is the one on the path. Placed and routed by OpenROAD with the
platform's technology LEF and the kit's hdll cell LEF (its obsolete
NOWIREEXTENSIONATPIN line allow-listed by name), extracted with the spec's tt RC rules;
write_path_spice's register deck with the launch flop's SCE/SCD at their case levels
and the capture flop (extracted netlist) on the endpoint; the SDF round trip with each
COND group (CLK->Q's included) read back on its own group; then the derated sign-off
timing and a two-corner session.

Input: $WACOR_HDLL_PATH_LIBERTY (a Liberty holding the seven hdll cells) with
$WACOR_HDLL_PATH_MODELS (the models it was characterised with) and
$WACOR_HDLL_PATH_CORNER (the spec corner whose RC rules extract it; tt by default);
without them tests/cases/hdll_path_tt.lib (Wacor's own Liberty at the kit's combined tt,
cut to the path's groups: tests/cases/make_hdll_path_sample.py) with the kit's combined
tt models built here (wacor.char.sources.build_kit_combined_deck). The netlists are the
kit's hdll cells extracted at run time. Time: 1 min 50 s for the file on two cores, 3 min
40 s on one shared core (the check: P&R ~14 s, 80 arc runs, the register deck ~40 s; the
16 runs of the flop's CLK->Q groups, ~7 ns each at the arc decks' 0.5 ps maximum step,
are 60 % of the arc time). The models do not set it: the same decks on Wacor's legacy
nominal deck (covered for sdfxtp_1) took 1.19x the CPU time (measured, one core).
Planted: a21oi_1 B1's groups (A1&!A2) and (!A1&A2) swapped in the Liberty, caught by
value on those two groups' rising arcs and on no other.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from cases.path_fixtures import spec  # noqa: F401 (a fixture the tests take)
from wacor.core import gates
from wacor.signoff import pathcheck as pc
from wacor.signoff import pathdesign, pathfiles
from wacor.signoff.pathrecords import PathCheckError
from wacor.signoff.tools import pnr

HDLL = "sky130_fd_sc_hdll"
FLOP = f"{HDLL}__sdfxtp_1"
CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "hdll_path_tt.lib"
R8H, P8H = pathdesign.REG8_HDLL, pathdesign.PATH8_HDLL
CASE_GROUPS = {"rise": "(D*!SCD)*!SCE", "fall": "(!D*!SCD)*!SCE"}   # SCE=0, SCD=0


# ------------------------------------------------------------------ the design
def test_reg8_hdll_is_reg8_in_hdll_cells(tmp_path):
    """reg8_hdll is reg8 with every cell its hdll twin (stages, order, side ports and
    levels), the flops sdfxtp_1 with SCE and SCD on held ports of their own (SCE=0);
    built for the seven hdll cells, path8_hdll for the six, the hd designs as before;
    without xor2_1 path8_hdll's first six stages; the scan flop alone: a named error."""
    r8, p8 = pathdesign.REG8, pathdesign.PATH8
    assert pathdesign.choose_design(set(R8H.cells)) == R8H
    assert pathdesign.choose_design(set(R8H.cells) - {FLOP}) == P8H
    assert pathdesign.choose_design(set(r8.cells)) == r8
    assert pathdesign.choose_design(set(p8.cells)) == p8
    six = pathdesign.choose_design(set(R8H.cells) - {f"{HDLL}__xor2_1"} - {FLOP})
    assert (six.top, six.library) == ("path6_hdll", HDLL)
    assert six.case_values == P8H.case_values[:-2]          # u7's B and u8's A gone
    with pytest.raises(PathCheckError, match="none of the path's combinational stage cells "
                       rf"in {HDLL}.*its flop sdfxtp_1 alone makes no path"):
        pathdesign.choose_design({FLOP})
    assert (R8H.library, P8H.library, r8.library) == (HDLL, HDLL, "sky130_fd_sc_hd")
    r8, r8h, p8h = (pathdesign.write_design(d, tmp_path) for d in (r8, R8H, P8H))
    _, hd = pathfiles.read_verilog_netlist(r8.verilog)
    ports, ll = pathfiles.read_verilog_netlist(r8h.verilog)
    for k in range(1, 9):
        u = f"u{k}"
        assert ll[u].cell == hd[u].cell.replace("sky130_fd_sc_hd__", f"{HDLL}__")
        assert ll[u].conns == hd[u].conns
    for u in ("u0", "u9"):
        assert ll[u].cell == FLOP and ll[u].conns["CLK"] == "clk"
        assert (ll[u].conns["SCE"], ll[u].conns["SCD"]) == (f"c_{u}_sce", f"c_{u}_scd")
    assert ll["u0"].conns["D"] == "din" and ll["u9"].conns["D"] == ll["u8"].conns["X"]
    case = dict(R8H.case_values)
    assert {p: case.pop(p) for p in ("c_u0_sce", "c_u0_scd", "c_u9_sce", "c_u9_scd")} == \
        {"c_u0_sce": 0, "c_u0_scd": 0, "c_u9_sce": 0, "c_u9_scd": 0}
    assert case == dict(r8.case_values) == dict(P8H.case_values)
    assert {p for p, d in ports.items() if d == "input" and p.startswith("c_")} == \
        set(dict(R8H.case_values))
    _, p8ll = pathfiles.read_verilog_netlist(p8h.verilog)
    assert {u: i.cell for u, i in p8ll.items()} == {u: ll[u].cell for u in p8ll}


def test_scan_flop_data_pin_and_clock_to_output_states():
    """sdfxtp_1 (next_state (D&!SCE) | (SCD&SCE)): with SCE=0 and SCD held it follows
    D; with nothing held no pin is the data pin (a named error); with SCE=1 held it
    follows SCD whatever D. Each CLK->Q group's states are its `when`'s (one state a group), Q's
    edge from next_state; a combinational group's states are its `when`'s."""
    _, info = pathfiles.read_liberty_cells(SAMPLE, [FLOP, f"{HDLL}__a21oi_1"])
    f = info[FLOP]
    with pytest.raises(PathCheckError, match="follows no input"):
        f.clock_to_q()
    f.held = {"SCD": 0, "SCE": 0}
    assert f.clock_to_q() == ("CLK", "Q", "D")
    assert f.clock_to_q({"SCE": 1})[2] == "SCD"
    with pytest.raises(PathCheckError, match="follows no input"):
        f.clock_to_q({"SCD": 1})                   # SCE free: no pin is followed
    # a full state: the data pin to toggle is one next_state follows there
    assert f.clock_to_q({"D": 1, "SCD": 1, "SCE": 1})[2] == "SCD"
    assert f.clock_to_q({"D": 1, "SCD": 0, "SCE": 0})[2] == "D"
    assert f.clocked_states("rise", CASE_GROUPS["rise"]) == [{"D": 1, "SCD": 0, "SCE": 0}]
    assert f.clocked_states("fall", CASE_GROUPS["fall"]) == [{"D": 0, "SCD": 0, "SCE": 0}]
    assert f.clocked_states("rise", "(!D&SCD&SCE)") == [{"D": 0, "SCD": 1, "SCE": 1}]
    with pytest.raises(PathCheckError, match="no state gives Q fall"):
        f.clocked_states("fall", "(D&!SCD&!SCE)")
    with pytest.raises(PathCheckError, match="no rising_edge group from CLK with when"):
        f.clocked_states("rise", "(D&!SCD)")          # not a group of the Liberty
    a = info[f"{HDLL}__a21oi_1"]
    assert pathfiles.sensitising_states(a, "B1", "Y", "negative_unate", "A1*!A2") == \
        [{"A1": 1, "A2": 0}]
    with pytest.raises(PathCheckError, match="0 negative_unate groups"):
        pathfiles.sensitising_states(a, "B1", "Y", "negative_unate", "A1*A2")


def _groups(*rows) -> str:
    return "\n".join(f"GROUP {a} {b} {c} {d}" for a, b, c, d in rows) + "\n"


@pytest.mark.parametrize("delay_off, ok", [(1.4e-6, True), (-1.4e-6, True),
                                           (1.6e-6, False), (-1.6e-6, False)])
def test_dcalc_blocks_pair_with_their_groups_within_the_printed_digits(delay_off, ok):
    """Each report_dcalc block takes the `when` of the GROUP line at its place: edges
    equal and delays within GROUP_DELAY_TOL_NS (1.5e-6 ns, both printed to 6 decimals),
    just inside passes, just past is a named error."""
    blocks = pc.parse_dcalc((CASES / "path" / "dcalc_block.txt").read_text())
    text = _groups(("rise", "fall", "A1*!A2", 0.175 + delay_off),
                   ("fall", "rise", "-", 0.185))
    if ok:
        assert pathfiles.pair_dcalc_groups(blocks, text, "x") == ["A1*!A2", ""]
    else:
        with pytest.raises(PathCheckError, match="is not the group's"):
            pathfiles.pair_dcalc_groups(blocks, text, "x")


def test_dcalc_blocks_and_groups_that_do_not_pair_are_named_errors():
    blocks = pc.parse_dcalc((CASES / "path" / "dcalc_block.txt").read_text())
    swapped = _groups(("fall", "rise", "B", 0.175), ("rise", "fall", "!B", 0.185))
    with pytest.raises(PathCheckError, match="is not the group's"):
        pathfiles.pair_dcalc_groups(blocks, swapped, "x")
    with pytest.raises(PathCheckError, match="2 report_dcalc blocks, 1 timing arcs"):
        pathfiles.pair_dcalc_groups(blocks, _groups(("rise", "fall", "-", 0.175)), "x")
    with pytest.raises(PathCheckError, match="groups"):
        pathfiles.pair_dcalc_groups(blocks, "GROUP rise fall\n", "x")


def test_hdll_cell_lef_warning_is_allowed_only_about_that_lef(kit):
    """OpenROAD's LEFPARS-2008 line about the hdll cell LEF's NOWIREEXTENSIONATPIN
    statement passes only with that LEF read and named on the next line at a line that
    holds the statement; the same text about another file or line, another LEF parser
    id, or no cell LEF given, is gated."""
    platform = pnr.default_platform()
    tech, cell = pnr.platform_lefs(platform, HDLL)
    assert cell == kit.std_lib_dir(HDLL) / "lef" / f"{HDLL}_merged.lef" and cell.is_file()
    assert pnr.platform_lefs(platform) == pnr.platform_lefs(platform, "sky130_fd_sc_hd")
    cuts = pnr.tech_lef_cut_layers(tech)
    k = next(i for i, ln in enumerate(cell.read_text().splitlines(), 1)
             if "NOWIREEXTENSIONATPIN" in ln)
    warn = ("[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is "
            "obsolete in version 5.6 or later.")

    def see(f, n):
        return f"The NOWIREEXTENSIONATPIN statement will be ignored. See file {f} at line {n}."
    assert pnr.openroad_warnings(f"{warn}\n{see(cell, k)}\n", cuts, cell) == ([], [warn])
    for log, lef in [(f"{warn}\n{see(cell, k)}\n", None),               # no cell LEF read
                     (f"{warn}\n{see(tech, k)}\n", cell),               # another file
                     (f"{warn}\n{see(cell, k + 1)}\n", cell),           # another line
                     (f"{warn}\n", cell),                               # no file named
                     (warn.replace("2008", "2007") + f"\n{see(cell, k)}\n", cell),
                     (warn.replace("ODB-0220", "ODB-0221") + f"\n{see(cell, k)}\n", cell)]:
        gated, allowed = pnr.openroad_warnings(log, cuts, lef)
        assert allowed == [] and len(gated) == 1, log


# ------------------------------------------------------------------ end to end
@pytest.fixture(scope="module")
def hdll_inputs(kit, tmp_path_factory):
    from wacor.char.extract import cell_netlist
    from wacor.char.sources import build_kit_combined_deck
    from wacor.liberty.kitlib import cell_names
    d = tmp_path_factory.mktemp("reg8_hdll")
    corner = os.environ.get("WACOR_HDLL_PATH_CORNER", "tt")
    if os.environ.get("WACOR_HDLL_PATH_LIBERTY"):
        lib = Path(os.environ["WACOR_HDLL_PATH_LIBERTY"])
        models = Path(os.environ["WACOR_HDLL_PATH_MODELS"])
    else:
        lib, models = SAMPLE, build_kit_combined_deck(kit, d / "models", "tt")
    assert set(R8H.cells) <= cell_names(lib), f"{lib} lacks reg8_hdll's cells"
    nets = [cell_netlist(kit, HDLL, c, "extracted", d / "netlists").path for c in R8H.cells]
    return {"run": d, "liberty": lib, "models": models, "netlists": nets, "corner": corner}


@pytest.fixture(scope="module")
def hdll_report(hdll_inputs, spec):
    i = hdll_inputs
    return pc.check_path(i["run"] / "path", i["liberty"], i["models"], i["netlists"],
                         spec.rc_rules(i["corner"]), i["corner"], spec)


def test_reg8_hdll_check_times_every_group(hdll_report):
    """Every report_dcalc block is a group of its own (`when`), simulated in that group's
    one state; the design's group is on the path, the others are not; the flop's
    CLK->Q groups with SCE=0, SCD=0 are the design's, each scan group's deck drives
    the pin next_state follows there (SCD with SCE=1) with the others on rails."""
    r = hdll_report
    assert (r.top, r.clock_port) == ("reg8_hdll", "clk")
    assert {a.inst for a in r.arcs} == {f"u{k}" for k in range(9)} and len(r.arcs) == 40
    keys = [(a.inst, a.from_pin, a.in_edge, a.out_edge, a.when) for a in r.arcs]
    assert len(set(keys)) == len(keys)
    for a in r.arcs:
        assert len(a.states) == 1 and (a.when == "") == (a.cell == f"{HDLL}__inv_8"), a.where
    on = {}     # one group on the path per input edge (the flop's: per Q edge)
    for a in r.arcs:
        on.setdefault((a.inst, a.from_pin, a.in_edge, a.out_edge if a.inst == "u0" else ""),
                      []).append(a.on_path)
    assert all(v.count(True) == 1 for v in on.values()), on
    clkq = [a for a in r.arcs if a.inst == "u0"]
    assert len(clkq) == 8 and all(a.timing_sense == "rising_edge" for a in clkq)
    assert {a.when for a in clkq if a.on_path} == set(CASE_GROUPS.values())
    for a in clkq:
        if a.on_path:
            assert a.when == CASE_GROUPS[a.out_edge]
            assert a.own_state == {"D": int(a.out_edge == "rise"), "SCD": 0, "SCE": 0}
    subs = pathfiles.read_subckts([Path(r.run_dir) / "spice" / "cells.sp"])
    ports = subs[FLOP][0].split()[2:]
    decks = Path(r.run_dir) / "spice" / "arcs_rc"
    for a, want in [(clkq[[c.when for c in clkq].index("(D*SCD)*SCE")],
                     {"D": "wacor_vdd", "SCD": "wacor_d", "SCE": "wacor_vdd"}),
                    (clkq[[c.when for c in clkq].index(CASE_GROUPS["rise"])],
                     {"D": "wacor_d", "SCD": "wacor_vss", "SCE": "wacor_vss"})]:
        k = r.arcs.index(a)
        (deck,) = decks.glob(f"arc{k:02d}_*.sp")
        nodes = re.search(r"^xarc (.*) " + FLOP + "$", deck.read_text(), re.M).group(1).split()
        assert {p: n for p, n in zip(ports, nodes) if p in want} == want, deck
    print("\n" + r.summary())


def test_reg8_hdll_register_deck_and_sdf(hdll_report):
    """write_path_spice's launch stage holds SCE and SCD at the design's levels, the
    capture flop hangs on the endpoint with its SCE and SCD on the ground rail; the SDF
    carries each flop's eight CLK->Q groups as COND (posedge CLK) IOPATHs, read back
    each on its own group, and the flop's SETUP/HOLD lines; the hdll cell LEF's line is
    the one cell-LEF warning OpenROAD printed."""
    from wacor.signoff.sdfcond import iopaths
    r, p = hdll_report, hdll_report.path
    assert p.pins[0] == "u0/CLK^" and p.pins[-1][:4] == "u9/D"
    assert len(p.stages) == 9 and all(s["ok"] for s in p.stages) and p.corrections == []
    assert p.stages[0]["design"] == {"D": int(p.pins[1] == "u0/Q^"), "SCD": 0, "SCE": 0}
    assert p.stages[0]["deck"] == p.stages[0]["design"] and p.stages[0]["corrected"] == []
    fixed = Path(p.deck).read_text()
    for pin in ("SCD", "SCE"):
        assert re.search(rf"^v\d+ u0/{pin} 0 0\.000$", fixed, re.M)
    subs = pathfiles.read_subckts([Path(r.run_dir) / "spice" / "cells.sp"])
    ports = subs[FLOP][0].split()[2:]
    nodes = re.search(r"^xwacor_u9 (.*) " + FLOP + "$", fixed, re.M).group(1).split()
    got = dict(zip(ports, nodes))
    assert (got["CLK"], got["D"], got["SCD"], got["SCE"]) == ("clk", "u9/D", "wacor_vss",
                                                             "wacor_vss")
    text = Path(r.sdf_file).read_text()
    for inst in ("u0", "u9"):
        conds = [c for i, a, x, c, _ in iopaths(text) if (i, a, x) == (inst, "CLK", "Q")]
        assert len(conds) == 8 and None not in conds
    assert len(re.findall(r"\(IOPATH \(posedge CLK\) Q ", text)) == 16
    assert r.sdf_mismatch_lines == [] and r.sdf_warning_lines == [] and r.sdf_unannotated == 0
    assert r.sdf_flop_missing == [] and r.sdf_arcs_compared > 0
    assert r.openroad_warning_lines == []
    cell_lines = [ln for ln in r.openroad_allowed_lines if "ODB-0220" in ln]
    assert len(cell_lines) == 1 and "NOWIREEXTENSIONATPIN" in cell_lines[0]


def test_reg8_hdll_holds_every_gate(hdll_report):
    """The Liberty against ngspice on the same models: every report_dcalc group (the
    flop's CLK->Q groups included) within gates.point, the register-launched path within
    gates.path, the SDF round trip and OpenROAD's warnings clean."""
    assert hdll_report.ok, hdll_report.summary()


def test_signoff_timing_and_mcmm_of_the_routed_reg8_hdll(hdll_inputs, hdll_report, spec,
                                                         tmp_path):
    """The derated sign-off run of the routed reg8_hdll (SCE/SCD held by the SDC): every
    gate held, two registers clocked, the underated setup arrival the one the path check
    compared with ngspice; one OpenSTA session over two corners (a renamed copy) gives
    each corner's slacks as timed alone."""
    from wacor.signoff import mcmm, timing
    i, r = hdll_inputs, hdll_report
    rep = timing.signoff_timing(i["liberty"], Path(r.routed_verilog), r.top, Path(r.spef),
                                spec, r.corner, tmp_path / "t", case_analysis=r.case_analysis,
                                clock_port=r.clock_port)
    assert rep.ok, rep.summary()
    assert (rep.registers, rep.unclocked_registers) == (2, 0)
    assert rep.reg2reg_setup.endpoint == rep.reg2reg_hold.endpoint == "u9/D"
    assert rep.setup.endpoint == "u9/D"
    assert rep.setup.arrival_underated_ns == pytest.approx(r.path.sta_arrival_ns, abs=1e-5)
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
    print("\n" + rep.summary())


# ------------------------------------------------------------------ planted
def _swap_whens(text: str, cell: str, a: tuple[str, str], b: tuple[str, str]) -> str:
    """The `when` and `sdf_cond` of two groups of `cell` swapped (their tables stay)."""
    c0 = text.index(f'cell ("{cell}")')
    c1 = text.index("cell (", c0 + 10) if "cell (" in text[c0 + 10:] else len(text)
    body = text[c0:c1]
    pat = lambda w, s: f'when : "{w}";\n                sdf_cond : "{s}";'  # noqa: E731
    assert body.count(pat(*a)) == 1 and body.count(pat(*b)) == 1
    body = body.replace(pat(*a), "@A@").replace(pat(*b), pat(*a)).replace("@A@", pat(*b))
    return text[:c0] + body + text[c1:]


def _retime(report, liberty: Path, work: Path) -> dict[tuple, tuple[float, float]]:
    """report_dcalc of the report's routed design (its SPEF, SDC and arcs:
    tools/sta/path_sta.tcl) on another Liberty: {(inst, from, in, out, when): (delay,
    slew)}, each block paired with its group."""
    from wacor.signoff.tools.sta import STA_DIR, run_script
    arcs = list(dict.fromkeys((a.inst, a.from_pin, a.to_pin) for a in report.arcs))
    spice = Path(report.run_dir) / "spice"
    (work / "wps").mkdir(parents=True)
    out = run_script(STA_DIR / "path_sta.tcl", {
        "liberty": str(liberty), "verilog": report.routed_verilog, "top": report.top,
        "spef": report.spef, "sdc": report.sdc_file, "arcs": [x for a in arcs for x in a],
        "wps_prefix": str(work / "wps" / "path"), "wps_subckts": str(spice / "cells_wps.sp"),
        "wps_models": str(spice / "path_models.sp"), "power": "VPWR", "ground": "VGND",
        "path_from": report.path.startpoint, "path_to": report.path.endpoint}, work).output
    got = {}
    for inst, fp, tp in arcs:
        key = f"{inst} {fp} {tp}"
        blocks = pc.parse_dcalc(pathfiles.section(out, f"dcalc {key}"))
        whens = pathfiles.pair_dcalc_groups(blocks, pathfiles.section(out, f"groups {key}"), key)
        for d, w in zip(blocks, whens):
            got[(inst, fp, d["in_edge"], d["out_edge"], w)] = (d["delay"], d["slew"])
    return got


def test_planted_swapped_when_groups_miss_on_those_groups(hdll_inputs, hdll_report, tmp_path):
    """a21oi_1 B1's groups (A1&!A2) and (!A1&A2) with their `when`/`sdf_cond` swapped
    (the tables stay): OpenSTA's delay of each group, held against ngspice in the state
    its `when` names, misses by value on exactly those two groups' B1 fall -> Y rise
    arcs (216 against 190 ps at the path's point: -12 % and +14 %); their B1 rise ->
    Y fall arcs (within 0.5 % of each other) and every other arc stay inside."""
    r = hdll_report
    bad = tmp_path / "swapped.lib"
    bad.write_text(_swap_whens(hdll_inputs["liberty"].read_text(), f"{HDLL}__a21oi_1",
                               ("(A1&!A2)", "A1==1'b1&&A2==1'b0"),
                               ("(!A1&A2)", "A1==1'b0&&A2==1'b1")))
    got = _retime(r, bad, tmp_path / "sta")
    missed = set()
    for a in r.arcs:
        delay, slew = got[(a.inst, a.from_pin, a.in_edge, a.out_edge, a.when)]
        g = gates.point(delay, a.spice_delay_ns, a.where)
        assert a.delay_gate.ok
        if not g.ok:
            missed.add(a.where)
    assert missed == {"u3 (a21oi_1) B1v->Y^ when A1*!A2", "u3 (a21oi_1) B1v->Y^ when !A1*A2"}
