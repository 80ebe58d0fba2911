"""hdll's conditional timing groups in the SDF (wacor/signoff/sdfcond.py, sdf.py).

hdll writes one timing group per sensitising state, each with `when` and `sdf_cond`;
OpenSTA 3.1.0 writes each as `(COND <sdf_cond> (IOPATH ...))` and read_sdf lays each on
the group with that sdf_cond. The round-trip gate keys every group by its `when`, lists
a delay the SDF did not annotate as nan, and reads the COND lines of the SDF against
the groups (sdfcond.cond_mismatches). Inputs: tests/cases/sdf_hdll (hdll6.v: the six
combinational hdll cells; hdll_cond.lib: Wacor's xor2_1 and made-up scalar cells with
the kit's group structure, written by tests/cases/make_sdf_hdll.py). Planted faults:
delays swapped between two groups, a COND line dropped, a COND changed, a COND
stripped, and two Liberty faults (a group without sdf_cond, two sdf_cond swapped),
each caught on its arc and group.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from cases import make_sdf_hdll
from wacor.core import gates
from wacor.signoff import sdf, sdfcond

CASES = Path(__file__).resolve().parent / "cases" / "sdf_hdll"
LIB, V, SDC, TOP = CASES / "hdll_cond.lib", CASES / "hdll6.v", CASES / "hdll6.sdc", "hdll6"

# (inst, from, to): [(sense, OpenSTA's `when`, the Liberty's sdf_cond), ...] of the
# pairs the faults are planted on; the first two groups of each are swapped
PAIRS = {
    ("g1", "B1", "Y"): [("negative_unate", "A1*!A2", "A1==1'b1&&A2==1'b0"),
                        ("negative_unate", "!A1*A2", "A1==1'b0&&A2==1'b1"),
                        ("negative_unate", "!A1*!A2", "A1==1'b0&&A2==1'b0")],
    ("o1", "A1", "Y"): [("negative_unate", "(!A2*B1)*B2", "A2==1'b0&&B1==1'b1&&B2==1'b1"),
                        ("negative_unate", "(!A2*!B1)*B2", "A2==1'b0&&B1==1'b0&&B2==1'b1"),
                        ("negative_unate", "(!A2*B1)*!B2", "A2==1'b0&&B1==1'b1&&B2==1'b0")],
    ("m1", "A0", "X"): [("positive_unate", "!A1*!S", "A1==1'b0&&S==1'b0"),
                        ("positive_unate", "A1*!S", "A1==1'b1&&S==1'b0")],
    ("m1", "S", "X"): [("positive_unate", "!A0*A1", "A0==1'b0&&A1==1'b1"),
                       ("negative_unate", "A0*!A1", "A0==1'b1&&A1==1'b0")],
    ("x1", "A", "X"): [("positive_unate", "!B", "B==1'b0"),
                       ("negative_unate", "B", "B==1'b1")],
}


def _key(pair, group) -> tuple:
    return ("cell",) + pair + (group[0], f"when={group[1]}")


def _name(pair, group) -> str:
    return " ".join(_key(pair, group))


def _named(bad: list[str]) -> set[str]:
    """The groups (or lines) the mismatch lines name."""
    return {b.split(":")[0] for b in bad}


def _block(text: str, inst: str, pin: str, cond: str) -> str:
    """The (COND ... (IOPATH ...)) of one group of one instance in an SDF."""
    cell = next(c for c in text.split("(CELL") if f"(INSTANCE {inst})" in c)
    m = re.search(r"\(COND " + re.escape(cond) + r"\n\s*\(IOPATH " + re.escape(pin) +
                  r" \S+ \([^()]*\) \([^()]*\)\)\)", cell)
    assert m, (inst, pin, cond)
    return m.group(0)


def _rvalues(block: str) -> str:
    return re.search(r"\(IOPATH \S+ \S+ (.*)\)\)$", block).group(1)


@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    d = tmp_path_factory.mktemp("sdf_hdll")
    raw, before, notes = sdf.write_project_sdf(LIB, V, TOP, d / "hdll6.sdf", d / "write",
                                               sdc=SDC)
    return dict(dir=d, raw=raw, sdf=d / "hdll6.sdf", before=before, notes=notes,
                text=(d / "hdll6.sdf").read_text())


def _rt(path: Path, hd, out: Path, lib: Path = LIB, before=None):
    return sdf.round_trip(path, before or hd["before"], lib, V, TOP, out)


def _planted(hd, tmp_path, text: str, lib: Path = LIB):
    p = tmp_path / "planted.sdf"
    p.write_text(text)
    return _rt(p, hd, tmp_path / "rb", lib)


# ------------------------------------------------------------------ no OpenSTA
@pytest.mark.parametrize("a,b,same", [
    ("A1==1'b0&&A2==1'b1", "!A1*A2", True),
    ("A2==1'b1&&A1==1'b0", "!A1*A2", True),          # reordered: the same function
    ("(A1==1'b0)&&(A2==1'b1)", "(!A1&A2)", True),
    ("A2==1'b0&&B1==1'b1&&B2==1'b1", "(!A2*B1)*B2", True),
    ("B==1'b0", "!B", True),
    ("A1==1'b1&&A2==1'b0", "!A1*A2", False),
    ("A1==1'b0", "!A1*A2", False),                   # a pin left out
    ("A^B", "(A*!B)+(!A*B)", True),
    ("~A|B", "!(A*!B)", True),
])
def test_equivalent_compares_sdf_cond_and_openstas_cond_as_functions(a, b, same):
    assert sdfcond.equivalent(a, b) is same


def test_a_condition_that_cannot_be_read_is_a_value_error():
    with pytest.raises(ValueError, match="not understood"):
        sdfcond.equivalent("A1=>1'b0", "!A1")
    with pytest.raises(ValueError, match="not understood"):
        sdfcond.equivalent("A1&&", "!A1")


def test_iopaths_reads_instance_cond_edge_and_rvalues():
    text = ('(CELL (CELLTYPE "c") (INSTANCE g1) (DELAY (ABSOLUTE\n'
            "    (COND A1==1'b0&&A2==1'b1\n     (IOPATH B1 Y (0.1::0.2) (0.3::0.4)))\n"
            "    (IOPATH A1 Y (0.5::0.5) (0.6::0.6))\n)))\n"
            '(CELL (CELLTYPE "f") (INSTANCE f1) (DELAY (ABSOLUTE\n'
            "    (COND D==1'b1\n     (IOPATH (posedge CLK) Q (0.7::0.7)))\n"
            "    (COND D==1'b0\n     (IOPATH (posedge CLK) Q () (0.8::0.8)))\n)))\n")
    assert sdfcond.iopaths(text) == [
        ("g1", "B1", "Y", "A1==1'b0&&A2==1'b1", ["(0.1::0.2)", "(0.3::0.4)"]),
        ("g1", "A1", "Y", None, ["(0.5::0.5)", "(0.6::0.6)"]),
        ("f1", "CLK", "Q", "D==1'b1", ["(0.7::0.7)"]),
        ("f1", "CLK", "Q", "D==1'b0", ["()", "(0.8::0.8)"])]


def test_cond_lines_of_a_flop_compare_the_transitions_they_give():
    """As OpenSTA writes the kit's sdfxtp_1 CLK->Q (rise-only positive_unate groups,
    fall-only negative_unate ones): a "()" or left-out transition is not compared."""
    pos = ("cell", "f1", "CLK", "Q", "positive_unate", "when=D")
    neg = ("cell", "f1", "CLK", "Q", "negative_unate", "when=!D")
    before = {pos: (0.7, 0.7, 0.0, 0.0), neg: (0.0, 0.0, 0.8, 0.8)}
    text = ('(CELL (CELLTYPE "f") (INSTANCE f1) (DELAY (ABSOLUTE\n'
            "    (COND D==1'b1\n     (IOPATH (posedge CLK) Q (0.7::0.7)))\n"
            "    (COND D==1'b0\n     (IOPATH (posedge CLK) Q () (0.8::0.8)))\n)))\n")
    assert sdfcond.cond_mismatches(text, before) == []
    assert sdfcond.cond_mismatches(text.replace("(0.8::0.8)", "(0.8::0.9)"), before) == [
        "cell f1 CLK Q negative_unate when=!D: COND D==1'b0: max fall 0.800000 -> 0.900000"]
    assert sdfcond.cond_mismatches(text.replace("(0.7::0.7)", "(0.7:0.7)"), before)[0] \
        .startswith("cell f1 CLK Q positive_unate when=D: COND D==1'b1: SDF failed")


def test_the_listing_keys_each_conditional_group_by_its_when():
    plain = ("EDGE cell g1 B1 Y negative_unate 0.1 0.1 0.2 0.2\n"
             "EDGE cell g1 B1 Y negative_unate 0.3 0.3 0.4 0.4\n"
             "EDGE cell i1 A Y negative_unate 0.5 0.5 0.6 0.6\n"
             "EDGE wire a g1/B1 positive_unate 0 0 0 0\n")
    cond = ("EDGE cell g1 B1 Y negative_unate when=!A1*A2 0.1 0.1 0.2 0.2\n"
            "EDGE cell g1 B1 Y negative_unate when=A1*!A2 0.3 nan 0.4 0.4\n")
    with pytest.raises(sdf.SdfError, match="listed twice"):
        sdf.parse_edges(plain)
    e = sdf.parse_edges(sdfcond.merge_listing(plain, cond))
    assert sorted(e) == [("cell", "g1", "B1", "Y", "negative_unate", "when=!A1*A2"),
                         ("cell", "g1", "B1", "Y", "negative_unate", "when=A1*!A2"),
                         ("cell", "i1", "A", "Y", "negative_unate"),
                         ("wire", "a", "g1/B1", "positive_unate")]
    assert math.isnan(e[("cell", "g1", "B1", "Y", "negative_unate", "when=A1*!A2")][1])
    # nan (a delay the SDF did not annotate) compares unequal to the value before
    before = {k: (0.3, 0.3, 0.4, 0.4) for k in e if k[-1] == "when=A1*!A2"}
    after = {k: v for k, v in e.items() if k in before}
    assert sdf.compare_edges(before, after)[1] == [
        "cell g1 B1 Y negative_unate when=A1*!A2: max rise 0.300000 -> nan"]


# ------------------------------------------------------------------ inputs
def test_the_committed_library_is_what_its_script_writes():
    assert LIB.read_text() == make_sdf_hdll.text()


# ------------------------------------------------------------------ OpenSTA: the round trip
def test_opensta_writes_one_cond_iopath_per_group_with_the_liberty_sdf_cond(hd):
    """30 conditional groups (inv_8's one group has no `when`), each one COND line
    whose expression is the Liberty's sdf_cond and whose delays are that group's; the
    project's SDF is OpenSTA's without the DATE line (nothing rewritten)."""
    text = hd["text"]
    assert hd["notes"] == []
    assert text.count("(COND ") == 30 and text.count("(IOPATH ") == 31
    assert text == "".join(ln + "\n" for ln in hd["raw"].read_text().splitlines()
                           if "(DATE " not in ln)
    assert _block(text, "g1", "B1", "A1==1'b0&&A2==1'b1").endswith(
        "(IOPATH B1 Y (0.127000::0.127000) (0.077000::0.077000)))")
    assert sdfcond.cond_mismatches(text, hd["before"]) == []


def test_every_group_is_listed_on_its_own(hd):
    b = hd["before"]
    conds = [k for k in b if len(k) == 6]
    assert len(conds) == 30 and len(b) == 48          # + inv_8 and 17 wires
    for pair, groups in PAIRS.items():
        assert {k for k in conds if k[1:4] == pair} >= {_key(pair, g) for g in groups}
    assert len([k for k in conds if k[1:4] == ("g1", "B1", "Y")]) == 3
    assert len([k for k in conds if k[1:4] == ("o1", "A1", "Y")]) == 3
    # the made-up groups' own numbers (hdll_cond.lib)
    assert b[_key(("g1", "B1", "Y"), PAIRS[("g1", "B1", "Y")][1])] == \
        pytest.approx((0.127, 0.127, 0.077, 0.077))


@pytest.mark.parametrize("mode", ["single", ""])
def test_the_round_trip_passes_with_no_warning_and_every_group_compared(hd, mode):
    lines, unann, n, bad = sdf.round_trip(hd["sdf"], hd["before"], LIB, V, TOP,
                                          hd["dir"] / f"rb{mode}", mode)
    assert (lines, unann, n, bad) == ([], 0, 48, [])
    assert gates.zero_count(len(bad), "sdf_arc_mismatch", "hdll6").ok


def test_read_sdf_lays_each_cond_line_on_its_own_group(hd, tmp_path):
    """Each COND line given its own number: read back, every group carries the number
    of the line with its sdf_cond, and no other."""
    chunks, tag = hd["text"].split("(CELL"), {}
    for i, chunk in enumerate(chunks):
        inst = re.search(r"\(INSTANCE (\S*)\)", chunk)

        def number(m, inst=inst.group(1) if inst else ""):
            v = tag[(inst, m.group(2))] = 1.0 + 0.01 * len(tag)
            return f"{m.group(1)}({v:.2f}::{v:.2f}) ({v:.2f}::{v:.2f})))"
        chunks[i] = re.sub(r"(\(COND (\S+)\n\s*\(IOPATH \S+ \S+ ).*\)\)", number, chunk)
    text = "(CELL".join(chunks)
    assert len(tag) == 30
    tagged = tmp_path / "tagged.sdf"
    tagged.write_text(text)
    lines, unann, listing = sdf.read_back(tagged, LIB, V, TOP, tmp_path / "rb")
    got = sdf.parse_edges(listing)
    assert lines == [] and unann == 0
    for pair, groups in PAIRS.items():
        for g in groups:
            v = tag[(pair[0], g[2])]
            assert got[_key(pair, g)] == pytest.approx((v,) * 4, abs=1e-9), _name(pair, g)


# ------------------------------------------------------------------ planted faults
@pytest.mark.parametrize("pair", list(PAIRS), ids=lambda p: "-".join(p))
def test_delays_swapped_between_two_groups_fail_on_both_groups(hd, tmp_path, pair):
    g1, g2 = PAIRS[pair][:2]
    b1, b2 = (_block(hd["text"], pair[0], pair[1], g[2]) for g in (g1, g2))
    r1, r2 = _rvalues(b1), _rvalues(b2)
    text = hd["text"].replace(b1, "@@1").replace(b2, b2.replace(r2, r1)) \
        .replace("@@1", b1.replace(r1, r2))
    lines, unann, n, bad = _planted(hd, tmp_path, text)
    assert lines == [] and unann == 0 and n == 48
    assert _named(bad) == {_name(pair, g1), _name(pair, g2)}
    # read back and in the SDF text: each group with the other's numbers
    v1, v2 = hd["before"][_key(pair, g1)], hd["before"][_key(pair, g2)]
    assert f"{_name(pair, g1)}: min rise {v1[0]:.6f} -> {v2[0]:.6f}" in " | ".join(bad)
    assert f"{_name(pair, g1)}: COND {g1[2]}: min rise {v1[0]:.6f} -> {v2[0]:.6f}" in \
        " | ".join(bad)


@pytest.mark.parametrize("pair", list(PAIRS), ids=lambda p: "-".join(p))
def test_a_dropped_cond_line_fails_on_its_group_by_value(hd, tmp_path, pair):
    """Left at its Liberty delay, the group reads back as nan (the SDF did not annotate
    it), and the SDF text lacks its COND line."""
    g = PAIRS[pair][1]
    lines, unann, _, bad = _planted(hd, tmp_path, hd["text"].replace(
        _block(hd["text"], pair[0], pair[1], g[2]), "", 1))
    assert lines == [] and unann == 1
    v = hd["before"][_key(pair, g)]
    assert bad == [f"{_name(pair, g)}: min rise {v[0]:.6f} -> nan, max rise {v[1]:.6f} -> nan, "
                   f"min fall {v[2]:.6f} -> nan, max fall {v[3]:.6f} -> nan",
                   f"{_name(pair, g)}: 0 COND lines"]


def test_a_dropped_line_reads_back_at_its_liberty_value_without_the_nan(hd, tmp_path):
    """Why the nan: the read-back session's own delay of the group left unannotated is
    the value before writing (scalar tables here), so the numbers alone pass."""
    pair, g = ("g1", "B1", "Y"), PAIRS[("g1", "B1", "Y")][1]
    cut = tmp_path / "cut.sdf"
    cut.write_text(hd["text"].replace(_block(hd["text"], pair[0], pair[1], g[2]), "", 1))
    _, _, listing = sdf.read_back(cut, LIB, V, TOP, tmp_path / "rb")
    line = next(ln for ln in listing.splitlines() if f"{_name(pair, g)} " in ln + " ")
    assert line.split()[-4:] == ["nan"] * 4
    from wacor.signoff.tools.sta import run_script, STA_DIR
    out = run_script(STA_DIR / "path_sdf_read.tcl",
                     {"liberty": str(LIB), "verilog": str(V), "top": TOP, "sdf": str(cut),
                      "analysis_type": "single"}, tmp_path / "plain").output
    plain = [ln.split()[-4:] for ln in out.splitlines() if ln.startswith("EDGE cell g1 B1 Y ")]
    assert ["0.127000", "0.127000", "0.077000", "0.077000"] in plain


def test_a_cond_changed_to_another_groups_state_fails_on_both_groups(hd, tmp_path):
    """The line now names the first group's state: read_sdf lays it there (the later
    line wins, no warning), the second group keeps its Liberty delay."""
    pair = ("g1", "B1", "Y")
    g1, g2 = PAIRS[pair][:2]
    blk = _block(hd["text"], pair[0], pair[1], g2[2])
    lines, unann, _, bad = _planted(hd, tmp_path, hd["text"].replace(
        blk, blk.replace(g2[2], g1[2]), 1))
    assert lines == [] and unann == 1
    assert _named(bad) == {_name(pair, g1), _name(pair, g2)}
    assert f"{_name(pair, g1)}: 2 COND lines" in bad
    assert f"{_name(pair, g2)}: 0 COND lines" in bad
    assert any(b.startswith(f"{_name(pair, g2)}: min rise") and "-> nan" in b for b in bad)


def test_a_cond_changed_to_no_groups_state_is_a_warning_and_fails_on_its_group(hd, tmp_path):
    pair, g = ("o1", "A1", "Y"), PAIRS[("o1", "A1", "Y")][1]
    wrong = "A2==1'b1&&B1==1'b0&&B2==1'b1"
    blk = _block(hd["text"], pair[0], pair[1], g[2])
    lines, unann, _, bad = _planted(hd, tmp_path, hd["text"].replace(
        blk, blk.replace(g[2], wrong), 1))
    assert len(lines) == 1 and "Warning 191" in lines[0] and "IOPATH A1 -> Y not found" \
        in lines[0]
    assert unann == 1
    assert _named(bad) == {_name(pair, g), f"o1 A1->Y (COND {wrong})"}
    assert any(b.startswith(f"{_name(pair, g)}: min rise") and "-> nan" in b for b in bad)


def test_a_reordered_cond_is_the_same_state_but_read_sdf_does_not_match_it(hd, tmp_path):
    """read_sdf matches the sdf_cond text, not its function: the SDF text check accepts
    the reordered condition, the read-back fails the group (and warns)."""
    pair, g = ("g1", "B1", "Y"), PAIRS[("g1", "B1", "Y")][1]
    blk = _block(hd["text"], pair[0], pair[1], g[2])
    text = hd["text"].replace(blk, blk.replace(g[2], "A2==1'b1&&A1==1'b0"), 1)
    assert sdfcond.cond_mismatches(text, hd["before"]) == []
    lines, unann, _, bad = _planted(hd, tmp_path, text)
    assert len(lines) == 1 and "Warning 191" in lines[0] and unann == 1
    assert _named(bad) == {_name(pair, g)} and bad[0].endswith("max fall 0.077000 -> nan")


def test_cond_stripped_lines_land_on_every_group_and_fail_by_value(hd, tmp_path):
    """Without COND, a21oi_1 B1's three lines each annotate all three groups: the last
    wins, the other two groups fail by value, no warning, nothing unannotated."""
    pair, text = ("g1", "B1", "Y"), hd["text"]
    for g in PAIRS[pair]:
        blk = _block(text, pair[0], pair[1], g[2])
        text = text.replace(blk, re.sub(r"^\(COND \S+\n\s*(\(IOPATH .*\))\)$", r"\1", blk), 1)
    lines, unann, _, bad = _planted(hd, tmp_path, text)
    assert lines == [] and unann == 0
    last = PAIRS[pair][2]           # the last B1 line in the SDF (OpenSTA's order)
    assert _named(bad) == {_name(pair, g) for g in PAIRS[pair]} | {"g1 B1->Y"}
    assert not any(b.startswith(f"{_name(pair, last)}: min") for b in bad)
    assert sum(b.startswith("g1 B1->Y: an IOPATH without COND") for b in bad) == 3


# ------------------------------------------------------------------ Liberty faults
def _lib_variant(tmp_path, old: str, new: str) -> Path:
    text = LIB.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "variant.lib"
    p.write_text(text.replace(old, new))
    return p


def test_a_group_without_sdf_cond_is_written_without_cond_and_named_by_the_text_check(
        tmp_path):
    """OpenSTA writes that group's IOPATH with no COND, and read_sdf lays it on all three
    B1 groups; here it is the first B1 line, so the two COND lines after it take their
    own groups back and every value reads back right: the SDF text check names it."""
    lib = _lib_variant(tmp_path, """sdf_cond : "A1==1'b1&&A2==1'b0";""", "")
    raw, before, _ = sdf.write_project_sdf(lib, V, TOP, tmp_path / "v.sdf", tmp_path / "w",
                                           sdc=SDC)
    lines, unann, _, bad = sdf.round_trip(tmp_path / "v.sdf", before, lib, V, TOP,
                                          tmp_path / "rb")
    assert lines == [] and unann == 0
    assert bad == ["g1 B1->Y: an IOPATH without COND on a pin pair with 3 conditional "
                   "groups (read_sdf lays it on all)",
                   f"{_name(('g1', 'B1', 'Y'), PAIRS[('g1', 'B1', 'Y')][0])}: 0 COND lines"]


def test_a_liberty_whose_sdf_cond_does_not_state_its_when_fails_the_text_check(tmp_path):
    """Two B1 groups with each other's sdf_cond: OpenSTA writes and reads the same
    Liberty, so the read-back agrees; the COND lines name the wrong states, and the
    text check fails both groups by value."""
    a, b = """sdf_cond : "A1==1'b1&&A2==1'b0";""", """sdf_cond : "A1==1'b0&&A2==1'b1";"""
    text = LIB.read_text().replace(a, "@@").replace(b, a).replace("@@", b)
    lib = tmp_path / "swapped.lib"
    lib.write_text(text)
    raw, before, _ = sdf.write_project_sdf(lib, V, TOP, tmp_path / "v.sdf", tmp_path / "w",
                                           sdc=SDC)
    lines, unann, _, bad = sdf.round_trip(tmp_path / "v.sdf", before, lib, V, TOP,
                                          tmp_path / "rb")
    pair = ("g1", "B1", "Y")
    assert lines == [] and unann == 0
    assert _named(bad) == {_name(pair, g) for g in PAIRS[pair][:2]}
    assert all(": COND " in x for x in bad)
