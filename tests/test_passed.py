"""The last Liberty that passed sign-off is kept (issue 28 item 4): a passing sign-off
copies liberty/*.lib into liberty/passed/ with its verdict; a failing one leaves the
last passing set there; the summary says which files in liberty/ passed."""
import json

from wacor.signoff import passed
from wacor.summary import passed_line


def _lib(run, text_a, text_b):
    (run / "liberty").mkdir(parents=True, exist_ok=True)
    (run / "liberty" / "x__tt.lib").write_text(text_a)
    (run / "liberty" / "x__epSS.lib").write_text(text_b)


def test_a_pass_keeps_the_files_and_a_later_failing_write_leaves_them(tmp_path):
    run = tmp_path / "r"
    _lib(run, "library (a) {}\n", "library (b) {}\n")
    report = tmp_path / "report.json"
    report.write_text("{}")
    assert passed_line(run) == ["NOT signed off: x__epSS.lib, x__tt.lib; no Liberty of "
                                "this run folder has passed sign-off"]
    passed.keep(run, report)
    kept = run / "liberty" / "passed"
    assert sorted(p.name for p in kept.iterdir()) == ["verdict.json", "x__epSS.lib",
                                                       "x__tt.lib"]
    assert json.loads((kept / "verdict.json").read_text())["verdict"] == "PASS"
    assert passed.state(run)["not_passed"] == []
    assert passed_line(run)[0].startswith("signed off: every Liberty file")
    # the liberty stage writes again (one file changes) and sign-off fails: nothing kept
    (run / "liberty" / "x__tt.lib").write_text("library (a2) {}\n")
    st = passed.state(run)
    assert st["passed"] == ["x__epSS.lib"] and st["not_passed"] == ["x__tt.lib"]
    assert (kept / "x__tt.lib").read_text() == "library (a) {}\n"
    line, = passed_line(run)
    assert line.startswith("NOT signed off: x__tt.lib; the last that passed: ")
    assert "(2 files" in line


def test_a_garbled_verdict_counts_nothing_as_passed(tmp_path):
    run = tmp_path / "r"
    _lib(run, "a", "b")
    report = tmp_path / "report.json"
    report.write_text("{}")
    passed.keep(run, report)
    (run / "liberty" / "passed" / "verdict.json").write_text("{garbled")
    st = passed.state(run)
    assert st["passed"] == [] and st["last"] is None
    assert "no Liberty of this run folder has passed" in passed_line(run)[0]


def test_ci_s_passing_sign_off_kept_what_it_passed(ci_run):
    """CI's own run: sign-off passed, so liberty/passed/ holds exactly the files in
    liberty/ (same bytes), with its verdict naming the report."""
    st = passed.state(ci_run)
    assert st["passed"] and st["not_passed"] == [], st
    assert st["last"]["verdict"] == "PASS"
    assert st["last"]["report"].endswith("signoff/report.json")
    assert sorted(st["last"]["files"]) == sorted(st["passed"])
