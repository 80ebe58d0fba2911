"""The left-out list (LEFT_OUT.toml, wacor.core.leftout): its reading, the liberty
stage's split of the cells, and sign-off's judgement of every entry
(wacor.signoff.listed)."""
import math
import re
import tomllib

import pytest

from wacor.core import gates, leftout
from wacor.core.config import Config
from wacor.liberty import stage as liberty_stage
from wacor.liberty.writer import LibertyWriteError
from wacor.signoff import listed

HD = "sky130_fd_sc_hd"
ENTRY = """
[[left_out]]
library = "sky130_fd_sc_hd"
cell = "inv_8"
netlist = "extracted"
gate = "interpolated"
corner = "epFS"
where = "A->Y delay_fall slew 0.429 ns load 0.154 pF"
worst = 1.89
limit = 1.0
run = "default job, 100 dies, seed 1, commit 0000000"
"""


def _write(tmp_path, text: str):
    p = tmp_path / "LEFT_OUT.toml"
    p.write_text(text)
    return p


def test_the_committed_list_reads():
    for e in leftout.load():
        assert e.gate in leftout.ACCURACY_GATES and abs(e.worst) > e.limit
        assert e.limit == leftout.spec_limit(e.gate)[0]


def test_an_entry_reads(tmp_path):
    (e,) = leftout.load(_write(tmp_path, ENTRY))
    assert (e.library, e.cell, e.netlist, e.gate, e.worst, e.limit) == (
        HD, "inv_8", "extracted", "interpolated", 1.89, 1.0)
    assert leftout.left_out_cells([e], HD) == ["inv_8"]
    assert leftout.left_out_cells([e], "sky130_fd_sc_hdll") == []
    assert leftout.from_records(leftout.as_records([e]), "rec") == [e]


def test_an_empty_list_is_a_file_without_entries(tmp_path):
    assert leftout.load(_write(tmp_path, "# nothing left out\n")) == []


@pytest.mark.parametrize("garble, says", [
    (lambda t: t.replace('cell = "inv_8"\n', ""), "missing keys ['cell']"),
    (lambda t: t + 'colour = "red"\n', "unknown keys ['colour']"),
    (lambda t: t.replace("worst = 1.89", 'worst = "1.89"'), "worst must be a finite number"),
    (lambda t: t.replace("limit = 1.0", 'limit = "1.0"'), "limit must be a finite number"),
    (lambda t: t.replace("limit = 1.0", "limit = nan"), "limit must be a finite number"),
    (lambda t: t.replace('gate = "interpolated"', 'gate = "radius"'), "not an accuracy gate"),
    (lambda t: t.replace('netlist = "extracted"', 'netlist = "spef"'), "netlist must be"),
    (lambda t: t.replace('cell = "inv_8"', f'cell = "{HD}__inv_8"'), "as the job names it"),
    (lambda t: t.replace('run = "default job, 100 dies, seed 1, commit 0000000"', 'run = " "'),
     "run must be a non-empty string"),
    (lambda t: t.replace("worst = 1.89", "worst = 0.99"), "within its limit"),
    (lambda t: t.replace("worst = 1.89", "worst = 1.0"), "within its limit"),
    (lambda t: t + t, "listed twice"),
    (lambda t: t.replace("[[left_out]]", "[[left_outs]]"), "unknown tables"),
    (lambda t: t.replace("[[left_out]]", "[left_out]"), "list of [[left_out]]"),
    (lambda t: t[: len(t) // 2], "cannot be read"),
    (lambda t: t.replace('run = "', 'run = "\n'), "cannot be read"),
])
def test_a_garbled_list_is_a_named_error(tmp_path, garble, says):
    with pytest.raises(leftout.LeftOutError, match=says.replace("[", r"\[").replace(
            "]", r"\]").replace("(", r"\(").replace(")", r"\)")):
        leftout.load(_write(tmp_path, garble(ENTRY)))


# ------------------------------------------------------------------ the limit of an entry
def _committed() -> list[dict]:
    """The committed list's entries as tables, read without leftout (to parametrize
    over: a broken list fails the tests below, not their collection)."""
    return tomllib.loads(leftout.LEFT_OUT_PATH.read_text())["left_out"]


def _with_limit(n: int, value: str) -> str:
    """The committed list's text with entry n's (from 0) limit set to `value`, nothing
    else changed."""
    head, *blocks = leftout.LEFT_OUT_PATH.read_text().split("[[left_out]]\n")
    blocks[n], count = re.subn(r"(?m)^limit = .*$", f"limit = {value}", blocks[n])
    assert count == 1
    return "[[left_out]]\n".join([head, *blocks])


def test_a_limit_other_than_the_specifications_is_a_named_error(tmp_path):
    """A copy of the list with 0.30 where the specification's plain kit median is 0.25:
    the error names the entry, the gate, the value given and the specification's."""
    n = next(i for i, e in enumerate(_committed()) if e["gate"] == "kit_median_plain")
    e = _committed()[n]
    assert e["limit"] == gates.KIT_MEDIAN_PLAIN == 0.25
    with pytest.raises(leftout.LeftOutError) as exc:
        leftout.load(_write(tmp_path, _with_limit(n, "0.30")))
    msg = str(exc.value)
    assert f"entry {n + 1} ({e['library']} {e['cell']}, plain): kit_median_plain limit 0.3 " \
           "differs from 0.25, the specification's (spec/accuracy.toml [kit_median] plain)" \
           in msg and "\n" not in msg


@pytest.mark.parametrize("step", [1e-4, -1e-4], ids=["above", "below"])
@pytest.mark.parametrize("n", range(len(_committed())), ids=[
    f"{e['library'].rsplit('_', 1)[-1]}-{e['cell']}-{e['netlist']}-{e['gate']}"
    for e in _committed()])
def test_each_committed_entry_takes_the_specifications_limit_alone(tmp_path, n, step):
    """Each entry's limit changed alone by 1e-4 either way fails naming it; written back
    as the specification's value, the copy reads as the committed list does."""
    e = _committed()[n]
    spec, _ = leftout.spec_limit(e["gate"])
    with pytest.raises(leftout.LeftOutError, match=re.escape(
            f"entry {n + 1} ({e['library']} {e['cell']}, {e['netlist']}): {e['gate']} "
            f"limit {spec + step!r} differs from {spec!r}")):
        leftout.load(_write(tmp_path, _with_limit(n, repr(spec + step))))
    assert leftout.load(_write(tmp_path, _with_limit(n, repr(spec)))) == leftout.load()


def _gate_entry(gate: str, limit: float) -> str:
    """ENTRY under `gate` (of its own netlist kind, if it names one) with `limit`, its
    worst past it."""
    kind = "plain" if gate.endswith("_plain") else "extracted"
    return (ENTRY.replace('gate = "interpolated"', f'gate = "{gate}"')
            .replace('netlist = "extracted"', f'netlist = "{kind}"')
            .replace("limit = 1.0", f"limit = {limit!r}")
            .replace("worst = 1.89", f"worst = {limit + 1.0!r}"))


@pytest.mark.parametrize("gate", leftout.ACCURACY_GATES)
def test_every_gate_takes_the_limit_sign_off_holds_it_to(tmp_path, gate):
    spec, _ = leftout.spec_limit(gate)
    (e,) = leftout.load(_write(tmp_path, _gate_entry(gate, spec)))
    assert e.limit == spec
    for step in (1e-4, -1e-4):
        with pytest.raises(leftout.LeftOutError, match=f"{gate} limit .* differs from"):
            leftout.load(_write(tmp_path, _gate_entry(gate, spec + step)))


def test_the_spec_limits_are_the_gates():
    assert leftout.spec_limit("kit_median_extracted")[0] == gates.KIT_MEDIAN_EXTRACTED
    assert leftout.spec_limit("kit_median_checks_plain")[0] == gates.KIT_MEDIAN_PLAIN
    assert leftout.spec_limit("capacitance")[0] == gates.CAP_REL_TOL
    assert leftout.spec_limit("interpolated")[0] == leftout.spec_limit("point")[0] == 1.0
    assert leftout.spec_limit("sense")[0] == 0.0
    # the capture/fail and floor gates are gone (issue 27): a flop's checks are points
    assert not {"capture_inside", "capture_outside", "pulse_floor"} & set(
        leftout.ACCURACY_GATES)


def test_a_kit_median_gate_of_the_other_netlist_kind_is_a_named_error(tmp_path):
    text = ENTRY.replace('gate = "interpolated"', 'gate = "kit_median_plain"').replace(
        "limit = 1.0", "limit = 0.25")
    with pytest.raises(leftout.LeftOutError, match=re.escape(
            "(sky130_fd_sc_hd inv_8, extracted): gate kit_median_plain judges plain "
            "netlists, not extracted")):
        leftout.load(_write(tmp_path, text))


# ------------------------------------------------------------------ the library of an entry
def test_the_committed_list_names_libraries_of_the_kit(kit):
    assert leftout.load(kit=kit) == leftout.load()


def test_a_library_the_kit_does_not_have_is_a_named_error(tmp_path, kit):
    path = _write(tmp_path, ENTRY.replace(f'library = "{HD}"', 'library = "nokit"'))
    leftout.load(path)                        # without the job's kit: not checked
    with pytest.raises(leftout.LeftOutError, match=re.escape(
            "entry 1 (nokit inv_8, extracted): library nokit is not in kit sky130A")):
        leftout.load(path, kit=kit)


def test_a_missing_list_is_a_named_error(tmp_path):
    with pytest.raises(leftout.LeftOutError, match="no list of left-out cells"):
        leftout.load(tmp_path / "none.toml")


def test_the_error_is_bad_input_exit_2():
    from wacor.core import errors
    assert errors.exit_code(leftout.LeftOutError("x")) == errors.EXIT_BAD_INPUT


def test_the_liberty_stage_splits_the_cells_in_the_jobs_order(tmp_path):
    (e,) = leftout.load(_write(tmp_path, ENTRY))
    cfg = Config(cells=["nand3_1", "inv_8", "xor2_1"])
    assert liberty_stage.split_cells(cfg, [e]) == (
        [f"{HD}__nand3_1", f"{HD}__xor2_1"], [f"{HD}__inv_8"])
    plain = leftout.LeftOut(**{**leftout.as_records([e])[0], "netlist": "plain"})
    assert liberty_stage.split_cells(cfg, [plain])[1] == []     # plain is never written
    with pytest.raises(LibertyWriteError, match="every cell of the job is listed"):
        liberty_stage.split_cells(Config(cells=["inv_8"]), [e])


# ------------------------------------------------------------------ sign-off's verdict
def _entry(cell="inv_8", netlist="extracted", library=HD):
    return leftout.LeftOut(library, cell, netlist, "interpolated", "tt", "A->Y", 1.5, 1.0,
                           "test")


def _point(ratio: float, cell=f"{HD}__inv_8") -> gates.GateResult:
    """gates.point on a 100 ps reference at `ratio` of the bound (5 ps)."""
    return gates.point(0.1 + ratio * 0.005, 0.1, f"{cell} A->Y delay_fall slew 1 ns")


def _judge(entries, measured, cells=("inv_8", "nand3_1"), plain=()):
    return listed.verdicts(entries, HD, {"extracted": set(cells), "plain": set(plain)},
                           measured)


def test_a_listed_cell_that_still_misses_is_ok():
    (r,) = _judge([_entry()], {("inv_8", "extracted"): [_point(0.5), _point(1.002)]})
    assert r.ok and r.gate == "left_out" and "still misses (1 of 2" in r.where
    assert r.value == pytest.approx(1.002, rel=1e-6)


def test_a_listed_cell_that_passes_fails_sign_off():
    (r,) = _judge([_entry()], {("inv_8", "extracted"): [_point(0.5), _point(0.998)]})
    assert not r.ok and "passes all 2 checks" in r.where and "remove it" in r.where
    assert r.value == pytest.approx(0.998, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_verdict_reports_the_worst_in_either_order(order):
    res = [_point(1.3), _point(1.9), _point(0.2)][::order]
    (r,) = _judge([_entry()], {("inv_8", "extracted"): res})
    assert r.value == pytest.approx(1.9, rel=1e-6)
    (r,) = _judge([_entry()], {("inv_8", "extracted"): [_point(0.4), _point(0.9)][::order]})
    assert r.value == pytest.approx(0.9, rel=1e-6) and not r.ok


def test_a_listed_cell_not_in_the_job_fails():
    (r,) = _judge([_entry("o22ai_1")], {})
    assert not r.ok and "not in the job" in r.where
    # a plain entry is in the job only when its cell is characterised on plain netlists
    (r,) = _judge([_entry("inv_8", "plain")], {}, plain=())
    assert not r.ok and "not in the job (plain" in r.where


def test_a_listed_cell_no_gate_ran_on_fails():
    (r,) = _judge([_entry()], {("inv_8", "extracted"): []})
    assert not r.ok and "no accuracy gate ran" in r.where and math.isnan(r.value)


def test_only_the_librarys_entries_are_judged():
    assert _judge([_entry(library="sky130_fd_sc_hdll")], {}) == []


def test_one_listed_cell_passing_among_several_that_miss_fails_alone():
    entries = [_entry("inv_8"), _entry("nand3_1")]
    measured = {("inv_8", "extracted"): [_point(1.2)],
                ("nand3_1", "extracted"): [_point(0.9, f"{HD}__nand3_1")]}
    r_inv, r_nand = _judge(entries, measured)
    assert r_inv.ok and not r_nand.ok


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_gate_counts_checks_and_misses_and_keeps_each_gates_worst(order):
    """The report's per-gate summary: every result counted once, each miss once, and the
    worst (farthest past its limit, |value| / limit) kept whatever the order."""
    pt = [gates.GateResult("point", "p1", 0.3, 1.0, True),
          gates.GateResult("point", "p2", -1.7, 1.0, False),      # the worst: |value|
          gates.GateResult("point", "p3", 1.2, 1.0, False),
          gates.GateResult("point", "p4", 0.9, 1.0, True)]
    cap = [gates.GateResult("capacitance", "c1", 0.02, 0.05, True),
           gates.GateResult("capacitance", "c2", 0.045, 0.05, True),  # the worst: / limit
           gates.GateResult("capacitance", "c3", 0.03, 0.04, True)]
    res = [pt[0], cap[0], pt[1], cap[1], pt[2], cap[2], pt[3]][::order]
    assert listed.worst_by_gate(res) == {
        "point": {"checks": 4, "misses": 2, "value": -1.7, "limit": 1.0, "where": "p2"},
        "capacitance": {"checks": 3, "misses": 0, "value": 0.045, "limit": 0.05,
                        "where": "c2"}}
    assert listed.worst_by_gate([]) == {}


# ------------------------------------------------------------------ attribution
def test_results_are_split_by_the_cell_they_name():
    inv, nand = f"{HD}__inv_8", f"{HD}__nand3_1"
    rs = [_point(0.1, inv), _point(0.1, nand),
          gates.capacitance(1.0, 1.0, f"{inv}/A"),
          gates.kit_median([0.01], "extracted", f"extracted tt {inv} vs kit tt (1 points)"),
          gates.point(0.1, 0.1, "no cell here")]
    rest, mine = listed.split_by_cell(rs, [inv])
    assert [r.where for r in mine[inv]] == [rs[0].where, rs[2].where, rs[3].where]
    assert rest == [rs[1], rs[4]]
    # a longer name holding the listed one is not it
    assert listed.cell_of(f"{HD}__inv_8x A->Y", [inv]) is None
    assert listed.cell_of(f"sky130_fd_sc_hdll__inv_8 A->Y", [inv]) is None


# ------------------------------------------------------------------ the liberty stage
def test_listing_a_cell_writes_the_five_libraries_without_it(tmp_path, kit):
    """Records of two cells at five corners (read back from the committed samples, the
    left-out ones merged in); the
    list names one: every corner's library holds the other only, the listed cell goes
    to liberty/left_out/, the record says which, and OpenSTA reads both."""
    from cases.liberty_cut import whole_sample
    from wacor.core import records
    from wacor.liberty.reader import read_back
    corners = ("tt", "epSS", "epFF", "epFS", "epSF")
    keep, drop = None, None
    for lc in corners:
        cells = [c for c in read_back(whole_sample(HD, lc)).cells if not c.ff][:2]
        keep, drop = (c.name.split("__")[1] for c in cells)
        records.save(tmp_path / "char" / lc / "extracted" / "cells.json", cells)
    cfg = Config(cells=[keep, drop])
    entry = leftout.LeftOut(HD, drop, "extracted", "interpolated", "tt", "x", 1.5, 1.0, "t")
    written = liberty_stage.write_library(cfg, tmp_path, [entry])
    assert sorted(p.name for p in written) == sorted(
        f"{HD}__{lc}_025C_1v80.lib" for lc in corners)
    for p in written:
        assert [c.name for c in read_back(p).cells] == [f"{HD}__{keep}"]
        left = tmp_path / "liberty" / "left_out" / p.name
        assert [c.name for c in read_back(left).cells] == [f"{HD}__{drop}"]
    rec = liberty_stage.recorded(tmp_path)
    assert rec["written"] == [f"{HD}__{keep}"] and rec["left_out"] == [f"{HD}__{drop}"]
    assert leftout.from_records(rec["entries"], "rec") == [entry]
    # unlisted again: the cell is back in every library and left_out/ is empty
    liberty_stage.write_library(cfg, tmp_path, [])
    for p in written:
        assert [c.name for c in read_back(p).cells] == [f"{HD}__{keep}", f"{HD}__{drop}"]
    assert not list((tmp_path / "liberty" / "left_out").glob("*.lib"))
    assert liberty_stage.recorded(tmp_path)["left_out"] == []


# ------------------------------------------------------------------ sign-off's verdict
def _signoff(tmp_path, entries, written, left):
    from wacor.signoff import stage as signoff_stage
    cfg = Config(cells=[c.split("__")[1] for c in written + left])
    return signoff_stage.Signoff(cfg=cfg, run_dir=tmp_path, kit=None, spec=None,
                                 report={"sections": {}}, entries=list(entries),
                                 written=list(written), left=list(left))


# (term, reference ns, allowed ns): the relative term (5 % of 100 ps) and the absolute
# one (2 ps, above 5 % of 20 ps); a hair of 1e-3 of the allowed error either way
TERMS = [("relative", 0.100, 0.005), ("absolute", 0.020, 0.002)]


@pytest.mark.parametrize("term, ref, allowed", TERMS, ids=[t[0] for t in TERMS])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_one_arc_of_one_cell_at_one_corner_just_past_fails_sign_off_unless_listed(
        tmp_path, term, ref, allowed, side):
    from wacor.signoff import stage as signoff_stage
    inv, nand = f"{HD}__inv_8", f"{HD}__nand3_1"

    def results(hair: float) -> list[gates.GateResult]:
        """Every arc of both cells at half its bound, one arc of inv_8 `hair` past."""
        ok = [gates.interpolated(ref + side * 0.5 * allowed, ref,
                                 f"{c} A->Y {k} slew 1.2 ns load 0.01 pF")
              for c in (nand, inv) for k in ("delay_rise", "delay_fall")]
        return ok + [gates.interpolated(ref + side * allowed * (1 + hair), ref,
                                        f"{inv} A->Y delay_fall slew 0.9 ns load 0.003 pF")]
    for hair, passes in ((-1e-3, True), (1e-3, False)):
        so = _signoff(tmp_path, [], [nand, inv], [])
        so.section("offgrid_epSS", results(hair), {})
        signoff_stage.check_listed(so)
        assert all(r.ok for r in so.results) is passes
        if not passes:
            with pytest.raises(gates.GateFailure, match="inv_8 A->Y delay_fall"):
                gates.require(so.results)
            assert [r.where for r in so.results if not r.ok] == [results(hair)[-1].where]
    # listed: the library is nand3_1 alone, inv_8 measured on its own Liberty
    entry = _entry()
    so = _signoff(tmp_path, [entry], [nand], [inv])
    res = results(1e-3)
    so.section("offgrid_epSS", [r for r in res if nand in r.where], {})
    so.section("left_out_offgrid_epSS", [r for r in res if inv in r.where], {})
    signoff_stage.check_listed(so)
    gates.require(so.results)                      # passes: the list is true
    assert "left_out_offgrid_epSS" not in so.report["sections"]
    assert "left_out_offgrid_epSS" in so.report["left_out_info"]    # its figures kept
    assert so.report["left_out_sections"]["left_out_offgrid_epSS inv_8 (extracted)"][
        "checks"] == 3
    (verdict,) = [r for r in so.results if r.gate == "left_out"]
    assert verdict.ok and verdict.value == pytest.approx(1.001, rel=1e-6)
    # listed but inside its bound: the list is no longer true, sign-off fails
    so = _signoff(tmp_path, [entry], [nand], [inv])
    so.section("left_out_offgrid_epSS", [r for r in results(-1e-3) if inv in r.where], {})
    so.section("offgrid_epSS", [r for r in res if nand in r.where], {})
    signoff_stage.check_listed(so)
    with pytest.raises(gates.GateFailure, match="passes all 3 checks"):
        gates.require(so.results)


def test_a_section_that_ran_nothing_misses(tmp_path):
    so = _signoff(tmp_path, [], [f"{HD}__nand3_1"], [])
    so.section("offgrid_tt", [], {})
    (r,) = so.results
    assert not r.ok and r.where == "no check ran"


def test_the_report_names_the_cells_written_and_left_out():
    """report.md from a report holding listed cells: the cells line, each listed cell's
    own kit median beside the written ones' table, the list check's entries."""
    from wacor.signoff.report import markdown
    inv = f"{HD}__inv_8"
    cmp_ = {"median_abs": 0.05, "per_cell_median_abs": {f"{HD}__mux2_1": 0.05}, "arcs": []}
    rep = {"config": "t", "ok": True, "cells": {
        "written": [f"{HD}__mux2_1"], "left_out": [inv], "entries": ["e"]},
        "sections": {
            "kit_median": {"checks": 3, "misses": [], "comparisons": {"tt/extracted": cmp_},
                           "family_medians": {"tt": {"extracted": 0.05}},
                           "kit_tables_follow_more_closely": "x",
                           "left_out_comparisons": {f"{inv} (extracted)": {
                               "median_abs": 0.131}}},
            "left_out": {"checks": 1, "misses": [], "entries": {
                "hd inv_8 (extracted): interpolated 1.89": {"interpolated": {
                    "checks": 64, "misses": 6, "value": 1.64, "limit": 1.0,
                    "where": f"{inv} A->Y delay_fall"}}}}}}
    text = markdown(rep)
    assert "Written: mux2_1. Left out of every corner's Liberty: inv_8" in text
    assert "Left out (LEFT_OUT.toml), each on its own, our tt: inv_8 (extracted) 13.10 %" in text
    assert "now: interpolated worst 1.64 (limit 1), 6 of 64 missed" in text


def test_the_report_reads_a_netlist_kind_whose_every_cell_is_listed():
    """hdll in CI: sdfxtp_1 the only plain cell, and listed, so the plain comparison holds
    no cell (median NaN, no per-cell figures, no arcs): report.md says so and still
    gives the extracted cells' figures (a KeyError here once stopped CI's sign-off)."""
    from wacor.signoff.report import markdown
    mux = f"{HD}__mux2_1"
    ext = {"median_abs": 0.06, "per_cell_median_abs": {mux: 0.06}, "arcs": []}
    rep = {"config": "t", "ok": True, "sections": {"kit_median": {
        "checks": 2, "misses": [], "comparisons": {
            "tt/extracted": ext, "tt/plain": {"median_abs": float("nan")}},
        "family_medians": {"tt": {"extracted": 0.06, "plain": float("nan")}},
        "kit_tables_follow_more_closely": "x", "left_out_comparisons": {
            f"{HD}__dfxtp_1 (plain)": {"median_abs": 0.324}}}}}
    text = markdown(rep)
    assert "| tt | plain | no cell (each listed, below) |" in text
    assert "| tt | extracted | 6.00 % |" in text and "| mux2_1 | 6.00 % | - |" in text
    assert "dfxtp_1 (plain) 32.40 %" in text
