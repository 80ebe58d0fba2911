"""sky130_fd_sc_hdll's Liberty (issue #10): the kit keeps it outside libs.ref, gzipped
($PDK_ROOT/sky130_fd_sc_hdll/nldm/*.lib.gz), read in memory; its header (slew derate
0.75); its timing groups, each with its `when` and `sdf_cond`, carried from the kit
group into the records by the char merge, written in the kit's own form right after
`when`, read back equal and read by OpenSTA with no Warning/Error line. An hd library
(no sdf_cond in the kit) is written byte for byte as before: the samples, read back and
written again, come out identical."""
import gzip
import re
from dataclasses import replace
from pathlib import Path

import pytest

from wacor.char.arcs import plan_arcs
from wacor.char.clocked import assemble_clk_q
from wacor.char.combinational import assemble_cell
from wacor.char.flop import FlopJob, TrialResult
from wacor.char.runner import EdgeResult
from wacor.core import records
from wacor.core.kit import NoKit
from wacor.core.records import CellChar, PinChar, Table2D, TimingArc
from wacor.liberty import reader, writer
from wacor.liberty.kitlib import (cell_names, cell_text, kit_liberty_path,
                                  liberty_text_of, read_kit_library)
from wacor.signoff.tools import sta
from cases.hdll_cases import hdll_kit_path

ROOT = Path(__file__).resolve().parents[1]
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
CORNERS = {"tt_025C_1v80": (1.8, 25.0), "ff_100C_1v95": (1.95, 100.0),
           "ss_n40C_1v44": (1.44, -40.0)}
# the six combinational twins and their timing groups in the kit (measured: one group
# per side-input state, each with when + sdf_cond; inv_8 one group with neither)
GROUPS = {"nand3_1": 3, "inv_8": 1, "a21oi_1": 5, "o22ai_1": 12, "mux2_1": 6, "xor2_1": 4}
COMB = [f"{HDLL}__{c}" for c in GROUPS]


@pytest.fixture(scope="module")
def hdll(kit):
    return read_kit_library(hdll_kit_path(kit), COMB)


@pytest.fixture(scope="module")
def hdll_text(kit):
    return liberty_text_of(hdll_kit_path(kit))


# ------------------------------------------------------------------ the kit file
def test_kit_liberty_path_finds_the_gzipped_hdll_file_at_each_corner(kit):
    for corner in CORNERS:
        p = hdll_kit_path(kit, corner)
        assert p == kit.root.parent / HDLL / "nldm" / f"{HDLL}__{corner}.lib.gz"
        assert p.is_file()
    # hd is where it was; a library the machine does not have is NoKit
    assert kit_liberty_path(kit, HD) == (kit.root / "libs.ref" / HD / "lib"
                                         / f"{HD}__tt_025C_1v80.lib")
    with pytest.raises(NoKit):
        kit_liberty_path(kit, "nokit")


def test_gz_read_in_memory_and_nothing_written_beside_it(kit, hdll_text):
    p = hdll_kit_path(kit)
    before = sorted(x.name for x in p.parent.iterdir())
    assert hdll_text == gzip.decompress(p.read_bytes()).decode()
    assert len(hdll_text) > 10_000_000            # 17 MB of text from 3 MB
    names = cell_names(p)
    assert set(COMB) | {f"{HDLL}__sdfxtp_1"} <= names
    assert not any(n.startswith(f"{HD}__") for n in names)
    assert sorted(x.name for x in p.parent.iterdir()) == before


def test_hdll_header_derate_thresholds_units(kit, hdll):
    h = hdll.header
    assert h.library == f"{HDLL}__tt_025C_1v80"
    assert h.num("slew_derate_from_library") == 0.75
    for edge in ("rise", "fall"):
        assert h.num(f"input_threshold_pct_{edge}") == 50.0
        assert h.num(f"output_threshold_pct_{edge}") == 50.0
        assert h.num(f"slew_lower_threshold_pct_{edge}") == 20.0
        assert h.num(f"slew_upper_threshold_pct_{edge}") == 80.0
    assert h.time_scale_s() == 1e-9 and h.attrs["time_unit"] == "1ns"
    assert h.capacitive_load_unit == (1.0, "pf") and h.cap_scale_f() == 1e-12
    assert (h.attrs["voltage_unit"], h.attrs["current_unit"]) == ("1V", "1mA")
    assert (h.vdd_v, h.temp_c) == (1.8, 25.0)
    assert dict(h.voltage_map) == {"VPWR": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8}
    for corner, (v, t) in CORNERS.items():     # every corner: its own PVT, derate 0.75
        hc = read_kit_library(hdll_kit_path(kit, corner), []).header
        assert (hc.vdd_v, hc.temp_c, hc.num("slew_derate_from_library")) == (v, t, 0.75)


# ------------------------------------------------------------------ the kit's groups
def _when_literals(when: str) -> set[tuple[str, int]]:
    """'(!A1&A2)' -> {('A1', 0), ('A2', 1)}"""
    terms = when.strip().strip("()").split("&")
    return {(t.strip().lstrip("!"), 0 if t.strip().startswith("!") else 1) for t in terms}


def _sdf_literals(cond: str) -> set[tuple[str, int]]:
    """"A1==1'b0&&A2==1'b1" -> {('A1', 0), ('A2', 1)}"""
    out = set()
    for term in cond.split("&&"):
        m = re.fullmatch(r"\s*(\w+)\s*==\s*1'b([01])\s*", term)
        assert m, cond
        out.add((m.group(1), int(m.group(2))))
    return out


@pytest.mark.parametrize("short", list(GROUPS))
def test_each_group_read_with_its_when_and_sdf_cond(short, hdll, hdll_text):
    kc = hdll.cells[f"{HDLL}__{short}"]
    raw = cell_text(hdll_text, kc.name)            # the count by text, not by the parser
    assert len(kc.timings) == GROUPS[short] == len(re.findall(r"\btiming\s*\(\s*\)", raw))
    assert len(re.findall(r"\bsdf_cond\s*:", raw)) == sum(bool(t.sdf_cond)
                                                         for t in kc.timings)
    for t in kc.timings:
        if short == "inv_8":
            assert (t.when, t.sdf_cond) == ("", "")
            continue
        assert t.when and t.sdf_cond, (short, t.related_pin)
        # one condition, two spellings: the side inputs' levels, the related pin free
        assert _when_literals(t.when) == _sdf_literals(t.sdf_cond), (short, t.related_pin)
        assert t.related_pin not in {p for p, _ in _sdf_literals(t.sdf_cond)}
    conds = [t.sdf_cond for t in kc.timings]
    assert len(set(conds)) == len(conds) or short == "inv_8"


def test_groups_as_measured(hdll):
    def groups(short):
        return [(t.related_pin, t.timing_sense, t.when, t.sdf_cond)
                for t in hdll.cells[f"{HDLL}__{short}"].timings]
    assert groups("nand3_1")[0] == ("A", "negative_unate", "(B&C)", "B==1'b1&&C==1'b1")
    assert [g[0] for g in groups("a21oi_1")] == ["A1", "A2", "B1", "B1", "B1"]
    assert groups("mux2_1")[4:] == [
        ("S", "positive_unate", "(!A0&A1)", "A0==1'b0&&A1==1'b1"),
        ("S", "negative_unate", "(A0&!A1)", "A0==1'b1&&A1==1'b0")]
    assert groups("xor2_1") == [
        ("A", "positive_unate", "(!B)", "B==1'b0"), ("A", "negative_unate", "(B)", "B==1'b1"),
        ("B", "positive_unate", "(!A)", "A==1'b0"), ("B", "negative_unate", "(A)", "A==1'b1")]


def test_hd_groups_have_no_sdf_cond(kitlib):
    for kc in kitlib.cells.values():
        assert kc.timings and all(t.sdf_cond == "" for t in kc.timings)


# ------------------------------------------------------------------ the char merge
def _edge_results(plans, slews, loads):
    """Made-up EdgeResults: every output edge the function's, delays linear."""
    res = {}
    for k, plan in enumerate(plans):
        for in_edge in ("rise", "fall"):
            out = plan.expected_out_edge(in_edge)
            v0, v1 = (0.0, 1.8) if out == "rise" else (1.8, 0.0)
            res[(plan.folder, in_edge)] = [
                EdgeResult(in_edge, out, s, c, 0.02 + 0.3 * s + 5 * c + 0.001 * k,
                           0.01 + 0.2 * s + 9 * c, s, 0.002, v0, v1, 1.0)
                for s in slews for c in loads]
    return res


@pytest.mark.parametrize("short", ["nand3_1", "mux2_1", "xor2_1", "inv_8"])
def test_combinational_merge_copies_each_groups_sdf_cond(short, hdll):
    kc = hdll.cells[f"{HDLL}__{short}"]
    slews, loads = kc.grid()
    s_sel, l_sel = slews[:2], loads[:2]
    plans = plan_arcs(kc)
    cc = assemble_cell(kc.name, "plain", "tt", kc, plans, s_sel, l_sel,
                       _edge_results(plans, s_sel, l_sel))
    assert [(a.related_pin, a.when, a.sdf_cond) for a in cc.arcs] == [
        (t.related_pin, t.when, t.sdf_cond) for t in kc.timings]


def test_clock_to_q_arc_copies_the_kit_groups_sdf_cond(kit):
    dff = f"{HD}__dfxtp_1"
    kc = read_kit_library(kit_liberty_path(kit, HD), [dff]).cells[dff]
    slews, loads = [0.01, 0.5], [0.001, 0.01]
    trials = [TrialResult(True, "", 0.0, 0.3 + s + 4 * c, 0.05 + 9 * c, 1.8, True)
              for s in slews for c in loads]
    cond = "D==1'b1"
    marked = replace(kc, timings=[replace(t, sdf_cond=cond) if t.timing_type == "rising_edge"
                                  else t for t in kc.timings])
    for cell, want in ((kc, ""), (marked, cond)):
        job = FlopJob(dff, "plain", "tt", None, "", "", cell, None, "CLK", "D", "Q")
        pts = dict(zip([(s, c) for s in slews for c in loads], trials))
        arc, _ = assemble_clk_q(job, {e: (slews, loads) for e in ("rise", "fall")},
                                {(-1, (), "rise"): (None, pts),
                                                    (-1, (), "fall"): (None, pts)})
        assert arc.sdf_cond == want


# ------------------------------------------------------------------ write and read back
def _table(slews, loads, d0, ks, kc) -> Table2D:
    return Table2D(list(slews), list(loads), [[d0 + ks * s + kc * c for c in loads]
                                              for s in slews])


def _records(hdll) -> list[CellChar]:
    """Made-up records for the six cells: one arc per kit group, with its when and
    sdf_cond, on the kit's grid."""
    out = []
    for kc in hdll.cells.values():
        slews, loads = kc.grid()
        pins = [PinChar(p.name, p.direction, 0.002 if p.direction == "input" else 0.0,
                        p.function) for p in kc.pins.values()]
        arcs = [TimingArc(t.related_pin, t.pin, t.timing_sense,
                          _table(slews, loads, 0.021 + 0.001 * k, 0.31, 6.0),
                          _table(slews, loads, 0.015 + 0.001 * k, 0.22, 4.0),
                          _table(slews, loads, 0.012, 0.12, 12.0),
                          _table(slews, loads, 0.009, 0.09, 8.0),
                          when=t.when, sdf_cond=t.sdf_cond)
                for k, t in enumerate(kc.timings)]
        out.append(CellChar(kc.name, kc.area, pins, arcs, "extracted", "tt"))
    return out


@pytest.fixture(scope="module")
def written(hdll, tmp_path_factory):
    cells = _records(hdll)
    path = writer.library_path(tmp_path_factory.mktemp("hdll"), HDLL, "tt", hdll.header)
    writer.write_liberty(path, hdll.header, cells, "tt", HDLL, hdll.cells)
    return path, cells


def test_sdf_cond_written_in_the_kits_form_right_after_when(written, hdll, hdll_text):
    path, cells = written
    assert path.name == f"{HDLL}__tt_025C_1v80.lib"
    lines = [x.strip() for x in path.read_text().splitlines()]
    n_groups = sum(len(c.arcs) for c in cells)
    sdf = [i for i, x in enumerate(lines) if x.startswith("sdf_cond")]
    assert len(sdf) == n_groups - 1                         # all but inv_8's
    assert all(lines[i - 1].startswith("when : ") for i in sdf)
    assert "slew_derate_from_library : 0.75;" in lines
    for c in cells:                         # each line exactly as the kit writes it
        kit_lines = {x.strip() for x in cell_text(hdll_text, c.name).splitlines()}
        for a in c.arcs:
            if a.sdf_cond:
                assert f'sdf_cond : "{a.sdf_cond}";' in kit_lines
                assert f'sdf_cond : "{a.sdf_cond}";' in lines


def test_sdf_cond_read_back_equal_per_group(written):
    path, cells = written
    back = reader.read_back(path)
    assert reader.records_equal(back.cells, cells)
    got = [(c.name, a.related_pin, a.timing_sense, a.when, a.sdf_cond)
           for c in back.cells for a in c.arcs]
    want = [(c.name, a.related_pin, a.timing_sense, a.when, a.sdf_cond)
            for c in cells for a in c.arcs]
    assert got == want and len(got) == sum(GROUPS.values())
    # a changed sdf_cond is a difference
    bad = [replace(c, arcs=[replace(a, sdf_cond=a.sdf_cond.replace("1'b1", "1'b0"))
                            for a in c.arcs]) for c in cells]
    assert not reader.records_equal(back.cells, bad)


def test_opensta_reads_the_hdll_style_library_with_no_warning(written, tmp_path):
    path, _ = written
    run = sta.read_check([path], tmp_path)
    assert run.gate.ok and sta.noise_lines(run.output) == []


def test_writer_refuses_a_quote_in_sdf_cond(written, hdll, tmp_path):
    _, cells = written
    bad = [replace(c, arcs=[replace(a, sdf_cond='A=="1"') for a in c.arcs])
           if c.name.endswith("nand3_1") else c for c in cells]
    with pytest.raises(writer.LibertyWriteError, match="sdf_cond"):
        writer.write_liberty(tmp_path / "x.lib", hdll.header, bad, "tt", HDLL, hdll.cells)
    assert not (tmp_path / "x.lib").exists()


# ------------------------------------------------------------------ records and hd
def test_records_without_sdf_cond_still_load(tmp_path):
    t = Table2D([0.01], [0.001], [[0.1]])
    arc = TimingArc("A", "Y", "negative_unate", t, t, t, t, when="(B)", sdf_cond="B==1'b1")
    cell = CellChar("c", 1.0, [PinChar("A", "input", 0.002), PinChar("Y", "output")],
                    [arc], "extracted", "tt")
    records.save(tmp_path / "new.json", [cell])
    assert records.load(tmp_path / "new.json", list[CellChar]) == [cell]
    old = records.to_json([cell])                          # a cells.json from before
    del old[0]["arcs"][0]["sdf_cond"]
    (tmp_path / "old.json").write_text(records.json.dumps(old))
    (got,) = records.load(tmp_path / "old.json", list[CellChar])
    assert got.arcs[0].sdf_cond == "" and got.arcs[0].when == "(B)"


@pytest.mark.parametrize("sample", sorted((ROOT / "samples").glob(f"{HD}__*.lib")),
                         ids=lambda p: p.name)
def test_hd_samples_written_again_are_byte_identical(sample, kit):
    """No sdf_cond in hd's kit, so nothing new: each hd sample read back and written
    again from its records is the same text, byte for byte, but for the line
    scripts/update_samples.py adds after the first, naming the run."""
    back = reader.read_back(sample)
    kl = read_kit_library(kit_liberty_path(kit, HD), [c.name for c in back.cells])
    assert all(a.sdf_cond == "" for c in back.cells for a in c.arcs)
    corner = back.cells[0].corner
    text = writer.liberty_text(kl.header, back.cells, corner, HD, kl.cells)
    assert "sdf_cond" not in text
    first, stamp, rest = sample.read_text().split("\n", 2)
    assert stamp.startswith("    /* sample: written by the ")
    assert text == f"{first}\n{rest}"


def test_the_hd_samples_are_the_five_corners():
    names = sorted(p.name for p in (ROOT / "samples").glob(f"{HD}__*.lib"))
    assert names == sorted(f"{HD}__{c}_025C_1v80.lib"
                           for c in ("tt", "epSS", "epFF", "epFS", "epSF"))
