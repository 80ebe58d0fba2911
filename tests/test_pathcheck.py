"""The placed-and-routed path check (wacor/signoff/pathcheck.py).

End to end on the nominal corner: the six cells of the hd scope are characterised by
the char stage (tt legacy models, extracted netlists, the kit's full 7x7 grid) and
written as a Wacor Liberty; a second Liberty holds only nand3_1 + inv_8 (a library
with cells left out, issue 15). OpenROAD places, routes and extracts the path built
from the Liberty's cells (wacor/signoff/pathdesign.py: path8 through all six cells,
path2, path8's u1 nand3_1 and u2 inv_8, through the two); OpenSTA's report_dcalc (each
arc against the maximum over its timing group's sensitising states), write_path_spice
(its side levels checked against the reported senses) and the SDF (both senses kept,
read back arc by arc) are held against ngspice and OpenSTA's own values.
Planted faults: the ngspice side without the wire capacitance, a Liberty whose
nand3_1 A->Y cell_fall table is doubled, a Liberty whose xor2_1 A->X groups are
swapped, a write_path_spice deck with a wrong side level, OpenSTA's own SDF and a
warning line planted in the SDF, each caught by a value outside its gate on the arc
or file concerned.
"""
from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import pytest

from wacor.core import gates
from wacor.signoff import pathcheck as pc
from wacor.signoff.tools import pnr
from wacor.signoff import pathspice
from wacor.signoff import pathdesign, pathrecords
from wacor.signoff import pathfiles
from wacor.signoff import sdf as sdf_mod
from cases.path_fixtures import spec  # noqa: F401 (a fixture the tests take)

CASES = Path(__file__).resolve().parent / "cases" / "path"
CELLS = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_8"]
CELLS6 = list(pathdesign.PATH8.cells)


# ------------------------------------------------------------------ unit pieces
def test_spef_network_reader_and_load_network():
    nets = pathfiles.read_spef(CASES / "small_spef.txt")
    assert set(nets) == {"a", "y"}
    y = nets["y"]
    assert y.total_pf == pytest.approx(0.004)
    assert ("u1:Y", "O") in y.conns and ("u2:A", "I") in y.conns
    assert y.res[1] == ("y:2", "u2:A", 0.0001)
    rc = pathfiles.load_network(y, "u1:Y", {"u2:A": 0.002}, port_load_pf=0.01)
    text = "\n".join(rc)
    # the 1e-4 ohm short is raised to 1e-3 (ngspice 45 stops on 1e-4)
    assert re.search(r"^rw1 \S+ \S+ 0\.001$", text, re.M)
    # every capacitor of the net is there once: wire + coupling (grounded) + pin + port
    caps = [float(ln.split()[3][:-1]) for ln in rc if ln.startswith("c")]
    assert sum(caps) == pytest.approx(0.004 + 0.002 + 0.01)
    # the coupling cap hangs on this net's node, not on the other net's
    assert any(ln.startswith("cx0 ") and "y_2" in ln for ln in rc)
    lumped = pathfiles.load_network(y, "u1:Y", {"u2:A": 0.002}, 0.01, lumped=True)
    assert lumped == ["cload out 0 0.016p"]
    # the planted fault's load: no wire, no coupling
    bare = pathfiles.load_network(y, "u1:Y", {"u2:A": 0.002}, 0.01, with_wire=False)
    assert not [ln for ln in bare if ln.startswith(("cw", "cx"))]


def test_spef_cap_sum_must_match_the_dnet_total(tmp_path):
    bad = tmp_path / "bad.spef"
    bad.write_text((CASES / "small_spef.txt").read_text().replace("*D_NET *2 4.0", "*D_NET *2 5.0"))
    with pytest.raises(pathrecords.PathCheckError, match="caps sum"):
        pathfiles.read_spef(bad)


def test_dcalc_parser():
    blocks = pc.parse_dcalc((CASES / "dcalc_block.txt").read_text())
    assert [(b["in_edge"], b["out_edge"]) for b in blocks] == [("rise", "fall"), ("fall", "rise")]
    b = blocks[1]
    assert (b["delay"], b["slew"], b["input_slew"]) == (0.185, 0.221, 0.052)
    assert b["c1"] + b["c2"] == pytest.approx(0.0221)
    assert b["ceff"] == 0.0218 and b["rpi"] == 0.06


def test_liberty_function_evaluation():
    f = "(!A) | (!B) | (!C)"
    assert pathfiles._lib_eval(f, {"A": 1, "B": 1, "C": 1}) == 0
    assert pathfiles._lib_eval(f, {"A": 0, "B": 1, "C": 1}) == 1
    assert pathfiles._lib_eval("A B' + C", {"A": 1, "B": 0, "C": 0}) == 1
    assert pathfiles._lib_eval("(A^B)", {"A": 1, "B": 1}) == 0


def test_path_deck_fixes(tmp_path):
    th = pathspice.Thresholds(vdd_v=1.8, temp_c=25.0, in_rise=0.5, in_fall=0.5, out_rise=0.5,
                       out_fall=0.5, slew_lo_rise=0.2, slew_hi_rise=0.8, slew_lo_fall=0.2,
                       slew_hi_fall=0.8, derate=1.0, time_scale_ns=1.0)
    out = pathspice.fix_path_deck(CASES / "wps_deck.sp", tmp_path / "fixed.sp", temp_c=25.0,
                           startpoint="din", endpoint="dout", start_edge="rise",
                           end_edge="fall", endpoint_load_pf=0.01, th=th)
    text = out.read_text()
    assert ".print" not in text and "+ v(dout)" not in text
    assert "R2 din:5 u1/A 0.001" in text and "5.054e+01" in text
    assert re.search(r"^\.temp 25(\.0)?$", text, re.M)
    assert "cwacor_endpoint_load dout 0 0.01p" in text
    assert re.search(r"\.meas tran wacor_arrival trig v\(din\) val=0\.9 rise=1 "
                     r"targ v\(dout\) val=0\.9 fall=1", text)
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") + text.endswith(".end\n") >= 1
    assert text.count(".end\n") == 1


def test_wrappers_read_cleanly_by_write_path_spice_rules(tmp_path):
    """OpenSTA 3.1.0 takes the last word of the line AFTER each X line as a callee: a
    wrapper's X line must be followed by `.ends <cell>`, and the cores stay out of the
    wrapper file (they reach ngspice through the model include)."""
    src = tmp_path / "cells.sp"
    src.write_text(".subckt cellx A Y VGND VNB VPB VPWR\n"
                   "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                   "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    plain, core, wraps, ports = pathfiles.write_cell_netlists([src], ["cellx"], tmp_path / "out")
    assert ports == {"cellx": ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]}
    lines = [ln for ln in wraps.read_text().splitlines() if ln and not ln.startswith("*")]
    assert lines == [".subckt cellx A Y VGND VNB VPB VPWR",
                     "Xcore A Y VGND VNB VPB VPWR wacor_core__cellx", ".ends cellx"]
    assert ".subckt wacor_core__cellx A Y VGND VNB VPB VPWR" in core.read_text()
    assert ".subckt cellx " in plain.read_text()
    with pytest.raises(pathrecords.PathCheckError, match="no .subckt celly"):
        pathfiles.write_cell_netlists([src], ["celly"], tmp_path / "out2")
    with pytest.raises(pathrecords.PathCheckError, match="defined twice"):
        pathfiles.write_cell_netlists([src, src], ["cellx"], tmp_path / "out3")


def test_warning_counter_counts_a_planted_line():
    clean = "Startpoint: din\nsomething\n"
    assert gates.zero_count(len(pnr.problem_lines(clean)), "sdf_warnings", "x").ok
    planted = clean + "Warning: path6.sdf line 12, instance u99 not found.\n"
    n = len(pnr.problem_lines(planted))
    assert n == 1
    assert not gates.zero_count(n, "sdf_warnings", "x").ok


def test_openroad_warning_allow_list():
    """Only DRT-0349 about a cut layer of the technology LEF passes; every other line
    holding "warning" (any case, any id, any layer) is gated."""
    platform = pnr.default_platform()
    cuts = pnr.tech_lef_cut_layers(pnr.platform_lefs(platform)[0])
    assert cuts == {"mcon", "via", "via2", "via3", "via4"}
    allowed = [f"[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. "
               f"Skipping for layer {c}" for c in sorted(cuts)]
    gated = [
        "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. "
        "Skipping for layer met1",                                   # not a cut layer
        "[WARNING DRT-0349] something else entirely",                # same id, other text
        "[WARNING STA-1245] x.lib line 92, unknown timing_sense sideways_unate.",
        "[WARNING GRT-0097] No global routing found for nets.",
        "Warning: x.lib line 3, library has no cells.",
        "   warning: lower case, indented",
    ]
    log = "\n".join(["[INFO DRT-0167] List of default vias:"] + allowed + gated
                     + ["WACOR_STEP done 1"])
    got_gated, got_allowed = pnr.openroad_warnings(log, cuts)
    assert got_allowed == allowed
    assert got_gated == [g.strip() for g in gated]
    assert set(pnr.OPENROAD_ALLOWED_WARNINGS) == {"DRT-0349"}


def test_sdc_values_have_no_defaults(spec):
    """Every SDC value comes from the spec (or is given in full)."""
    with pytest.raises(TypeError):
        pathrecords.SdcValues()
    v = pathrecords.SdcValues.from_spec(spec)
    assert (v.clock_period_ns, v.input_transition_ns, v.output_load_pf, v.clock_name) == (
        spec.clock_period_ns, spec.input_transition_ns, spec.output_load_pf, spec.clock_name)


def test_a_failed_path_measure_raises_naming_deck_and_point(tmp_path):
    deck = tmp_path / "path_fixed.sp"
    ok = "wacor_arrival       =  1.02e-09 targ=  1.12e-09 trig=  1.0e-10\n" \
         "wacor_end_slew      =  8.1e-11 targ=  1.2e-09 trig=  1.1e-09\n"
    assert pathspice.path_measures(ok, deck, "p") == (1.02e-09, 8.1e-11)
    failed = ok.splitlines()[0] + "\nwacor_end_slew      =  failed\n"
    with pytest.raises(pathspice.SpiceError, match=r"path_fixed\.sp.*tt: worst.*endpoint slew"):
        pathspice.path_measures(failed, deck, "tt: worst path din->dout")
    with pytest.raises(pathspice.SpiceError, match="arrival"):
        pathspice.path_measures(ok.splitlines()[1], deck, "tt: worst path din->dout")


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("case,ok", [("inside", True), ("past", False)])
def test_an_initialised_flop_sits_within_its_tolerance_of_the_rail(level, side, case, ok,
                                                                   tmp_path):
    vdd = 1.8
    off = {"inside": 0.99, "past": 1.01}[case] * pathspice.INIT_LEVEL_TOL * vdd
    v = vdd * level + side * off
    if ok:
        assert pathspice.check_initialised(v, level, vdd, tmp_path / "d.sp", "p") == v
    else:
        with pytest.raises(pathspice.SpiceError, match="not initialised"):
            pathspice.check_initialised(v, level, vdd, tmp_path / "d.sp", "p")
    with pytest.raises(pathspice.SpiceError, match="not measured"):
        pathspice.check_initialised(None, level, vdd, tmp_path / "d.sp", "p")


# ------------------------------------------------------------------ deck side levels
XOR = pathfiles.LibCellInfo(
    pins={"A": {"direction": "input"}, "B": {"direction": "input"},
          "X": {"direction": "output", "function": "(A&!B) | (!A&B)"}},
    pg_pins={"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"},
    groups=[("A", "X", "positive_unate", ""), ("A", "X", "negative_unate", ""),
            ("B", "X", "positive_unate", ""), ("B", "X", "negative_unate", "")])


def _xor_deck(b_level: str) -> str:
    """The shape of a write_path_spice stage (OpenSTA 3.1.0) for xor2 u6 A -> X."""
    return ("* Path from din ^ to dout v\n.subckt stage7 u6/A u6/X u7/B\n* Gate u6 A -> X\n"
            "xu6 u6/A u6/B u6/VGND u6/VNB u6/VPB u6/VPWR u6/X sky130_fd_sc_hd__xor2_1\n"
            f"v1 u6/B 0 {b_level}\nv2 u6/VGND 0 0.000\nv3 u6/VNB 0 0.000\n"
            "v4 u6/VPB 0 1.800\nv5 u6/VPWR 0 1.800\n.ends\n")


CELL_OF = {"u6": "xor2_1"}
LIB = {"xor2_1": XOR}


@pytest.mark.parametrize("out_edge,sense", [("rise", "positive_unate"),
                                            ("fall", "negative_unate")])
def test_deck_side_level_giving_the_reported_sense_passes(out_edge, sense):
    level = "0.000" if sense == "positive_unate" else "1.800"
    edges = {"u6/A": "rise", "u6/X": out_edge}
    text, stages, corr, wrong = pathspice.check_deck_sides(_xor_deck(level), edges, CELL_OF, LIB,
                                                           {("u6", "B"): int(level != "0.000")},
                                                           1.8)
    assert (corr, wrong) == ([], []) and stages[0]["sense"] == sense == stages[0]["deck_sense"]
    assert text == _xor_deck(level)


def test_deck_side_level_giving_the_wrong_sense_is_corrected_or_named():
    """The reported arc is A rise -> X fall (negative_unate: B=1); OpenSTA's deck
    holds B=0 (the output would follow A). With the design holding B at 1 the level
    is rewritten; with B free nothing can correct it: a named wrong level."""
    edges = {"u6/A": "rise", "u6/X": "fall"}
    text, stages, corr, wrong = pathspice.check_deck_sides(_xor_deck("0.000"), edges, CELL_OF,
                                                           LIB, {("u6", "B"): 1}, 1.8)
    assert wrong == [] and "v1 u6/B 0 1.800" in text.splitlines()
    assert corr == ["u6 (xor2_1) A->X: deck held B=0 (positive_unate), the design holds B=1 "
                    "(reported negative_unate)"]
    text, stages, corr, wrong = pathspice.check_deck_sides(_xor_deck("0.000"), edges, CELL_OF,
                                                           LIB, {}, 1.8)
    assert corr == [] and wrong == ["u6 (xor2_1) A->X: deck holds B=0 (positive_unate); "
                                    "reported negative_unate; the design's case analysis "
                                    "gives no level that produces it"]
    assert stages[0]["ok"] is False
    # the design's level is the wrong one: not corrected into another wrong deck
    _, _, corr, wrong = pathspice.check_deck_sides(_xor_deck("1.800"), edges, CELL_OF, LIB,
                                                   {("u6", "B"): 0}, 1.8)
    assert corr == [] and len(wrong) == 1


LEVEL_TOL = pathspice.LEVEL_TOL_V


@pytest.mark.parametrize("rail", [0.0, 1.8])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("case,ok", [("inside", True), ("past", False)])
def test_a_side_source_must_sit_on_a_rail(rail, side, case, ok):
    """A level within LEVEL_TOL_V of a rail is that rail; past it the stage's sense
    cannot be read, and with B free that is a named wrong level."""
    level = rail + side * {"inside": 0.99, "past": 1.01}[case] * LEVEL_TOL
    edges = {"u6/A": "rise", "u6/X": "rise" if rail == 0.0 else "fall"}
    _, stages, corr, wrong = pathspice.check_deck_sides(_xor_deck(repr(level)), edges, CELL_OF,
                                                        LIB, {}, 1.8)
    assert (wrong == []) is ok, (level, wrong)
    assert stages[0]["deck"]["B"] == (int(rail > 0) if ok else -1)


def test_a_deck_stage_off_the_reported_path_or_without_a_source_is_an_error():
    with pytest.raises(pathrecords.PathCheckError, match="not on the reported path"):
        pathspice.check_deck_sides(_xor_deck("0.000"), {"u6/A": "rise"}, CELL_OF, LIB, {}, 1.8)
    no_src = _xor_deck("0.000").replace("v1 u6/B 0 0.000\n", "")
    with pytest.raises(pathrecords.PathCheckError, match="no source holds side input B"):
        pathspice.check_deck_sides(no_src, {"u6/A": "rise", "u6/X": "rise"}, CELL_OF, LIB, {},
                                   1.8)
    with pytest.raises(pathrecords.PathCheckError, match="no '\\* Gate' stage"):
        pathspice.check_deck_sides("* empty\n", {}, CELL_OF, LIB, {}, 1.8)


# ------------------------------------------------------------------ end to end
@pytest.fixture(scope="module")
def tt_char(ci_run, tmp_path_factory):
    """The six cells as CI's pipeline characterised them at tt (the char stage's own
    records, extracted netlists, full grid, tt's models as the char stage cut them to
    its cells' bins): a Wacor Liberty of all six and one of nand3_1 + inv_8 only, with
    the models and netlists they were made from. (Read, not run again: the same 3,000
    transient runs are the pipeline's.)"""
    from wacor.core import records
    from wacor.liberty import writer as liberty
    from wacor.core.kit import open_kit
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library

    run = tmp_path_factory.mktemp("path_tt")
    kit = open_kit("sky130A")
    models = ci_run / "char" / "models" / "scoped" / "tt" / "models.lib.sp"  # char's own
    out = records.load(ci_run / "char" / "tt" / "extracted" / "cells.json",
                       list[records.CellChar])
    assert {c.name for c in out} >= set(CELLS6)
    lib = read_kit_library(kit_liberty_path(kit, "sky130_fd_sc_hd"), CELLS6)
    libs = {name: liberty.write_liberty(run / "liberty" / f"{name}.lib", lib.header,
                                        [c for c in out if c.name in cells], "tt",
                                        "sky130_fd_sc_hd", {c: lib.cells[c] for c in cells})
            for name, cells in (("tt6", CELLS6), ("tt", CELLS))}
    nets_dir = ci_run / "char" / "netlists" / "sky130_fd_sc_hd"
    return {"run": run, "models": models, "liberty6": libs["tt6"], "liberty2": libs["tt"],
            "netlists": {c: nets_dir / f"{c}.extracted.sp" for c in CELLS6}}


@pytest.fixture(scope="module")
def tt_inputs(tt_char):
    """The two-cell Liberty (nand3_1 + inv_8: path2) and its netlists."""
    return {"run": tt_char["run"], "liberty": tt_char["liberty2"], "models": tt_char["models"],
            "netlists": [tt_char["netlists"][c] for c in CELLS]}


@pytest.fixture(scope="module")
def tt8_inputs(tt_char):
    """The six-cell Liberty (path8) and the six netlists."""
    return {"run": tt_char["run"], "liberty": tt_char["liberty6"], "models": tt_char["models"],
            "netlists": list(tt_char["netlists"].values())}


@pytest.fixture(scope="module")
def tt_report(tt_inputs, spec):
    return pc.check_path(tt_inputs["run"] / "signoff" / "path" / "tt", tt_inputs["liberty"],
                         tt_inputs["models"], tt_inputs["netlists"], spec.rc_rules("tt"),
                         "tt", spec)


@pytest.fixture(scope="module")
def tt8_report(tt8_inputs, spec):
    return pc.check_path(tt8_inputs["run"] / "signoff" / "path8" / "tt", tt8_inputs["liberty"],
                         tt8_inputs["models"], tt8_inputs["netlists"], spec.rc_rules("tt"),
                         "tt", spec)


# ------------------------------------------------------------------ the design
def test_the_design_follows_the_cells_the_liberty_holds():
    """Built from the cells held (tests/test_pathdesign.py holds the builder): path8 for
    the six (other cells ignored), path8's u1 and u2 for nand3_1 + inv_8; a Liberty
    without either stage cell is a named error."""
    assert pathdesign.choose_design(set(CELLS6) | {"x"}) == pathdesign.PATH8
    two = pathdesign.choose_design(set(CELLS))
    assert (two.top, two.cells, two.case_values) == ("path2", tuple(CELLS),
                                                     (("c_u1_b", 1), ("c_u1_c", 1)))
    with pytest.raises(pathrecords.PathCheckError, match=r"path design.*none of the path's "
                       r"combinational stage cells"):
        pathdesign.choose_design({"sky130_fd_sc_hd__dfxtp_1"}, "x.lib")


def test_path8_side_levels_sensitise_every_stage_as_designed(tmp_path):
    """Every side input of path8 is a port held by case analysis; with those levels each
    stage passes the path in the sense the design doc names (xor2 both senses, mux2 A0
    and S)."""
    d = pathdesign.write_design(pathdesign.PATH8, tmp_path)
    ports, insts = pathfiles.read_verilog_netlist(d.verilog)
    case = dict(d.case_values)
    held = {p for p, dr in ports.items() if dr == "input"} - {d.startpoint}
    assert held == set(case)
    funcs = {"nand3_1": "(!A) | (!B) | (!C)", "a21oi_1": "(!A1&!B1) | (!A2&!B1)",
             "o22ai_1": "(!B1&!B2) | (!A1&!A2)", "mux2_1": "(A0&!S) | (A1&S)",
             "xor2_1": "(A&!B) | (!A&B)", "inv_8": "(!A)"}
    want = {"u1": ("A", "negative_unate"), "u2": ("A", "negative_unate"),
            "u3": ("B1", "negative_unate"), "u4": ("A1", "negative_unate"),
            "u5": ("A0", "positive_unate"), "u6": ("S", "positive_unate"),
            "u7": ("A", "positive_unate"), "u8": ("B", "negative_unate")}
    for name, (pin, sense) in want.items():
        inst = insts[name]
        side = {p: case[n] for p, n in inst.conns.items() if n in case}
        assert pathfiles.sense_of(funcs[inst.cell.split("__")[1]], pin, side) == sense, name
    assert sorted(i.cell.split("__")[1] for i in insts.values()) == sorted(
        ["nand3_1", "a21oi_1", "o22ai_1", "mux2_1", "mux2_1", "xor2_1", "xor2_1", "inv_8"])


def test_sensitising_states_follow_the_arc_rule(tt8_inputs):
    """The path check's own reading of the function: the states per group the arc
    rule gives for hd (a21oi B1 3, o22ai A1 3, mux2 A0 2, S+ and S- 1 each, xor2 1)."""
    _, info = pathfiles.read_liberty_cells(tt8_inputs["liberty"], CELLS6)
    n = {(c.split("__")[1], r, s): len(pathfiles.sensitising_states(info[c], r, p, s))
         for c in CELLS6 for r, p, s, _ in info[c].groups}
    assert n[("a21oi_1", "B1", "negative_unate")] == 3
    assert n[("a21oi_1", "A1", "negative_unate")] == 1
    assert n[("o22ai_1", "A1", "negative_unate")] == 3
    assert n[("mux2_1", "A0", "positive_unate")] == 2
    assert n[("mux2_1", "S", "positive_unate")] == n[("mux2_1", "S", "negative_unate")] == 1
    assert n[("xor2_1", "A", "positive_unate")] == n[("xor2_1", "A", "negative_unate")] == 1
    x = info["sky130_fd_sc_hd__xor2_1"]
    assert pathfiles.sensitising_states(x, "A", "X", "positive_unate") == [{"B": 0}]
    assert pathfiles.sensitising_states(x, "A", "X", "negative_unate") == [{"B": 1}]
    with pytest.raises(pathrecords.PathCheckError, match="no negative_unate group A0->X"):
        pathfiles.sensitising_states(info["sky130_fd_sc_hd__mux2_1"], "A0", "X",
                                     "negative_unate")


# ------------------------------------------------------------------ end to end: path2
def test_end_to_end_nominal_corner_holds_its_gates(tt_report):
    """A library of nand3_1 + inv_8 only (the other four left out): path8's two stages
    of those cells, u1 and u2, port to port."""
    r = tt_report
    assert r.ok, r.summary()
    # two stages, both edges
    assert len(r.arcs) == 4
    assert {a.inst: a.cell for a in r.arcs} == dict(zip(("u1", "u2"), CELLS))
    assert {(a.in_edge, a.out_edge) for a in r.arcs} == {("rise", "fall"), ("fall", "rise")}
    kinds = {g.gate for g in r.gates}
    assert {"point", "path", "no_sdf_warnings", "no_sdf_unannotated", "no_sta_warnings",
            "no_spef_unannotated", "no_openroad_warnings", "no_sdf_arc_mismatch",
            "no_wps_side_levels"} <= kinds
    # OpenROAD printed only the tech LEF's allowed lines (two per cut layer)
    assert r.openroad_warning_lines == []
    assert len(r.openroad_allowed_lines) == 10
    assert all("[WARNING DRT-0349]" in ln for ln in r.openroad_allowed_lines)
    # what a sign-off timing run needs is named in the report
    assert r.top == "path2" and r.case_analysis == {"c_u1_b": 1, "c_u1_c": 1}
    assert Path(r.routed_verilog).is_file() and Path(r.spef).is_file()
    # the design ran is the one written into the run folder
    assert (Path(r.run_dir) / "design" / "path2.v").read_text() == \
        pathdesign.choose_design(set(CELLS)).verilog_text
    assert sum(g.gate == "point" for g in r.gates) == 8
    assert r.path.pins[0] == "din^" and r.path.pins[-1].startswith("dout")
    assert r.sdf_warning_lines == [] and r.sdf_unannotated == 0
    # unate cells only: nothing to rewrite, and OpenSTA's own SDF reads back whole too
    assert r.sdf_edge_qualified == [] and r.sdf_opensta_mismatch_lines == []
    assert r.sdf_mismatch_lines == [] and r.sdf_arcs_compared >= 4
    # the routed nets carry real wire: every path net has > 1 fF from the SPEF
    for a in r.arcs:
        assert a.wire_pf > 0.001, a.where
        # our load (SPEF + Liberty pin caps) is OpenSTA's total for the same edge
        assert a.load_pf == pytest.approx(a.sta_total_pf, rel=1e-3), a.where
        assert len(a.states) == 1 and a.on_path and a.own_delay_ns == a.spice_delay_ns
    assert (Path(r.run_dir) / "report.json").exists()
    for k in ("pnr_wall", "sta", "spice_arcs", "spice_path", "sdf", "total"):
        assert r.timings_s[k] > 0
    print("\n" + r.summary())


# ------------------------------------------------------------------ end to end: path8
def test_end_to_end_path8_through_every_cell_holds_its_gates(tt8_report):
    """The six-cell library: the eight-stage path through a21oi_1, o22ai_1, mux2_1 (A0
    and S), xor2_1 (both senses); every report_dcalc arc (both groups of a non-unate
    pin pair) against the maximum over its group's sensitising states."""
    r = tt8_report
    assert r.ok, r.summary()
    assert r.top == "path8" and r.case_analysis == dict(pathdesign.PATH8.case_values)
    cells = {a.inst: a.cell.split("__")[1] for a in r.arcs}
    assert cells == {"u1": "nand3_1", "u2": "inv_8", "u3": "a21oi_1", "u4": "o22ai_1",
                     "u5": "mux2_1", "u6": "mux2_1", "u7": "xor2_1", "u8": "xor2_1"}
    arcs = {(a.inst, a.from_pin, a.in_edge, a.out_edge): a for a in r.arcs}
    # both groups of the non-unate pin pairs, each edge: 4 arcs; unate pairs 2
    for inst, pin in (("u6", "S"), ("u7", "A"), ("u8", "B")):
        assert {(k[2], k[3]) for k in arcs if k[:2] == (inst, pin)} == {
            ("rise", "rise"), ("fall", "fall"), ("rise", "fall"), ("fall", "rise")}
    assert len(r.arcs) == 22 and sum(g.gate == "point" for g in r.gates) == 44
    n_states = {a.inst: len(a.states) for a in r.arcs}
    assert n_states == {"u1": 1, "u2": 1, "u3": 3, "u4": 3, "u5": 2, "u6": 1, "u7": 1, "u8": 1}
    for a in r.arcs:
        assert a.timing_sense == ("positive_unate" if a.in_edge == a.out_edge
                                  else "negative_unate")
        assert a.spice_delay_ns == max(s["delay_ns"] for s in a.states)
        assert a.spice_slew_ns == max(s["slew_ns"] for s in a.states)
        assert a.load_pf == pytest.approx(a.sta_total_pf, rel=1e-3), a.where
        # the design's own state is one of the group's, simulated and recorded
        if a.on_path:
            assert a.own_delay_ns <= a.spice_delay_ns and a.own_slew_ns <= a.spice_slew_ns
        else:   # the other sense of xor2 / mux2 S: the design's levels do not give it
            assert a.inst in ("u6", "u7", "u8") and math.isnan(a.own_delay_ns)
    on = {a.inst for a in r.arcs if a.on_path}
    assert on == set(cells)
    # the worst path: every stage's side levels are the design's and give the
    # reported sense
    p = r.path
    assert p.pins[0][:3] == "din" and p.pins[-1][:4] == "dout"
    assert len(p.stages) == 8 and all(s["ok"] for s in p.stages), p.stages
    assert all(s["deck_sense"] == s["sense"] for s in p.stages)
    assert p.corrections == []
    senses = {s["inst"]: s["sense"] for s in p.stages}
    assert (senses["u6"], senses["u7"], senses["u8"]) == ("positive_unate", "positive_unate",
                                                          "negative_unate")
    # the SDF keeps both senses: six pairs rewritten (u5 S, u6 S, u7 A/B, u8 A/B), every
    # edge read back at its value; OpenSTA's own SDF loses one sense of each pair
    assert sorted(n.split(":")[0] for n in r.sdf_edge_qualified) == [
        "u5 S->X", "u6 S->X", "u7 A->X", "u7 B->X", "u8 A->X", "u8 B->X"]
    assert r.sdf_mismatch_lines == [] and r.sdf_warning_lines == [] and r.sdf_unannotated == 0
    lost = sorted(tuple(ln.split()[1:4]) for ln in r.sdf_opensta_mismatch_lines)
    assert lost == [("u5", "S", "X"), ("u6", "S", "X"), ("u7", "A", "X"), ("u7", "B", "X"),
                    ("u8", "A", "X"), ("u8", "B", "X")], r.sdf_opensta_mismatch_lines
    print("\n" + r.summary())


def test_opensta_sdf_of_the_routed_path_fails_the_round_trip_by_value(tt8_inputs, tt8_report,
                                                                      tmp_path):
    """OpenSTA's raw SDF fed to the round-trip check: it misses, by value, on the
    xor2_1 and mux2_1 S arcs (one sense of each), and nowhere else."""
    r = tt8_report
    raw, before, _ = sdf_mod.write_project_sdf(tt8_inputs["liberty"], Path(r.routed_verilog),
                                              r.top, tmp_path / "p.sdf", tmp_path / "w",
                                              Path(r.spef), Path(r.sdc_file))
    lines, unann, n, bad = sdf_mod.round_trip(raw, before, tt8_inputs["liberty"],
                                             Path(r.routed_verilog), r.top, tmp_path / "rb")
    assert lines == [] and unann == 0 and n == r.sdf_arcs_compared
    assert not gates.zero_count(len(bad), "sdf_arc_mismatch", "raw").ok
    cells = {a.inst: a.cell for a in r.arcs}
    for b in bad:
        kind, inst, pin = b.split()[:3]
        assert kind == "cell" and cells[inst].endswith(("xor2_1", "mux2_1")), b
        assert cells[inst].endswith("xor2_1") or pin == "S", b
        # by value: at least one delay moved by more than a picosecond
        moved = [abs(float(x) - float(y)) for x, y in re.findall(r"([\d.]+) -> ([\d.]+)", b)]
        assert max(moved) > 1e-3, b
    # the written SDF itself: the same before-values, nothing off
    assert sdf_mod.round_trip(tmp_path / "p.sdf", before, tt8_inputs["liberty"],
                              Path(r.routed_verilog), r.top, tmp_path / "ok")[3] == []


def _flip_source(text: str, node: str, level: str) -> str:
    out, n = re.subn(r"^(v\S*\s+" + re.escape(node) + r"\s+0\s+)\S+$", r"\g<1>" + level, text,
                     flags=re.M)
    assert n == 1, node
    return out


def _deck_inputs(r, liberty):
    ports, insts = pathfiles.read_verilog_netlist(Path(r.routed_verilog))
    _, info = pathfiles.read_liberty_cells(liberty, CELLS6)
    held = {tuple(k.split("/")): v for k, v in r.side_values.items()}
    edges = {pin[:-1]: "rise" if pin.endswith("^") else "fall" for pin in r.path.pins}
    return edges, {i.name: i.cell for i in insts.values()}, info, held


def test_a_wrong_side_level_in_the_deck_is_corrected_to_the_design(tt8_inputs, tt8_report):
    """write_path_spice's deck with xor2 u7's B flipped to 1.8 V (its output would
    then invert A, against the reported positive_unate arc): caught and set back to
    the design's level 0; a mux2 S side level (u6 A0) flipped likewise."""
    r = tt8_report
    deck = (Path(r.run_dir) / "spice" / "wps" / "path_1.sp").read_text()
    edges, cell_of, info, held = _deck_inputs(r, tt8_inputs["liberty"])
    planted = _flip_source(_flip_source(deck, "u7/B", "1.800"), "u6/A0", "1.800")
    text, stages, corr, wrong = pathspice.check_deck_sides(planted, edges, cell_of, info, held,
                                                           1.8)
    assert wrong == []
    assert [c.split(":")[0] for c in corr] == ["u6 (mux2_1) S->X", "u7 (xor2_1) A->X"]
    assert "deck held B=1 (negative_unate)" in corr[1] and "holds B=0" in corr[1]
    st = {s["inst"]: s for s in stages}
    assert st["u7"]["corrected"] == ["B"] and st["u7"]["deck_sense"] == "negative_unate"
    assert st["u6"]["deck_sense"] == "" and st["u6"]["corrected"] == ["A0"]  # A0=A1=1
    assert text == deck          # corrected back to what OpenSTA wrote with case analysis


def test_a_wrong_side_level_the_design_cannot_fix_is_a_named_failure(tt8_inputs, tt8_report,
                                                                     spec, tmp_path):
    """OpenSTA itself, with xor2 u7's B and u8's A left free (no case analysis):
    write_path_spice holds u7/B at the first level that sensitises A, whatever the
    sense of the arc it reports. Where that level moves the output the wrong way the
    check names the stage and no design level can correct it."""
    from wacor.signoff.tools.sta import STA_DIR, run_script
    r = tt8_report
    free = {"c_u7_b", "c_u8_a"}
    sdc = tmp_path / "free.sdc"
    sdc.write_text("\n".join(ln for ln in Path(r.sdc_file).read_text().splitlines()
                             if not any(f in ln for f in free)) + "\n")
    assert "set_case_analysis" in sdc.read_text() and "c_u7_b" not in sdc.read_text()
    cells_dir = Path(r.run_dir) / "spice"
    out = run_script(STA_DIR / "path_sta.tcl", {
        "liberty": str(tt8_inputs["liberty"]), "verilog": r.routed_verilog, "top": r.top,
        "spef": r.spef, "sdc": str(sdc), "arcs": [], "wps_prefix": str(tmp_path / "path"),
        "wps_subckts": str(cells_dir / "cells_wps.sp"),
        "wps_models": str(cells_dir / "path_models.sp"), "power": "VPWR", "ground": "VGND",
        "path_from": "", "path_to": ""},   # path8 has no registers: the worst path
        tmp_path).output
    _, pins = pathfiles.parse_path_text(pathfiles.section(out, "checks_text"))
    edges = dict(pins)
    _, cell_of, info, held = _deck_inputs(r, tt8_inputs["liberty"])
    held = {k: v for k, v in held.items() if k not in (("u7", "B"), ("u8", "A"))}
    deck = (tmp_path / "path_1.sp").read_text()
    _, stages, corr, wrong = pathspice.check_deck_sides(deck, edges, cell_of, info, held, 1.8)
    st = {s["inst"]: s for s in stages}
    # each free xor2 stage: the deck's level gives the reported sense, or the stage
    # is named as wrong (never silently accepted)
    for inst in ("u7", "u8"):
        assert st[inst]["ok"] == (st[inst]["deck_sense"] == st[inst]["sense"]), st[inst]
    assert wrong, ("OpenSTA held every free side input right this time", stages)
    assert all("the design's case analysis gives no level" in w for w in wrong)
    assert not gates.zero_count(len(wrong), "wps_side_levels", "free").ok
    print("\n" + "\n".join(wrong))


def test_path8_arc_decks_reproduce_the_liberty_maximum_at_grid_points(tt8_inputs, tt8_report,
                                                                      tmp_path):
    """At grid points (no interpolation) the maximum over a group's states, simulated
    here from this check's own reading of the function, equals the Liberty's table
    (the char stage's maximum, THE ARC RULE): multi-state and non-unate groups."""
    from wacor.liberty.kitlib import read_kit_library
    lib = read_kit_library(tt8_inputs["liberty"], CELLS6)
    _, info = pathfiles.read_liberty_cells(tt8_inputs["liberty"], CELLS6)
    arcs, loads = [], []
    pick = [("a21oi_1", "B1", "negative_unate", "u3"), ("o22ai_1", "A1", "negative_unate", "u4"),
            ("mux2_1", "A0", "positive_unate", "u5"), ("mux2_1", "S", "negative_unate", "u6"),
            ("xor2_1", "A", "positive_unate", "u7"), ("xor2_1", "B", "negative_unate", "u8")]
    for short, rel, sense, inst in pick:
        c = f"sky130_fd_sc_hd__{short}"
        t = next(t for t in lib.cells[c].timings
                 if (t.related_pin, t.timing_sense) == (rel, sense))
        i, j = 3, 2
        for ie in ("rise", "fall"):
            oe = ie if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[ie]
            dk, sk = (("cell_rise", "rise_transition") if oe == "rise"
                      else ("cell_fall", "fall_transition"))
            # a grid point of this output edge's own tables (the adaptive index gives
            # each edge its own lines)
            s, l = t.tables[dk].index_1[i], t.tables[dk].index_2[j]
            to = t.pin
            arcs.append(pathrecords.ArcCheck(
                inst=inst, cell=c, from_pin=rel, to_pin=to, in_edge=ie, out_edge=oe,
                input_slew_ns=s, load_pf=l, wire_pf=0, pin_pf=l, sta_total_pf=l,
                sta_ceff_pf=l, sta_rpi_ohm=0, sta_delay_ns=t.tables[dk].values[i][j],
                sta_slew_ns=t.tables[sk].values[i][j], timing_sense=sense,
                states=[{"side": st} for st in
                        pathfiles.sensitising_states(info[c], rel, to, sense)]))
            loads.append([f"cload out 0 {l}p"])
    rep = pathrecords.PathReport(**{**tt8_report.__dict__, "arcs": arcs})
    for a, (d, sl) in zip(arcs, pc.rerun_arcs(rep, loads, tmp_path)):
        assert abs(d / a.sta_delay_ns - 1) < 0.01, (a.where, len(a.states), d, a.sta_delay_ns)
        assert abs(sl / a.sta_slew_ns - 1) < 0.01, (a.where, len(a.states), sl, a.sta_slew_ns)


def test_planted_xor2_groups_swapped_misses_on_that_arc(tt8_inputs, spec, tt8_report, tmp_path):
    """xor2_1 A->X written the other way round (the positive group's tables under
    negative_unate and back): the dcalc gates miss on u7's A arcs, by value."""
    text = tt8_inputs["liberty"].read_text()
    bad = tmp_path / "tt6_swapped.lib"
    bad.write_text(_swap_senses(text, "sky130_fd_sc_hd__xor2_1", "A"))
    r = pc.check_path(tmp_path / "run", bad, tt8_inputs["models"], tt8_inputs["netlists"],
                      spec.rc_rules("tt"), "tt", spec)
    missed = {a.where for a in r.arcs if not (a.delay_gate.ok and a.slew_gate.ok)}
    assert missed and all(w.startswith("u7 (xor2_1) A") for w in missed), r.summary()
    assert all(a.delay_gate.ok and a.slew_gate.ok for a in r.arcs if a.inst != "u7")
    assert not r.ok


def test_signoff_timing_and_mcmm_of_the_routed_path8(tt8_inputs, tt8_report, spec, tmp_path):
    """The derated sign-off run and the multi-corner session on the routed path8 with
    its case analysis: the SDC holds every side port, the path is din->dout and its
    underated arrival is the one the path check compared with ngspice."""
    from wacor.signoff import mcmm, timing
    r = tt8_report
    rep = timing.signoff_timing(tt8_inputs["liberty"], Path(r.routed_verilog), r.top,
                                Path(r.spef), spec, r.corner, tmp_path / "t",
                                case_analysis=r.case_analysis)
    assert rep.ok, rep.summary()
    sdc_text = Path(rep.sdc).read_text()
    for port, level in r.case_analysis.items():
        assert re.search(rf"set_case_analysis {level} \[get_ports {{?{port}}}?\]", sdc_text), port
    assert (rep.setup.startpoint, rep.setup.endpoint) == ("din", "dout")
    assert rep.setup.delay_underated_ns == pytest.approx(r.path.sta_arrival_ns, abs=1e-5)
    mm = mcmm.mcmm_timing({"tt": tt8_inputs["liberty"]}, Path(r.routed_verilog), r.top,
                          {"tt": Path(r.spef)}, spec, tmp_path / "mm",
                          case_analysis=r.case_analysis)
    assert mm.ok, mm.summary()
    assert mm.setup_slack_ns == pytest.approx(rep.setup_slack_ns, abs=1e-6)


def _swap_senses(text: str, cell: str, related: str) -> str:
    """A copy of a Liberty text with the timing_sense of the two groups of `related`
    in `cell` exchanged (so each group carries the other's tables)."""
    c0 = text.index(f'cell ("{cell}")')
    c1 = text.find("cell (", c0 + 1)
    c1 = len(text) if c1 < 0 else c1
    body = text[c0:c1]
    pat = re.compile(r'(related_pin : "' + related + r'";\s*timing_sense : ")(\w+)(")')
    assert len(pat.findall(body)) == 2
    swap = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    return text[:c0] + pat.sub(lambda m: m.group(1) + swap[m.group(2)] + m.group(3), body) + text[c1:]


# ------------------------------------------------------------------ path2 planted faults
def test_arc_deck_reproduces_the_liberty_at_grid_points(tt_inputs, tt_report, tmp_path):
    """The arc deck measures as char characterises (same ramp, thresholds, derate): at
    grid points of the table (no interpolation) it gives the Liberty's own numbers."""
    from wacor.liberty.kitlib import read_kit_library
    lib = read_kit_library(tt_inputs["liberty"], CELLS)
    arcs, loads = [], []
    for c in CELLS:
        t = next(t for t in lib.cells[c].timings if t.related_pin == "A")
        i, j = 4, 3
        side = {"B": 1, "C": 1} if "nand3" in c else {}
        for ie, oe, dk, sk in (("rise", "fall", "cell_fall", "fall_transition"),
                               ("fall", "rise", "cell_rise", "rise_transition")):
            s, l = t.tables[dk].index_1[i], t.tables[dk].index_2[j]   # the edge's own grid
            inst = "u1" if "nand3" in c else "u2"
            arcs.append(pathrecords.ArcCheck(inst=inst, cell=c, from_pin="A", to_pin="Y", in_edge=ie,
                                    out_edge=oe, input_slew_ns=s, load_pf=l, wire_pf=0,
                                    pin_pf=l, sta_total_pf=l, sta_ceff_pf=l, sta_rpi_ohm=0,
                                    sta_delay_ns=t.tables[dk].values[i][j],
                                    sta_slew_ns=t.tables[sk].values[i][j],
                                    timing_sense="negative_unate", states=[{"side": side}]))
            loads.append([f"cload out 0 {l}p"])
    rep = pathrecords.PathReport(**{**tt_report.__dict__, "arcs": arcs})
    res = pc.rerun_arcs(rep, loads, tmp_path)
    for a, (d, sl) in zip(arcs, res):
        # a convention slip (10-90 slews, 0-100 ramp, another threshold) moves these by
        # several %; the same convention agrees to well under 1 %
        assert abs(d / a.sta_delay_ns - 1) < 0.01, (a.cell, a.in_edge, d, a.sta_delay_ns)
        assert abs(sl / a.sta_slew_ns - 1) < 0.01, (a.cell, a.in_edge, sl, a.sta_slew_ns)


def test_planted_missing_wire_cap_misses_on_that_arc(tt_report, tmp_path):
    """The ngspice side without the wire capacitance: the dcalc comparison misses on the
    arcs whose nets carry it (the nand3_1 arcs, whose load is most of the die's width
    of wire: u1 and u2 start at either end)."""
    r = tt_report
    bare = [[ln for ln in a.rc_load if not ln.startswith(("cw", "cx"))] for a in r.arcs]
    res = pc.rerun_arcs(r, bare, tmp_path)
    missed = set()
    for a, (d, _) in zip(r.arcs, res):
        g = gates.point(a.sta_delay_ns, d, f"planted no-wire {a.where}")
        assert a.delay_gate.ok                       # the real run held
        if not g.ok:
            missed.add(a.where)
    nand3 = {a.where for a in r.arcs if "nand3" in a.cell}
    assert nand3 <= missed, missed


def test_planted_liberty_table_x2_misses_on_that_arc(tt_inputs, spec, tt_report, tmp_path):
    """nand3_1 A->Y cell_fall doubled: the delay gate misses on exactly the nand3 arc
    whose output falls, and the path (the worst now din rise -> nand3 fall) misses too."""
    text = tt_inputs["liberty"].read_text()
    bad = tmp_path / "tt_x2.lib"
    bad.write_text(_scale_table(text, CELLS[0], "A", "Y", "cell_fall", 2.0))
    r = pc.check_path(tmp_path / "run", bad, tt_inputs["models"], tt_inputs["netlists"],
                      spec.rc_rules("tt"), "tt", spec)
    missed = {a.where for a in r.arcs if not a.delay_gate.ok}
    want = {a.where for a in r.arcs if "nand3" in a.cell and a.out_edge == "fall"}
    assert missed == want and len(want) == 1, r.summary()
    assert all(a.slew_gate.ok for a in r.arcs)
    assert not r.path.gate.ok
    assert not r.ok


def test_planted_sdf_warning_is_counted(tt_inputs, tt_report, tmp_path):
    sdf = Path(tt_report.sdf_file)
    text = sdf.read_text()
    planted = text.rstrip()[:-1] + (
        ' (CELL\n  (CELLTYPE "sky130_fd_sc_hd__inv_8")\n  (INSTANCE u99)\n  (DELAY\n'
        '   (ABSOLUTE\n    (IOPATH A Y (0.1::0.1) (0.1::0.1))\n   )\n  )\n )\n)\n')
    bad = tmp_path / "planted.sdf"
    bad.write_text(planted)
    routed, top = Path(tt_report.routed_verilog), tt_report.top
    lines, _, _ = pc.read_back_sdf(bad, tt_inputs["liberty"], routed, top, tmp_path / "rb")
    assert len(lines) >= 1 and any("u99" in ln for ln in lines), lines
    assert not gates.zero_count(len(lines), "sdf_warnings", "planted").ok
    # the written SDF itself reads back clean
    lines, unann, _ = pc.read_back_sdf(sdf, tt_inputs["liberty"], routed, top,
                                       tmp_path / "ok")
    assert lines == [] and unann == 0


def test_planted_liberty_warning_in_openroad_misses_the_gate(tt_inputs, spec, tmp_path):
    """A Liberty with an unknown timing_sense: OpenROAD reads it with a warning (and
    routes on); the OpenROAD warning gate misses on that line."""
    bad = tmp_path / "planted.lib"
    bad.write_text(tt_inputs["liberty"].read_text().replace(
        'timing_sense : "negative_unate"', 'timing_sense : "sideways_unate"', 1))
    design = pathdesign.write_design(pathdesign.choose_design(set(CELLS)), tmp_path)
    platform = pnr.default_platform()
    sdc = pc.write_sdc(tmp_path / "path2.sdc", pathrecords.SdcValues.from_spec(spec), design, spec)
    pnr.place_and_route(tmp_path / "pnr", bad, spec.rc_rules("tt"), sdc, design,
                       pathrecords.FlowParams(), platform)
    gate, gated, allowed = pnr.openroad_gate(tmp_path / "pnr" / "openroad.log",
                                            pnr.platform_lefs(platform)[0], "planted")
    assert not gate.ok and gate.value >= 1
    assert any("sideways_unate" in ln for ln in gated), gated
    assert all("DRT-0349" in ln for ln in allowed) and allowed


def test_signoff_timing_of_the_routed_path(tt_inputs, tt_report, spec, tmp_path):
    """The derated sign-off run on the routed design, called with the PathReport's
    fields: every gate holds and the late derate multiplies the path's delay."""
    from wacor.signoff import timing
    r = tt_report
    rep = timing.signoff_timing(tt_inputs["liberty"], Path(r.routed_verilog), r.top,
                                Path(r.spef), spec, r.corner, tmp_path,
                                case_analysis=r.case_analysis)
    assert rep.ok, rep.summary()
    assert (rep.setup.startpoint, rep.setup.endpoint) == ("din", "dout")
    assert rep.late_ratio == pytest.approx(spec.derate_late, abs=1e-4)
    assert rep.setup.net_delay_ns / rep.setup.net_delay_underated_ns == pytest.approx(
        spec.derate_late, abs=1e-3)
    # the underated arrival is the one the path check compared with ngspice
    assert rep.setup.delay_underated_ns == pytest.approx(r.path.sta_arrival_ns, abs=1e-5)
    print("\n" + rep.summary())


def test_tool_failure_names_tool_and_step(tt_inputs, spec, tmp_path):
    """OpenROAD fails and exits (the design's top is not in the netlist: link_design
    stops): the error names the tool, the script and the step it reached, and the log
    it streamed. (A garbage RC rules file no longer reaches OpenROAD: see below.)"""
    design = dataclasses.replace(pathdesign.choose_design(set(CELLS)), top="no_such_top")
    with pytest.raises(pathrecords.PathCheckError) as exc:
        pc.check_path(tmp_path / "run", tt_inputs["liberty"], tt_inputs["models"],
                      tt_inputs["netlists"], spec.rc_rules("tt"), "tt", spec, design=design)
    assert exc.value.tool == "OpenROAD" and "path_pnr.tcl" in exc.value.script
    assert exc.value.step == "read", str(exc.value)
    assert "exit code 1" in str(exc.value) and "hung" not in str(exc.value)
    assert "no_such_top" in (tmp_path / "run" / "pnr" / "openroad.log").read_text()


def test_garbage_rules_file_is_a_named_error_before_openroad(tt_inputs, spec, tmp_path):
    rules = tmp_path / "garbage.rules"
    rules.write_text("this is not an OpenRCX rules file\n")
    with pytest.raises(pathrecords.PathCheckError) as exc:
        pc.check_path(tmp_path / "run", tt_inputs["liberty"], tt_inputs["models"],
                      tt_inputs["netlists"], rules, "tt", spec)
    assert (exc.value.tool, exc.value.step) == ("OpenRCX rules", "inputs")
    assert "not an OpenRCX rules file" in str(exc.value)
    assert not (tmp_path / "run" / "pnr" / "openroad.log").exists()   # OpenROAD never ran


def test_rcx_rules_check_on_the_spec_files_and_cut_copies(spec, tmp_path):
    """Every rules file the spec pairs with a corner passes; the same file cut short
    (its last density model not closed) or without its header fails."""
    for corner in ("tt", "epSS", "epFF", "epFS", "epSF"):
        pnr.check_rcx_rules(spec.rc_rules(corner))
    text = spec.rc_rules("tt").read_text()
    cut = tmp_path / "cut.rules"
    cut.write_text(text[:text.rindex("END DensityModel")])
    with pytest.raises(pathrecords.PathCheckError, match="1 DensityModel and 0 END"):
        pnr.check_rcx_rules(cut)
    headless = tmp_path / "headless.rules"
    headless.write_text(text.replace(pnr.RCX_HEADER, "", 1))
    with pytest.raises(pathrecords.PathCheckError, match="first line"):
        pnr.check_rcx_rules(headless)


def _scale_table(text: str, cell: str, related: str, pin: str, table: str, k: float) -> str:
    """A copy of a Liberty text with one arc's table values multiplied by k."""
    c0 = text.index(f'cell ("{cell}")')
    p0 = text.index(f'pin ("{pin}")', c0)
    t0 = p0
    while True:
        t0 = text.index("timing ()", t0 + 1)
        rel = re.search(r'related_pin : "(\w+)"', text[t0:t0 + 400])
        if rel and rel.group(1) == related:
            break
    g0 = text.index(f"{table} (", t0)
    v0 = text.index("values (", g0)
    v1 = text.index(");", v0)
    vals = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                  lambda m: repr(float(m.group(0)) * k), text[v0 + len("values ("):v1])
    return text[:v0 + len("values (")] + vals + text[v1:]


@pytest.mark.parametrize("t_ns,want", [
    (1.61273, 1.62),                                     # the hold-out case: rounded up
    (1.62, 1.62),                                        # on the grid: kept
    (1.62 + 1e-10 * pathspice.ARC_STOP_GRID_NS, 1.62),  # float noise: kept
    (1.62 + 1e-6, 1.63)])                                # just past a grid line: next one
def test_arc_stop_time_on_the_10ps_grid(t_ns, want):
    """ngspice 45 ended an arc deck with 'Timestep too small' at an off-grid stop time
    (hold-out seed 17, epFS inv_8); arc decks stop on ARC_STOP_GRID_NS."""
    got = pathspice.arc_stop_ns(t_ns)
    assert got == pytest.approx(want, abs=1e-12)
    assert got >= t_ns - 1e-9 * pathspice.ARC_STOP_GRID_NS
    assert abs(got / pathspice.ARC_STOP_GRID_NS - round(got / pathspice.ARC_STOP_GRID_NS)) < 1e-6


def _deck(tmp_path, stop_ns: float) -> Path:
    d = tmp_path / "arc.sp"
    d.write_text(f"* arc\n.tran {pathspice.ARC_STEP_PS}p {stop_ns:g}n 0 "
                 f"{pathspice.ARC_MAX_STEP_PS}p\n.end\n")
    return d


@pytest.mark.parametrize("offset_steps,at_stop", [(0.0, True), (-0.999, True),
                                                  (-1.001, False), (1.001, False)])
def test_ended_at_stop_within_one_maximum_step(tmp_path, offset_steps, at_stop):
    deck = _deck(tmp_path, 1.6)
    t = 1.6e-9 + offset_steps * pathspice.ARC_MAX_STEP_PS * 1e-12
    msg = f"doAnalyses: TRAN:  Timestep too small; time = {t:.9e}, timestep = 6.25e-25"
    assert pathspice.ended_at_stop(msg, deck) is at_stop
    assert not pathspice.ended_at_stop("singular matrix", deck)


def test_a_run_that_trips_at_its_stop_is_run_again_later(tmp_path, monkeypatch):
    """The whole window ran but ngspice tripped at the stop time: the same deck with the
    stop one grid step later is run (a count of tries, then the error); a failure
    inside the window raises at once."""
    deck, stops, calls = tmp_path / "arc.sp", [], []

    def write(later):
        stops.append(1.6 + later * pathspice.ARC_STOP_GRID_NS)
        _deck(tmp_path, stops[-1])

    def fake(path, point):
        calls.append(stops[-1])
        if len(calls) < 2:
            raise pathspice.SpiceError(path, point, f"Timestep too small; time = "
                                                    f"{stops[-1] * 1e-9:.9e}")
        return "d = 1e-11\ns = 2e-11\n"
    monkeypatch.setattr(pathspice, "run_ngspice", fake)
    assert pathspice.run_arc(deck, "p", write) == "d = 1e-11\ns = 2e-11\n"
    assert calls == pytest.approx([1.6, 1.61])

    def always(path, point):
        raise pathspice.SpiceError(path, point, f"Timestep too small; time = "
                                                f"{stops[-1] * 1e-9:.9e}")
    stops.clear()
    monkeypatch.setattr(pathspice, "run_ngspice", always)
    with pytest.raises(pathspice.SpiceError, match="too small"):
        pathspice.run_arc(deck, "p", write)
    assert len(stops) == pathspice.ARC_STOP_TRIES

    steps = []

    def inside(path, point):
        steps.append(float(re.search(r"0 ([0-9.]+)p", path.read_text()).group(1)))
        raise pathspice.SpiceError(path, point, "Timestep too small; time = 3.0e-10")
    stops.clear()
    monkeypatch.setattr(pathspice, "run_ngspice", inside)
    with pytest.raises(pathspice.SpiceError, match="3.0e-10"):
        pathspice.run_arc(deck, "p", write)
    # inside the window: the maximum step halved, a count of times, then the error
    m = pathspice.ARC_MAX_STEP_PS
    assert steps == pytest.approx([m / 2 ** k for k in range(pathspice.ARC_STEP_TRIES + 1)])
    assert len(stops) == 1 + pathspice.ARC_STEP_TRIES

    def other(path, point):
        raise pathspice.SpiceError(path, point, "singular matrix")
    stops.clear()
    monkeypatch.setattr(pathspice, "run_ngspice", other)
    with pytest.raises(pathspice.SpiceError, match="singular"):
        pathspice.run_arc(deck, "p", write)
    assert len(stops) == 1


def test_halving_the_maximum_step_rewrites_the_tran_line(tmp_path):
    """What run_arc does to a deck that tripped inside its window: the .tran line's
    maximum step halved, the rest of the deck as it was; a deck without one: an error."""
    deck = tmp_path / "arc.sp"
    deck.write_text("* arc\n.tran 1.0p 6.73n 0 0.5p\n.end\n")
    assert pathspice.halve_max_step(deck) == 0.25
    assert ".tran 1.0p 6.73n 0 0.25p\n" in deck.read_text()
    deck.write_text("* arc\n.tran 1.0p 6.73n\n.end\n")
    with pytest.raises(pathspice.SpiceError, match="no .tran line"):
        pathspice.halve_max_step(deck)

