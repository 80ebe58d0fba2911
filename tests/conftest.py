"""Shared fixtures. `ci_run`: the whole pipeline on CI's fixed sample
(wacor/configs/ci.toml) in runs/ci, run once by scripts/test.sh before pytest (or by the
fixture itself when pytest is run alone); a finished stage is kept, and scripts/test.sh
clears runs/ci under CI so models are written afresh there."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))  # tests/cases as a package


@pytest.fixture(scope="session")
def ci_run() -> Path:
    """runs/ci after `wacor run --config ci`. scripts/test.sh runs the pipeline once
    before pytest (the tests then run in two processes, which must not both run it) and
    passes its exit code in WACOR_CI_RUN_RC; without it the fixture runs the pipeline."""
    from wacor import cli

    run_dir = ROOT / "runs" / "ci"
    rc = os.environ.get("WACOR_CI_RUN_RC")
    rc = int(rc) if rc is not None else cli.main(["run", "--config", "ci", "--run", str(run_dir)])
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
def full_models(kit, tmp_path_factory):
    """The nominal legacy model deck (statistical parameters at their means)."""
    from wacor.stats.models import build_model_deck
    return build_model_deck(kit, tmp_path_factory.mktemp("models")).path


@pytest.fixture(scope="session")
def models(full_models):
    """The nominal legacy model deck, every bin (a module of hd cell runs overrides
    this with `hd_models`)."""
    return full_models


# Every device size of hd's seven scope cells, extracted and plain netlists (the kit's;
# tests/test_modelscope.py holds this list equal to the netlists): `hd_models` is the
# nominal deck cut to their bins, as the char stage and sign-off cut theirs.
HD_DEVICES = (("sky130_fd_pr__nfet_01v8", 0.42, 0.15), ("sky130_fd_pr__nfet_01v8", 0.64, 0.15),
              ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
              ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15),
              ("sky130_fd_pr__pfet_01v8_hvt", 0.64, 0.15),
              ("sky130_fd_pr__pfet_01v8_hvt", 0.75, 0.15),
              ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
              ("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15))


@pytest.fixture(scope="session")
def hd_models(full_models, tmp_path_factory):
    """`full_models` cut to the bins of HD_DEVICES (wacor.char.modelscope: the same
    results, 0.02 s of parse a run instead of 0.52 s), for tests of hd's scope cells."""
    from wacor.char.modelscope import scope_deck
    return scope_deck(full_models, HD_DEVICES,
                      tmp_path_factory.mktemp("hd_models") / "models.lib.sp")


# The files whose tests run ngspice for minutes (pytest --durations=60 on CI's sample at
# commit 055a965: test_path_hdll 175 s of setup, test_refflop 140 s, test_pathcheck's
# end-to-end path8 116 s, ...; later test_constraint_search 133 s and test_modelscope
# 52 s, measured alone), collected first: with `--dist loadfile` on CI's two
# workers, one of them otherwise ran the last of them alone for minutes at the end.
# The order of the files only; the tests of a file keep theirs.
SLOW_FILES_FIRST = ("test_path_hdll.py", "test_pathcheck.py", "test_refflop.py",
                    "test_reg8.py", "test_refstates.py", "test_refflop_scan.py",
                    "test_flop_scan.py", "test_char.py", "test_signoff.py",
                    "test_hdll_netlists.py", "test_modelbins_cover.py",
                    "test_constraint_search.py", "test_modelscope.py")


def pytest_collection_modifyitems(session, config, items):
    rank = {name: n for n, name in enumerate(SLOW_FILES_FIRST)}
    items.sort(key=lambda it: rank.get(Path(str(it.fspath)).name, len(rank)))
