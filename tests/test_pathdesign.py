"""The path design built from the cells a written Liberty holds
(wacor/signoff/pathdesign.py, issue 15: a cell whose model misses an accuracy gate is
left out of the written Liberty, and sign-off runs on what is written).

With every cell held the design is today's: the generated reg8 / path8 / reg8_hdll /
path8_hdll hold the committed designs/*.v token for token (comments and whitespace
dropped), the same ports in order and the same instances, and the records the path
check used before (case values, cells, seed places, ends, clock, library), written out
here as they were. A reduced design keeps path8's stages whose cell is held, chained in
order, each with its own side ports and levels, between two flops when the library's
flop is held; every one of the 256 (2^6 subsets of the six cells, flop or not, hd and
hdll) is checked stage by stage against the Liberty functions of the committed samples.
OpenSTA reads reduced designs with the sample Liberty cut to their cells (made in
tmp_path) without a warning. A library holding no combinational stage cell is a named
error. The path check writes the design into its run folder, never into the repository.
"""
from __future__ import annotations

import dataclasses
import itertools
import re
from pathlib import Path

import pytest

from cases.liberty_cut import SAMPLE_HD_TT, SAMPLE_HDLL_TT, without_cells
from cases.path_fixtures import spec  # noqa: F401 (a fixture the tests take)
from wacor.liberty.kitlib import cell_names
from wacor.signoff import pathcheck, pathdesign, pathfiles, pathrecords
from wacor.signoff.pathrecords import PathCheckError
from wacor.signoff.tools import sta

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
SIX = ("nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1")
FLOP = {HD: "dfxtp_1", HDLL: "sdfxtp_1"}
SAMPLE = {HD: SAMPLE_HD_TT, HDLL: SAMPLE_HDLL_TT}
DESIGNS = Path(pathdesign.__file__).resolve().parent / "designs"

# The records of today's designs as wacor/signoff/pathrecords.py held them before the
# design was built (PATH8, REG8, PATH8_HDLL, REG8_HDLL; verilog aside).
_CASE8 = (("c_u1_b", 1), ("c_u1_c", 1), ("c_u3_a1", 1), ("c_u3_a2", 0), ("c_u4_a2", 0),
          ("c_u4_b1", 1), ("c_u4_b2", 0), ("c_u5_a1", 1), ("c_u5_s", 0), ("c_u6_a0", 0),
          ("c_u6_a1", 1), ("c_u7_b", 0), ("c_u8_a", 1))
_SEED8 = (("u1", 12, 40), ("u2", 23, 60), ("u3", 34, 40), ("u4", 45, 60), ("u5", 56, 40),
          ("u6", 67, 60), ("u7", 78, 40), ("u8", 88, 60))
_SEED_REG8 = (("u0", 6, 40), ("u1", 17, 60), ("u2", 26, 40), ("u3", 35, 60), ("u4", 44, 40),
              ("u5", 53, 60), ("u6", 62, 40), ("u7", 71, 60), ("u8", 80, 40), ("u9", 85, 60))
_PORTS = dict(startpoint="din", endpoint="dout", clock_port="", launch="", capture="")
_REG = dict(startpoint="u0/CLK", endpoint="u9/D", clock_port="clk", launch="u0", capture="u9")
TODAY = {
    "path8": dict(top="path8", case_values=_CASE8, cells=tuple(f"{HD}__{c}" for c in SIX),
                  seed_places=_SEED8, library=HD, **_PORTS),
    "reg8": dict(top="reg8", case_values=_CASE8,
                 cells=tuple(f"{HD}__{c}" for c in SIX + ("dfxtp_1", )),
                 seed_places=_SEED_REG8, library=HD, **_REG),
    "path8_hdll": dict(top="path8_hdll", case_values=_CASE8,
                       cells=tuple(f"{HDLL}__{c}" for c in SIX), seed_places=_SEED8,
                       library=HDLL, **_PORTS),
    "reg8_hdll": dict(top="reg8_hdll",
                      case_values=(("c_u0_scd", 0), ("c_u0_sce", 0)) + _CASE8
                      + (("c_u9_scd", 0), ("c_u9_sce", 0)),
                      cells=tuple(f"{HDLL}__{c}" for c in SIX + ("sdfxtp_1", )),
                      seed_places=_SEED_REG8, library=HDLL, **_REG),
}
BUILT = {"path8": pathdesign.PATH8, "reg8": pathdesign.REG8,
         "path8_hdll": pathdesign.PATH8_HDLL, "reg8_hdll": pathdesign.REG8_HDLL}
# each stage: (path pin, the sense its held side levels give: the arc the design times)
SENSE = {"u1": ("A", "negative_unate"), "u2": ("A", "negative_unate"),
         "u3": ("B1", "negative_unate"), "u4": ("A1", "negative_unate"),
         "u5": ("A0", "positive_unate"), "u6": ("S", "positive_unate"),
         "u7": ("A", "positive_unate"), "u8": ("B", "negative_unate")}


def _tokens(text: str) -> str:
    """Verilog text without comments, each run of whitespace one space."""
    return " ".join(re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S).split())


def _port_list(text: str) -> list[str]:
    m = re.search(r"\bmodule\s+\w+\s*\(([^)]*)\)\s*;", _tokens(text))
    return [p.strip() for p in m.group(1).split(",")]


def _cells(library: str, names) -> set[str]:
    return {f"{library}__{c}" for c in names}


# ------------------------------------------------------------------ every cell held: today's
@pytest.mark.parametrize("name", list(TODAY))
def test_every_cell_held_builds_todays_design(name, tmp_path):
    d = BUILT[name]
    lib = d.library
    held = _cells(lib, SIX + ((FLOP[lib], ) if name.startswith("reg") else ()))
    assert pathdesign.choose_design(held | {"x", f"{lib}__nor2_1"}) == d   # others ignored
    ref = (DESIGNS / f"{name}.v").read_text()
    assert _tokens(d.verilog_text) == _tokens(ref)
    assert _port_list(d.verilog_text) == _port_list(ref)
    written = pathdesign.write_design(d, tmp_path)
    ports, insts = pathfiles.read_verilog_netlist(written.verilog)
    ref_ports, ref_insts = pathfiles.read_verilog_netlist(DESIGNS / f"{name}.v")
    assert list(ports.items()) == list(ref_ports.items())
    assert insts == ref_insts
    # the record: today's values, the rest (power, ground) the record's defaults
    skip = ("verilog", "verilog_text")
    got = {k: v for k, v in dataclasses.asdict(d).items() if k not in skip}
    want = {k: v for k, v in dataclasses.asdict(pathrecords.PathDesign()).items()
            if k not in skip}
    assert got == {**want, **TODAY[name]}


# ------------------------------------------------------------------ a reduced design
def test_hd_without_inv8_and_a21oi_keeps_the_other_stages_in_order(tmp_path):
    """nand3_1 -> o22ai_1 -> mux2_1 A0 -> mux2_1 S -> xor2_1 A -> xor2_1 B between two
    dfxtp_1: each stage's output net drives the next kept stage's path pin, its side
    ports and levels exactly those of the kept stages, the cells spread evenly."""
    d = pathdesign.choose_design(_cells(HD, ("nand3_1", "o22ai_1", "mux2_1", "xor2_1",
                                             "dfxtp_1")))
    assert (d.top, d.startpoint, d.endpoint, d.clock_port, d.launch, d.capture) == (
        "reg6", "u0/CLK", "u9/D", "clk", "u0", "u9")
    assert d.cells == tuple(f"{HD}__{c}" for c in ("nand3_1", "o22ai_1", "mux2_1", "xor2_1",
                                                   "dfxtp_1"))
    kept = ("u1", "u4", "u5", "u6", "u7", "u8")
    assert d.case_values == tuple((p, v) for p, v in _CASE8 if p.split("_")[1] in kept)
    assert [p for p, _ in d.case_values] == ["c_u1_b", "c_u1_c", "c_u4_a2", "c_u4_b1",
                                             "c_u4_b2", "c_u5_a1", "c_u5_s", "c_u6_a0",
                                             "c_u6_a1", "c_u7_b", "c_u8_a"]
    ports, insts = pathfiles.read_verilog_netlist(pathdesign.write_design(d, tmp_path).verilog)
    assert ports == {"clk": "input", "din": "input", **{p: "input" for p, _ in d.case_values},
                     "dout": "output"}
    assert {u: i.cell.split("__")[1] for u, i in insts.items()} == {
        "u0": "dfxtp_1", "u1": "nand3_1", "u4": "o22ai_1", "u5": "mux2_1", "u6": "mux2_1",
        "u7": "xor2_1", "u8": "xor2_1", "u9": "dfxtp_1"}
    chain = [("u0", "Q", "u1", "A"), ("u1", "Y", "u4", "A1"), ("u4", "Y", "u5", "A0"),
             ("u5", "X", "u6", "S"), ("u6", "X", "u7", "A"), ("u7", "X", "u8", "B"),
             ("u8", "X", "u9", "D")]
    for a, out, b, pin in chain:
        assert insts[a].conns[out] == insts[b].conns[pin], (a, b)
    assert insts["u0"].conns["D"] == "din" and insts["u9"].conns["Q"] == "dout"
    assert insts["u0"].conns["CLK"] == insts["u9"].conns["CLK"] == "clk"
    for u in kept:      # every other pin on its own port at path8's level
        side = {p: n for p, n in insts[u].conns.items() if p not in (SENSE[u][0], "X", "Y")}
        assert side == {p: f"c_{u}_{p.lower()}" for p in side} and side
    xs = [x for _, x, _ in d.seed_places]
    assert [u for u, _, _ in d.seed_places] == ["u0", *kept, "u9"]
    assert (xs[0], xs[-1]) == (6, 85)
    assert max(xs[k + 1] - xs[k] for k in range(7)) - min(xs[k + 1] - xs[k] for k in range(7)) <= 1
    assert [y for _, _, y in d.seed_places] == [40, 60] * 4


@pytest.fixture(scope="module")
def functions():
    """Each cell's output function and inputs, read from the committed samples."""
    out = {}
    for lib, sample in SAMPLE.items():
        _, info = pathfiles.read_liberty_cells(sample, sorted(_cells(lib, SIX + (FLOP[lib], ))))
        out.update(info)
    return out


@pytest.mark.parametrize("library", [HD, HDLL])
@pytest.mark.parametrize("flop", [True, False], ids=["reg", "port"])
def test_every_subset_of_the_cells_builds_a_chained_sensitised_path(library, flop, functions,
                                                                    tmp_path):
    """All 63 non-empty subsets of the six (the seventh, none, below): the design's arcs,
    walked from its start (pathrecords.path_arcs), are the kept stages in path8's order
    and each stage's side levels give the arc path8 times there."""
    for n in range(1, 7):
        for keep in itertools.combinations(SIX, n):
            held = _cells(library, keep + ((FLOP[library], ) if flop else ()))
            d = pathdesign.choose_design(held)
            ports, insts = pathfiles.read_verilog_netlist(
                pathdesign.write_design(d, tmp_path / d.top / "_".join(keep)).verilog)
            info = {c: dataclasses.replace(functions[c]) for c in d.cells}
            if flop:
                info[f"{library}__{FLOP[library]}"].held = pathdesign.FLOPS[library].held
            arcs = pathrecords.path_arcs(ports, insts, info, d)
            stages = [s.inst for s in pathdesign.STAGES if s.cell in keep]
            assert [i for i, _, _ in arcs] == (["u0"] if flop else []) + stages, (keep, arcs)
            case = dict(d.case_values)
            assert set(case) == {p for p, dr in ports.items() if dr == "input"} - {"din", "clk"}
            for inst, pin, out in arcs[int(flop):]:
                side = {p: case[n] for p, n in insts[inst].conns.items() if n in case}
                fn = info[insts[inst].cell].pins[out]["function"]
                assert (pin, pathfiles.sense_of(fn, pin, side)) == SENSE[inst], (keep, inst)
            assert d.registered is flop and d.library == library
            assert len(d.seed_places) == len(insts)


@pytest.mark.parametrize("cells, match", [
    ({f"{HD}__dfxtp_1"}, rf"none of the path's combinational stage cells in {HD} \(nand3_1, "
                         r"inv_8, a21oi_1, o22ai_1, mux2_1, xor2_1\); its flop dfxtp_1 alone"),
    ({f"{HD}__nor2_1", f"{HD}__dfxtp_1"}, "none of the path's combinational stage cells"),
    (set(), r"holds no cell of sky130_fd_sc_hd or sky130_fd_sc_hdll; the path is built from "
            r"nand3_1, inv_8, a21oi_1, o22ai_1, mux2_1, xor2_1 and the library's flop"),
    ({"x__inv_8"}, "holds no cell of"),
    ({f"{HD}__inv_8", f"{HDLL}__inv_8"}, r"cells of 2 libraries \(sky130_fd_sc_hd, "
                                         r"sky130_fd_sc_hdll\): one a path"),
])
def test_a_liberty_without_a_stage_cell_is_a_named_error(cells, match):
    with pytest.raises(PathCheckError, match=match) as exc:
        pathdesign.choose_design(cells, "x.lib")
    assert (exc.value.tool, exc.value.step) == ("inputs", "path design")
    assert "x.lib" in str(exc.value)


def test_an_unknown_library_is_a_named_error():
    with pytest.raises(PathCheckError, match=r"no path design for library sky130_fd_sc_ms"):
        pathdesign.build_design("sky130_fd_sc_ms", {"sky130_fd_sc_ms__inv_8"})


# ------------------------------------------------------------------ written where it runs
def test_the_check_writes_the_design_into_its_run_folder(spec, tmp_path):
    """pathcheck._prepare builds the design from the Liberty's cells and writes it into
    run_dir/design/ (the committed designs/ folder is not written)."""
    lib = without_cells(SAMPLE_HD_TT, tmp_path / "lib" / "cut.lib", ["inv_8", "a21oi_1"])
    other = tmp_path / "any.sp"
    other.write_text("* any\n")
    before = {p.name: p.stat().st_mtime_ns for p in DESIGNS.iterdir()}
    r, _ = pathcheck._prepare(tmp_path / "run", lib, other, other, other, "tt", spec, None,
                              None, "platform")
    assert r.design.verilog == (tmp_path / "run" / "design" / "reg6.v").resolve()
    assert r.design.verilog.read_text() == r.design.verilog_text
    assert r.design.cells == pathdesign.choose_design(
        _cells(HD, ("nand3_1", "o22ai_1", "mux2_1", "xor2_1", "dfxtp_1"))).cells
    assert {p.name: p.stat().st_mtime_ns for p in DESIGNS.iterdir()} == before
    given = pathrecords.PathDesign(verilog=other)          # a file given: used as it is
    assert pathdesign.write_design(given, tmp_path / "w") is given
    assert not (tmp_path / "w").exists()


@pytest.mark.parametrize("library, drop", [
    (HD, ("inv_8", "a21oi_1")), (HD, ("inv_8", "a21oi_1", "nand3_1")),
    (HD, ("inv_8", "a21oi_1", "dfxtp_1")), (HDLL, ("inv_8", "a21oi_1", "o22ai_1")),
    (HDLL, ("nand3_1", "mux2_1", "xor2_1", "sdfxtp_1"))],
    ids=["hd_reg6", "hd_reg5", "hd_path6", "hdll_reg5", "hdll_path3"])
def test_opensta_reads_a_reduced_design_with_its_liberty_cleanly(library, drop, spec, tmp_path):
    """The sample Liberty with the cells left out, the design built from what it holds
    and the path's SDC: OpenSTA reads, links and times them without a Warning/Error line
    (sta.read_check fails on any), the worst path from the design's start to its end."""
    lib = without_cells(SAMPLE[library], tmp_path / "cut.lib", list(drop))
    d = pathdesign.write_design(pathdesign.choose_design(cell_names(lib), lib), tmp_path)
    assert not set(d.cells) & _cells(library, drop)
    sdc = pathcheck.write_sdc(tmp_path / f"{d.top}.sdc",
                              pathrecords.SdcValues.from_spec(spec), d, spec)
    report = tmp_path / "checks.txt"
    run = sta.read_check([lib], tmp_path / "sta", [d.verilog], d.top, [sdc], report_file=report)
    assert run.gate.ok and sta.noise_lines(run.output) == []
    text = report.read_text()
    start = "u0/CLK" if d.registered else "din"
    end = "u9" if d.registered else "dout"
    assert re.search(rf"Startpoint: {re.escape(start.split('/')[0])}\b", text), text
    assert re.search(rf"Endpoint: {end}\b", text), text

