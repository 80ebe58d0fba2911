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
