"""Ctrl-C that stops (wacor.cli's signal handler, wacor.core.tool.stop_all): SIGINT to a
real `wacor` process during characterisation and during sign-off (there three times in
a row) ends it with exit 130 and one line saying how to resume, no traceback, and no
tool started after it but those the workers were starting as it came (a bound by count:
at most one a worker); the rerun finishes and gives what an uninterrupted run gives (the
same cells.json bytes; the same sign-off sections, each with its checks and misses).

The char case runs a small job of its own (nand3_1 and dfxtp_1 on a 3x3 subset of the
grid, extracted, tt and epFS) from CI's fitted models; the sign-off case a copy of CI's
finished run (runs/ci) without its sign-off. The seconds from the signal to the exit
are printed, not held to a bound."""
from __future__ import annotations

import json
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 2
JOB = """name = "interrupt"
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["nand3_1", "dfxtp_1"]
n_dies = 50
seed = 1
variance_threshold = 0.90
characterise = ["FS"]
netlist_kinds = ["extracted"]
plain_cells = []
grid = [0, 3, 6]
constraint_grid = [0]
workers = %d
kit_family = false
""" % WORKERS


def _logs(run: Path) -> set[Path]:
    """Every tool log the run folder holds (each ngspice run writes one of its own)."""
    return set(run.rglob("*.out.txt"))


def _wacor(*args: str) -> list[str]:
    return [sys.executable, "-m", "wacor", *args]


def _env() -> dict:
    return dict(os.environ, PYTHONPATH=str(ROOT))


def _interrupt(cmd: list[str], run: Path, after: str, seen: int, times: int = 1
               ) -> tuple[int, str, int, float]:
    """cmd started; SIGINT (`times` of them, 20 ms apart: a user pressing again) once
    `after` has been printed `seen` times on stderr; returns (exit code, stderr, tool
    logs begun after the first signal, seconds from it to the exit)."""
    proc = subprocess.Popen(cmd, cwd=ROOT, env=_env(), stdout=subprocess.DEVNULL,
                            stderr=subprocess.PIPE, text=True)
    lines, count = [], 0
    try:
        for line in proc.stderr:
            lines.append(line)
            count += after in line
            if count >= seen:
                break
        else:
            pytest.fail(f"`{after}` seen {count} times before the run ended: "
                        f"{''.join(lines[-5:])}")
        before = _logs(run)
        rest: list[str] = []       # the rest of stderr, read beside: a hung process
        reader = threading.Thread(target=lambda: rest.extend(proc.stderr), daemon=True)
        reader.start()             # must fail the test by the timeout, not hang it
        t0 = time.monotonic()
        for k in range(times):
            if k:
                time.sleep(0.02)
            if proc.poll() is None:
                proc.send_signal(signal.SIGINT)
        proc.wait(timeout=600)
        took = time.monotonic() - t0
        reader.join(60)
        lines += rest
    finally:
        if proc.poll() is None:
            proc.kill()
    return proc.returncode, "".join(lines), len(_logs(run) - before), took


def _stopped_well(rc: int, err: str, begun: int, workers: int) -> None:
    assert rc == 130, err[-2000:]
    assert err.rstrip().splitlines()[-1] == "wacor: interrupted; the same command resumes"
    assert "Traceback" not in err and "Exception ignored" not in err, err[-3000:]
    assert begun <= workers, f"{begun} tools began after the signal ({workers} workers)"


def _char_run(ci_run: Path, run: Path) -> Path:
    """A run folder holding CI's mc, corners and fit, and the small job."""
    run.mkdir(parents=True)
    for st in ("mc", "corners", "fit"):
        shutil.copytree(ci_run / st, run / st)
    shutil.copy(ci_run / "config.json", run / "config.json")
    # what fit was judged by (cli.SPEC_RECORD): without it the finished fit is stale
    shutil.copy(ci_run / "spec_read.json", run / "spec_read.json")
    job = run.parent / f"{run.name}.toml"
    job.write_text(JOB)
    return job


def _cells(run: Path) -> dict[str, bytes]:
    return {str(p.relative_to(run)): p.read_bytes()
            for p in sorted((run / "char").glob("*/*/cells.json"))}


def test_ctrl_c_during_characterisation_stops_and_the_rerun_gives_the_same_bytes(
        ci_run, tmp_path):
    whole, cut = tmp_path / "whole", tmp_path / "cut"
    job_w, job_c = _char_run(ci_run, whole), _char_run(ci_run, cut)
    ok = subprocess.run(_wacor("char", "--force", "--config", str(job_w), "--run", str(whole)),
                        cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr[-2000:]
    rc, err, begun, took = _interrupt(
        _wacor("char", "--force", "--config", str(job_c), "--run", str(cut)), cut,
        "[char] ", 4)
    print(f"char: exit {rc} {took:.2f} s after SIGINT, {begun} tool runs begun after it")
    _stopped_well(rc, err, begun, WORKERS)
    assert not (cut / "char" / "done.json").exists()
    again = subprocess.run(_wacor("char", "--config", str(job_c), "--run", str(cut)),
                           cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert again.returncode == 0, again.stderr[-2000:]
    assert "reused from an earlier run" in again.stderr
    got, want = _cells(cut), _cells(whole)
    assert got and got == want


def _verdict(run: Path) -> list:
    r = json.loads((run / "signoff" / "report.json").read_text())
    return [(name, sec.get("ok"), sec.get("checks"), sec.get("misses"))
            for name, sec in r["sections"].items()]


def test_ctrl_c_during_signoff_stops_and_the_rerun_gives_the_same_verdict(ci_run, tmp_path):
    run = tmp_path / "so"
    shutil.copytree(ci_run, run, ignore=shutil.ignore_patterns("signoff"))
    rc, err, begun, took = _interrupt(_wacor("signoff", "--run", str(run)), run,
                                      "signoff: reference_", 1, times=3)
    print(f"sign-off: exit {rc} {took:.2f} s after SIGINT, {begun} tool runs begun after it")
    # CI's job: one worker a core (workers = 0)
    _stopped_well(rc, err, begun, len(os.sched_getaffinity(0)))
    assert not (run / "signoff" / "done.json").exists()
    again = subprocess.run(_wacor("signoff", "--run", str(run)), cwd=ROOT, env=_env(),
                           capture_output=True, text=True)
    assert again.returncode == 0, again.stderr[-2000:]
    assert _verdict(run) == _verdict(ci_run)
