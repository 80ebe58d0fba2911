"""One runner for every external tool (ngspice, OpenSTA, Yosys, OpenROAD, Magic).

The tool writes its stdout straight into `log_path` while it runs, and its stderr into
a sibling file `<log>.stderr` that is appended to the log (and removed) when the tool
stops. So the log is there, as far as the tool got, even when the tool hangs, and the
finished log and `ToolRun.text` are exactly what `capture_output=True` used to give:
stdout followed by stderr. (The two streams are kept apart rather than merged with
stderr=STDOUT because a tool's stdout is block-buffered when it goes to a file, so an
unbuffered stderr line could land in the middle of a stdout line the callers parse.)

The tool runs in its own session (start_new_session), stdin from /dev/null. The
timeout is a hang guard only, never a work limit: when it runs out the whole process
group is killed and the run comes back with `timed_out` set; the caller raises its own
error, naming the last thing the log shows (`hang_detail`, or the caller's own step
markers in `text`). A missing executable raises FileNotFoundError, as subprocess does.

The child is reaped here with os.wait4, which gives that child's own CPU seconds
(`core_s`, user + sys): the process's RUSAGE_CHILDREN is shared by every thread, so it
cannot tell one run from another run at the same time in another thread. (Its
ru_maxrss is not the tool's memory: Linux counts the forking process's resident set
before the exec in it.)
"""
from __future__ import annotations

import os
import signal
import subprocess
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class ToolRun:
    cmd: tuple[str, ...]
    log_path: Path
    returncode: int       # negative: killed by that signal (-9 after a timeout)
    text: str             # stdout then stderr, as the log holds them
    timed_out: bool
    seconds: float
    core_s: float = 0.0   # the child's own CPU seconds, user + sys (its reaped children too)

    def lines(self) -> list[str]:
        return self.text.strip().splitlines()

    def tail(self, n: int = 8) -> str:
        """The last n lines of output, joined with ' | '."""
        return " | ".join(self.lines()[-n:])

    def hang_detail(self) -> str:
        """'hung (no answer) ...' naming the wall time, the last line the tool printed
        and the log."""
        last = self.lines()[-1:] or ["(no output)"]
        return (f"hung (no answer) for {self.seconds:.0f} s; last output line: "
                f"{last[0].strip()!r} (log {self.log_path})")


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.wait()


def _wait(proc: subprocess.Popen, timeout_s: float | None, on_exit=None
          ) -> tuple[bool, float]:
    """Wait for proc and reap it (os.wait4: its own rusage); at timeout_s kill its
    process group. on_exit() runs once it has exited, before it is reaped (its pid is
    still ours). Returns (timed_out, core_s) and sets proc.returncode."""
    guard = threading.Lock()
    state = {"exited": False, "timed_out": False}

    def on_timeout():
        with guard:   # never after the exit is seen: the pid may then be reused
            if not state["exited"]:
                state["timed_out"] = True
                try:
                    os.killpg(proc.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
    timer = threading.Timer(timeout_s, on_timeout) if timeout_s is not None else None
    if timer:
        timer.daemon = True
        timer.start()
    reaped = False
    try:
        # exited, not yet reaped: the pid stays ours until wait4 below
        os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOWAIT)
        with guard:
            state["exited"] = True
        if on_exit is not None:
            on_exit()
        _, status, ru = os.wait4(proc.pid, 0)
        reaped = True
    finally:
        if timer:
            timer.cancel()
        if not reaped:          # interrupted while waiting
            _kill_group(proc)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return state["timed_out"], ru.ru_utime + ru.ru_stime


# At most this many tools running at once in the process (`slots`; None: no limit):
# sign-off runs its checks' pools side by side (both libraries, every corner), and more
# tools than cores at once cost CPU (measured, default job's sign-off: 3,929 core-s with
# up to 80 ngspice at once on 8 cores against 3,475 with 16)
_slots: threading.BoundedSemaphore | None = None


@contextmanager
def slots(n: int):
    """Inside the block at most n tools run at once, whichever thread starts them; a
    run waits for a free slot before its process starts (its timeout from then)."""
    global _slots
    old, _slots = _slots, threading.BoundedSemaphore(max(1, n))
    try:
        yield
    finally:
        _slots = old


# Stopping (a first Ctrl-C or SIGTERM, wacor.cli): every tool running is killed and no
# other starts; a run that was or would be started raises KeyboardInterrupt in its own
# thread, so every pool drains at once (what finished before stays on disk). A tool is
# in _running from its start until it has exited and before it is reaped, so stop_all
# never signals a reaped pid.
_stop = threading.Event()
_running: set[subprocess.Popen] = set()
_running_lock = threading.Lock()


def stop_all() -> None:
    """Kill every tool this process is running (its process group) and start no other
    until clear_stop()."""
    with _running_lock:
        _stop.set()
        for proc in _running:
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass


_signalled = [False]      # a stop signal has come (set in the handler, no lock taken)


def stop_from_signal() -> bool:
    """For a signal handler: stop_all in a thread of its own, so that the handler never
    waits for a lock (the interrupted thread may hold one, or be inside another stop:
    a second Ctrl-C while the first is handled once hung here on _running_lock).
    Returns whether this is the first stop signal since clear_stop()."""
    first = not _signalled[0]
    _signalled[0] = True
    if first:     # a later signal: every tool is killed and none starts (stopping())
        threading.Thread(target=stop_all, name="wacor-stop", daemon=True).start()
    return first


def stopping() -> bool:
    return _stop.is_set() or _signalled[0]


def clear_stop() -> None:
    """Tools may start again (a command's start: wacor.cli.main)."""
    _signalled[0] = False
    _stop.clear()


def run_logged(cmd: list[str], cwd: Path, log_path: Path | str, env: dict | None = None,
               timeout_s: float | None = None) -> ToolRun:
    """Run cmd in cwd, streaming its output into log_path (relative to cwd if not
    absolute); wait at most timeout_s (None: no limit), then kill its process group.
    Inside `slots(n)` it first waits for one of the n slots. After stop_all() it
    raises KeyboardInterrupt instead of starting, and when it was killed by it."""
    gate = _slots
    if gate is None:
        return _run_logged(cmd, cwd, log_path, env, timeout_s)
    with gate:
        return _run_logged(cmd, cwd, log_path, env, timeout_s)


def _run_logged(cmd: list[str], cwd: Path, log_path: Path | str, env: dict | None,
                timeout_s: float | None) -> ToolRun:
    cwd = Path(cwd)
    log = cwd / log_path
    log.parent.mkdir(parents=True, exist_ok=True)
    err = log.with_name(log.name + ".stderr")
    t0 = time.monotonic()
    with open(log, "wb") as out_f, open(err, "wb") as err_f:
        stopped = False
        try:
            with _running_lock:
                stopped = stopping()
                if stopped:
                    raise KeyboardInterrupt
                proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                        stdout=out_f, stderr=err_f, start_new_session=True)
                _running.add(proc)
        except BaseException:
            err_f.close()
            err.unlink()
            if stopped:              # never started: no log of it either
                out_f.close()
                log.unlink()
            raise

        def exited():
            with _running_lock:
                _running.discard(proc)
        try:
            timed_out, core_s = _wait(proc, timeout_s, exited)
        finally:
            exited()
    if stopping():            # killed by stop_all, or finished as it came: not used
        raise KeyboardInterrupt
    seconds = time.monotonic() - t0
    with open(log, "ab") as out_f:
        out_f.write(err.read_bytes())
    err.unlink()
    text = log.read_text(errors="replace")
    return ToolRun(cmd=tuple(cmd), log_path=log, returncode=proc.returncode, text=text,
                   timed_out=timed_out, seconds=seconds, core_s=core_s)
