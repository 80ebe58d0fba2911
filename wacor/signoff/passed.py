"""The last Liberty files that passed sign-off (issue 28 item 4): nothing that passed is
lost to a run that fails. When every gate passes, the library's written files
(liberty/*.lib) are copied into liberty/passed/ with verdict.json beside them (the
sign-off report they passed, its digest, each file's sha256 and the time); a failing
sign-off copies nothing, so passed/ keeps the last files that passed, and the liberty
stage never touches it. `state` tells the summary which files in liberty/ passed and
which did not.
"""
from __future__ import annotations

import hashlib
import json
import shutil
import time
from pathlib import Path

FOLDER = "passed"
VERDICT = "verdict.json"


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def keep(lib_run: Path, report: Path) -> Path:
    """Copy lib_run/liberty/*.lib into lib_run/liberty/passed/ (replacing what was
    there) with its verdict: called only after every gate passed."""
    src = Path(lib_run) / "liberty"
    dest = src / FOLDER
    tmp = src / (FOLDER + ".new")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    files = sorted(src.glob("*.lib"))
    for p in files:
        shutil.copy2(p, tmp / p.name)
    (tmp / VERDICT).write_text(json.dumps({
        "verdict": "PASS", "report": str(report), "report_sha256": _sha(report),
        "utc": time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime()),
        "files": {p.name: _sha(p) for p in files}}, indent=1) + "\n")
    shutil.rmtree(dest, ignore_errors=True)     # the old set goes only once the new is whole
    tmp.rename(dest)
    return dest


def state(lib_run: Path) -> dict:
    """{'passed': [names in liberty/ equal to the last passing set], 'not_passed': [the
    others], 'last': verdict.json's record or None}."""
    src = Path(lib_run) / "liberty"
    try:
        last = json.loads((src / FOLDER / VERDICT).read_text())
        files = last["files"] if isinstance(last, dict) else {}
    except (OSError, ValueError, KeyError, TypeError):
        last, files = None, {}
    ok, not_ok = [], []
    for p in sorted(src.glob("*.lib")):
        (ok if files.get(p.name) == _sha(p) else not_ok).append(p.name)
    return {"passed": ok, "not_passed": not_ok, "last": last}
