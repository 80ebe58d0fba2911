"""The benchmark's report (scripts/bench.py, issue 16) from a committed run record
(tests/cases/bench_run: timings.json, config.json, bench.json): its figures, the ratio
against a previous report in both orders, and bad input as a named error, exit 1. No
job is run here (--reuse)."""
from __future__ import annotations

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = Path(__file__).resolve().parent / "cases" / "bench_run"


def _load_bench():
    spec = importlib.util.spec_from_file_location("bench", ROOT / "scripts" / "bench.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


bench = _load_bench()


def _run_copy(tmp_path: Path, name: str, edit=None, commit: str | None = None) -> Path:
    """A copy of the fixture's run folder; `edit(timings)` changes its timings.json."""
    run = tmp_path / name
    shutil.copytree(FIXTURE, run)
    if edit is not None:
        t = json.loads((run / "timings.json").read_text())
        edit(t)
        (run / "timings.json").write_text(json.dumps(t))
    if commit is not None:
        info = json.loads((run / "bench.json").read_text())
        (run / "bench.json").write_text(json.dumps({**info, "commit": commit}))
    return run


def _report(run: Path, out: Path, capsys, *extra) -> str:
    rc = bench.main(["--reuse", "--run", str(run), "--out", str(out), *extra])
    err = capsys.readouterr().err
    assert rc == 0, err
    return out.read_text()


def _row(text: str, *key: str) -> dict:
    """The report's table row whose first cells are `key`: column -> cell text."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and cells[0] == "stage" and (len(key) == 2) == (cells[1] == "kind"):
            for row in lines[i + 2:]:
                vals = [c.strip() for c in row.strip().strip("|").split("|")]
                if not row.startswith("|"):
                    break
                if tuple(vals[:len(key)]) == key:
                    return dict(zip(cells, vals))
    raise AssertionError(f"no row {key}")


def test_the_figures_of_a_run(tmp_path, capsys):
    text = _report(FIXTURE, tmp_path / "r.md", capsys)
    t = json.loads((FIXTURE / "timings.json").read_text())["usage"]
    assert "- commit: abc1234 (from the run folder's bench.json)" in text
    assert "- cores the run could use (os.sched_getaffinity): 2" in text
    assert "- job: ci, seed 1, 50 dies" in text
    assert "previous" not in text.lower()
    for stage in ("mc", "char", "signoff"):
        u = t[stage]
        row = _row(text, stage)
        assert float(row["wall_s"]) == u["wall_s"] and float(row["core_s"]) == u["core_s"]
        ng = sum(k["core_s"] for k in u["kinds"].values())
        assert float(row["ngspice core_s"]) == pytest.approx(ng, abs=0.005)
        assert float(row["wall x cores / CPU"]) == pytest.approx(
            u["wall_s"] * u["cores"] / u["core_s"], abs=0.005)
    for stage, kind in (("char", "combinational"), ("char", "setup_hold"),
                        ("char", "pulse_width"), ("char", "clk_q"),
                        ("signoff", "reference"), ("signoff", "offgrid"), ("signoff", "path")):
        k = t[stage]["kinds"][kind]
        row = _row(text, stage, kind)
        assert [int(row[c]) for c in ("transients", "ngspice_runs", "points")] == [
            k["transients"], k["ngspice_runs"], k["points"]]
        for col, want in (("core_s/transient", k["core_s"] / k["transients"]),
                          ("core_s/point", k["core_s"] / k["points"]),
                          ("transients/point", k["transients"] / k["points"])):
            assert float(row[col]) == pytest.approx(want, rel=5e-4), (kind, col)
    assert _row(text, "mc", "mc")["core_s/transient"] == "-"      # no transient: no ratio
    total = _row(text, "total")
    assert float(total["wall_s"]) == pytest.approx(sum(u["wall_s"] for u in t.values()))
    so, ch = t["signoff"], t["char"]
    ng = [sum(k["core_s"] for k in u["kinds"].values()) for u in (so, ch)]
    assert (f"Sign-off core_s over characterisation core_s: {so['core_s'] / ch['core_s']:.4g} "
            f"(stage CPU); {ng[0] / ng[1]:.4g} (ngspice runs only)") in text


def test_memory_figure_and_runs_that_did_not_record_it(tmp_path, capsys):
    """The wacor process's largest resident set per stage; the total the largest of the
    stages, never a sum (unequal values in both orders); a run without it ('-', its
    commit's timings)."""
    def rss(t, first, second):
        t["usage"]["char"]["self_max_rss_mb"] = first
        t["usage"]["signoff"]["self_max_rss_mb"] = second
    for first, second in ((55.5, 33.3), (33.3, 55.5)):
        text = _report(_run_copy(tmp_path, f"m{first}", lambda t: rss(t, first, second)),
                       tmp_path / f"m{first}.md", capsys)
        assert float(_row(text, "char")["wacor RSS MB"]) == first
        assert float(_row(text, "signoff")["wacor RSS MB"]) == second
        assert float(_row(text, "total")["wacor RSS MB"]) == max(first, second)
    text = _report(FIXTURE, tmp_path / "old.md", capsys)        # recorded before it
    assert _row(text, "char")["wacor RSS MB"] == "-"
    assert _row(text, "total")["wacor RSS MB"] == "-"
    bad = _run_copy(tmp_path, "bad", lambda t: t["usage"]["char"].update(
        self_max_rss_mb="lots"))
    assert bench.main(["--reuse", "--run", str(bad), "--out", str(tmp_path / "b.md")]) == 1
    assert "self_max_rss_mb" in capsys.readouterr().err


def _double_comb(t):
    """The new method: combinational twice the CPU, char 1.5 times the wall time."""
    t["usage"]["char"]["kinds"]["combinational"]["core_s"] *= 2
    t["usage"]["char"]["wall_s"] *= 1.5


@pytest.mark.parametrize("order", ["old_then_new", "new_then_old"])
def test_the_ratio_against_the_previous_report_in_both_orders(tmp_path, capsys, order):
    old = _run_copy(tmp_path, "old", commit="abc1234")
    new = _run_copy(tmp_path, "new", _double_comb, commit="def5678")
    first, second = (old, new) if order == "old_then_new" else (new, old)
    out = tmp_path / "report.md"
    _report(first, out, capsys)
    text = _report(second, out, capsys)
    prev_commit = "abc1234" if first is old else "def5678"
    assert (f"The previous figures ({out}) were measured in a different run (commit "
            f"{prev_commit}, 2 cores)") in text
    comb = _row(text, "char", "combinational")
    char = _row(text, "char")
    want = (2.0, 1.5) if order == "old_then_new" else (0.5, 1 / 1.5)
    assert float(comb["core_s new/prev"]) == pytest.approx(want[0], abs=1e-3)
    assert float(comb["core_s/point new/prev"]) == pytest.approx(want[0], abs=1e-3)
    assert float(comb["transients/point new/prev"]) == pytest.approx(1.0, abs=1e-3)
    assert float(char["wall_s new/prev"]) == pytest.approx(want[1], abs=1e-3)
    assert float(_row(text, "signoff", "reference")["core_s new/prev"]) == 1.0
    # a report compared once compares again (its own ratio columns are not read as figures)
    third = _report(second, out, capsys)
    assert float(_row(third, "char", "combinational")["core_s new/prev"]) == 1.0


def _bad(tmp_path, capsys, run: Path, *needles, out_name="r.md", extra=()):
    out = tmp_path / out_name
    before = out.read_text() if out.exists() else None
    rc = bench.main(["--reuse", "--run", str(run), "--out", str(out), *extra])
    err = capsys.readouterr().err
    assert rc == 1 and "Traceback" not in err
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("bench: error: "), err
    for n in needles:
        assert n in lines[0], lines[0]
    assert (out.read_text() if out.exists() else None) == before     # nothing written


def test_a_missing_timings_json(tmp_path, capsys):
    run = _run_copy(tmp_path, "r")
    (run / "timings.json").unlink()
    _bad(tmp_path, capsys, run, "timings.json", "no timings.json")


def test_a_garbled_timings_json(tmp_path, capsys):
    run = _run_copy(tmp_path, "r")
    (run / "timings.json").write_text('{"mc": 20.0, "usage": {"mc": ')
    _bad(tmp_path, capsys, run, "timings.json cannot be read")


def test_timings_json_from_before_the_accounting(tmp_path, capsys):
    run = _run_copy(tmp_path, "r", lambda t: t.pop("usage"))
    _bad(tmp_path, capsys, run, "no per-stage usage")


def test_a_stage_missing(tmp_path, capsys):
    run = _run_copy(tmp_path, "r", lambda t: t["usage"].pop("signoff"))
    _bad(tmp_path, capsys, run, "['signoff'] not recorded")


def test_a_figure_that_is_no_number(tmp_path, capsys):
    def edit(t):
        t["usage"]["char"]["kinds"]["clk_q"]["transients"] = "many"
    run = _run_copy(tmp_path, "r", edit)
    _bad(tmp_path, capsys, run, "usage.char.kinds.clk_q.transients is 'many'")


def test_a_garbled_previous_report(tmp_path, capsys):
    (tmp_path / "r.md").write_text("# notes\n\nnot a benchmark\n")
    _bad(tmp_path, capsys, FIXTURE, "is not a benchmark report")
    _bad(tmp_path, capsys, FIXTURE, "does not exist", extra=("--previous",
                                                             str(tmp_path / "none.md")))


def test_a_run_folder_in_the_way_runs_nothing(tmp_path, capsys, monkeypatch):
    """Without --reuse a folder with results is refused before any job starts."""
    def no_job(*a, **k):
        raise AssertionError("a job was started")
    monkeypatch.setattr(bench.subprocess, "run", no_job)
    rc = bench.main(["--run", str(FIXTURE), "--out", str(tmp_path / "r.md")])
    err = capsys.readouterr().err
    assert rc == 1 and "is not empty" in err and "Traceback" not in err
    assert not (tmp_path / "r.md").exists()


def _subjects(t):
    t["usage"]["char"]["subjects"] = {
        "lib__c|tt|extracted|grid": {"transients": 4, "ngspice_runs": 2, "core_s": 3.0,
                                     "points": 49},
        "lib__c|tt|extracted|refine": {"transients": 6, "ngspice_runs": 3, "core_s": 6.0,
                                       "points": 80},
        "lib__c|tt|plain|grid": {"transients": 2, "ngspice_runs": 1, "core_s": 2.5,
                                 "points": 49}}


def test_the_cells_section_sets_the_grid_beside_the_refined(tmp_path, capsys):
    run = _run_copy(tmp_path, "run", _subjects)
    text = _report(run, tmp_path / "r.md", capsys)
    section = text.split("## Cells", 1)[1]
    rows = [ln for ln in section.splitlines() if ln.startswith("| lib ")]
    cells = [[c.strip() for c in r.strip().strip("|").split("|")] for r in rows]
    assert cells == [["lib", "c", "tt", "extracted", "49", "129", "3", "9", "3"],
                     ["lib", "c", "tt", "plain", "49", "49", "2.5", "2.5", "1"]]


def test_a_garbled_subject_is_named(tmp_path, capsys):
    def edit(t):
        _subjects(t)
        t["usage"]["char"]["subjects"]["lib__c|tt"] = {"transients": 1}
    run = _run_copy(tmp_path, "run", edit)
    _bad(tmp_path, capsys, run, "subjects.lib__c|tt")
