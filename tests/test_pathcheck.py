"""The placed-and-routed path check (wacor/signoff/pathcheck.py).

End to end on the nominal corner: the two cells are characterised by the char stage
(tt legacy models, extracted netlists, the kit's full 7x7 grid) and written as a Wacor
Liberty; OpenROAD places, routes and extracts the six-stage path; OpenSTA's
report_dcalc, write_path_spice and write_sdf are held against ngspice and read back.
Planted faults: the ngspice side without the wire capacitance, a Liberty whose
nand3_1 A->Y cell_fall table is doubled, and a warning line planted in the SDF, each
caught by a value outside its gate on the arc or file concerned.
"""
from __future__ import annotations

import dataclasses

import re
from pathlib import Path

import pytest

from wacor.core import gates
from wacor.signoff import pathcheck as pc
from wacor.signoff.tools import pnr
from wacor.signoff import pathspice
from wacor.signoff import pathrecords
from wacor.signoff import pathfiles

CASES = Path(__file__).resolve().parent / "cases" / "path"
CELLS = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_8"]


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


# ------------------------------------------------------------------ end to end
@pytest.fixture(scope="module")
def tt_inputs(tmp_path_factory):
    """A Wacor Liberty for nand3_1 + inv_8 at tt (char stage, extracted netlists, full
    grid) with the models and netlists it was made from."""
    from wacor.char import stage as char
    from wacor.char import sources as char_sources
    from wacor.liberty import writer as liberty
    from wacor.core.kit import open_kit
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
    from wacor.stats.models import build_model_deck

    run = tmp_path_factory.mktemp("path_tt")
    kit = open_kit("sky130A")
    models = build_model_deck(kit, run / "models" / "tt").path
    src = char_sources.ModelSource("tt", char_sources.include_line(models), models, "legacy")
    out = char.characterise(CELLS, kit, "sky130_fd_sc_hd", [src], ["extracted"], "full",
                            run, n_workers=2)
    lib = read_kit_library(kit_liberty_path(kit, "sky130_fd_sc_hd"), CELLS)
    lib_path = liberty.write_liberty(run / "liberty" / "tt.lib", lib.header,
                                     out[("tt", "extracted")], "tt", "sky130_fd_sc_hd",
                                     lib.cells)
    nets_dir = run / "char" / "netlists" / "sky130_fd_sc_hd"
    netlists = [nets_dir / f"{c}.extracted.sp" for c in CELLS]
    return {"run": run, "liberty": lib_path, "models": models, "netlists": netlists}


@pytest.fixture(scope="module")
def spec():
    from wacor.signoff.sdc import load_spec
    return load_spec()


@pytest.fixture(scope="module")
def tt_report(tt_inputs, spec):
    return pc.check_path(tt_inputs["run"] / "signoff" / "path" / "tt", tt_inputs["liberty"],
                         tt_inputs["models"], tt_inputs["netlists"], spec.rc_rules("tt"),
                         "tt", spec)


def test_end_to_end_nominal_corner_holds_its_gates(tt_report):
    r = tt_report
    assert r.ok, r.summary()
    # six stages, both edges
    assert len(r.arcs) == 12
    assert {a.inst for a in r.arcs} == {f"u{i}" for i in range(1, 7)}
    assert {(a.in_edge, a.out_edge) for a in r.arcs} == {("rise", "fall"), ("fall", "rise")}
    kinds = {g.gate for g in r.gates}
    assert {"point", "path", "no_sdf_warnings", "no_sdf_unannotated", "no_sta_warnings",
            "no_spef_unannotated", "no_openroad_warnings"} <= kinds
    # OpenROAD printed only the tech LEF's allowed lines (two per cut layer)
    assert r.openroad_warning_lines == []
    assert len(r.openroad_allowed_lines) == 10
    assert all("[WARNING DRT-0349]" in ln for ln in r.openroad_allowed_lines)
    # what a sign-off timing run needs is named in the report
    assert r.top == "path6" and r.case_analysis == {"en_b": 1, "en_c": 1}
    assert Path(r.routed_verilog).is_file() and Path(r.spef).is_file()
    assert sum(g.gate == "point" for g in r.gates) == 24
    assert r.path.pins[0] == "din^" and r.path.pins[-1].startswith("dout")
    assert r.sdf_warning_lines == [] and r.sdf_unannotated == 0
    # the routed nets carry real wire: every path net has > 1 fF from the SPEF
    for a in r.arcs:
        assert a.wire_pf > 0.001, a.where
        # our load (SPEF + Liberty pin caps) is OpenSTA's total for the same edge
        assert a.load_pf == pytest.approx(a.sta_total_pf, rel=1e-3), a.where
    assert (Path(r.run_dir) / "report.json").exists()
    for k in ("pnr_wall", "sta", "spice_arcs", "spice_path", "sdf_readback", "total"):
        assert r.timings_s[k] > 0
    print("\n" + r.summary())


def test_arc_deck_reproduces_the_liberty_at_grid_points(tt_inputs, tt_report, tmp_path):
    """The arc deck measures as char characterises (same ramp, thresholds, derate): at
    grid points of the table (no interpolation) it gives the Liberty's own numbers."""
    from wacor.liberty.kitlib import read_kit_library
    lib = read_kit_library(tt_inputs["liberty"], CELLS)
    arcs, loads = [], []
    for c in CELLS:
        t = next(t for t in lib.cells[c].timings if t.related_pin == "A")
        i, j = 4, 3
        s, l = t.tables["cell_rise"].index_1[i], t.tables["cell_rise"].index_2[j]
        for ie, oe, dk, sk in (("rise", "fall", "cell_fall", "fall_transition"),
                               ("fall", "rise", "cell_rise", "rise_transition")):
            inst = "u1" if "nand3" in c else "u2"
            arcs.append(pathrecords.ArcCheck(inst=inst, cell=c, from_pin="A", to_pin="Y", in_edge=ie,
                                    out_edge=oe, input_slew_ns=s, load_pf=l, wire_pf=0,
                                    pin_pf=l, sta_total_pf=l, sta_ceff_pf=l, sta_rpi_ohm=0,
                                    sta_delay_ns=t.tables[dk].values[i][j],
                                    sta_slew_ns=t.tables[sk].values[i][j]))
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
    arcs whose nets carry it (the nand3_1 arcs, whose load is a quarter wire)."""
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
    """nand3_1 A->Y cell_fall doubled: the delay gate misses on exactly the nand3 arcs
    whose output falls, and the path (din rise -> three nand3 falls) misses too."""
    text = tt_inputs["liberty"].read_text()
    bad = tmp_path / "tt_x2.lib"
    bad.write_text(_scale_table(text, CELLS[0], "A", "Y", "cell_fall", 2.0))
    r = pc.check_path(tmp_path / "run", bad, tt_inputs["models"], tt_inputs["netlists"],
                      spec.rc_rules("tt"), "tt", spec)
    missed = {a.where for a in r.arcs if not a.delay_gate.ok}
    want = {a.where for a in r.arcs if "nand3" in a.cell and a.out_edge == "fall"}
    assert missed == want and len(want) == 3, r.summary()
    assert all(a.slew_gate.ok for a in r.arcs)
    assert not r.path.gate.ok
    assert not r.ok


def test_planted_sdf_warning_is_counted(tt_inputs, tt_report, tmp_path):
    sdf = Path(tt_report.run_dir) / "sta" / "path6.sdf"
    text = sdf.read_text()
    planted = text.rstrip()[:-1] + (
        ' (CELL\n  (CELLTYPE "sky130_fd_sc_hd__inv_8")\n  (INSTANCE u99)\n  (DELAY\n'
        '   (ABSOLUTE\n    (IOPATH A Y (0.1::0.1) (0.1::0.1))\n   )\n  )\n )\n)\n')
    bad = tmp_path / "planted.sdf"
    bad.write_text(planted)
    routed = Path(tt_report.run_dir) / "pnr" / "path6_routed.v"
    lines, _ = pc.read_back_sdf(bad, tt_inputs["liberty"], routed, "path6", tmp_path / "rb")
    assert len(lines) >= 1 and any("u99" in ln for ln in lines), lines
    assert not gates.zero_count(len(lines), "sdf_warnings", "planted").ok
    # the written SDF itself reads back clean
    lines, unann = pc.read_back_sdf(sdf, tt_inputs["liberty"], routed, "path6", tmp_path / "ok")
    assert lines == [] and unann == 0


def test_planted_liberty_warning_in_openroad_misses_the_gate(tt_inputs, spec, tmp_path):
    """A Liberty with an unknown timing_sense: OpenROAD reads it with a warning (and
    routes on); the OpenROAD warning gate misses on that line."""
    bad = tmp_path / "planted.lib"
    bad.write_text(tt_inputs["liberty"].read_text().replace(
        'timing_sense : "negative_unate"', 'timing_sense : "sideways_unate"', 1))
    design, platform = pathrecords.PathDesign(), pnr.default_platform()
    sdc = pc.write_sdc(tmp_path / "path6.sdc", pathrecords.SdcValues.from_spec(spec), design, spec)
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
    design = dataclasses.replace(pathrecords.PathDesign(), top="no_such_top")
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

    def inside(path, point):
        raise pathspice.SpiceError(path, point, "Timestep too small; time = 3.0e-10")
    stops.clear()
    monkeypatch.setattr(pathspice, "run_ngspice", inside)
    with pytest.raises(pathspice.SpiceError, match="3.0e-10"):
        pathspice.run_arc(deck, "p", write)
    assert len(stops) == 1
