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


@pytest.fixture(scope="session")
def kit():
    """The installed sky130A kit; a machine without it reports `nokit`, the only
    reason a test may skip."""
    from wacor.core.kit import NoKit, open_kit
    try:
        return open_kit("sky130A")
    except NoKit as exc:
        pytest.skip(f"nokit: {exc}")


@pytest.fixture(scope="session")
def kitlib(kit):
    """The kit's hd tt Liberty: header and the two cells of issue #2."""
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
    lib = "sky130_fd_sc_hd"
    return read_kit_library(kit_liberty_path(kit, lib), [f"{lib}__nand3_1", f"{lib}__inv_8"])


@pytest.fixture(scope="session")
def models(kit, tmp_path_factory):
    """The nominal legacy model deck (statistical parameters at their means)."""
    from wacor.stats.models import build_model_deck
    return build_model_deck(kit, tmp_path_factory.mktemp("models")).path
