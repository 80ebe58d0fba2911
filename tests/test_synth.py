"""Yosys maps the small design onto only the cells of a written Liberty and proves it
equivalent; a mis-mapped netlist fails the proof; any line holding "warning" or
"error" (any case, any indentation) fails a run."""
import re

import pytest

from cases import synthetic
from wacor.signoff.tools import synth
from wacor.liberty import writer as liberty
from wacor.core.kit import NoKit, open_kit
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library

LIB = "sky130_fd_sc_hd"
NAND3 = "sky130_fd_sc_hd__nand3_1"
INV8 = "sky130_fd_sc_hd__inv_8"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    try:
        kl = read_kit_library(kit_liberty_path(open_kit("sky130A"), LIB), list(synthetic.CELLS))
    except NoKit as exc:
        pytest.skip(f"nokit: {exc}")
    recs = synthetic.cells({n: kl.cells[n].grid() for n in synthetic.CELLS})
    p = tmp_path_factory.mktemp("lib") / "sky130_fd_sc_hd__epSS_025C_1v80.lib"
    liberty.write_liberty(p, kl.header, recs, "epSS", LIB, kl.cells)
    return p


@pytest.fixture(scope="module")
def mapped(written, tmp_path_factory):
    return synth.map_and_prove(written, tmp_path_factory.mktemp("map"))


def test_maps_onto_only_the_library_cells_and_proves_it(mapped):
    assert mapped.equivalence.ok
    assert set(mapped.cells) <= {NAND3, INV8}
    # the and-or-invert needs a real three-input nand and an inverter
    text = mapped.netlist.read_text()
    nands = re.findall(rf"{NAND3} \S+ \((.*?)\);", text, re.S)
    assert any(len(set(re.findall(r"\.[ABC]\(([^)]*)\)", n))) == 3 for n in nands)
    assert mapped.cells.get(INV8, 0) >= 1


def _plant(text: str) -> str:
    """On the first nand3 with three distinct inputs, input A moved to another
    primary input of the design (one this nand does not see)."""
    for m in re.finditer(rf"{NAND3} \S+ \((.*?)\);", text, re.S):
        pins = dict(re.findall(r"\.([ABCY])\(([^)]*)\)", m.group(1)))
        if len({pins["A"], pins["B"], pins["C"]}) == 3:
            other = next(n for n in "abcde" if n not in pins.values())
            body = m.group(0)
            return text.replace(body, body.replace(f".A({pins['A']})", f".A({other})"))
    raise AssertionError("no nand3 with three distinct inputs")


def test_a_mis_mapped_netlist_fails_equivalence(mapped, written, tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(_plant(mapped.netlist.read_text()))
    with pytest.raises(synth.NotEquivalent, match="unproven"):
        synth.prove_equivalent([synth.SMALL_DESIGN], bad, written, synth.SMALL_TOP, tmp_path)


def test_an_inverter_where_a_nand_was_fails(mapped, written, tmp_path):
    text = mapped.netlist.read_text()
    # the output y driven through one inverter too many: replace y's driver pin
    bad = re.sub(r"\.Y\(y\)", ".Y(y_wrong)", text, count=1)
    bad = bad.replace("endmodule", f"  {INV8} planted (.A(y_wrong), .Y(y_inv));\n"
                      f"  {INV8} planted2 (.A(y_inv), .Y(y_x));\n"
                      f"  {INV8} planted3 (.A(y_x), .Y(y));\n"
                      "  wire y_wrong, y_inv, y_x;\nendmodule")
    p = tmp_path / "bad.v"
    p.write_text(bad)
    with pytest.raises(synth.NotEquivalent):
        synth.prove_equivalent([synth.SMALL_DESIGN], p, written, synth.SMALL_TOP, tmp_path)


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
    ]
    quiet = [
        "Found and reported 0 problems.",
        "  Of those cells 2 are proven and 0 are unproven.",
        "-- Running command `read_verilog aoi3.v' --",
        "ABC: + &fraig -x",
        "End of script. Logfile hash: 0123abcd",
    ]
    log = "\n".join(q for pair in zip(noisy, quiet + [""] * len(noisy)) for q in pair)
    assert synth.noise_lines(log) == noisy


def test_an_implicitly_declared_identifier_fails_the_map(written, tmp_path):
    """A real Yosys warning: its line starts with the file name, not with "Warning:"."""
    src = tmp_path / "implicit.v"
    src.write_text("module aoi3 (a, b, c, d, e, y);\n  input a, b, c, d, e;\n  output y;\n"
                   "  assign t = a & b & c;\n  assign y = ~(t | (d & e));\nendmodule\n")
    with pytest.raises(synth.YosysError) as exc:
        synth.map_design([src], "aoi3", written, tmp_path / "m")
    assert any("implicitly declared" in ln and "Warning" in ln for ln in exc.value.lines), \
        exc.value.lines


def test_the_clean_map_log_holds_no_noise(mapped):
    """The real map and equivalence logs of a clean run pass the any-case rule
    untouched (no line allowed through: there is none to allow)."""
    work = mapped.netlist.parent
    for log in ("map.log", "equiv.log"):
        text = (work / log).read_text()
        assert text.strip() and synth.noise_lines(text) == [], log


def test_genlib_function_translation():
    assert synth.genlib_function("!(A&B&C)", ["A", "B", "C"]) == "!(A*B*C)"
    assert synth.genlib_function("(A0&!S) | (A1&S)", ["A0", "A1", "S"]) == "(A0*!S)+(A1*S)"
    assert synth.genlib_function("A^B", ["A", "B"]) == "A^B"
    with pytest.raises(synth.YosysError):
        synth.genlib_function("!(A&D)", ["A", "B"])
    with pytest.raises(synth.YosysError):
        synth.genlib_function("A'", ["A"])


def test_a_library_without_a_nand_is_refused(written, tmp_path):
    text = written.read_text()
    start = text.index(f'cell ("{NAND3}")')
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    p = tmp_path / "inv_only.lib"
    p.write_text(text[:start] + text[i + 1:])
    with pytest.raises(synth.YosysError, match="nand"):
        synth.map_design([synth.SMALL_DESIGN], synth.SMALL_TOP, p, tmp_path / "m")
