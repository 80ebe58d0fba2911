"""Issue 10 item 4 (Yosys maps, hdll): the small design (wacor/signoff/designs/addcmp4.v)
maps onto only the six combinational hdll cells of a Liberty Wacor wrote, uses each with
all inputs on distinct nets, and is proven equivalent to the RTL, with the same code and
gates as for hd (wacor/signoff/tools/synth.py: nothing in it names a library). A Liberty
whose a21oi is written as an a21o fails the proof by value against the right functions:
the input vector Yosys names is checked here against our own evaluation of the design.

The library is tests/cases/hdll_six_tt.lib, a committed sample kept tiny: what Wacor
writes at tt for the six cells (extracted netlists, nominal legacy models, every `when`
group with its `sdf_cond`, 1x1 tables), written by tests/cases/make_hdll_samples.py. No kit
file is read here: the reference the proof reads the cells from is that sample, gzipped
as the kit keeps hdll's Liberty (sign-off passes the kit's .lib.gz).

hdll's flop sdfxtp_1 (a scan flop: next_state "(D&!SCE) | (SCD&SCE)") is no D flop to
Yosys's dfflibmap: a library holding it (the sample plus that cell's pins and ff group,
written below) fails the sequential map with a named error; nothing maps it silently."""
import gzip
import re
from pathlib import Path

import pytest

from wacor.signoff.tools import genlib, synth

LIB = "sky130_fd_sc_hdll"
SAMPLE = Path(__file__).resolve().parent / "cases" / "hdll_six_tt.lib"
SIX = [f"{LIB}__{c}" for c in ("nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1")]
A21OI = f"{LIB}__a21oi_1"
RIGHT_A21OI = '"(!A1&!B1) | (!A2&!B1)"'
A21O = '"(A1&A2) | B1"'             # the planted fault: a21oi's output not inverted


@pytest.fixture(scope="module")
def gz_reference(tmp_path_factory):
    """The sample gzipped (as the kit keeps hdll's Liberty): the proof's reference."""
    path = tmp_path_factory.mktemp("ref") / f"{LIB}__tt_025C_1v80.lib.gz"
    with gzip.open(path, "wt") as f:
        f.write(SAMPLE.read_text())
    return path


@pytest.fixture(scope="module")
def mapped(gz_reference, tmp_path_factory):
    return synth.map_and_prove(SAMPLE, tmp_path_factory.mktemp("map"),
                               reference_liberty=gz_reference)


def addcmp4(a: int, b: int, lo: int, hi: int) -> dict[str, int]:
    """The design, evaluated here on its own (wacor/signoff/designs/addcmp4.v)."""
    return {"s": (a + b) & 15, "cout": (a + b) >> 4, "inrange": int(lo <= a <= hi),
            "mx": max(a, b), "mn": min(a, b)}


def test_the_sample_is_a_wacor_hdll_liberty_of_the_six_cells():
    text = SAMPLE.read_text()
    assert "written by wacor.liberty from Wacor's own characterisation" in text
    assert sorted(genlib.library_cells(SAMPLE)) == sorted(SIX)
    assert "sky130_fd_sc_hd__" not in text
    assert text.count("when :") == text.count("sdf_cond :") == 30
    assert "slew_derate_from_library : 0.75;" in text
    assert len(text) < 50_000


def test_the_design_uses_every_hdll_cell_and_is_proven(mapped):
    assert mapped.equivalence.ok and mapped.usage.ok, mapped.gates
    assert len(mapped.gates) == 2 and mapped.sequential is None
    assert set(mapped.cells) == set(SIX)
    # each cell at least once with all its inputs on distinct nets (not tied)
    assert all(mapped.full_uses.get(c, 0) >= 1 for c in SIX), mapped.full_uses
    assert "full uses nand3=" in mapped.usage.where and "not used" not in mapped.usage.where
    work = mapped.netlist.parent
    for log in ("map.log", "equiv.log"):
        text = (work / log).read_text()
        assert text.strip() and synth.noise_lines(text) == [], log
    text = (work / "equiv.log").read_text()
    assert "SAT proof finished - no model found: SUCCESS!" in text
    assert "Equivalence successfully proven!" in text


def test_the_proof_read_the_cells_from_the_gzipped_reference(mapped, gz_reference):
    ref = (mapped.netlist.parent / "reference_cells.lib").read_text()
    assert str(gz_reference) in ref and ref.count("cell (") == len(SIX)
    assert f"function : {RIGHT_A21OI};" in ref


def test_the_map_names_only_hdll_cells(mapped):
    """The genlib, the helpers' techmap and the netlist hold the library's own names:
    the helpers found by function among the hdll cells (NAND2 on a tied nand3)."""
    work = mapped.netlist.parent
    for name in ("cells.genlib", "helpers_map.v", mapped.netlist.name):
        text = (work / name).read_text()
        assert "sky130_fd_sc_hd__" not in text and f"{LIB}__" in text, name
    assert re.search(rf"module WACOR_NAND2 .*\n  {LIB}__nand3_1 ",
                     (work / "helpers_map.v").read_text())


def test_a21oi_written_as_a21o_fails_the_proof_by_value(gz_reference, tmp_path):
    """ABC maps by the written (wrong) function; against the right functions the proof
    fails: a gate miss naming the vector, not a Yosys error. Against its own functions
    the netlist is consistent: it is the reference that catches the library."""
    text = SAMPLE.read_text()
    assert text.count(f"function : {RIGHT_A21OI};") == 1
    lib = tmp_path / "a21o.lib"
    lib.write_text(text.replace(f"function : {RIGHT_A21OI};", f"function : {A21O};"))
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=gz_reference)
    assert res.full_uses.get(A21OI, 0) >= 1, res.full_uses
    assert res.usage.ok
    assert not res.equivalence.ok and res.equivalence.value >= 1
    assert "differs at a=" in res.equivalence.where
    assert synth.prove_equivalent([synth.SMALL_DESIGN], res.netlist, lib, synth.SMALL_TOP,
                                  tmp_path / "own").ok
    with pytest.raises(synth.NotEquivalent) as exc:
        synth.prove_equivalent([synth.SMALL_DESIGN], res.netlist, lib, synth.SMALL_TOP,
                               tmp_path / "ref", reference_liberty=gz_reference)
    cex = exc.value.counterexample
    vec = {k: int(cex[f"in_{k}"], 2) for k in ("a", "b", "lo", "hi")}
    want = addcmp4(**vec)
    assert {o: int(cex[f"gold_{o}"], 2) for o in want} == want, cex
    diff = synth.differing_outputs(cex)
    assert diff and all(int(cex[f"gate_{o}"], 2) != want[o] for o in diff), cex


def test_an_unreadable_gzipped_reference_is_a_named_error(mapped, tmp_path):
    bad = tmp_path / "broken.lib.gz"
    bad.write_bytes(b"\x1f\x8b\x08\x00 not a gzip stream")
    with pytest.raises(synth.YosysError, match="cannot be read") as exc:
        synth.prove_equivalent([synth.SMALL_DESIGN], mapped.netlist, SAMPLE,
                               synth.SMALL_TOP, tmp_path / "p", reference_liberty=bad)
    assert not isinstance(exc.value, synth.NotEquivalent)


SDFXTP = f"{LIB}__sdfxtp_1"
# the pins and ff group of hdll's scan flop (as the kit's hdll Liberty gives them)
SDFXTP_CELL = f"""    cell ("{SDFXTP}") {{
        area : 28.7776;
        ff ("IQ", "IQ_N") {{
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }}
        pin ("CLK") {{ direction : "input"; clock : "true"; }}
        pin ("D") {{ direction : "input"; }}
        pin ("Q") {{ direction : "output"; function : "IQ"; }}
        pin ("SCD") {{ direction : "input"; }}
        pin ("SCE") {{ direction : "input"; }}
    }}
"""


def test_dfflibmap_maps_no_flop_onto_the_hdll_scan_flop(tmp_path):
    """The combinational design still maps (the scan flop is no cell ABC may use); the
    sequential design's flops stay unmapped ($_DFF_P_ included: dfflibmap does not tie
    SCE low) and the map fails with Yosys's own error, naming why."""
    text = SAMPLE.read_text().rstrip()
    lib = tmp_path / "seven.lib"
    lib.write_text(text[:-1] + SDFXTP_CELL + "}\n")
    cells = genlib.library_cells(lib)
    assert cells[SDFXTP].ff["next_state"] == "(D&!SCE) | (SCD&SCE)"
    assert not cells[SDFXTP].combinational and cells[SDFXTP].clock_pins == ["CLK"]
    comb = synth.map_design([synth.SMALL_DESIGN], synth.SMALL_TOP, lib, tmp_path / "c")
    assert set(comb.cells) == set(SIX)
    with pytest.raises(synth.YosysError, match="D flip-flops are not supported") as exc:
        synth.map_and_prove(lib, tmp_path / "m")
    assert not isinstance(exc.value, synth.NotEquivalent)
    log = (tmp_path / "m" / "sequential" / "map.log").read_text()
    assert "unmapped dff/dlatch cell: $_DFF_P_" in log
