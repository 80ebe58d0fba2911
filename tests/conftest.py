"""Shared fixtures. `ci_run` runs the whole pipeline once per test session on CI's
fixed sample (wacor/configs/ci.toml) into runs/ci; a finished stage is kept, and
scripts/test.sh clears runs/ci under CI so models are written afresh there."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))  # tests/cases as a package


@pytest.fixture(scope="session")
def ci_run() -> Path:
    from wacor import cli

    run_dir = ROOT / "runs" / "ci"
    rc = cli.main(["run", "--config", "ci", "--run", str(run_dir)])
    assert rc == 0, f"wacor run --config ci failed (exit {rc}); see {run_dir}/signoff/report.md"
    return run_dir
