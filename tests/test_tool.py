"""The shared tool runner (wacor/core/tool.py): output streams into the log while the tool
runs, a hang is cut by killing the tool's process group and named by the last thing
the log shows, a non-zero exit names the log, and every tool kind leaves its log."""
from __future__ import annotations

import os
import re
import threading
import time
from pathlib import Path

import pytest

from wacor.signoff.tools import pnr
from wacor.signoff import pathrecords
from wacor.signoff.tools import sta, synth
from wacor.core import spice, tool
from wacor.core.tool import run_logged


def _gone(pid: int) -> bool:
    """The process is gone (or a zombie nobody has reaped yet: dead all the same)."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return True
    return stat.rsplit(")", 1)[1].split()[0] == "Z"


# ------------------------------------------------------------------ the runner itself
def test_log_streams_while_the_tool_runs(tmp_path):
    log = tmp_path / "t.log"
    seen: list[str] = []
    result = {}
    th = threading.Thread(target=lambda: result.update(run=run_logged(
        ["sh", "-c", "echo step one; sleep 2; echo two"], tmp_path, "t.log", timeout_s=60)))
    th.start()
    t_end = time.monotonic() + 10
    while th.is_alive() and time.monotonic() < t_end:
        if log.exists() and "step one" in log.read_text():
            seen.append(log.read_text())
            break
        time.sleep(0.05)
    alive_when_seen = th.is_alive()
    th.join()
    assert seen == ["step one\n"] and alive_when_seen  # in the log before the tool ended
    run = result["run"]
    assert (run.returncode, run.timed_out, run.text) == (0, False, "step one\ntwo\n")
    assert log.read_text() == "step one\ntwo\n" and 2.0 <= run.seconds < 10


def test_timeout_kills_the_group_and_names_the_last_line(tmp_path):
    t0 = time.monotonic()
    run = run_logged(["sh", "-c", "echo step one; sleep 30 & echo $! > child.pid; wait; "
                      "echo two"], tmp_path, "t.log", timeout_s=1.0)
    assert time.monotonic() - t0 < 10
    assert run.timed_out and run.returncode == -9
    assert run.text == "step one\n" == (tmp_path / "t.log").read_text()
    assert 1.0 <= run.seconds < 10
    detail = run.hang_detail()
    assert re.match(r"hung \(no answer\) for \d+ s; last output line: 'step one' \(log ", detail)
    assert str(tmp_path / "t.log") in detail
    # the sleep the shell started was in the tool's process group: killed with it. SIGKILL
    # is delivered asynchronously, so on a busy host the child may take a moment to die
    child_pid = int((tmp_path / "child.pid").read_text())
    t_end = time.monotonic() + 5
    while not _gone(child_pid) and time.monotonic() < t_end:
        time.sleep(0.05)
    assert _gone(child_pid)


def test_stdout_then_stderr_exactly_as_captured_before(tmp_path):
    run = run_logged(["sh", "-c", "echo out1; echo err1 >&2; echo out2; exit 3"],
                     tmp_path, tmp_path / "sub" / "x.log")
    assert run.returncode == 3 and not run.timed_out
    assert run.text == "out1\nout2\nerr1\n" == (tmp_path / "sub" / "x.log").read_text()
    assert sorted(p.name for p in (tmp_path / "sub").iterdir()) == ["x.log"]
    assert run.tail(2) == "out2 | err1"


def test_missing_executable_raises_and_leaves_no_stderr_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_logged(["wacor-no-such-tool"], tmp_path, "n.log")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["n.log"]


# ------------------------------------------------------------------ OpenROAD's step
def _fake_openroad(tmp_path: Path, monkeypatch, tail: str) -> dict:
    """An `openroad` on PATH that prints the flow's step markers and then runs `tail`;
    the inputs place_and_route checks exist (contents do not matter to the fake)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "openroad"
    exe.write_text("#!/bin/sh\necho 'WACOR_STEP read 1'\necho 'WACOR_STEP route 2'\n"
                   f"echo 'WACOR_STEP extract 3'\n{tail}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    plat = tmp_path / "platform"
    for p in pnr.platform_lefs(plat):
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text("")
    files = {k: tmp_path / n for k, n in (("liberty", "x.lib"), ("rc_rules", "x.rules"),
                                          ("sdc", "x.sdc"))}
    for p in files.values():
        p.write_text("")
    # the smallest text pnr.check_rcx_rules accepts: the fake tool never reads it
    files["rc_rules"].write_text(f"{pnr.RCX_HEADER}\nLayerCount 1\nDensityModel 0\n"
                                 f"END DensityModel 0\n")
    return dict(out_dir=tmp_path / "pnr", design=pathrecords.PathDesign(), flow=pathrecords.FlowParams(),
                platform=plat, **files)


def test_openroad_hang_names_the_step_from_the_streamed_log(tmp_path, monkeypatch):
    args = _fake_openroad(tmp_path, monkeypatch, "sleep 30")
    orig = pnr._run_tool
    monkeypatch.setattr(pnr, "_run_tool", lambda *a, **k: orig(*a, **{**k, "timeout_s": 1.0}))
    with pytest.raises(pathrecords.PathCheckError) as exc:
        pnr.place_and_route(**args)
    assert exc.value.tool == "OpenROAD" and exc.value.step == "extract"
    assert re.search(r"hung \(no answer\) for \d+ s; last output line: 'WACOR_STEP extract 3'",
                     str(exc.value))
    assert (args["out_dir"] / "openroad.log").read_text().endswith("WACOR_STEP extract 3\n")


def test_openroad_nonzero_exit_names_step_and_log(tmp_path, monkeypatch):
    args = _fake_openroad(tmp_path, monkeypatch, "echo '[ERROR RCX-0000] bad rules' >&2; exit 1")
    with pytest.raises(pathrecords.PathCheckError) as exc:
        pnr.place_and_route(**args)
    log = args["out_dir"] / "openroad.log"
    assert exc.value.step == "extract"
    assert f"exit code 1 (log {log}): " in str(exc.value)
    assert str(exc.value).endswith("WACOR_STEP extract 3 | [ERROR RCX-0000] bad rules")
    assert log.read_text().endswith("WACOR_STEP extract 3\n[ERROR RCX-0000] bad rules\n")


# ------------------------------------------------------------------ every tool kind
def test_ngspice_log(tmp_path):
    deck = tmp_path / "div.sp"
    deck.write_text("* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\n"
                    "let vb = v(b)\necho wacor_vb = $&vb\n.endc\n.end\n")
    out = spice.run_ngspice(deck, "divider")
    log = tmp_path / "div.out.txt"
    assert log.read_text() == out
    assert "wacor_vb = 1.2" in out
    assert not (tmp_path / "div.out.txt.stderr").exists()


def test_ngspice_failure_names_deck_and_exit(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nv1 a 0 1\nx1 a 0 nosuchsubckt\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError) as exc:
        spice.run_ngspice(deck, "bad point")
    assert exc.value.point == "bad point" and exc.value.deck == str(deck)
    assert "nosuchsubckt" in (tmp_path / "bad.out.txt").read_text()


def test_sta_log(tmp_path):
    script = tmp_path / "hello.tcl"
    script.write_text('puts "wacor sta x=$x"\n')
    run = sta.run_script(script, {"x": 7}, tmp_path / "w")
    assert "wacor sta x=7" in run.output
    assert (tmp_path / "w" / "sta.log").read_text() == run.output


def test_sta_nonzero_exit_keeps_its_message(tmp_path):
    script = tmp_path / "die.tcl"
    script.write_text('puts "about to stop"\nexit 3\n')
    with pytest.raises(sta.StaError, match=r"^OpenSTA die\.tcl: exit code 3: about to stop$"):
        sta.run_script(script, {}, tmp_path / "w")
    assert (tmp_path / "w" / "sta.log").read_text() == "about to stop\n"


def test_yosys_log(tmp_path, monkeypatch):
    ydir = tmp_path / "yosys"
    ydir.mkdir()
    (ydir / "tiny.tcl").write_text("yosys read_verilog $design\nyosys hierarchy -top $top\n"
                                   "yosys stat\nputs \"wacor yosys done\"\n")
    (tmp_path / "t.v").write_text("module t(input a, output y); assign y = ~a; endmodule\n")
    monkeypatch.setattr(synth, "YOSYS_DIR", ydir)
    log = synth.run_yosys("tiny", {"design": str(tmp_path / "t.v"), "top": "t"}, tmp_path / "w")
    assert (tmp_path / "w" / "tiny.log").read_text() == log
    assert "wacor yosys done" in log and re.search(r"^\s+1 cells$", log, re.M)


def test_openroad_log(tmp_path):
    (tmp_path / "hi.tcl").write_text('puts "WACOR_STEP hello 1"\n')
    out = pnr._run_tool(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                        "hi.tcl"], tmp_path, "OpenROAD", tmp_path / "hi.tcl", "hello", "or.log")
    assert "WACOR_STEP hello 1" in out and (tmp_path / "or.log").read_text() == out


def test_magic_log(kit, tmp_path):
    from wacor.char import extract
    script = tmp_path / "m.tcl"
    script.write_text('puts "wacor-extract-done"\nquit -noprompt\n')
    out = extract.run_magic(kit, script, timeout_s=120)
    assert "wacor-extract-done" in out and (tmp_path / "magic.log").read_text() == out


@pytest.mark.parametrize("n", [1, 2])
def test_slots_hold_the_tools_running_at_once_to_n(tmp_path, n):
    """tool.slots(n): six runs started from six threads at once, each recording its
    start and end in one file; never more than n between a start and its end, and with
    n = 2 two of them overlapped (the limit, not a lock of one)."""
    from concurrent.futures import ThreadPoolExecutor
    mark = tmp_path / "marks"
    cmd = ["sh", "-c", f"echo + >> {mark}; sleep 0.2; echo - >> {mark}"]
    with tool.slots(n), ThreadPoolExecutor(max_workers=6) as pool:
        runs = list(pool.map(lambda k: tool.run_logged(cmd, tmp_path, f"r{k}.log"), range(6)))
    assert all(r.returncode == 0 for r in runs)
    level, most = 0, 0
    for line in mark.read_text().split():
        level += 1 if line == "+" else -1
        most = max(most, level)
    assert most == n
    # outside the block: no limit
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=4) as pool:
        list(pool.map(lambda k: tool.run_logged(["sleep", "0.3"], tmp_path, f"s{k}.log"),
                      range(4)))
    assert time.monotonic() - t0 < 1.0


def test_stop_all_kills_every_running_tool_and_starts_none_after(tmp_path):
    """wacor.core.tool.stop_all (a first Ctrl-C): the tools running in four threads are
    killed and each thread gets KeyboardInterrupt within a second; a run asked for
    afterwards raises at once and leaves no log; clear_stop lets tools run again."""
    from concurrent.futures import ThreadPoolExecutor
    started = threading.Barrier(5)

    def long(k):
        started.wait(timeout=30)
        return tool.run_logged(["sleep", "30"], tmp_path, f"long{k}.log")
    try:
        with ThreadPoolExecutor(max_workers=4) as pool:
            futures = [pool.submit(long, k) for k in range(4)]
            started.wait(timeout=30)
            deadline = time.monotonic() + 10
            while len(tool._running) < 4 and time.monotonic() < deadline:
                time.sleep(0.01)
            assert len(tool._running) == 4
            t0 = time.monotonic()
            tool.stop_all()
            for f in futures:
                assert isinstance(f.exception(timeout=5), KeyboardInterrupt)
            assert time.monotonic() - t0 < 1.0
        assert not tool._running
        with pytest.raises(KeyboardInterrupt):
            tool.run_logged(["true"], tmp_path, "after.log")
        assert not (tmp_path / "after.log").exists()
    finally:
        tool.clear_stop()
    assert tool.run_logged(["true"], tmp_path, "again.log").returncode == 0


def test_a_stop_signal_while_the_lock_is_held_never_waits(tmp_path):
    """The signal handler's stop (tool.stop_from_signal) in a thread that holds the
    tools' lock, as a second Ctrl-C inside the first's stop_all, or a Ctrl-C while a
    tool starts: it returns at once; the running tool is killed once the lock is
    free; no tool starts after it; clear_stop() lets tools start again."""
    tool.clear_stop()
    started = threading.Event()
    box = {}

    def long_tool():
        started.set()
        try:
            run_logged(["sleep", "30"], tmp_path, "sleep.log")
        except KeyboardInterrupt:
            box["stopped"] = True
    t = threading.Thread(target=long_tool)
    t.start()
    started.wait(5)
    time.sleep(0.3)
    t0 = time.monotonic()
    with tool._running_lock:             # as the interrupted thread may hold it
        assert tool.stop_from_signal() is True
        assert tool.stop_from_signal() is False     # a second signal: no wait either
        assert time.monotonic() - t0 < 1.0
        assert tool.stopping()
    t.join(10)
    assert not t.is_alive() and box.get("stopped")
    with pytest.raises(KeyboardInterrupt):
        run_logged(["true"], tmp_path, "true.log")
    tool.clear_stop()
    assert not tool.stopping()
    assert run_logged(["true"], tmp_path, "true.log").returncode == 0
