"""Multi-corner timing of one routed design in ONE OpenSTA session, as a user of the
corner libraries runs it: `mcmm_timing` runs `wacor/signoff/tools/sta/mcmm.tcl` through wacor/signoff/tools/sta.py's
`run_script` (any Warning/Error line fails it). OpenSTA reads each corner's Liberty and
SPEF as a corner (define_corners, read_liberty -corner, read_spef -corner), the routed
netlist, the SDC (its clock real on the design's clock port, if it has one) and the
derates wacor/signoff/sdc.py writes from the spec, and writes the worst
setup (max) and hold (min) slack over all corners with the corner that sets each to a
results file (nothing scraped from a report). Each corner is also timed alone
(wacor.signoff.timing.signoff_timing, its own script and session) and must give the same worst
slacks, so corners are not mixed. Gates: no OpenSTA warnings, setup >= 0, hold >= 0, that
agreement within timing.SLACK_AGREE_NS. A bad input or a tool failure raises McmmError
(a TimingError) naming tool, file and step. From a run folder (liberty/,
signoff/path/<corner>/):  python3 -m wacor.mcmm runs/default [--work DIR]
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from wacor.signoff import sdc, timing
from wacor.core import gates
from wacor.core.gates import GateResult
from wacor.core.records import load_stage
from wacor.core.kit import NoKit
from wacor.signoff.tools.sta import STA_DIR, StaError, run_script

SCRIPT = STA_DIR / "mcmm.tcl"
_LIB_NAME = re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)


class McmmError(timing.TimingError):
    """A bad input, or OpenSTA failed or answered something not understood."""


@dataclass
class CornerSlack:
    corner: str
    liberty: str
    spef: str
    setup_slack_ns: float
    hold_slack_ns: float
    single_setup_ns: float | None = None    # the corner timed alone (signoff_timing)
    single_hold_ns: float | None = None


@dataclass
class McmmReport(gates.GatedReport):
    top: str
    verilog: str
    sdc: str
    preamble: str
    work_dir: str
    setup_slack_ns: float
    setup_corner: str
    hold_slack_ns: float
    hold_corner: str
    corners: dict[str, CornerSlack] = field(default_factory=dict)
    gates: list[GateResult] = field(default_factory=list)

    def summary(self) -> str:
        lines = [f"multi-corner timing ({self.top}, one OpenSTA session): "
                 f"{'ok' if self.ok else 'MISS'}; worst setup slack {self.setup_slack_ns * 1e3:.3f}"
                 f" ps at {self.setup_corner}, hold {self.hold_slack_ns * 1e3:.3f} ps at "
                 f"{self.hold_corner}"]
        for c in self.corners.values():
            alone = ("" if c.single_setup_ns is None else
                     f" (alone: {c.single_setup_ns * 1e3:.3f} / {c.single_hold_ns * 1e3:.3f} ps)")
            lines.append(f"  {c.corner}: setup {c.setup_slack_ns * 1e3:.3f} ps, "
                         f"hold {c.hold_slack_ns * 1e3:.3f} ps{alone}")
        return "\n".join(lines + [f"  {g}" for g in self.misses])


def _err(step: str, detail: str, what: Path | str = SCRIPT) -> McmmError:
    tool = "OpenSTA" if what == SCRIPT else "inputs"
    return McmmError(tool, what, step, detail)


def parse_results(text: str, corners: list[str]) -> dict:
    """The results file -> {max|min: {corner: slack ns}, worst: {max|min: (ns, corner)}}.
    Checks that each corner's path slack reads its worst_slack and that the session's
    worst over all corners is the worst corner's; anything else raises McmmError."""
    out: dict = {"max": {}, "min": {}, "path": {}, "all": {}, "worst": {}, "done": False}
    arity = {"CORNER": 4, "SLACK": 4, "PATH": 6, "ALL": 3, "WORST": 4, "NOPATH": 3}
    for line in text.splitlines():
        w = timing.tcl_words(line)
        if w == ["DONE"] or w[:1] == ["CORNER"]:
            out["done"] |= w == ["DONE"]
            continue
        if len(w) < 3 or arity.get(w[0]) != len(w) or w[1] not in ("max", "min"):
            raise _err("results", f"cannot parse {line!r}")
        k, mm = w[:2]
        if k == "NOPATH":
            raise _err("find_timing_paths", f"no constrained path: {line!r} (SDC read?)")
        try:
            v = float(w[3] if k in ("SLACK", "PATH") else w[2])
        except ValueError:
            raise _err("results", f"not a number in {line!r}") from None
        if k == "SLACK":
            out[mm][w[2]] = v
        elif k == "PATH":
            out["path"][(mm, w[2])] = v / 1e-9
        else:
            out["all" if k == "ALL" else "worst"][mm] = v if k == "ALL" else (v, w[3])
    for mm in ("max", "min"):
        if (not out["done"] or set(out[mm]) != set(corners) or mm not in out["worst"]
                or mm not in out["all"] or any((mm, c) not in out["path"] for c in corners)):
            raise _err("results", "incomplete results file")
        for c, s in out[mm].items():
            if abs(out["path"][(mm, c)] - s) > timing.SLACK_AGREE_NS:
                raise _err("results", f"{c} {mm}: worst_slack {s} ns, path {out['path'][(mm, c)]}")
        best = min(out[mm].values())
        slack, corner = out["worst"][mm]
        if not (slack == best == out[mm].get(corner) and abs(out["all"][mm] - best) <= 1e-12):
            raise _err("results", f"{mm}: worst {slack} at {corner}, corners {out[mm]}, "
                       f"all corners {out['all'][mm]}")
    return out


def _check_inputs(libs: dict[str, Path], spefs: dict[str, Path], verilog: Path) -> None:
    if not libs or set(libs) != set(spefs):
        raise _err("inputs", f"need one Liberty and one SPEF per corner: Liberty for "
                   f"{sorted(libs)}, SPEF for {sorted(spefs)}", "corners")
    names: dict[str, str] = {}
    for c in libs:
        for p, what in ((libs[c], f"Liberty file of corner {c}"),
                        (spefs[c], f"SPEF file of corner {c}"), (verilog, "routed netlist")):
            if not p.is_file():
                raise _err("inputs", f"{what} does not exist", p)
        m = _LIB_NAME.search(libs[c].read_text(errors="replace")[:4000])
        if not m:
            raise _err("inputs", f"no library name in the Liberty of corner {c}", libs[c])
        if m.group(1) in names:
            raise _err("inputs", f"corners {names[m.group(1)]} and {c} both hold library "
                       f"{m.group(1)} (OpenSTA keeps one)", libs[c])
        names[m.group(1)] = c


def mcmm_timing(libs: dict[str, Path], verilog: Path, top: str, spefs: dict[str, Path], spec,
                work_dir: Path, case_analysis: dict | None = None, *,
                single_check: bool = True, clock_port: str | None = None) -> McmmReport:
    """Time `top` at every corner of `libs` (corner -> Liberty; `spefs`: corner -> SPEF)
    in one OpenSTA session; see the module doc. spec: a wacor.signoff.sdc.Spec; case_analysis:
    port -> 0/1 for side inputs; single_check: also time each corner alone (gated);
    clock_port: the clock's port (a register design), else the clock is virtual.
    Writes work_dir/<top>.sdc, preamble.tcl, results.txt, checks.txt, run.tcl, sta.log,
    report.json (and single/<corner>/ for the single-corner runs)."""
    work_dir, verilog = Path(work_dir).resolve(), Path(verilog).resolve()
    libs, spefs = ({c: Path(p).resolve() for c, p in d.items()} for d in (libs, spefs))
    _check_inputs(libs, spefs, verilog)
    corners = list(libs)
    work_dir.mkdir(parents=True, exist_ok=True)
    inputs, outputs = timing.netlist_ports(verilog, top)
    if clock_port and clock_port not in inputs:
        raise _err("inputs", f"no input port {clock_port} for the clock", verilog)
    inputs = [p for p in inputs if p != clock_port]
    case = dict(case_analysis or {})
    sdc_file = sdc.write_sdc(spec, work_dir / f"{top}.sdc", inputs, outputs,
                             clock_port=clock_port or None, case_analysis=case)
    # the derates hold for every corner; the preamble's corner/RC names are unset in Tcl
    spec_corner = next((c for c in corners if c in spec.rc), next(iter(spec.rc), ""))
    preamble = work_dir / "preamble.tcl"
    preamble.write_text(sdc.sta_preamble_text(spec, spec_corner, check_rc=False))
    results = work_dir / "results.txt"
    results.unlink(missing_ok=True)
    try:
        run = run_script(SCRIPT, {
            "corners": corners, "liberties": [str(libs[c]) for c in corners],
            "spefs": [str(spefs[c]) for c in corners], "verilog": str(verilog), "top": top,
            "sdc": str(sdc_file), "preamble": str(preamble), "out_file": str(results),
            "checks_file": str(work_dir / "checks.txt")}, work_dir)
    except StaError as exc:
        raise _err("read, derate, report", str(exc)) from None
    if not results.is_file():
        raise _err("report", f"results.txt was not written (log {work_dir / 'sta.log'})")
    res = parse_results(results.read_text(), corners)
    rep = McmmReport(
        top=top, verilog=str(verilog), sdc=str(sdc_file), preamble=str(preamble),
        work_dir=str(work_dir), setup_slack_ns=res["worst"]["max"][0],
        setup_corner=res["worst"]["max"][1], hold_slack_ns=res["worst"]["min"][0],
        hold_corner=res["worst"]["min"][1],
        corners={c: CornerSlack(c, str(libs[c]), str(spefs[c]), res["max"][c], res["min"][c])
                 for c in corners})
    where = f"{top} over {','.join(corners)}"
    rep.gates = [
        gates.zero_count(int(run.gate.value), "sta_warnings", f"{where}: one OpenSTA session"),
        gates.slack(rep.setup_slack_ns, "setup", f"{where}: worst at {rep.setup_corner}"),
        gates.slack(rep.hold_slack_ns, "hold", f"{where}: worst at {rep.hold_corner}"),
    ]
    if single_check:
        rep.gates += _single_corner_gates(rep, spec, case, work_dir / "single", spec_corner,
                                          clock_port or None)
    (work_dir / "report.json").write_text(json.dumps(dict(asdict(rep), ok=rep.ok), indent=1))
    return rep


def _single_corner_gates(rep: McmmReport, spec, case: dict, work_dir: Path,
                         spec_corner: str, clock_port: str | None) -> list[GateResult]:
    """Each corner timed alone by signoff_timing: the same worst slacks (a corner that
    is not one of the spec's takes the spec corner's preamble: only derates matter)."""
    out = []
    for c, cs in rep.corners.items():
        tr = timing.signoff_timing(Path(cs.liberty), Path(rep.verilog), rep.top, Path(cs.spef),
                                   spec, c if c in spec.rc else spec_corner, work_dir / c,
                                   case_analysis=case, clock_port=clock_port)
        cs.single_setup_ns, cs.single_hold_ns = tr.setup_slack_ns, tr.hold_slack_ns
        for kind, mine, alone in (("setup", cs.setup_slack_ns, tr.setup_slack_ns),
                                  ("hold", cs.hold_slack_ns, tr.hold_slack_ns)):
            diff = mine - alone
            out.append(GateResult(f"single_corner_{kind}",
                                  f"{rep.top} {c}: {mine:.9g} ns with all corners, "
                                  f"{alone:.9g} ns alone", diff, timing.SLACK_AGREE_NS,
                                  abs(diff) <= timing.SLACK_AGREE_NS))
    return out


# ------------------------------------------------------------------ a run folder
def run_inputs(run_dir: Path) -> dict:
    """From a run folder: every Liberty in liberty/ as a corner (the name between '__'
    and the next '_'), its routed path's SPEF, the routed netlist (the same for every
    corner), top, case analysis and clock port ("" in reports written before register
    designs: a virtual clock) from signoff/path/<corner>/report.json."""
    run_dir = Path(run_dir)
    libs = {p.stem.split("__", 1)[1].split("_", 1)[0]: p
            for p in sorted((run_dir / "liberty").glob("*__*.lib"))}
    if not libs:
        raise _err("inputs", "no Liberty files", run_dir / "liberty")
    spefs, netlists, seen = {}, {}, set()
    for c in libs:
        rj = run_dir / "signoff" / "path" / c / "report.json"
        if not rj.is_file():
            raise _err("inputs", f"no routed path for corner {c}", rj)
        r = load_stage(rj, dict, "signoff", run_dir)
        pnr = rj.parent / "pnr"
        spefs[c], netlists[c] = pnr / f"{r['top']}.spef", pnr / f"{r['top']}_routed.v"
        seen.add((r["top"], json.dumps(r["case_analysis"], sort_keys=True),
                  r.get("clock_port", "")))
    texts = {c: v.read_text() if v.is_file() else None for c, v in netlists.items()}
    if len(seen) != 1 or len(set(texts.values())) != 1 or None in texts.values():
        raise _err("inputs", "the corners' routed netlists, tops, case analyses or clock ports differ "
                   f"or are missing: {sorted(netlists.values())}", run_dir / "signoff" / "path")
    top, case, clock_port = seen.pop()
    return {"libs": libs, "verilog": netlists[next(iter(libs))], "top": top,
            "spefs": spefs, "case_analysis": json.loads(case), "clock_port": clock_port}


def main(argv: list[str] | None = None) -> int:
    """python3 -m wacor.mcmm RUN_DIR [--work DIR]: exit 0 ok, 1 a gate missed, 2 error."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) not in (1, 3) or (len(argv) == 3 and argv[1] != "--work"):
        print(f"usage: {main.__doc__.split(':')[0]}", file=sys.stderr)
        return 2
    work = Path(argv[2]) if len(argv) == 3 else Path(argv[0]) / "signoff" / "mcmm"
    try:
        rep = mcmm_timing(**run_inputs(Path(argv[0])), spec=sdc.load_spec(), work_dir=work)
    except (timing.TimingError, sdc.SpecError, NoKit) as exc:
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2
    print(rep.summary())
    return 0 if rep.ok else 1


if __name__ == "__main__":
    sys.exit(main())
