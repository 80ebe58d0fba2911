"""The command line: clear errors on bad input, nothing half-written."""
import json

from wacor import cli


def test_stage_without_a_run_folder_is_a_clear_error(tmp_path, capsys):
    rc = cli.main(["corners", "--run", str(tmp_path / "none")])
    assert rc == 2
    assert "run `wacor mc` first" in capsys.readouterr().err


def test_bad_config_is_a_clear_error(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text("n_dies = 10\n")
    rc = cli.main(["mc", "--config", str(bad), "--run", str(tmp_path / "r")])
    assert rc == 2
    assert "n_dies must be 50..200" in capsys.readouterr().err
    assert not (tmp_path / "r" / "mc").exists()


def test_a_run_folder_keeps_its_config(tmp_path, capsys):
    run = tmp_path / "r"
    run.mkdir()
    (run / "config.json").write_text(json.dumps({"name": "other", "n_dies": 60}))
    rc = cli.main(["mc", "--config", "ci", "--run", str(run)])
    assert rc == 2
    assert "another config" in capsys.readouterr().err


def test_a_stage_run_anew_marks_every_later_stage_stale(tmp_path, monkeypatch):
    run = _finished_run(tmp_path / "r")
    assert all((run / m).exists() for _, m in cli.STAGES.values())

    class Dummy:
        @staticmethod
        def run(cfg, run_dir):
            return None
    monkeypatch.setattr(cli.importlib, "import_module", lambda name: Dummy)
    cli.run_stage("fit", run, force=True)
    marks = {st: (run / m).exists() for st, (_, m) in cli.STAGES.items()}
    assert marks["mc"] and marks["corners"] and marks["fit"]
    assert not any(marks[st] for st in ("char", "liberty", "signoff"))


# ---------------------------------------------------------------- the error contract
# (issue 6, item 2): exit 0 all gates pass; 1 a gate missed; 2 bad input, one line
# naming the thing and what to do; 3 a tool or simulation failure naming deck and
# point. Each case asserts the code, the line, and that nothing earlier was lost.
import pytest

from wacor.core import errors, records
from wacor.core.config import Config, load_config, save_config


def _finished_run(run, spec=True):
    """A run folder as a finished run leaves it, made by hand (records that load)."""
    save_config(load_config("ci"), run)   # the CI job as stored by a finished run
    records.save(run / "mc" / "mc.json", records.McResult(
        kit="sky130A", n_dies=50, seed=1, geometries={}, vds_lin_v=0.1, vdd_v=1.8,
        temp_c=25.0, nominal={}, dies=[]))
    records.save(run / "corners" / "corners.json",
                 records.CornerSet(k=1, explained_variance=[1.0], corners=[]))
    records.save(run / "fit" / "fit.json", {})
    records.save(run / "char" / "tt" / "extracted" / "cells.json", [])
    for stage in ("char", "liberty", "signoff"):
        (run / stage).mkdir(exist_ok=True)
        (run / stage / "done.json").write_text('{"stage": "%s"}\n' % stage)
    _liberty_records(run)
    if spec:          # what each stage was judged by, as a finished run records it
        for st in cli.SPEC_READS:
            cli._record_spec(run, st, cli.spec_digests())
    return run


def _liberty_records(run, entries=None):
    """The liberty stage's record of the left-out list it used, for each library of
    the CI job (the committed list unless `entries`)."""
    from wacor.core import leftout
    entries = leftout.load() if entries is None else entries
    cfg = load_config("ci")
    for view in cfg.views():
        folder = run / view.library if view.library != cfg.library else run
        (folder / "liberty").mkdir(parents=True, exist_ok=True)
        (folder / "liberty" / "left_out.json").write_text(json.dumps({
            "entries": leftout.as_records([e for e in entries if e.library == view.library]),
            "written": [], "left_out": []}))


def _snapshot(run):
    return {str(p.relative_to(run)): (p.read_bytes(), p.stat().st_mtime_ns)
            for p in sorted(run.rglob("*")) if p.is_file()}


def _job(tmp_path, line):
    """The CI job with one line replaced (key = value)."""
    from wacor.core.config import CONFIGS_DIR
    key = line.split("=")[0].strip()
    text = "\n".join(line if ln.split("=")[0].strip() == key else ln
                     for ln in (CONFIGS_DIR / "ci.toml").read_text().splitlines())
    p = tmp_path / f"job_{key}.toml"
    p.write_text(text + "\n")
    return p


def _one_line_error(capsys, *needles):
    err = capsys.readouterr().err
    assert "Traceback" not in err
    lines = [ln for ln in err.splitlines() if ln.startswith("wacor: error:")]
    assert len(lines) == 1, err
    for n in needles:
        assert n in lines[0], lines[0]
    return lines[0]


def _bad_job_on_a_finished_run(tmp_path, capsys, line, *needles):
    """`wacor run --config <bad job> --run <a finished run> --force`: exit 2, one line,
    config.json, outputs and done marks as they were."""
    run = _finished_run(tmp_path / "r")
    before = _snapshot(run)
    rc = cli.main(["run", "--config", str(_job(tmp_path, line)), "--run", str(run), "--force"])
    assert rc == 2
    _one_line_error(capsys, *needles)
    assert _snapshot(run) == before


def test_force_with_a_job_naming_no_kit_touches_nothing(tmp_path, capsys):
    _bad_job_on_a_finished_run(tmp_path, capsys, 'kit = "nokit"',
                               "job_kit.toml", "kit 'nokit' is not installed", "fix `kit`")


def test_a_string_where_a_number_belongs_is_one_line(tmp_path, capsys):
    _bad_job_on_a_finished_run(tmp_path, capsys, 'n_dies = "100"',
                               "job_n_dies.toml", "n_dies must be an integer, got '100'")


def test_an_unknown_cell_is_refused_before_any_stage(tmp_path, capsys, kit):
    line = 'cells = ["nand3_1", "nand9_9"]'
    rc = cli.main(["run", "--config", str(_job(tmp_path, line)), "--run", str(tmp_path / "new")])
    assert rc == 2
    _one_line_error(capsys, "nand9_9", "sky130_fd_sc_hd__tt_025C_1v80.lib", "fix `cells`")
    assert not (tmp_path / "new").exists()
    _bad_job_on_a_finished_run(tmp_path, capsys, line, "cells ['nand9_9'] are not in")


@pytest.mark.parametrize("broken, command, rerun", [
    ("mc/mc.json", "corners", "wacor mc --force"),
    ("corners/corners.json", "fit", "wacor corners --force"),
    ("fit/fit.json", "char", "wacor fit --force"),
    ("fit/fit.json", "signoff", "wacor fit --force"),
    ("char/tt/extracted/cells.json", "liberty", "wacor char --force"),
])
def test_a_truncated_stage_output_names_the_file_and_the_stage(tmp_path, capsys, kit,
                                                              broken, command, rerun):
    run = _finished_run(tmp_path / "r")
    p = run / broken
    p.write_text(p.read_text()[:len(p.read_text()) // 2])
    before = _snapshot(run)
    for force in (["--force"], []):
        rc = cli.main([command, "--run", str(run)] + force)
        if not force and (run / cli.STAGES[command][1]).exists():
            assert rc == 0                   # done already: nothing read, nothing redone
            capsys.readouterr()
            continue
        assert rc == 2
        _one_line_error(capsys, f"{broken} cannot be read", f"`{rerun} --run ")
        assert _snapshot(run) == before       # later stages not marked stale either


def test_a_changed_job_redoes_from_the_first_stage_it_changes(tmp_path, capsys, kit):
    run = _finished_run(tmp_path / "r")
    before = _snapshot(run)
    rc = cli.main(["fit", "--config", str(_job(tmp_path, "n_dies = 60")), "--run", str(run),
                   "--force"])
    assert rc == 2
    _one_line_error(capsys, "n_dies", "`mc` reads", "wacor run --force")
    assert _snapshot(run) == before


class _Stage:
    """A stage module stand-in raising `exc`."""
    def __init__(self, exc):
        self.exc = exc

    def run(self, cfg, run_dir):
        raise self.exc


def _fail_stage(monkeypatch, exc):
    monkeypatch.setattr(cli.importlib, "import_module", lambda name: _Stage(exc))


def test_a_gate_miss_is_exit_1_and_prints_the_summary(tmp_path, capsys, kit, monkeypatch):
    from wacor.core import gates
    run = _finished_run(tmp_path / "r")
    records.save(run / "signoff" / "report.json", {"config": "ci", "ok": False, "sections": {
        "radius": {"ok": False, "checks": 4, "misses": ["radius SS: 2.9"]}}})
    miss = gates.GateResult(gate="radius", where="SS", value=2.9, limit=1e-9, ok=False)
    _fail_stage(monkeypatch, gates.GateFailure([miss]))
    assert cli.main(["signoff", "--force", "--run", str(run)]) == 1
    out, err = capsys.readouterr()
    assert "sign-off failed: gate(s) missed" in err and "Traceback" not in err
    assert out.startswith("sign-off FAIL: 1 of 4 checks missed")
    assert not (run / "signoff" / "done.json").exists()    # a miss never marks it done
    assert (run / "fit" / "fit.json").exists()


def test_a_simulation_failure_is_exit_3_naming_deck_and_point(tmp_path, capsys, kit,
                                                             monkeypatch):
    from wacor.core.spice import SpiceError
    run = _finished_run(tmp_path / "r")
    _fail_stage(monkeypatch, SpiceError("mc/work_3/iv.sp", "die 17 nmos short_wide",
                                        "no output iv.out.txt"))
    assert cli.main(["mc", "--config", "ci", "--run", str(run), "--force"]) == 3
    err = capsys.readouterr().err
    assert "tool failure: ngspice failed: deck mc/work_3/iv.sp, point die 17" in err
    assert "Traceback" not in err


def test_an_unexpected_error_is_one_line_and_please_report(tmp_path, capsys, kit,
                                                          monkeypatch):
    run = _finished_run(tmp_path / "r")
    _fail_stage(monkeypatch, ZeroDivisionError("float division by zero"))
    assert cli.main(["corners", "--force", "--run", str(run)]) == errors.EXIT_INTERNAL
    err = capsys.readouterr().err
    assert "ZeroDivisionError: float division by zero; please report" in err
    assert "Traceback" not in err
    assert cli.main(["corners", "--force", "--run", str(run), "--debug"]) == 4
    assert "Traceback" in capsys.readouterr().err


def test_every_error_class_has_its_code():
    from wacor.core.config import ConfigError
    from wacor.core.gates import GateFailure
    from wacor.core.kit import NoKit
    from wacor.core.spice import SpiceError
    from wacor.liberty.kitlib import LibertyParseError
    from wacor.liberty.writer import LibertyWriteError
    from wacor.stats.corners import CornersError
    from wacor.stats.fit import FitError
    from wacor.char.common import CharError
    from wacor.char.extract import ExtractError
    from wacor.signoff.mcmm import McmmError
    from wacor.signoff.pathcheck import PathCheckError
    from wacor.signoff.timing import TimingError
    from wacor.signoff.tools.sta import StaError
    from wacor.signoff.tools.synth import NotEquivalent, YosysError
    from wacor.core.gates import AccuracySpecError
    from wacor.core.leftout import LeftOutError
    bad = [ConfigError("x"), NoKit("x"), CornersError("x"), FitError("x"), CharError("x"),
           LibertyWriteError("x"), LibertyParseError("x"), errors.StageOutputError("x"),
           AccuracySpecError("x"), LeftOutError("x")]
    tool = [SpiceError("d", "p", "x"), ExtractError("x"),
            errors.simulation_failure(FitError("playback"))]
    assert all(errors.exit_code(e) == 2 for e in bad)
    assert all(errors.exit_code(e) == 3 for e in tool)
    for cls in (StaError, YosysError, NotEquivalent, PathCheckError, TimingError, McmmError):
        assert errors.exit_code(cls.__new__(cls)) == 3
    assert errors.exit_code(GateFailure([])) == 1
    assert errors.exit_code(AssertionError("x")) == errors.exit_code(KeyError("x")) == 4
    assert isinstance(ConfigError("x"), ValueError)          # historical bases kept


@pytest.mark.parametrize("stage", cli.ORDER + ["run"])
def test_every_sub_command_has_its_own_help(stage, capsys):
    with pytest.raises(SystemExit) as ex:
        cli.main([stage, "--help"])
    assert ex.value.code == 0
    out = capsys.readouterr().out
    assert out.startswith(f"usage: wacor {stage} ") and cli.HELP[stage][:30] in out
    assert "--force" in out and "exit codes" in out


def test_options_before_the_sub_command_still_work(tmp_path, capsys):
    rc = cli.main(["--run", str(tmp_path / "none"), "corners"])
    assert rc == 2
    assert "run `wacor mc` first" in capsys.readouterr().err


def test_a_stage_that_fails_costs_no_later_result(tmp_path, capsys, kit):
    """mc.json reads but holds no dies: corners stops (exit 2) inside the stage; later
    stages are marked stale only when a stage finishes, so fit.json and the marks stay."""
    run = _finished_run(tmp_path / "r")
    before = _snapshot(run)
    assert cli.main(["corners", "--force", "--run", str(run)]) == 2
    _one_line_error(capsys, "mc/mc.json: mc.json has 0 dies, fewer than the 18 figures",
                    "rerun `wacor mc --force --run ")
    assert _snapshot(run) == before


def test_a_changed_job_marks_stale_from_the_first_stage_it_changes(tmp_path, capsys, kit,
                                                                   monkeypatch):
    from wacor.core.spice import SpiceError
    run = _finished_run(tmp_path / "r")
    before = _snapshot(run)
    _fail_stage(monkeypatch, SpiceError("deck.sp", "inv_8 A->Y", "no output"))
    job = _job(tmp_path, 'cells = ["inv_8"]')
    assert cli.main(["char", "--config", str(job), "--run", str(run), "--force"]) == 3
    after = _snapshot(run)
    for kept in ("mc/mc.json", "corners/corners.json", "fit/fit.json"):
        assert after[kept] == before[kept]
    assert not any(f"{st}/done.json" in after for st in ("char", "liberty", "signoff"))
    assert json.loads((run / "config.json").read_text())["cells"] == ["inv_8"]


# ---------------------------------------------------------------- the left-out list
LISTED = """
[[left_out]]
library = "sky130_fd_sc_hd"
cell = "mux2_1"
netlist = "extracted"
gate = "interpolated"
corner = "tt"
where = "A->Y delay_fall"
worst = 1.5
limit = 1.0
run = "test"
"""


def test_a_garbled_left_out_list_is_one_line_and_touches_nothing(tmp_path, capsys, kit,
                                                                  monkeypatch):
    from wacor.core import leftout
    run = _finished_run(tmp_path / "r")
    before = _snapshot(run)
    bad = tmp_path / "LEFT_OUT.toml"
    bad.write_text(LISTED.replace("worst = 1.5", "worst = 0.5"))
    monkeypatch.setattr(leftout, "LEFT_OUT_PATH", bad)
    assert cli.main(["run", "--config", "ci", "--run", str(run)]) == 2
    _one_line_error(capsys, "LEFT_OUT.toml", "entry 1 (sky130_fd_sc_hd mux2_1)",
                    "within its limit")
    assert _snapshot(run) == before


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace('library = "sky130_fd_sc_hd"', 'library = "nokit"'),
     "library nokit is not in kit sky130A"),
    (lambda t: t.replace("limit = 1.0", "limit = 1.2"), "differs from 1.0")])
def test_a_left_out_entry_off_the_kit_or_the_specification_stops_before_any_stage(
        tmp_path, capsys, kit, monkeypatch, edit, says):
    """Checked before any stage runs (cli._list_changed): an entry whose library the
    job's kit does not have, and one whose limit is not the specification's."""
    from wacor.core import leftout
    run = _finished_run(tmp_path / "r")
    before = _snapshot(run)
    bad = tmp_path / "LEFT_OUT.toml"
    bad.write_text(edit(LISTED))
    monkeypatch.setattr(leftout, "LEFT_OUT_PATH", bad)
    assert cli.main(["run", "--config", "ci", "--run", str(run), "--force"]) == 2
    _one_line_error(capsys, "LEFT_OUT.toml", "mux2_1", says)
    assert _snapshot(run) == before


def test_a_changed_left_out_list_makes_the_liberty_stage_stale(tmp_path, capsys, kit,
                                                               monkeypatch):
    from wacor.core import leftout
    run = _finished_run(tmp_path / "r")
    changed = tmp_path / "LEFT_OUT.toml"
    changed.write_text(leftout.LEFT_OUT_PATH.read_text() + LISTED)
    monkeypatch.setattr(leftout, "LEFT_OUT_PATH", changed)
    assert cli.main(["mc", "--config", "ci", "--run", str(run)]) == 0
    assert "LEFT_OUT.toml lists other cells" in capsys.readouterr().err
    marks = {st: (run / m).exists() for st, (_, m) in cli.STAGES.items()}
    assert marks["char"] and not marks["liberty"] and not marks["signoff"]
    # the same list as the stage used: nothing is marked
    _liberty_records(run, leftout.load(changed))
    for stage in ("liberty", "signoff"):
        (run / stage / "done.json").write_text("{}")
    assert cli.main(["mc", "--config", "ci", "--run", str(run)]) == 0
    assert all((run / m).exists() for _, m in cli.STAGES.values())


# ---------------------------------------------------------------- issue 28 item 2
def _spec_copy(tmp_path, edit=None):
    import shutil
    spec = tmp_path / "spec"
    shutil.copytree(cli.SPEC_DIR, spec)
    if edit:
        name, old, new = edit
        text = (spec / name).read_text()
        assert old in text
        (spec / name).write_text(text.replace(old, new, 1))
    return spec


@pytest.mark.parametrize("edit, first", [
    (("accuracy.toml", "rel_tol = 0.10             # 10 %", "rel_tol = 0.11"), "signoff"),
    (("accuracy.toml", "rel_tol = 0.10             # 10 %", "rel_tol = 0.09"), "signoff"),
    (("accuracy.toml", "abs_tol_ns = 0.002", "abs_tol_ns = 0.0025"), "char"),
    (("accuracy.toml", "abs_tol_ns = 0.002", "abs_tol_ns = 0.0015"), "char"),
    (("accuracy.toml", "vt_tol_v = 0.002", "vt_tol_v = 0.003"), "fit"),
])
def test_a_changed_limit_makes_the_stage_that_reads_it_stale(tmp_path, capsys, kit,
                                                             monkeypatch, edit, first):
    """A limit loosened or tightened: the first stage that reads it and every later one
    are stale; the stages before keep their results. The same spec: nothing is marked."""
    run = _finished_run(tmp_path / "r")
    monkeypatch.setattr(cli, "SPEC_DIR", _spec_copy(tmp_path / "same"))
    for st in cli.SPEC_READS:
        cli._record_spec(run, st, cli.spec_digests())
    assert cli.main(["mc", "--config", "ci", "--run", str(run)]) == 0
    assert all((run / m).exists() for _, m in cli.STAGES.values())
    monkeypatch.setattr(cli, "SPEC_DIR", _spec_copy(tmp_path / "changed", edit))
    assert cli.main(["mc", "--config", "ci", "--run", str(run)]) == 0
    assert f"spec/ differs from what {first} was judged by" in capsys.readouterr().err
    marks = {st: (run / m).exists() for st, (_, m) in cli.STAGES.items()}
    at = cli.ORDER.index(first)
    assert all(marks[st] for st in cli.ORDER[:at]), marks
    assert not any(marks[st] for st in cli.ORDER[at:]), marks


def test_a_stage_without_a_record_of_its_spec_is_stale(tmp_path, capsys, kit):
    run = _finished_run(tmp_path / "r", spec=False)
    assert cli.main(["mc", "--config", "ci", "--run", str(run)]) == 0
    assert "spec/ differs from what fit was judged by" in capsys.readouterr().err
    assert (run / "corners" / "corners.json").exists()
    assert not (run / "fit" / "fit.json").exists()


def test_a_spec_that_is_no_toml_is_one_line_and_touches_nothing(tmp_path, capsys, kit,
                                                                  monkeypatch):
    run = _finished_run(tmp_path / "r")
    spec = _spec_copy(tmp_path)
    (spec / "signoff.toml").write_text("[units\n")
    monkeypatch.setattr(cli, "SPEC_DIR", spec)
    before = sorted(p for p in run.rglob("*"))
    assert cli.main(["mc", "--config", "ci", "--run", str(run)]) == errors.EXIT_BAD_INPUT
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "signoff.toml cannot be read as TOML" in err[0]
    assert sorted(p for p in run.rglob("*")) == before
