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

hdll's flop sdfxtp_1 is a scan flop (next_state "(D&!SCE) | (SCD&SCE)"), no D flop to
Yosys's dfflibmap. A library holding it maps the scan design instead of cntlfsr4
(wacor/signoff/designs/cntlfsr4s.v: the same counter/LFSR with a scan chain, ordinary
RTL), each register's scan mux put into sdfxtp_1 (scan_en on SCE, the chain on SCD, the
function on D), and proves it from every initial state after one reset edge with
scan_en low. That library is tests/cases/hdll_seven_kittt.lib: the seven-cell Liberty
Wacor wrote at the kit's combined tt cut to its first index point (made by
tests/cases/make_hdll_seven_sample.py; OpenSTA reads it here), gzipped as the proof's
reference. A Liberty whose ff group swaps SCE and SCD fails the proof by value: the
trace Yosys prints is checked here against our own evaluation of the design, step by
step. A flop that is neither a D flop nor a scan flop fails the map, named."""
import gzip
import json
import re
from pathlib import Path

import pytest

from wacor.signoff.tools import genlib, sta, synth

LIB = "sky130_fd_sc_hdll"
SAMPLE = Path(__file__).resolve().parent / "cases" / "hdll_six_tt.lib"
SEVEN_SAMPLE = SAMPLE.with_name("hdll_seven_kittt.lib")
SIX = [f"{LIB}__{c}" for c in ("nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1")]
SDFXTP = f"{LIB}__sdfxtp_1"
SEVEN = SIX + [SDFXTP]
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
def seven_gz(tmp_path_factory):
    """The seven-cell sample gzipped: the scan design's proof reference."""
    path = tmp_path_factory.mktemp("ref7") / f"{LIB}__tt_025C_1v80.lib.gz"
    with gzip.open(path, "wt") as f:
        f.write(SEVEN_SAMPLE.read_text())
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


# ------------------------------------------------------------------ the scan flop
RIGHT_NEXT = "(D&!SCE) | (SCD&SCE)"
SWAPPED_NEXT = "(D&!SCD) | (SCE&SCD)"       # the planted fault: SCE and SCD swapped
SCAN_INPUTS = ("clk", "rst", "load", "up", "d", "scan_en", "scan_in")
SCAN_OUTPUTS = ("q", "r", "hit", "scan_out")
# the chain of designs/cntlfsr4s.v: each register's Q -> the net on its SCD
CHAIN = {"q[0]": "scan_in", "q[1]": "q[0]", "q[2]": "q[1]", "q[3]": "q[2]", "r[0]": "q[3]",
         "r[1]": "r[0]", "r[2]": "r[1]", "r[3]": "r[2]", "hit": "r[3]"}


@pytest.fixture(scope="module")
def seven_mapped(seven_gz, tmp_path_factory):
    return synth.map_and_prove(SEVEN_SAMPLE, tmp_path_factory.mktemp("map7"),
                               reference_liberty=seven_gz)


def cntlfsr4s(state: dict[str, int], ins: dict[str, int]) -> dict[str, int]:
    """The design's registers after one rising clock edge (designs/cntlfsr4s.v),
    evaluated here on its own."""
    q, r = state["q"], state["r"]
    if ins["scan_en"]:                   # {hit, r, q} <= {r, q, scan_in}
        return {"q": ((q << 1) & 15) | ins["scan_in"], "r": ((r << 1) & 15) | (q >> 3),
                "hit": r >> 3}
    if ins["rst"]:
        return {"q": 0, "r": 1, "hit": 0}
    if ins["load"]:
        nq = nr = ins["d"]
    else:
        nq = (q + (1 if ins["up"] else -1)) & 15
        nr = ((r << 1) & 15) | (((r >> 3) ^ (r >> 2)) & 1)
    return {"q": nq, "r": nr, "hit": int(q >= r)}


def flop_pins(netlist: Path) -> dict[str, dict[str, str]]:
    """The scan flops of a mapped netlist: Q's net -> pin -> net."""
    text = netlist.read_text()
    out = {}
    for m in re.finditer(rf"{SDFXTP} \S+ \((.*?)\);", text, re.S):
        p = dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(1)))
        out[p["Q"]] = p
    return out


def _assert_trace_fails_by_value(exc: synth.NotEquivalent):
    """The trace Yosys names: the reset edge the proof assumes (scan_en low); at each
    later step the source's outputs are the design's (evaluated here: a rising clock
    edge between two steps loads the registers from the earlier step's state and
    inputs, else they hold; scan_out is hit); at the last step the mapped netlist's
    differ."""
    steps = exc.trace
    last = max(steps)
    assert sorted(steps) == list(range(1, last + 1)) and last >= 3, steps

    def outs(t, side):
        return {o: int(steps[t][f"{side}_{o}"], 2) for o in SCAN_OUTPUTS}

    def ins(t):
        return {i: int(steps[t][f"in_{i}"], 2) for i in SCAN_INPUTS}
    assert (ins(1)["clk"], ins(2)["clk"], ins(1)["rst"], ins(1)["scan_en"]) == (0, 1, 1, 0)
    assert outs(2, "gold") == {"q": 0, "r": 1, "hit": 0, "scan_out": 0}
    for t in range(2, last + 1):
        edge = (ins(t - 1)["clk"], ins(t)["clk"]) == (0, 1)
        prev = outs(t - 1, "gold")
        want = cntlfsr4s(prev, ins(t - 1)) if edge else {k: prev[k] for k in ("q", "r", "hit")}
        assert outs(t, "gold") == {**want, "scan_out": want["hit"]}, (t, steps)
    diff = synth.differing_outputs(steps[last])
    assert diff and all(outs(last, "gate")[o] != outs(last, "gold")[o] for o in diff)


def test_the_seven_cell_sample_is_a_wacor_hdll_liberty_opensta_reads(seven_mapped, tmp_path):
    """Wacor's own seven hdll cells (1x1 tables), the kit's header; OpenSTA reads it with
    the mapped scan netlist, no warning."""
    text = SEVEN_SAMPLE.read_text()
    assert "written by wacor.liberty from Wacor's own characterisation" in text
    assert sorted(genlib.library_cells(SEVEN_SAMPLE)) == sorted(SEVEN)
    assert "sky130_fd_sc_hd__" not in text and "slew_derate_from_library : 0.75;" in text
    assert text.count(f'next_state : "{RIGHT_NEXT}";') == 1
    for pin in ("D", "SCD", "SCE"):       # the scan flop's checks on every data pin
        assert re.search(rf'pin \("{pin}"\) \{{.*?timing_type : "setup_rising";', text, re.S)
    assert len(text) < 120_000
    sta.read_check([SEVEN_SAMPLE], tmp_path / "sta",
                   verilog_files=[seven_mapped.sequential.netlist], top=synth.SCAN.top)


def test_the_scan_design_uses_all_seven_cells_and_is_proven(seven_mapped):
    """Each register's scan mux in sdfxtp_1 (SCE on scan_en, SCD on the chain, CLK on
    clk), the logic on the other six (each at least once with its inputs on distinct
    nets); both proofs pass with the cells read from the gzipped reference; the
    combinational design is mapped and proven as before."""
    seq = seven_mapped.sequential
    assert all(g.ok for g in seven_mapped.gates) and len(seven_mapped.gates) == 5, \
        seven_mapped.gates
    assert seq.top == "cntlfsr4s" and seven_mapped.summary()["sequential"]["design"] == seq.top
    # the flop is required of the sequential design; ABC takes combinational cells
    # there by the tables (the six are required of addcmp4)
    assert SDFXTP in seq.cells and set(seq.cells) <= set(SEVEN)
    assert set(seven_mapped.cells) == set(SIX)
    assert seq.cells[SDFXTP] == seq.full_uses[SDFXTP] == 9     # one flop a register bit
    assert "sdfxtp=9" in seq.usage.where and "9 flops, clock clk" in seq.clocking.where
    flops = flop_pins(seq.netlist)
    assert {q: (p["CLK"], p["SCE"], p["SCD"]) for q, p in flops.items()} == \
        {q: ("clk", "scan_en", si) for q, si in CHAIN.items()}
    assert all(p["D"] not in ("scan_en", "scan_in", p["SCD"]) for p in flops.values())
    work = seq.netlist.parent
    for log in ("map.log", "seq_equiv.log"):
        text = (work / log).read_text()
        assert text.strip() and synth.noise_lines(text) == [], log
    text = (work / "seq_equiv.log").read_text()
    assert "Induction step proven: SUCCESS!" in text
    assert "Equivalence successfully proven!" in text
    ref = (work / "reference_cells.lib").read_text()
    assert f'clocked_on : "CLK"; next_state : "{RIGHT_NEXT}";' in ref


def test_hdll_with_cells_left_out_maps_and_proves_the_scan_design(kit, tmp_path):
    """The committed hdll tt sample without inv_8 and a21oi_1 (issue 15: cells that miss
    an accuracy gate are left out of the written Liberty): addcmp4 and the scan design
    map onto only the cells written (sdfxtp_1 on every register) and are proven against
    the kit's gzipped hdll Liberty."""
    from cases.liberty_cut import SAMPLE_HDLL_TT, without_cells
    from wacor.liberty.kitlib import kit_liberty_path
    lib = without_cells(SAMPLE_HDLL_TT, tmp_path / "cut.lib", ["inv_8", "a21oi_1"])
    held = set(SEVEN) - {f"{LIB}__inv_8", A21OI}
    res = synth.map_and_prove(lib, tmp_path / "m",
                              reference_liberty=kit_liberty_path(kit, LIB))
    seq = res.sequential
    assert all(g.ok for g in res.gates) and len(res.gates) == 5, res.gates
    assert seq.top == "cntlfsr4s" and SDFXTP in seq.cells and set(seq.cells) <= held
    assert set(res.cells) == held - {SDFXTP}
    assert seq.cells[SDFXTP] == seq.full_uses[SDFXTP] == 9


def test_a_scan_flop_with_sce_tied_low_is_no_full_use(seven_mapped, tmp_path):
    """The usage gate on the mapped netlist as is (all nine full uses) and with SCE tied
    low on every scan flop (a D flop's use, the other way to map): then sdfxtp is named
    not used, and with one flop left on scan_en it passes again."""
    seq = seven_mapped.sequential
    cells = genlib.library_cells(SEVEN_SAMPLE)
    data = json.loads(seq.netlist.with_suffix(".json").read_text())
    flops = [c for c in data["modules"][seq.top]["cells"].values() if c["type"] == SDFXTP]
    scan_en = flops[0]["connections"]["SCE"]
    assert len(flops) == 9 and all(c["connections"]["SCE"] == scan_en for c in flops)
    required = ("sdfxtp", )          # what the sequential design is required to use
    for n_on_scan_en, ok in ((9, True), (0, False), (1, True)):
        for k, c in enumerate(flops):
            c["connections"]["SCE"] = scan_en if k < n_on_scan_en else ["0"]
        path = tmp_path / f"tied{n_on_scan_en}.json"
        path.write_text(json.dumps(data))
        _, full = synth.netlist_uses(path, seq.top)
        gate = synth.usage_gate(cells, full, "x", required)
        assert gate.ok == ok and full.get(SDFXTP, 0) == n_on_scan_en, (n_on_scan_en, gate)
        assert ok or gate.where.endswith("not used: sdfxtp")


def test_the_scan_rtl_is_ordinary_rtl():
    text = re.sub(r"//.*", "", synth.SCAN.path.read_text())
    assert f"{LIB}__" not in text and "sky130" not in text
    assert re.search(r"\{hit, r, q\} <= \{r, q, scan_in\};", text)


def test_sce_and_scd_swapped_in_the_liberty_fail_the_proof_by_value(seven_gz, tmp_path):
    """The map finds the scan flop by the written (wrong) ff group and puts scan_en on
    SCD; against the reference's ff group the sequential proof fails, a gate miss with
    the trace, not a Yosys error. Against its own ff group the netlist is consistent."""
    text = SEVEN_SAMPLE.read_text()
    lib = tmp_path / "swapped.lib"
    lib.write_text(text.replace(f'next_state : "{RIGHT_NEXT}";',
                                f'next_state : "{SWAPPED_NEXT}";'))
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=seven_gz)
    seq = res.sequential
    assert res.equivalence.ok and seq.usage.ok and seq.clocking.ok, res.gates
    assert {p["SCD"] for p in flop_pins(seq.netlist).values()} == {"scan_en"}
    assert not seq.equivalence.ok and "differs at step" in seq.equivalence.where
    scan = synth.SCAN
    assert synth.prove_sequential([scan.path], seq.netlist, lib, scan.top, tmp_path / "own",
                                  held_low=scan.held_low).ok
    with pytest.raises(synth.NotEquivalent) as exc:
        synth.prove_sequential([scan.path], seq.netlist, lib, scan.top, tmp_path / "ref",
                               reference_liberty=seven_gz, held_low=scan.held_low)
    _assert_trace_fails_by_value(exc.value)


def test_the_reset_edge_is_proven_with_scan_en_low_only(seven_mapped, tmp_path):
    """scan_en overrides the reset (as scan is written): with it free at the reset edge
    the registers take the chain, not the reset, and the two designs' free initial
    states tell apart; so the proof holds it low there (synth.SCAN.held_low)."""
    assert synth.SCAN.held_low == ("scan_en", )
    seq = seven_mapped.sequential
    with pytest.raises(synth.NotEquivalent) as exc:
        synth.prove_sequential([synth.SCAN.path], seq.netlist, SEVEN_SAMPLE, synth.SCAN.top,
                               tmp_path)
    assert exc.value.trace[1]["in_scan_en"] == "1"


def _flop(name, inputs, next_state, q_function="IQ", clocked_on="CLK", area=20.0):
    return genlib.LibCell(name, genlib.family(name), area, inputs, {"Q": q_function}, True,
                          {"clocked_on": clocked_on, "next_state": next_state}, ("IQ", "IQ_N"))


def test_the_scan_flop_is_found_by_its_ff_group():
    """Roles by the next_state's function, not by pin names; a D flop, an enable flop, a
    flop clocked on the falling edge, one whose Q is IQ_N and one whose next_state is
    inverted are no scan flops; of two, the smaller."""
    pins = ["CLK", "D", "SCD", "SCE"]
    cells = {SDFXTP: _flop(SDFXTP, pins, RIGHT_NEXT)}
    cell, roles = genlib.scan_flop(cells)
    assert cell.name == SDFXTP
    assert roles == {"D": "D", "SI": "SCD", "SE": "SCE", "C": "CLK", "Q": "Q"}
    assert genlib.scan_flop({"s": _flop("s", pins, SWAPPED_NEXT)})[1] == \
        {"D": "D", "SI": "SCE", "SE": "SCD", "C": "CLK", "Q": "Q"}
    assert genlib.scan_flop({"s": _flop("s", ["CLK", "X", "Y", "Z"], "(Y&Z) | (X&!Z)")})[1] \
        == {"D": "X", "SI": "Y", "SE": "Z", "C": "CLK", "Q": "Q"}
    for bad in (_flop("d", ["CLK", "D"], "D"),
                _flop("e", ["CLK", "D", "DE", "X"], "(D&DE) | (IQ&!DE)"),
                _flop("n", pins, RIGHT_NEXT, clocked_on="!CLK"),
                _flop("b", pins, RIGHT_NEXT, q_function="IQ_N"),
                _flop("i", pins, f"!({RIGHT_NEXT})")):
        assert genlib.scan_flop({bad.name: bad}) is None, bad
        assert synth.sequential_design({bad.name: bad}) == synth.SEQ
    two = {**cells, "big": _flop("x__sdfxtp_4", pins, RIGHT_NEXT, area=40.0)}
    assert genlib.scan_flop(two)[0].name == SDFXTP
    assert synth.sequential_design(two).families == ("sdfxtp", )
    assert f"{SDFXTP} _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SCD(SI), .SCE(SE), .Q(Q));" in \
        genlib.scan_map_text(genlib.scan_flop(cells))


def test_a_flop_neither_d_nor_scan_fails_the_map_by_name(tmp_path):
    """sdfxtp_1 written with its next_state inverted is no scan flop: the library maps
    cntlfsr4 and dfflibmap refuses the flop (Yosys's own error, not a proof)."""
    lib = tmp_path / "inverted.lib"
    lib.write_text(SEVEN_SAMPLE.read_text().replace(f'next_state : "{RIGHT_NEXT}";',
                                                    f'next_state : "!({RIGHT_NEXT})";'))
    with pytest.raises(synth.YosysError, match="D flip-flops are not supported") as exc:
        synth.map_and_prove(lib, tmp_path / "m")
    assert not isinstance(exc.value, synth.NotEquivalent)
    assert "unmapped dff/dlatch cell: $_DFF_P_" in \
        (tmp_path / "m" / "sequential" / "map.log").read_text()
