"""Multi-corner timing in one OpenSTA session (wacor/signoff/mcmm.py, wacor/signoff/tools/sta/mcmm.tcl).

On the CI run folder (every Liberty in liberty/ is a corner, with its routed path's
SPEF): each corner's worst setup and hold slack in the one session equals that
corner timed alone (wacor.signoff.timing.signoff_timing, its own script); the worst corner
reported follows the files (swapping two corners' libraries, with or without their
SPEFs, moves the name and exactly permutes the slacks); a missing file or a library
given twice is a named error, also from the command line (no traceback); a results
file whose named worst corner is not the worst is refused. A register design (the
path reports name its clock port) is timed with its clock real on that port; a run
folder whose corners disagree on it is a named error. (The register design over
corners of a given Liberty: tests/test_reg8.py.)
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from wacor.signoff import mcmm, sdc, timing

ROOT = Path(__file__).resolve().parents[1]
TOL_NS = 1e-6


@pytest.fixture(scope="module")
def run_dir(ci_run) -> Path:
    return ci_run


@pytest.fixture(scope="module")
def spec():
    return sdc.load_spec()


@pytest.fixture(scope="module")
def inputs(run_dir) -> dict:
    inp = mcmm.run_inputs(run_dir)
    assert len(inp["libs"]) >= 2, f"one corner only in {run_dir}/liberty: {inp['libs']}"
    return inp


@pytest.fixture(scope="module")
def base(inputs, spec, tmp_path_factory):
    return mcmm.mcmm_timing(**inputs, spec=spec, work_dir=tmp_path_factory.mktemp("mcmm"))


def _run(inputs, spec, work, **changes):
    return mcmm.mcmm_timing(**dict(inputs, **changes), spec=spec, work_dir=work,
                            single_check=False)


def _extremes(rep) -> tuple[str, str]:
    """(worst, best) setup corner; they must differ by more than 1 ps."""
    s = {c: v.setup_slack_ns for c, v in rep.corners.items()}
    worst, best = min(s, key=s.get), max(s, key=s.get)
    assert s[best] - s[worst] > 1e-3, f"the corners' setup slacks do not differ: {s}"
    return worst, best


def test_each_corner_equals_that_corner_timed_alone(base, inputs, spec, tmp_path):
    assert base.ok, base.summary()
    assert set(base.corners) == set(inputs["libs"])
    for c, cs in base.corners.items():
        alone = timing.signoff_timing(inputs["libs"][c], inputs["verilog"], inputs["top"],
                                      inputs["spefs"][c], spec, c, tmp_path / c,
                                      case_analysis=inputs["case_analysis"],
                                      clock_port=inputs["clock_port"] or None)
        assert abs(cs.setup_slack_ns - alone.setup_slack_ns) <= TOL_NS, (c, cs, alone.summary())
        assert abs(cs.hold_slack_ns - alone.hold_slack_ns) <= TOL_NS, (c, cs, alone.summary())
        # the report's own single-corner gate read the same numbers
        assert abs(cs.single_setup_ns - alone.setup_slack_ns) <= TOL_NS
        assert abs(cs.single_hold_ns - alone.hold_slack_ns) <= TOL_NS
    # the worst over all corners, and the corner named, are the per-corner minimum
    setup = {c: v.setup_slack_ns for c, v in base.corners.items()}
    hold = {c: v.hold_slack_ns for c, v in base.corners.items()}
    for d, slack, corner in ((setup, base.setup_slack_ns, base.setup_corner),
                             (hold, base.hold_slack_ns, base.hold_corner)):
        assert (slack, corner) == (min(d.values()), min(d, key=d.get)), (d, slack, corner)
    names = {g.gate for g in base.gates}
    assert names == {"no_sta_warnings", "setup_slack", "hold_slack",
                     "single_corner_setup", "single_corner_hold"}
    assert sum(g.gate == "single_corner_setup" for g in base.gates) == len(base.corners)
    assert f"at {base.setup_corner}" in base.summary()


def test_swapping_two_corners_files_moves_the_worst_corner(base, inputs, spec, tmp_path):
    worst, best = _extremes(base)
    libs, spefs = dict(inputs["libs"]), dict(inputs["spefs"])
    libs[worst], libs[best] = libs[best], libs[worst]
    spefs[worst], spefs[best] = spefs[best], spefs[worst]
    sw = _run(inputs, spec, tmp_path, libs=libs, spefs=spefs)
    assert sw.setup_corner == best
    assert abs(sw.setup_slack_ns - base.setup_slack_ns) <= TOL_NS
    swap = {worst: best, best: worst}
    for c in base.corners:
        was = base.corners[swap.get(c, c)]
        assert abs(sw.corners[c].setup_slack_ns - was.setup_slack_ns) <= TOL_NS, c
        assert abs(sw.corners[c].hold_slack_ns - was.hold_slack_ns) <= TOL_NS, c


def test_swapping_only_the_libraries_moves_the_worst_corner(inputs, spec, tmp_path):
    # one SPEF for every corner: the corners differ by their library alone
    one = next(iter(inputs["spefs"].values()))
    spefs = {c: one for c in inputs["libs"]}
    a = _run(inputs, spec, tmp_path / "a", spefs=spefs)
    worst, best = _extremes(a)
    libs = dict(inputs["libs"])
    libs[worst], libs[best] = libs[best], libs[worst]
    b = _run(inputs, spec, tmp_path / "b", spefs=spefs, libs=libs)
    assert (a.setup_corner, b.setup_corner) == (worst, best)
    assert abs(b.corners[best].setup_slack_ns - a.corners[worst].setup_slack_ns) <= TOL_NS
    assert abs(b.corners[worst].setup_slack_ns - a.corners[best].setup_slack_ns) <= TOL_NS


def test_a_missing_or_doubled_file_is_a_named_error(inputs, spec, tmp_path):
    c = next(iter(inputs["libs"]))
    gone = tmp_path / "gone.lib"
    with pytest.raises(mcmm.McmmError, match=f"Liberty file of corner {c} does not exist"):
        _run(inputs, spec, tmp_path / "w1", libs=dict(inputs["libs"], **{c: gone}))
    with pytest.raises(mcmm.McmmError, match=f"SPEF file of corner {c} does not exist"):
        _run(inputs, spec, tmp_path / "w2", spefs=dict(inputs["spefs"], **{c: gone}))
    d = [k for k in inputs["libs"] if k != c][0]
    with pytest.raises(mcmm.McmmError, match=f"corners {c} and {d} both hold library"):
        _run(inputs, spec, tmp_path / "w3", libs=dict(inputs["libs"], **{d: inputs["libs"][c]}))
    with pytest.raises(mcmm.McmmError, match="one Liberty and one SPEF per corner"):
        _run(inputs, spec, tmp_path / "w4", spefs={c: inputs["spefs"][c]})
    # from the command line: a message and exit 2, no traceback
    (tmp_path / "empty" / "liberty").mkdir(parents=True)
    p = subprocess.run([sys.executable, "-m", "wacor.signoff.mcmm", str(tmp_path / "empty")],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert p.returncode == 2 and "Traceback" not in p.stderr, p.stderr
    assert "McmmError" in p.stderr and "no Liberty files" in p.stderr, p.stderr


def test_a_results_file_naming_the_wrong_worst_corner_is_refused(base):
    text = (Path(base.work_dir) / "results.txt").read_text()
    c = base.setup_corner
    other = next(k for k in base.corners if k != c)
    assert mcmm.parse_results(text, list(base.corners))["worst"]["max"][1] == c
    bad = text.replace(f"WORST max {base.setup_slack_ns!r} {c}",
                       f"WORST max {base.setup_slack_ns!r} {other}")
    assert bad != text
    with pytest.raises(mcmm.McmmError, match="max: worst"):
        mcmm.parse_results(bad, list(base.corners))


def test_the_corners_must_agree_on_the_clock_port(tmp_path):
    """run_inputs reads each corner's report.json: a clock port named by one corner
    and not the other is refused (as differing tops or case analyses are); reports
    written before register designs (no clock_port) read as a virtual clock."""
    import json
    run = tmp_path / "run"
    (run / "liberty").mkdir(parents=True)
    for c, port in (("tt", "clk"), ("epSS", None)):
        (run / "liberty" / f"sky130_fd_sc_hd__{c}_025C_1v80.lib").write_text("")
        d = run / "signoff" / "path" / c
        (d / "pnr").mkdir(parents=True)
        (d / "pnr" / "reg8_routed.v").write_text("module reg8; endmodule\n")
        rep = {"top": "reg8", "case_analysis": {"a": 1}}
        if port:
            rep["clock_port"] = port
        (d / "report.json").write_text(json.dumps(rep))
    with pytest.raises(mcmm.McmmError, match="clock ports differ"):
        mcmm.run_inputs(run)
    rep = json.loads((run / "signoff/path/tt/report.json").read_text())
    del rep["clock_port"]
    (run / "signoff/path/tt/report.json").write_text(json.dumps(rep))
    assert mcmm.run_inputs(run)["clock_port"] == ""
