"""Issue 9: a library that also holds the flop dfxtp_1 (made at run time from the
kit's tt Liberty: its header and the seven cells' groups as the kit writes them, never
committed; tests/cases/synth_libs.py) maps the sequential design
(wacor/signoff/designs/cntlfsr4.v) too, its flops by dfflibmap, and proves it by
temporal induction from every initial state after one reset edge. A flop on a wrong
net, an inverted output, a flop whose next_state is "!D" and one clocked on "!CLK"
each fail by value: the trace Yosys prints is checked here against our own evaluation
of the design, step by step. The combinational design: tests/test_synth.py."""
import json
import re

import pytest

from cases.liberty_cut import SAMPLE_HD_TT, without_cells
from cases.synth_libs import (DFXTP, LIB, SIX, instances, kit_cells_lib, pins,
                              without_miter)
from cases.synth_libs import kit_path  # noqa: F401 (a fixture the tests take)
from wacor.signoff.tools import genlib, synth

INV8 = f"{LIB}__inv_8"
SEVEN = SIX + [DFXTP]
SEQ_OUTPUTS = ("q", "r", "hit")
SEQ_INPUTS = ("clk", "rst", "load", "up", "d")


@pytest.fixture(scope="module")
def kit_text(kit_path):
    return kit_path.read_text()


@pytest.fixture(scope="module")
def seven(kit_text, tmp_path_factory):
    return kit_cells_lib(kit_text, tmp_path_factory.mktemp("lib7") / "seven.lib", SEVEN)


@pytest.fixture(scope="module")
def seq_mapped(seven, kit_path, tmp_path_factory):
    return synth.map_and_prove(seven, tmp_path_factory.mktemp("map7"),
                               reference_liberty=kit_path)


def cntlfsr4(state: dict[str, int], ins: dict[str, int]) -> dict[str, int]:
    """The design's registers after one rising clock edge (designs/cntlfsr4.v),
    evaluated here on its own."""
    if ins["rst"]:
        return {"q": 0, "r": 1, "hit": 0}
    q, r = state["q"], state["r"]
    if ins["load"]:
        nq = nr = ins["d"]
    else:
        nq = (q + (1 if ins["up"] else -1)) & 15
        nr = ((r << 1) & 15) | (((r >> 3) ^ (r >> 2)) & 1)
    return {"q": nq, "r": nr, "hit": int(q >= r)}


def _assert_trace_fails_by_value(exc: synth.NotEquivalent):
    """The trace Yosys names: it starts with the reset edge the proof assumes; at each
    later step the source's outputs are the design's (evaluated here: a rising clock
    edge between two steps loads the registers from the earlier step's state and
    inputs, else they hold); at the last step the mapped netlist's differ."""
    steps = exc.trace
    last = max(steps)
    assert sorted(steps) == list(range(1, last + 1)) and last >= 3, steps

    def outs(t, side):
        return {o: int(steps[t][f"{side}_{o}"], 2) for o in SEQ_OUTPUTS}

    def ins(t):
        return {i: int(steps[t][f"in_{i}"], 2) for i in SEQ_INPUTS}
    assert (ins(1)["clk"], ins(2)["clk"], ins(1)["rst"]) == (0, 1, 1)
    assert outs(2, "gold") == {"q": 0, "r": 1, "hit": 0}
    for t in range(2, last + 1):
        edge = (ins(t - 1)["clk"], ins(t)["clk"]) == (0, 1)
        want = cntlfsr4(outs(t - 1, "gold"), ins(t - 1)) if edge else outs(t - 1, "gold")
        assert outs(t, "gold") == want, (t, steps)
    diff = synth.differing_outputs(steps[last])
    assert diff and all(outs(last, "gate")[o] != outs(last, "gold")[o] for o in diff)
    assert exc.counterexample == steps[last]
    assert f"differs at step {last}" in str(exc)


def _prove_seq(netlist, lib, work, **kw):
    return synth.prove_sequential([synth.SEQ_DESIGN], netlist, lib, synth.SEQ_TOP, work, **kw)


def test_the_sequential_design_uses_all_seven_cells_and_is_proven(seq_mapped):
    """The flops by dfflibmap onto dfxtp_1, the logic onto the other six (each at least
    once with its inputs on distinct nets), every flop clocked by clk itself; both
    proofs pass with the cells read as the kit's functions and ff group; the
    combinational design is mapped and proven as before."""
    seq = seq_mapped.sequential
    assert all(g.ok for g in seq_mapped.gates) and len(seq_mapped.gates) == 5, seq_mapped.gates
    # the flop is required of the sequential design; ABC takes combinational cells
    # there by the tables (the six are required of addcmp4)
    assert DFXTP in seq.cells and set(seq.cells) <= set(SEVEN)
    assert set(seq_mapped.cells) == set(SIX)
    assert seq.cells[DFXTP] == 9                   # q[3:0], r[3:0], hit: one flop a bit
    assert "dfxtp=9" in seq.usage.where and "9 flops, clock clk" in seq.clocking.where
    summary = seq_mapped.summary()["sequential"]
    assert summary["design"] == synth.SEQ_TOP and summary["cells"][DFXTP] == 9
    assert summary["prove_s"] > 0 and summary["map_s"] > 0
    work = seq.netlist.parent
    for log in ("map.log", "seq_equiv.log"):
        text = (work / log).read_text()
        assert text.strip() and synth.noise_lines(text) == [], log
    text = (work / "seq_equiv.log").read_text()
    assert "mapped 9 $_DFF_P_ cells to \\sky130_fd_sc_hd__dfxtp_1 cells" in \
        (work / "map.log").read_text()
    assert "Induction step proven: SUCCESS!" in text
    assert "Equivalence successfully proven!" in text
    # the proof read the flop as the kit's ff group (a $_DFF_P_ on CLK, D = next_state)
    ref = (work / "reference_cells.lib").read_text()
    assert 'ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; }' in ref


# ------------------------------------------------------------------ cells left out (issue 15)
@pytest.mark.parametrize("drop", [("inv_8", "a21oi_1"), ("inv_8", "a21oi_1", "nand3_1")],
                         ids=["no_inv8_a21oi", "no_inv8_a21oi_nand3"])
def test_a_library_with_cells_left_out_maps_and_proves_onto_what_is_written(drop, kit_path,
                                                                            tmp_path):
    """The committed hd tt sample with cells left out (as a cell that misses an accuracy
    gate is left out of the written Liberty): addcmp4 and cntlfsr4 map onto only the
    cells written, each held family used with its inputs on distinct nets, both proven
    against the kit's functions; the inverter ABC needs is a held cell with its inputs
    tied (nand3_1 (A, A, A), or o22ai_1 without nand3_1), found by function."""
    lib = without_cells(SAMPLE_HD_TT, tmp_path / "cut.lib", list(drop))
    held = set(SEVEN) - {f"{LIB}__{c}" for c in drop}
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=kit_path)
    seq = res.sequential
    assert all(g.ok for g in res.gates) and len(res.gates) == 5, res.gates
    assert seq.top == synth.SEQ_TOP
    assert set(res.cells) == held - {DFXTP} and DFXTP in seq.cells
    assert set(seq.cells) <= held
    assert all(res.full_uses.get(c, 0) >= 1 for c in held - {DFXTP}), res.full_uses
    inv = "nand3_1" if "nand3_1" not in drop else "o22ai_1"
    helpers = (tmp_path / "m" / "helpers_map.v").read_text()
    inv_module = helpers[helpers.index("module WACOR_INV"):helpers.index("endmodule")]
    assert f"{LIB}__{inv} _TECHMAP_REPLACE_" in inv_module, helpers
    assert res.cells[f"{LIB}__{inv}"] > res.full_uses[f"{LIB}__{inv}"]    # tied uses too
    assert (tmp_path / "m" / "sequential" / "seq_equiv.log").read_text().count(
        "Induction step proven: SUCCESS!") == 1


def test_a_library_of_mux2_and_the_flop_maps_with_constant_ties(kit_path, tmp_path):
    """mux2_1 and the flop alone (what issue 15 may leave of a library): no cell forms an
    inverter with its inputs tied among themselves, so the helpers tie inputs to Verilog
    constants as a flow's tie cells would: the inverter is mux2 (S = A, A0 = 1, A1 = 0),
    the 2-input NAND an AND (mux2 S = A, A0 = 0, A1 = B) into it; addcmp4 and cntlfsr4
    map onto mux2_1 and dfxtp_1 alone and are proven against the kit's functions."""
    lib = without_cells(SAMPLE_HD_TT, tmp_path / "cut.lib",
                        ["nand3_1", "inv_8", "a21oi_1", "o22ai_1", "xor2_1"])
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=kit_path)
    assert all(g.ok for g in res.gates) and len(res.gates) == 5, res.gates
    assert set(res.cells) == {f"{LIB}__mux2_1"}
    assert set(res.sequential.cells) == {f"{LIB}__mux2_1", DFXTP}
    helpers = (tmp_path / "m" / "helpers_map.v").read_text()
    inv = helpers[helpers.index("module WACOR_INV"):].split("endmodule")[0]
    assert re.search(r"\.A0\(1'b1\), \.A1\(1'b0\), \.S\(A\)", inv), inv
    nand = helpers[helpers.index("module WACOR_NAND2"):].split("endmodule")[0]
    assert nand.count(f"{LIB}__mux2_1") == 2 and "second" in nand, nand
    assert (tmp_path / "m" / "sequential" / "seq_equiv.log").read_text().count(
        "Induction step proven: SUCCESS!") == 1


def test_a_library_that_forms_no_nand_is_a_named_error(kit_path, tmp_path):
    """xor2_1 and the flop: xor2 (A, 1) is an inverter, but no tie of one xor2, to
    inputs or constants, forms an AND or a NAND: a named YosysError saying so before
    Yosys runs, never a traceback, a proof failure or a silent pass."""
    lib = without_cells(SAMPLE_HD_TT, tmp_path / "cut.lib",
                        ["nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1"])
    with pytest.raises(synth.YosysError) as exc:
        synth.map_and_prove(lib, tmp_path / "m", reference_liberty=kit_path)
    assert not isinstance(exc.value, synth.NotEquivalent)
    assert exc.value.script == "map"
    assert re.search(r"no cell of the library forms a 2-input nand with its inputs tied to "
                     r"each other or to a constant .*cells: \['sky130_fd_sc_hd__dfxtp_1', "
                     r"'sky130_fd_sc_hd__xor2_1'\]", str(exc.value))
    assert not (tmp_path / "m" / "map.log").exists()


def test_the_sequential_rtl_is_ordinary_rtl():
    text = re.sub(r"//.*", "", synth.SEQ_DESIGN.read_text())
    assert f"{LIB}__" not in text and "initial" not in text
    assert re.search(r"always @\(posedge clk\)", text)


def _flops(text):
    """Q net -> (instance text, its pins) of every dfxtp in a mapped netlist."""
    return {pins(m.group(2))["Q"]: (m.group(0), pins(m.group(2)))
            for m in instances(text, DFXTP)}


def test_a_flop_on_a_wrong_net_fails_both_proofs_by_value(seq_mapped, seven, kit_path,
                                                          tmp_path, monkeypatch):
    """q[0]'s flop takes q[1]'s next value: the miter's trace shows it; with the miter
    taken out of the script, equiv_status -assert fails on its own."""
    text = seq_mapped.sequential.netlist.read_text()
    flops = _flops(text)
    inst, inst_pins = flops["q[0]"]
    bad = tmp_path / "wrong_d.v"
    bad.write_text(text.replace(inst, inst.replace(f".D({inst_pins['D']})",
                                                   f".D({flops['q[1]'][1]['D']})")))
    assert bad.read_text() != text
    with pytest.raises(synth.NotEquivalent) as exc:
        _prove_seq(bad, seven, tmp_path / "a", reference_liberty=kit_path)
    _assert_trace_fails_by_value(exc.value)
    assert "q" in synth.differing_outputs(exc.value.counterexample)
    monkeypatch.setattr(synth, "YOSYS_DIR", without_miter("seq_equiv", tmp_path / "ydir"))
    with pytest.raises(synth.NotEquivalent, match="unproven"):
        _prove_seq(bad, seven, tmp_path / "b")


def test_an_inverted_registered_output_fails_by_value(seq_mapped, seven, tmp_path):
    """`hit` driven through one inverter more (proven against the library's own
    functions)."""
    text = seq_mapped.sequential.netlist.read_text()
    inst, _ = _flops(text)["hit"]
    bad = text.replace(inst, inst.replace(".Q(hit)", ".Q(hit_n)")).replace(
        "endmodule", f"  wire hit_n;\n  {INV8} planted (.A(hit_n), .Y(hit));\nendmodule")
    p = tmp_path / "inv.v"
    p.write_text(bad)
    with pytest.raises(synth.NotEquivalent) as exc:
        _prove_seq(p, seven, tmp_path / "p")
    assert synth.differing_outputs(exc.value.counterexample) == ["hit"]
    _assert_trace_fails_by_value(exc.value)


def test_a_flop_whose_next_state_is_not_d_fails_by_value(kit_text, kit_path, tmp_path):
    """dfflibmap maps by the written next_state "!D" (an inverter on each flop);
    against the kit's ff group the sequential proof fails, a gate miss naming the
    trace, while the combinational design still passes; against its own functions
    the netlist is consistent."""
    lib = kit_cells_lib(kit_text, tmp_path / "not_d.lib", SEVEN,
                         ('next_state : "D";', 'next_state : "!D";'))
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=kit_path)
    seq = res.sequential
    assert res.equivalence.ok and res.usage.ok and seq.cells[DFXTP] == 9
    assert not seq.equivalence.ok and "differs at step" in seq.equivalence.where
    assert seq.usage.ok and seq.clocking.ok
    assert _prove_seq(seq.netlist, lib, tmp_path / "own").ok
    with pytest.raises(synth.NotEquivalent) as exc:
        _prove_seq(seq.netlist, lib, tmp_path / "kit", reference_liberty=kit_path)
    _assert_trace_fails_by_value(exc.value)


def test_a_falling_edge_flop_is_not_silently_used_for_a_rising_edge(kit_text, kit_path,
                                                                    tmp_path):
    """A dfxtp_1 clocked on "!CLK": dfflibmap maps the rising-edge flops onto it with
    an inverter on the clock. Both the clock gate (every flop named) and the proof
    against the kit's ff group (the trace: the source takes the rising edge, the
    netlist does not) fail; against its own functions the netlist is consistent."""
    lib = kit_cells_lib(kit_text, tmp_path / "neg_clk.lib", SEVEN,
                         ('clocked_on : "CLK";', 'clocked_on : "!CLK";'))
    res = synth.map_and_prove(lib, tmp_path / "m", reference_liberty=kit_path)
    seq = res.sequential
    assert res.equivalence.ok and seq.cells[DFXTP] == 9
    assert not seq.clocking.ok and seq.clocking.value == 9
    assert "off it: the flops of hit q[0] q[1] q[2] q[3] r[0]" in seq.clocking.where
    assert not seq.equivalence.ok and "differs at step" in seq.equivalence.where
    assert _prove_seq(seq.netlist, lib, tmp_path / "own").ok
    with pytest.raises(synth.NotEquivalent) as exc:
        _prove_seq(seq.netlist, lib, tmp_path / "kit", reference_liberty=kit_path)
    _assert_trace_fails_by_value(exc.value)


def test_clock_gate_just_inside_and_just_past(seq_mapped, seven, tmp_path):
    """Every flop on clk: 0 off, passes; one flop's CLK on another net: 1 off, fails
    naming that flop's output."""
    seq = seq_mapped.sequential
    cells = genlib.library_cells(seven)
    assert cells[DFXTP].clock_pins == ["CLK"] and cells[DFXTP].ff["next_state"] == "D"
    js = seq.netlist.with_suffix(".json")
    ok = synth.clock_gate(cells, js, synth.SEQ_TOP, "clk", "x")
    assert ok.ok and ok.value == 0
    data = json.loads(js.read_text())
    mod = data["modules"][synth.SEQ_TOP]
    hit_bits = mod["ports"]["hit"]["bits"]
    flop = next(c for c in mod["cells"].values()
                if c["type"] == DFXTP and c["connections"]["Q"] == hit_bits)
    flop["connections"]["CLK"] = mod["ports"]["rst"]["bits"]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(data))
    r = synth.clock_gate(cells, bad, synth.SEQ_TOP, "clk", "x")
    assert not r.ok and r.value == 1 and r.where.endswith("off it: the flops of hit")


PIPE3 = """module pipe3 (clk, rst, a, y);
  input clk, rst, a;
  output reg y;
  reg s1, s2;
  always @(posedge clk) begin
    s1 <= a;
    s2 <= s1;
    if (rst) y <= 1'b0; else y <= s2;
  end
endmodule
"""


PIPE3R = PIPE3.replace("pipe3", "pipe3r").replace(
    "    s1 <= a;\n    s2 <= s1;\n    if (rst) y <= 1'b0; else y <= s2;\n",
    "    if (rst) begin s1 <= 1'b0; s2 <= 1'b0; y <= 1'b0; end\n"
    "    else begin s1 <= a; s2 <= s1; y <= s2; end\n")


def test_the_proof_assumes_no_initial_state(seven, tmp_path):
    """Two registers the reset does not reach: the mapped netlist is the design, yet
    it differs from the source after the reset edge (each starts from its own state):
    the miter fails by value."""
    src = tmp_path / "pipe3.v"
    src.write_text(PIPE3)
    res = synth.map_design([src], "pipe3", seven, tmp_path / "m")
    assert res.cells[DFXTP] == 3
    with pytest.raises(synth.NotEquivalent) as exc:
        synth.prove_sequential([src], res.netlist, seven, "pipe3", tmp_path / "p")
    assert synth.differing_outputs(exc.value.counterexample) == ["y"]
    assert max(exc.value.trace) >= 4              # two hidden stages after the reset edge


def test_the_induction_closes_only_on_a_visible_state(seq_mapped, seven, tmp_path,
                                                      monkeypatch):
    """cntlfsr4 shows its whole state at its outputs: the induction closes at length 1
    (passes with SEQ_MAX_STEPS held to 1). With registers hidden behind the outputs
    (pipe3r, all reset) it never closes, the clock being free to stay still: a named
    error, no difference claimed."""
    src = tmp_path / "pipe3r.v"
    src.write_text(PIPE3R)
    assert "s2 <= 1'b0" in PIPE3R
    res = synth.map_design([src], "pipe3r", seven, tmp_path / "m")
    with pytest.raises(synth.YosysError, match="did not close within -maxsteps") as exc:
        synth.prove_sequential([src], res.netlist, seven, "pipe3r", tmp_path / "p")
    assert not isinstance(exc.value, synth.NotEquivalent)
    monkeypatch.setattr(synth, "SEQ_MAX_STEPS", 1)
    assert _prove_seq(seq_mapped.sequential.netlist, seven, tmp_path / "q").ok
    log = (tmp_path / "q" / "seq_equiv.log").read_text()
    assert "Trying induction with length 1" in log and "length 2" not in log
