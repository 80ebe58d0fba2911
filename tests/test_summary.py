"""The end-of-run summary (issue 6, item 5), from a hand-made sign-off report."""
from wacor.summary import summary, summary_of_run


def arc(delay_err, slew_err):
    return {"where": "u1", "load_pf": 0.02, "sta_delay_ns": 0.2, "spice_delay_ns": 0.2,
            "delay_err": delay_err, "sta_slew_ns": 0.2, "spice_slew_ns": 0.2,
            "slew_err": slew_err}


def sec(**info):
    return {"ok": True, "checks": 2, "misses": [], **info}


def _report(ok=True):
    rep = {"config": "t", "ok": ok, "pca": {
        "k": 7, "k_total": 4, "k_skew": 7,
        "ion_shifts": {"TT": {"nmos": 0.0, "pmos": 0.0},
                       "SS": {"nmos": -0.085, "pmos": -0.142},
                       "FS": {"nmos": 0.041, "pmos": -0.091}}},
        "sections": {
            "labels": sec(labels={"TT": "TT", "SS": "SS", "FS": "FS"}),
            "playback": sec(epSS={"worst_of_gate": 0.024}, epFS={"worst_of_gate": 0.041}),
            "playback_independent": sec(epSS={"worst_of_gate": 0.03}),
            "sta_read": sec(libraries=["lib__epSS_025C_1v80.lib", "lib__tt_025C_1v80.lib"]),
            "kit_median": sec(family_medians={"tt": {"extracted": 0.066, "plain": 0.159},
                                              "kit_tt": {"extracted": 0.085, "plain": 0.092}}),
            "offgrid_tt": sec(worst={"ratio_of_allowed": 0.82}, worst_of_point_bound=0.64),
            "path_tt": sec(arcs=[arc(0.01, -0.039), arc(-0.026, 0.02)], path={"err": 0.064}),
            "mcmm": sec(setup_slack_ns=2.855, setup_corner="epSS", hold_slack_ns=1.574,
                        hold_corner="epFF")}}
    if not ok:
        rep["sections"]["offgrid_tt"]["misses"] = ["offgrid tt: 1.2 of the bound"]
    return rep


def test_summary_has_the_headline_figures(tmp_path):
    text = summary(_report(), tmp_path / "r")
    lines = text.splitlines()
    assert lines[0] == "sign-off PASS: 0 of 16 checks missed (t)"
    assert lines[1].startswith("Liberty: ")     # none on disk: the ones sign-off read
    assert lines[1].endswith("r/liberty/lib__{epSS,tt}_025C_1v80.lib (2 files)")
    assert "signoff/report.md" in lines[2]
    assert "k = 7 (k_total 4, k_skew 7)" in text
    assert "SS=SS NMOS -8.5 % PMOS -14.2 %; FS=FS NMOS +4.1 % PMOS -9.1 %" in text
    assert "worst playback, share of the gate: 0.041 (epFS); independent deck 0.030 (epSS)" in text
    assert "extracted 6.6 %, plain 15.9 %" in text
    assert "off-grid worst, share of the point bound max(5 %, 2 ps): tt 0.64" in text
    assert "tt 2.6 % / 3.9 %, +6.4 %" in text
    assert "worst setup slack 2.855 ns at epSS, worst hold slack 1.574 ns at epFF" in text
    assert len(lines) <= 12


def test_a_failed_sign_off_says_fail_and_where(tmp_path):
    text = summary(_report(ok=False), tmp_path)
    assert text.startswith("sign-off FAIL: 1 of 16 checks missed (t)\nmissed: offgrid_tt (1)")


def test_summary_lists_the_libraries_written(tmp_path):
    (tmp_path / "liberty").mkdir()
    for c in ("tt", "epFF"):
        (tmp_path / "liberty" / f"x__{c}_025C_1v80.lib").write_text("")
    assert "x__{epFF,tt}_025C_1v80.lib (2 files)" in summary(_report(), tmp_path)


def test_no_report_no_summary(tmp_path):
    assert summary_of_run(tmp_path) is None


def test_summary_of_a_job_with_a_twin_library(tmp_path):
    """Issue 10: the twin's sections ('<library>:<name>') count in the verdict, give
    their own headline lines, and the twin comparison gives its own; hd's lines read
    only hd's sections."""
    rep = _report()
    lib = "sky130_fd_sc_hdll"
    rep["twin"] = {"library": lib, "ok": True, "report": "r/sky130_fd_sc_hdll/signoff/report.md"}
    rep["sections"][f"{lib}:kit_median"] = sec(family_medians={"tt": {"extracted": 0.052}})
    rep["sections"][f"{lib}:offgrid_tt"] = sec(worst={"ratio_of_allowed": 0.74},
                                              worst_of_point_bound=0.49)
    rep["sections"][f"{lib}:path_tt"] = sec(arcs=[arc(0.03, 0.01)], path={"err": -0.01})
    rep["sections"]["twins"] = sec(
        ratio_medians={"nand3_1": {"tt": 1.11, "epSS": 1.12}, "inv_8": {"tt": 1.105}},
        worst_shift_disagreement={"epSS": {"median_abs_d": 0.0154, "table": "x"}},
        limit=0.03, report="r/signoff/twins.md")
    text = summary(rep, tmp_path / "r")
    lines = text.splitlines()
    assert lines[0] == "sign-off PASS: 0 of 24 checks missed (t)"
    assert "extracted 6.6 %, plain 15.9 %" in text and "point bound max(5 %, 2 ps): tt 0.64" in text
    assert f"{lib}: kit median |error| vs the kit's tt tables: extracted 5.2 %" in text
    assert f"{lib}: off-grid worst, share of the point bound max(5 %, 2 ps): tt 0.49" in text
    assert f"{lib}: routed path vs ngspice, worst delay / slew, arrival: tt 3.0 % / 1.0 %, " \
           "-1.0 %" in text
    assert ("twins: median hdll / hd at tt nand3_1 1.110, inv_8 1.105; worst shift "
            "disagreement epSS 0.0154 (limit 0.03); r/signoff/twins.md") in lines
    assert not any(l.startswith(f"{lib}: worst playback") for l in lines)
    rep["sections"][f"{lib}:offgrid_tt"]["misses"] = ["x"]
    assert summary(rep, tmp_path).startswith(
        f"sign-off FAIL: 1 of 24 checks missed (t)\nmissed: {lib}:offgrid_tt (1)")


def test_summary_names_the_cells_written_and_left_out(tmp_path):
    """Issue 15: each library's cells written and the cells the left-out list keeps out,
    and what the list check missed."""
    rep = _report()
    hd, hdll = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
    rep["cells"] = {"written": [f"{hd}__nand3_1", f"{hd}__dfxtp_1"],
                    "left_out": [f"{hd}__inv_8"], "entries": ["x"]}
    rep["twin"] = {"library": hdll, "ok": True, "report": "r.md",
                   "cells": {"written": [f"{hdll}__xor2_1"], "left_out": [], "entries": []}}
    rep["sections"]["left_out"] = sec(misses=["[MISS] left_out hd inv_8: passes"])
    text = summary(rep, tmp_path)
    assert ("cells written: nand3_1, dfxtp_1; left out (LEFT_OUT.toml): inv_8; list check "
            "missed: [MISS] left_out hd inv_8: passes") in text
    assert f"{hdll}: cells written: xor2_1; left out (LEFT_OUT.toml): none" in text


def test_the_adaptive_index_line_names_the_largest_grid_and_any_pair_stopped(tmp_path):
    from pathlib import Path
    import json
    from wacor.summary import refine_line
    (tmp_path / "char").mkdir()
    units = [{"cell": "lib__nand3_1", "arc": "A->Y", "grid": [9, 9], "added": [2, 2],
              "unmet": []},
             {"cell": "lib__inv_8", "arc": "A->Y", "grid": [14, 16], "added": [7, 9],
              "unmet": [{"slew": 1.0, "load": 0.1, "share": 0.8, "where": "tt cell_fall"}]},
             {"cell": "lib__mux2_1", "arc": "S->X", "grid": [7, 7], "added": [0, 0],
              "unmet": []}]
    for order in (units, units[::-1]):
        (tmp_path / "char" / "refine.json").write_text(json.dumps({"units": order}))
        (line,) = refine_line(Path(tmp_path))
        assert "2 of 3 pin pairs' output edges refined" in line
        assert "largest grid 14x16 (inv_8 A->Y)" in line
        assert "stopped at a count limit: inv_8 A->Y" in line
    (tmp_path / "char" / "refine.json").write_text("{garbled")
    assert "cannot be read" in refine_line(Path(tmp_path))[0]
    (tmp_path / "char" / "refine.json").unlink()
    assert refine_line(Path(tmp_path)) == []
