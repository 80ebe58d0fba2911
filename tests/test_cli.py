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
    from wacor.core.config import load_config, save_config

    run = tmp_path / "r"
    save_config(load_config("ci"), run)
    for stage, (_, mark) in cli.STAGES.items():
        (run / mark).parent.mkdir(parents=True, exist_ok=True)
        (run / mark).write_text("{}")

    class Dummy:
        @staticmethod
        def run(cfg, run_dir):
            return None
    monkeypatch.setattr(cli.importlib, "import_module", lambda name: Dummy)
    cli.run_stage("fit", run, force=True)
    marks = {st: (run / m).exists() for st, (_, m) in cli.STAGES.items()}
    assert marks["mc"] and marks["corners"] and marks["fit"]
    assert not any(marks[st] for st in ("char", "liberty", "signoff"))
