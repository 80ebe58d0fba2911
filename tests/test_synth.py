"""Yosys maps the small design (wacor/signoff/designs/addcmp4.v, ordinary RTL) onto
only the cells of a written Liberty, proves the mapped netlist equivalent to the RTL
(the cells read as the kit's functions) and uses every cell family of issue 8 the
library holds. A swapped cell, mis-wired pins and a Liberty whose mux2 function is
wrong each fail the proof by value: the input vector Yosys names is checked here
against our own evaluation of the design. Any line holding "warning" or "error"
(any case, any indentation) fails a run. The Liberty functions, the genlib and the
helpers' techmap (wacor/signoff/tools/genlib.py) are tested here too.

The libraries are written by wacor.liberty.writer from records made up in
tests/cases/synth_libs.py (tables linear in slew and load); cell names, pins,
functions and areas come from the kit's Liberty, read at run time. The sequential
design (issue 9) is tested in tests/test_synth_seq.py."""
import re

import pytest

from cases.synth_libs import LIB, SIX, instances, pins, without_miter, write_lib
from cases.synth_libs import kit_path  # noqa: F401 (a fixture the tests take)
from wacor.liberty.kitlib import read_kit_library
from wacor.signoff.tools import genlib, synth

NAND3, INV8, A21OI, O22AI, MUX2, XOR2 = SIX
EXTRA = [f"{LIB}__nor2_1", f"{LIB}__xnor2_1"]       # cells the design need not use
WRONG_MUX2 = "(A0&S) | (A1&!S)"                     # select the other way round


@pytest.fixture(scope="module")
def kl6(kit_path):
    return read_kit_library(kit_path, SIX + EXTRA)


@pytest.fixture(scope="module")
def six(kl6, tmp_path_factory):
    return write_lib(kl6, tmp_path_factory.mktemp("lib") / f"{LIB}__epSS_025C_1v80.lib", SIX)


@pytest.fixture(scope="module")
def mapped(six, kit_path, tmp_path_factory):
    return synth.map_and_prove(six, tmp_path_factory.mktemp("map"), reference_liberty=kit_path)


def addcmp4(a: int, b: int, lo: int, hi: int) -> dict[str, int]:
    """The design, evaluated here on its own (wacor/signoff/designs/addcmp4.v)."""
    return {"s": (a + b) & 15, "cout": (a + b) >> 4, "inrange": int(lo <= a <= hi),
            "mx": max(a, b), "mn": min(a, b)}


def _assert_fails_by_value(exc: synth.NotEquivalent):
    """The vector Yosys names: the source's outputs there are the design's (evaluated
    here), and the mapped netlist's differ on at least one."""
    cex = exc.counterexample
    vec = {k: int(cex[f"in_{k}"], 2) for k in ("a", "b", "lo", "hi")}
    want = addcmp4(**vec)
    assert {o: int(cex[f"gold_{o}"], 2) for o in want} == want, cex
    diff = synth.differing_outputs(cex)
    assert diff and all(int(cex[f"gate_{o}"], 2) != want[o] for o in diff), cex


# ------------------------------------------------------------------ the six cells
def test_the_design_uses_every_cell_of_the_six_and_is_proven(mapped):
    assert mapped.equivalence.ok and mapped.usage.ok, mapped.gates
    assert set(mapped.cells) == set(SIX)
    # each cell at least once with all its inputs on distinct nets (not tied)
    assert all(mapped.full_uses.get(c, 0) >= 1 for c in SIX), mapped.full_uses
    assert "not used" not in mapped.usage.where
    assert mapped.map_s > 0 and mapped.prove_s > 0


def test_a_library_without_a_flop_maps_no_sequential_design(mapped):
    assert mapped.sequential is None and "sequential" not in mapped.summary()
    assert not (mapped.netlist.parent / "sequential").exists()


def test_the_rtl_instantiates_no_cell():
    text = synth.SMALL_DESIGN.read_text()
    assert f"{LIB}__" not in re.sub(r"//.*", "", text)
    assert re.search(r"assign\s+\{cout, s\}\s*=\s*a \+ b;", text)


def test_the_clean_logs_hold_no_noise_and_both_proofs_ran(mapped):
    """The real map and equivalence logs of a clean run pass the any-case rule
    untouched; the proof log holds the SAT miter's and equiv_status's verdicts."""
    work = mapped.netlist.parent
    for log in ("map.log", "equiv.log"):
        text = (work / log).read_text()
        assert text.strip() and synth.noise_lines(text) == [], log
    text = (work / "equiv.log").read_text()
    assert "SAT proof finished - no model found: SUCCESS!" in text
    assert "Equivalence successfully proven!" in text
    # the proof read the cells as the kit's functions, not the written library's
    assert (work / "reference_cells.lib").read_text().count("cell (") == len(SIX)


def test_the_map_is_the_same_at_every_corner(kl6, mapped, kit_path, tmp_path):
    """Unit delays and the kit's areas: a slower library maps to the same netlist."""
    slow = write_lib(kl6, tmp_path / f"{LIB}__epFF_025C_1v80.lib", SIX, corner="epFF", scale=1.7)
    res = synth.map_and_prove(slow, tmp_path / "m", reference_liberty=kit_path)
    assert res.cells == mapped.cells and res.full_uses == mapped.full_uses
    assert res.netlist.read_text() == mapped.netlist.read_text()


# ------------------------------------------------------------------ other libraries
def test_nand3_and_inv_alone_map_and_prove(kl6, kit_path, tmp_path):
    lib = write_lib(kl6, tmp_path / "two.lib", [NAND3, INV8])
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=kit_path)
    assert res.equivalence.ok and res.usage.ok, res.gates
    assert set(res.cells) == {NAND3, INV8} and res.full_uses[NAND3] >= 1
    # the 2-input NANDs ABC needs are nand3 cells with two inputs tied
    assert res.cells[NAND3] > res.full_uses[NAND3]


@pytest.mark.parametrize("drop, add", [(MUX2, []), (NAND3, []), (None, EXTRA)],
                         ids=["no_mux2", "no_nand3", "plus_nor2_xnor2"])
def test_a_family_the_library_lacks_or_a_cell_it_adds_is_not_required(kl6, kit_path,
                                                                       tmp_path, drop, add):
    names = [c for c in SIX if c != drop] + add
    lib = write_lib(kl6, tmp_path / "lib.lib", names)
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=kit_path)
    assert res.equivalence.ok and res.usage.ok, res.gates
    assert set(res.cells) <= set(names)
    held = [c for c in SIX if c in names]
    assert all(res.full_uses.get(c, 0) >= 1 for c in held), res.full_uses


def test_usage_gate_just_inside_and_just_past():
    """One full use of each family held passes (0 missing); none, or tied uses only,
    fails with the family named; families not held are not asked for."""
    cells = {c: genlib.LibCell(c, genlib.family(c), 5.0, ["A"], {"Y": "!A"}, False) for c in SIX}
    one = {c: 1 for c in SIX}
    assert synth.usage_gate(cells, one, "x").ok
    assert synth.usage_gate(cells, one, "x").value == 0
    for c in SIX:
        r = synth.usage_gate(cells, {**one, c: 0}, "x")
        assert not r.ok and r.value == 1 and genlib.family(c) in r.where.split("not used:")[1]
    fewer = {c: cells[c] for c in (NAND3, INV8)}
    assert synth.usage_gate(fewer, {NAND3: 1, INV8: 1}, "x").ok
    assert not synth.usage_gate(fewer, {NAND3: 0, INV8: 1}, "x").ok


# ------------------------------------------------------------------ planted faults
def test_a_swapped_cell_fails_by_value(mapped, six, kit_path, tmp_path):
    """One xor2 replaced by a nand3 on the same nets (C tied to B)."""
    text = mapped.netlist.read_text()
    m = instances(text, XOR2)[0]
    p = pins(m.group(2))
    swap = f"{NAND3} {m.group(1)} (.A({p['A']}), .B({p['B']}), .C({p['B']}), .Y({p['X']}));"
    bad = tmp_path / "swapped.v"
    bad.write_text(text.replace(m.group(0), swap))
    with pytest.raises(synth.NotEquivalent) as exc:
        synth.prove_equivalent([synth.SMALL_DESIGN], bad, six, synth.SMALL_TOP,
                               tmp_path / "p", reference_liberty=kit_path)
    _assert_fails_by_value(exc.value)


def test_mux2_data_inputs_swapped_fail_by_value(mapped, six, tmp_path):
    """Proven against the written library's own functions (no reference)."""
    text = mapped.netlist.read_text()
    m = instances(text, MUX2)[0]
    p = pins(m.group(2))
    body = m.group(0).replace(f".A0({p['A0']})", "@A0@").replace(f".A1({p['A1']})",
                                                                  f".A0({p['A1']})")
    bad = tmp_path / "mux.v"
    bad.write_text(text.replace(m.group(0), body.replace("@A0@", f".A1({p['A0']})")))
    with pytest.raises(synth.NotEquivalent, match="differs at a=") as exc:
        synth.prove_equivalent([synth.SMALL_DESIGN], bad, six, synth.SMALL_TOP, tmp_path)
    _assert_fails_by_value(exc.value)


def test_a_liberty_whose_mux2_function_is_wrong_fails_by_value(kl6, kit_path, tmp_path):
    """ABC maps by the written (wrong) function; against the kit's functions the proof
    fails, a gate miss naming the vector, not an exception. Against its own functions
    the netlist is consistent: it is the reference that catches the library."""
    lib = write_lib(kl6, tmp_path / "wrong_mux2.lib", SIX, functions={MUX2: WRONG_MUX2})
    assert WRONG_MUX2 in lib.read_text()
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=kit_path)
    assert res.cells.get(MUX2, 0) >= 1
    assert not res.equivalence.ok and res.equivalence.value >= 1
    assert "differs at a=" in res.equivalence.where
    assert synth.prove_equivalent([synth.SMALL_DESIGN], res.netlist, lib, synth.SMALL_TOP,
                                  tmp_path / "own").ok
    with pytest.raises(synth.NotEquivalent) as exc:
        synth.prove_equivalent([synth.SMALL_DESIGN], res.netlist, lib, synth.SMALL_TOP,
                               tmp_path / "kit", reference_liberty=kit_path)
    _assert_fails_by_value(exc.value)


def test_one_output_inverted_fails_both_proofs(mapped, six, tmp_path, monkeypatch):
    """`inrange` driven through one inverter more: the SAT miter names the vector, and
    with the miter taken out of the script equiv_status -assert fails on its own."""
    text = mapped.netlist.read_text()
    bad = re.sub(r"\.([XY])\(inrange\)", r".\1(inrange_n)", text, count=1)
    assert bad != text
    bad = bad.replace("endmodule", f"  wire inrange_n;\n  {INV8} planted (.A(inrange_n), "
                      ".Y(inrange));\nendmodule")
    p = tmp_path / "inv.v"
    p.write_text(bad)
    with pytest.raises(synth.NotEquivalent) as exc:
        synth.prove_equivalent([synth.SMALL_DESIGN], p, six, synth.SMALL_TOP, tmp_path / "a")
    assert synth.differing_outputs(exc.value.counterexample) == ["inrange"]
    _assert_fails_by_value(exc.value)
    monkeypatch.setattr(synth, "YOSYS_DIR", without_miter("equiv", tmp_path / "ydir"))
    with pytest.raises(synth.NotEquivalent, match="unproven"):
        synth.prove_equivalent([synth.SMALL_DESIGN], p, six, synth.SMALL_TOP, tmp_path / "b")


# ------------------------------------------------------------------ noise and input
def test_which_lines_count_as_yosys_warnings():
    """Any line holding "warning" or "error", in any case and at any indentation or
    position, counts (the rule of wacor/signoff/tools/sta.py); nothing is let through."""
    noisy = [
        "Warning: Replacing memory \\x with list of registers.",      # Yosys log_warning
        "ERROR: Found 1 unproven $equiv cells in 'equiv_status -assert'.",
        "Warnings: 1 unique messages, 1 total",                      # Yosys summary
        "ABC: Warning: The network is combinational.",               # ABC, relayed
        "ABC: Error: something",
        "/tmp/x/design.v:4: Warning: Identifier `\\t' is implicitly declared.",
        "   warning: indented, lower case",
        "\tWARNING: tab-indented, upper case",
        "  Error in line 3",
        "something went wrong: error",
        "-- Running command `read_verilog warning_error.v' --",     # a name: still counts
        "Number of warnings: 0",
        "ERROR: Called with -verify and proof did fail!",
    ]
    quiet = [
        "Found and reported 0 problems.",
        "  Of those cells 2 are proven and 0 are unproven.",
        "-- Running command `read_verilog addcmp4.v' --",
        "ABC: + &fraig -x",
        "End of script. Logfile hash: 0123abcd",
        "Found 14 unproven $equiv cells (5 groups) in equiv:",      # equiv_simple, working
        "SAT proof finished - no model found: SUCCESS!",
    ]
    log = "\n".join(q for pair in zip(noisy, quiet + [""] * len(noisy)) for q in pair)
    assert synth.noise_lines(log) == noisy


def test_an_implicitly_declared_identifier_fails_the_map(six, tmp_path):
    """A real Yosys warning: its line starts with the file name, not with "Warning:"."""
    src = tmp_path / "implicit.v"
    src.write_text("module t1 (a, b, c, d, e, y);\n  input a, b, c, d, e;\n  output y;\n"
                   "  assign t = a & b & c;\n  assign y = ~(t | (d & e));\nendmodule\n")
    with pytest.raises(synth.YosysError) as exc:
        synth.map_design([src], "t1", six, tmp_path / "m")
    assert not isinstance(exc.value, synth.NotEquivalent)
    assert any("implicitly declared" in ln and "Warning" in ln for ln in exc.value.lines), \
        exc.value.lines


def test_a_library_that_forms_no_nand_is_refused(kl6, tmp_path):
    lib = write_lib(kl6, tmp_path / "inv_xor.lib", [INV8, XOR2])
    with pytest.raises(synth.YosysError, match="2-input nand"):
        synth.map_design([synth.SMALL_DESIGN], synth.SMALL_TOP, lib, tmp_path / "m")


def test_a_reference_without_the_cell_is_a_named_error(mapped, six, tmp_path):
    with pytest.raises(synth.YosysError, match="not in library"):
        synth.prove_equivalent([synth.SMALL_DESIGN], mapped.netlist, six, synth.SMALL_TOP,
                               tmp_path, reference_liberty=_one_cell_lib(six, tmp_path))


def _one_cell_lib(six, tmp_path):
    """The written library with every cell but nand3 removed (a reference lacking cells)."""
    text = six.read_text()
    keep = text[:text.index("    cell (")]
    start = text.index(f'cell ("{NAND3}")')
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    p = tmp_path / "nand3_only.lib"
    p.write_text(keep + "    " + text[start:i + 1] + "\n}\n")
    return p


# ------------------------------------------------------------------ functions, helpers
def test_function_parsing_follows_liberty_precedence():
    pins = ["A", "B", "C"]
    tt = genlib.truth_table
    # rows: A = bit 0, B = bit 1, C = bit 2
    assert tt("(!A) | (!B) | (!C)", pins) == 0b01111111
    assert tt("A B + C", pins) == tt("(A&B)|C", pins) == 0b11111000
    assert tt("A^B&C", pins) == tt("(A^B)&C", pins)        # ^ binds tighter than &
    assert tt("A^B&C", pins) != tt("A^(B&C)", pins)
    assert tt("A'", ["A"]) == tt("!A", ["A"]) == 0b01
    assert tt("(A0&!S) | (A1&S)", ["A0", "A1", "S"]) == 0b11001010
    for bad in ("!(A&D)", "A &", "(A", "A $ B"):
        with pytest.raises(synth.YosysError):
            genlib.truth_table(bad, pins)


def test_genlib_function_translation():
    assert genlib.genlib_function("!(A&B&C)", ["A", "B", "C"]) == "!((A*B)*C)"
    assert genlib.genlib_function("(A0&!S) | (A1&S)", ["A0", "A1", "S"]) == "(A0*!S)+(A1*S)"
    assert genlib.genlib_function("A^B", ["A", "B"]) == "A^B"
    assert genlib.genlib_function("!(A|B)^C", ["A", "B", "C"]) == "(!(A+B))^C"
    with pytest.raises(synth.YosysError):
        genlib.genlib_function("!(A&D)", ["A", "B"])


def _cell(name, inputs, fn, area=5.0):
    return genlib.LibCell(name, genlib.family(name), area, inputs, {"Y": fn}, False)


def test_helpers_are_found_by_function_not_by_name():
    nand3 = _cell("x__nand3_1", ["A", "B", "C"], "!(A&B&C)")
    o22ai = _cell("x__o22ai_1", ["A1", "A2", "B1", "B2"], "!((A1|A2)&(B1|B2))", 6.0)
    inv = _cell("x__inv_8", ["A"], "!A", 11.0)
    cell, ties = genlib.tied_cell({c.name: c for c in (nand3, o22ai, inv)}, ("A", "B"), 0b0111)
    assert cell is nand3 and sorted(ties.values()) == ["A", "A", "B"]
    cell, ties = genlib.tied_cell({c.name: c for c in (o22ai, inv)}, ("A", "B"), 0b0111)
    assert cell is o22ai and ties["A1"] == ties["A2"] != ties["B1"] == ties["B2"]
    # no inverter cell: nand3 with every input tied is one
    text = genlib.helpers_map_text({c.name: c for c in (nand3, )})
    assert "x__nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(A), .C(A), .Y(Y))" in text
    assert "second" in text               # BUF: two inverters
    # a nor-only library forms no 2-input NAND without a constant
    nor2 = _cell("x__nor2_1", ["A", "B"], "!(A|B)")
    with pytest.raises(synth.YosysError, match="2-input nand"):
        genlib.helpers_map_text({nor2.name: nor2})
