"""The SDF that keeps both senses (wacor/signoff/sdf.py) and the SDF round-trip check.

Unit tests on tiny SDF texts, then OpenSTA on tests/cases/sdf (a three-cell made-up
Liberty whose xor2 A/B and mux2 S carry a positive_unate and a negative_unate group
without `when`, as hd writes them): OpenSTA's own SDF loses one sense of each such
arc on read_sdf, and the round-trip check fails on exactly those arcs by value; the
project's edge-qualified SDF reads back every edge and sense, with no warning.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from wacor.core import gates
from wacor.signoff import sdf

CASES = Path(__file__).resolve().parent / "cases" / "sdf"
TOL = sdf.SDF_ROUND_TRIP_TOL_NS

RAW = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "t")
 (DATE "Thu Dec 17 01:33:15 2026")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "xor2")
  (INSTANCE u6)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.172451::0.172781) (0.068935::0.069663))
    (IOPATH A X (0.153588::0.154268) (0.167561::0.167879))
    (COND B (IOPATH B X (0.3::0.3) (0.4::0.4)))
   )
  )
 )
 (CELL
  (CELLTYPE "inv")
  (INSTANCE u8)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.064328::0.078835) (0.037208::0.036844))
   )
  )
 )
)
"""
# what OpenSTA computed before write_sdf: (min rise, max rise, min fall, max fall)
NEG = (0.172451, 0.172781, 0.068935, 0.069663)
POS = (0.153588, 0.154268, 0.167561, 0.167879)
EDGES = {("cell", "u6", "A", "X", "negative_unate"): NEG,
         ("cell", "u6", "A", "X", "positive_unate"): POS,
         ("cell", "u8", "A", "Y", "negative_unate"): (0.064328, 0.078835, 0.037208, 0.036844)}


def _iopaths(text: str) -> list[str]:
    return [ln.strip() for ln in text.splitlines() if "IOPATH" in ln]


# ------------------------------------------------------------------ the rewrite
def test_a_pair_becomes_posedge_and_negedge_lines_with_the_right_output_edges():
    """posedge A: the positive group's rise, the negative group's fall; negedge A: the
    negative group's rise, the positive group's fall. Unate and COND lines untouched."""
    text, notes = sdf.write_both_senses(RAW, EDGES)
    assert _iopaths(text) == [
        "(IOPATH (posedge A) X (0.153588::0.154268) (0.068935::0.069663))",
        "(IOPATH (negedge A) X (0.172451::0.172781) (0.167561::0.167879))",
        "(COND B (IOPATH B X (0.3::0.3) (0.4::0.4)))",
        "(IOPATH A Y (0.064328::0.078835) (0.037208::0.036844))"]
    assert notes == ["u6 A->X: two IOPATHs without COND -> posedge/negedge"]
    assert "(DATE" not in text and text.count("(CELLTYPE") == 2
    # indentation kept
    assert "\n    (IOPATH (posedge A) X" in text


def test_the_sense_of_each_line_comes_from_its_values_not_its_place():
    a, b = (_iopaths(RAW)[0], _iopaths(RAW)[1])
    swapped = RAW.replace(a, "@@").replace(b, a).replace("@@", b)
    assert _iopaths(swapped)[:2] == [b, a]
    assert _iopaths(sdf.write_both_senses(swapped, EDGES)[0]) == \
        _iopaths(sdf.write_both_senses(RAW, EDGES)[0])


def test_a_line_that_matches_neither_sense_is_a_named_error():
    bad = dict(EDGES)
    bad[("cell", "u6", "A", "X", "positive_unate")] = (0.1, 0.1, 0.1, 0.1)
    with pytest.raises(sdf.SdfError, match=r"u6 A->X: '\(IOPATH A X \(0\.153588.*matches neither"):
        sdf.write_both_senses(RAW, bad)


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("case,ok", [("inside", True), ("past", False)])
def test_value_matching_holds_to_the_round_trip_tolerance(side, case, ok):
    hair = {"inside": 0.99, "past": 1.01}[case] * TOL
    moved = dict(EDGES)
    moved[("cell", "u6", "A", "X", "positive_unate")] = (POS[0] + side * hair,) + POS[1:]
    if ok:
        sdf.write_both_senses(RAW, moved)
    else:
        with pytest.raises(sdf.SdfError, match="matches neither"):
            sdf.write_both_senses(RAW, moved)


def test_more_than_two_lines_or_a_missing_sense_is_a_named_error():
    line = _iopaths(RAW)[0]
    three = RAW.replace(line, line + "\n    " + line)
    with pytest.raises(sdf.SdfError, match="u6 A->X: 3 IOPATH lines"):
        sdf.write_both_senses(three, EDGES)
    one_sense = {k: v for k, v in EDGES.items() if k[-1] != "positive_unate" or k[1] != "u6"}
    with pytest.raises(sdf.SdfError, match="two IOPATH lines but the edges list"):
        sdf.write_both_senses(RAW, one_sense)


def test_two_lines_that_both_match_one_sense_only_is_a_named_error():
    line = _iopaths(RAW)[0]
    twice_neg = RAW.replace(_iopaths(RAW)[1], line)
    with pytest.raises(sdf.SdfError, match="both lines match only"):
        sdf.write_both_senses(twice_neg, EDGES)


# ------------------------------------------------------------------ edges and the comparison
def test_parse_edges_reads_cells_and_wires_and_refuses_bad_lines():
    text = ("noise\nEDGE cell u5 S X negative_unate 0.207275 0.207657 0.321244 0.322243\n"
            "EDGE wire u1/Y u2/B1 positive_unate 0.000001 0.000002 0.000001 0.000002\n")
    e = sdf.parse_edges(text)
    assert e[("cell", "u5", "S", "X", "negative_unate")] == (0.207275, 0.207657, 0.321244, 0.322243)
    assert e[("wire", "u1/Y", "u2/B1", "positive_unate")][1] == 0.000002
    with pytest.raises(sdf.SdfError, match="twice"):
        sdf.parse_edges(text + text.splitlines()[1])
    with pytest.raises(sdf.SdfError, match="not understood"):
        sdf.parse_edges("EDGE cell u5 S X negative_unate 0.2 0.2 0.3\n")
    with pytest.raises(sdf.SdfError, match="not a number"):
        sdf.parse_edges("EDGE cell u5 S X negative_unate 0.2 0.2 0.3 x\n")
    with pytest.raises(sdf.SdfError, match="no EDGE lines"):
        sdf.parse_edges("nothing\n")


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("which", [0, 1, 2, 3])
@pytest.mark.parametrize("case,ok", [("inside", True), ("past", False)])
def test_compare_edges_at_the_tolerance_both_sides(side, which, case, ok):
    hair = {"inside": 0.99, "past": 1.01}[case] * TOL
    key = ("cell", "u6", "A", "X", "negative_unate")
    after = dict(EDGES)
    after[key] = tuple(v + side * hair if k == which else v for k, v in enumerate(NEG))
    n, bad = sdf.compare_edges(EDGES, after)
    assert n == 3
    assert (bad == []) is ok
    if not ok:
        assert len(bad) == 1 and bad[0].startswith("cell u6 A X negative_unate: ")
    assert gates.zero_count(len(bad), "sdf_arc_mismatch", "x").ok is ok


def test_compare_edges_names_an_edge_missing_on_either_side():
    key = ("cell", "u8", "A", "Y", "negative_unate")
    n, bad = sdf.compare_edges(EDGES, {k: v for k, v in EDGES.items() if k != key})
    assert bad == ["cell u8 A Y negative_unate: not read back"]
    n, bad = sdf.compare_edges({k: v for k, v in EDGES.items() if k != key}, EDGES)
    assert bad == ["cell u8 A Y negative_unate: not written"]


# ------------------------------------------------------------------ OpenSTA round trip
@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    d = tmp_path_factory.mktemp("sdf")
    lib, v = CASES / "tiny.lib", CASES / "tiny.v"
    raw, before, notes = sdf.write_project_sdf(lib, v, "tiny", d / "tiny.sdf", d / "write")
    return dict(dir=d, lib=lib, v=v, raw=raw, sdf=d / "tiny.sdf", before=before, notes=notes)


def test_opensta_raw_sdf_fails_the_round_trip_by_value_on_the_non_unate_arcs(tiny):
    """OpenSTA's own SDF: read_sdf lays the last of two IOPATH lines on both groups,
    no warning, everything 'annotated'; the round trip fails on exactly the negative
    groups of xor2 A, xor2 B and mux2 S, each by its value."""
    lines, unann, n, bad = sdf.round_trip(tiny["raw"], tiny["before"], tiny["lib"], tiny["v"],
                                          "tiny", tiny["dir"] / "rb_raw")
    assert lines == [] and unann == 0 and n == 16
    assert [b.split(":")[0] for b in bad] == ["cell m1 S X negative_unate",
                                             "cell x1 A X negative_unate",
                                             "cell x1 B X negative_unate"]
    # the negative group read back with the positive group's numbers (tiny.lib)
    assert "min rise 0.243000 -> 0.141000" in bad[0] and "max fall 0.244000 -> 0.142000" in bad[0]
    assert not gates.zero_count(len(bad), "sdf_arc_mismatch", "raw").ok


def test_project_sdf_reads_back_every_edge_and_sense_with_no_warning(tiny):
    assert tiny["notes"] == ["m1 S->X: two IOPATHs without COND -> posedge/negedge",
                             "x1 A->X: two IOPATHs without COND -> posedge/negedge",
                             "x1 B->X: two IOPATHs without COND -> posedge/negedge"]
    lines, unann, n, bad = sdf.round_trip(tiny["sdf"], tiny["before"], tiny["lib"], tiny["v"],
                                          "tiny", tiny["dir"] / "rb")
    assert (lines, unann, n, bad) == ([], 0, 16, [])


def test_read_sdf_maps_each_edge_qualified_iopath_onto_the_liberty_arcs(tiny):
    """Read back, each group carries its own Liberty numbers (tiny.lib), per sense:
    not only the values before writing, the Liberty's."""
    lines, _, text = sdf.read_back(tiny["sdf"], tiny["lib"], tiny["v"], "tiny", tiny["dir"] / "m")
    got = sdf.parse_edges(text)
    lib = {("x1", "A", "positive_unate"): (0.101, 0.102), ("x1", "A", "negative_unate"): (0.203, 0.204),
           ("x1", "B", "positive_unate"): (0.111, 0.112), ("x1", "B", "negative_unate"): (0.213, 0.214),
           ("m1", "S", "positive_unate"): (0.141, 0.142), ("m1", "S", "negative_unate"): (0.243, 0.244)}
    for (inst, pin, sense), (rise, fall) in lib.items():
        assert got[("cell", inst, pin, "X", sense)] == pytest.approx((rise, rise, fall, fall),
                                                                     abs=1e-9)


def test_the_project_sdf_is_the_same_bytes_twice(tiny, tmp_path):
    sdf.write_project_sdf(tiny["lib"], tiny["v"], "tiny", tmp_path / "again.sdf", tmp_path / "w")
    assert (tmp_path / "again.sdf").read_bytes() == tiny["sdf"].read_bytes()


def test_an_instance_read_sdf_cannot_find_is_a_warning_and_unannotated_arcs(tiny, tmp_path):
    """The values alone cannot see an arc left at its Liberty value: the warning and
    the unannotated count (gated beside the comparison) do."""
    broken = tmp_path / "broken.sdf"
    broken.write_text(tiny["sdf"].read_text().replace("(INSTANCE x1)", "(INSTANCE x99)"))
    lines, unann, n, bad = sdf.round_trip(broken, tiny["before"], tiny["lib"], tiny["v"], "tiny",
                                          tmp_path / "rb")
    assert len(lines) == 1 and "instance x99 not found" in lines[0]
    assert unann == 4                       # x1: A and B, both senses
    assert not gates.zero_count(len(lines), "sdf_warnings", "x").ok
    assert not gates.zero_count(unann, "sdf_unannotated", "x").ok


# ------------------------------------------------------------------ flops
# A made-up flop library (scalar tables, each its own number) and two flops around an
# inverter: the clock-to-output IOPATH and the SETUP / HOLD checks of write_sdf.
FLOP_LIB = """library (wacor_tiny_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  cell (tiny_dff) {
    ff (IQ, IQ_N) { clocked_on : "CK"; next_state : "D"; }
    pin (CK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.061"); }
        fall_constraint (scalar) { values ("0.062"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.031"); }
        fall_constraint (scalar) { values ("-0.032"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.301"); }
        cell_fall (scalar) { values ("0.302"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }
  cell (tiny_inv) {
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.121"); }
        cell_fall (scalar) { values ("0.122"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }
}
"""
FLOP_V = """module tflop (clk, d, q);
  input clk, d;
  output q;
  wire n1, n2;
  tiny_dff f1 (.CK(clk), .D(d), .Q(n1));
  tiny_inv i1 (.A(n1), .Y(n2));
  tiny_dff f2 (.CK(clk), .D(n2), .Q(q));
endmodule
"""
FLOPS = {"f1": ("CK", "Q", "D"), "f2": ("CK", "Q", "D")}


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    d = tmp_path_factory.mktemp("sdf_flop")
    (d / "tiny_flop.lib").write_text(FLOP_LIB)
    (d / "tflop.v").write_text(FLOP_V)
    lib, v = d / "tiny_flop.lib", d / "tflop.v"
    raw, before, notes = sdf.write_project_sdf(lib, v, "tflop", d / "tflop.sdf", d / "write")
    return dict(dir=d, lib=lib, v=v, raw=raw, sdf=d / "tflop.sdf", before=before, notes=notes)


def test_clock_to_output_iopaths_are_edge_qualified_from_the_liberty_timing_type():
    text = ('(CELL\n (CELLTYPE "tiny_dff")\n (INSTANCE f1)\n (DELAY\n (ABSOLUTE\n'
            "    (IOPATH CK Q (0.3::0.3) (0.4::0.4))\n )))\n"
            '(CELL\n (CELLTYPE "tiny_inv")\n (INSTANCE i1)\n (DELAY\n (ABSOLUTE\n'
            "    (IOPATH A Y (0.1::0.1) (0.2::0.2))\n )))\n")
    out, notes = sdf.edge_qualify_clocked(text, {("tiny_dff", "CK", "Q"): "posedge"})
    assert _iopaths(out) == ["(IOPATH (posedge CK) Q (0.3::0.3) (0.4::0.4))",
                             "(IOPATH A Y (0.1::0.1) (0.2::0.2))"]
    assert notes == ["f1 CK->Q: (posedge CK)"]
    # falling_edge -> negedge; the same pins of another cell untouched
    out, _ = sdf.edge_qualify_clocked(text, {("tiny_dff", "CK", "Q"): "negedge",
                                            ("tiny_inv", "CK", "Q"): "posedge"})
    assert _iopaths(out)[0].startswith("(IOPATH (negedge CK) Q")


def test_clocked_arcs_and_line_counts_come_from_the_files(flop):
    assert sdf.clocked_arcs(flop["lib"], {"tiny_dff", "tiny_inv", "tflop"}) == {
        ("tiny_dff", "CK", "Q"): "posedge"}
    n = sdf.count_lines(flop["sdf"].read_text())
    assert n == {"iopath": 1, "iopath_posedge": 2, "iopath_negedge": 0, "setup": 4,
                 "hold": 4, "width": 0}
    assert sdf.count_lines(flop["raw"].read_text())["iopath"] == 3


def test_check_edges_are_listed_by_role_each_its_own(flop):
    """The setup and the hold edge of a flop are both clock -> data: the listing names
    them by role, so both are kept (and compared) apart."""
    b = flop["before"]
    assert b[("cell", "f2", "CK", "D", "setup")] == pytest.approx((0.061, 0.061, 0.062, 0.062))
    assert b[("cell", "f2", "CK", "D", "hold")] == pytest.approx((-0.031, -0.031, -0.032, -0.032))
    # no timing_sense on the clock-to-output group: the edge is named by its role too
    assert b[("cell", "f1", "CK", "Q", "Reg_Clk_to_Q")] == pytest.approx((0.301, 0.301, 0.302,
                                                                           0.302))


def test_the_flop_sdf_reads_back_every_iopath_and_check_with_no_warning(flop):
    assert flop["notes"] == ["f1 CK->Q: (posedge CK)", "f2 CK->Q: (posedge CK)"]
    text = flop["sdf"].read_text()
    assert sdf.flop_lines_missing(text, FLOPS) == []
    for line in ("(IOPATH (posedge CK) Q (0.301000::0.301000) (0.302000::0.302000))",
                 "(SETUP (posedge D) (posedge CK) (0.061000::0.061000))",
                 "(SETUP (negedge D) (posedge CK) (0.062000::0.062000))",
                 "(HOLD (posedge D) (posedge CK) (-0.031000::-0.031000))",
                 "(HOLD (negedge D) (posedge CK) (-0.032000::-0.032000))"):
        assert text.count(line) == 2      # f1 and f2
    for mode in ("single", ""):      # no check of this library has min != max
        lines, unann, n, bad = sdf.round_trip(flop["sdf"], flop["before"], flop["lib"],
                                              flop["v"], "tflop", flop["dir"] / f"rb{mode}",
                                              mode)
        assert (lines, unann, bad) == ([], 0, []) and n == len(flop["before"])


def test_opensta_raw_flop_sdf_misses_the_edge_qualified_iopath(flop):
    """OpenSTA writes (IOPATH CK Q ...): read_sdf annotates the same arcs (no value is
    off), the flop-lines gate names the line the project's SDF must hold."""
    raw = flop["raw"].read_text()
    assert sdf.flop_lines_missing(raw, FLOPS) == ["f1: (IOPATH (posedge CK) Q",
                                                  "f2: (IOPATH (posedge CK) Q"]
    lines, unann, _, bad = sdf.round_trip(flop["raw"], flop["before"], flop["lib"], flop["v"],
                                          "tflop", flop["dir"] / "rb_raw")
    assert (lines, unann, bad) == ([], 0, [])


def test_a_planted_hold_value_misses_the_round_trip_on_that_check(flop, tmp_path):
    bad_sdf = tmp_path / "hold.sdf"
    text = flop["sdf"].read_text()
    bad_sdf.write_text(text.replace("(HOLD (negedge D) (posedge CK) (-0.032000::-0.032000))",
                                    "(HOLD (negedge D) (posedge CK) (-0.030000::-0.030000))", 1))
    lines, unann, _, bad = sdf.round_trip(bad_sdf, flop["before"], flop["lib"], flop["v"],
                                          "tflop", tmp_path / "rb")
    assert lines == [] and unann == 0
    assert bad == ["cell f1 CK D hold: min fall -0.032000 -> -0.030000, "
                   "max fall -0.032000 -> -0.030000"]


def test_a_missing_setup_line_is_named_and_unannotated(flop, tmp_path):
    """Removed, a check keeps its Liberty value in the read-back session (no value is
    off): the flop-lines gate and the unannotated count see it."""
    cut = tmp_path / "cut.sdf"
    line = "(SETUP (negedge D) (posedge CK) (0.062000::0.062000))"
    text = flop["sdf"].read_text()
    cut.write_text(text.replace(line, "", 1))
    assert sdf.flop_lines_missing(cut.read_text(), FLOPS) == [
        "f1: (SETUP (negedge D) (posedge CK)"]
    lines, unann, _, bad = sdf.round_trip(cut, flop["before"], flop["lib"], flop["v"],
                                          "tflop", tmp_path / "rb")
    assert lines == [] and unann == 1 and bad == []
    assert not gates.zero_count(len(sdf.flop_lines_missing(cut.read_text(), FLOPS)),
                                "sdf_flop_lines", "cut").ok
