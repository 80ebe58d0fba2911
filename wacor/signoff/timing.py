"""Derated sign-off timing of a routed design: the spec's derates and limits applied.

`signoff_timing` runs `wacor/signoff/tools/sta/signoff_timing.tcl` through wacor/signoff/tools/sta.py's
`run_script` (any Warning/Error line or a non-zero exit fails the run): OpenSTA reads
the Liberty, the routed netlist, its SPEF, the SDC that wacor/signoff/sdc.py writes from the
spec (clock, I/O delays, input transition, load, case analysis, set_max_transition,
set_max_capacitance) and the preamble wacor/signoff/sdc.py writes from the spec
(set_timing_derate -early/-late), then reports

* the worst setup (max) and hold (min) slack, and the worst path of each, point by
  point (OpenSTA's Tcl API, seconds, read from a results file: nothing is scraped
  from a formatted report);
* every pin's max_slew and max_capacitance check (report_check_types -max_count
  <all> -digits 9): a violator is a pin whose slack is below zero, compared exactly.
  OpenSTA's own count and -violators list use its fuzzy compare, which calls a slack
  within 1e-15 in SI units (1 fF, 1 fs) of zero met: they are recorded and must be a
  subset of ours (and agree with each other), but the gate does not lean on them;
* the same two paths again after unset_timing_derate, so the derates' effect is
  measured: the derated / underated data-path delay (endpoint arrival minus the
  startpoint's, which is the SDC input delay and is not derated) must equal the spec's
  late derate on the setup path and its early derate on the hold path. Cell and net
  increments are kept apart (`cell_delay_ns`, `net_delay_ns`) so each can be shown
  to scale.

* registers: how many there are, how many no clock of the SDC reaches (a clock port
  timed with a virtual clock leaves its flops untimed: gated when there are
  registers), and the worst register-to-register setup and hold paths (launch clock
  pin to capture data pin, derated; recorded beside the worst slacks, which are gated
  and can only be lower). A register design passes `clock_port`: the SDC's clock is
  then real on it, with the spec's input transition, and propagated.

Gates (TimingReport.gates): no OpenSTA warnings, setup slack >= 0, hold slack >= 0,
zero max_slew and zero max_capacitance violators, derate ratios within
gates.DERATE_RATIO_TOL (and, with registers, none unclocked). Misses are listed, never raised; a tool failure raises
TimingError naming the tool, the script and the step.

For the routed sign-off path, wacor.pathcheck's PathReport names the inputs:
    signoff_timing(liberty, Path(pr.routed_verilog), pr.top, Path(pr.spef), spec,
                   pr.corner, work_dir, case_analysis=pr.case_analysis,
                   clock_port=pr.clock_port or None)
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from wacor.signoff import sdc
from wacor.core import gates
from wacor.core.gates import GateResult
from wacor.core.records import finite_json
from wacor.signoff.tools.sta import STA_DIR, StaError, run_script
from wacor.core.errors import StepFailure

SCRIPT = STA_DIR / "signoff_timing.tcl"
SLACK_AGREE_NS = 1e-6      # worst_slack (ns) and the path end's slack (s) read the same number
# the listing's worst check slack (9 digits) is the API's: the listing's last digit, or
# two ulps of OpenSTA's 32-bit float (2 x 2^-23 of the value), the larger: CI's job at
# 3f3b8f9 listed 1.28992188 where the API gave 1.2899219989776611 (one float ulp)
LISTED_WORST_TOL = 1e-8
LISTED_WORST_REL = 2.0 * 2.0 ** -23


def listed_worst_tol(slack_ns: float) -> float:
    return max(LISTED_WORST_TOL, LISTED_WORST_REL * abs(slack_ns))
REG_TAGS = ("reg2reg_max", "reg2reg_min")   # the worst register-to-register paths
# a report_check_types row's slack is its limit - value to 1.5 units of its last printed
# digit, or CHECK_ROW_REL_TOL of the larger of the two (OpenSTA keeps 32-bit floats)
CHECK_ROW_DIGITS_TOL = 1.5
CHECK_ROW_REL_TOL = 1e-6


class TimingError(StepFailure):
    """A tool failed or answered something not understood: names tool, script, step."""


@dataclass
class PathPoint:
    pin: str
    edge: str                      # rise / fall
    arrival_ns: float              # with the spec's derates
    arrival_underated_ns: float    # after unset_timing_derate
    kind: str                      # start | cell | net (the arc INTO this point)


@dataclass
class TimedPath:
    """The worst path of one check (setup: max, hold: min), derated and underated."""
    check: str                     # setup / hold
    startpoint: str
    endpoint: str
    slack_ns: float
    arrival_ns: float
    required_ns: float
    slack_underated_ns: float
    arrival_underated_ns: float
    points: list[PathPoint] = field(default_factory=list)

    def _sum(self, kind: str, underated: bool) -> float:
        pts = self.points
        key = "arrival_underated_ns" if underated else "arrival_ns"
        return sum(getattr(b, key) - getattr(a, key)
                   for a, b in zip(pts, pts[1:]) if b.kind == kind)

    @property
    def cell_delay_ns(self) -> float:
        return self._sum("cell", False)

    @property
    def cell_delay_underated_ns(self) -> float:
        return self._sum("cell", True)

    @property
    def net_delay_ns(self) -> float:
        return self._sum("net", False)

    @property
    def net_delay_underated_ns(self) -> float:
        return self._sum("net", True)

    @property
    def delay_ns(self) -> float:
        """Data-path delay: endpoint arrival minus the startpoint's (the input delay)."""
        return self.points[-1].arrival_ns - self.points[0].arrival_ns

    @property
    def delay_underated_ns(self) -> float:
        return self.points[-1].arrival_underated_ns - self.points[0].arrival_underated_ns

    @property
    def ratio(self) -> float:
        """Derated / underated data-path delay."""
        d = self.delay_underated_ns
        return self.delay_ns / d if d > 0 else math.nan


@dataclass
class LimitCheck:
    """One pin's max_slew or max_capacitance check (ns or pF, 9 digits)."""
    check: str                     # max_slew / max_capacitance
    pin: str
    limit: float
    value: float
    slack: float                   # limit - value

    @property
    def violated(self) -> bool:
        return self.slack < 0.0



@dataclass
class RegPath:
    """The worst register-to-register path of one check, derated (the spec's
    derates): launch clock pin to capture data pin, each point's arrival."""
    check: str                     # setup / hold
    startpoint: str
    endpoint: str
    slack_ns: float
    arrival_ns: float
    required_ns: float
    points: list[tuple[str, str, float]] = field(default_factory=list)  # pin, edge, ns


@dataclass
class TimingReport(gates.GatedReport):
    corner: str
    top: str
    liberty: str
    verilog: str
    spef: str
    sdc: str
    preamble: str
    work_dir: str
    derate_early: float
    derate_late: float
    max_transition_ns: float
    max_capacitance_pf: float
    clock_period_ns: float
    setup_slack_ns: float
    hold_slack_ns: float
    setup: TimedPath
    hold: TimedPath
    violation_counts: dict[str, int]                 # slack < 0 exactly (gated)
    sta_violation_counts: dict[str, int]             # OpenSTA's (fuzzy) counts, recorded
    limit_checks: list[LimitCheck] = field(default_factory=list)   # every checked pin
    violators: list[LimitCheck] = field(default_factory=list)      # slack < 0
    sta_violators: list[LimitCheck] = field(default_factory=list)  # OpenSTA's -violators
    worst_slew_ns: float = math.nan                  # the largest slew checked (limit - slack)
    worst_slew_limit_ns: float = math.nan
    worst_capacitance_pf: float = math.nan           # the largest load checked
    worst_capacitance_limit_pf: float = math.nan
    # registers: how many, how many no clock of the SDC reaches (gated when there are
    # registers), and the worst register-to-register setup and hold paths (recorded:
    # the worst slacks above are gated and can only be lower)
    registers: int = 0
    unclocked_registers: int = 0
    reg2reg_setup: RegPath | None = None
    reg2reg_hold: RegPath | None = None
    gates: list[GateResult] = field(default_factory=list)

    @property
    def late_ratio(self) -> float:
        return self.setup.ratio

    @property
    def early_ratio(self) -> float:
        return self.hold.ratio

    def to_json(self) -> dict:
        d = asdict(self)
        d["ok"] = self.ok
        d["late_ratio"], d["early_ratio"] = self.late_ratio, self.early_ratio
        for k in ("setup", "hold"):
            p = getattr(self, k)
            d[k].update(delay_ns=p.delay_ns, delay_underated_ns=p.delay_underated_ns,
                        cell_delay_ns=p.cell_delay_ns,
                        cell_delay_underated_ns=p.cell_delay_underated_ns,
                        net_delay_ns=p.net_delay_ns,
                        net_delay_underated_ns=p.net_delay_underated_ns, ratio=p.ratio)
        return finite_json(d)

    def summary(self) -> str:
        s, h = self.setup, self.hold
        lines = [
            f"sign-off timing, corner {self.corner} ({self.top}): {'ok' if self.ok else 'MISS'}",
            f"  derates early {self.derate_early:g} late {self.derate_late:g}; clock "
            f"{self.clock_period_ns:g} ns; limits max_transition {self.max_transition_ns:g} ns, "
            f"max_capacitance {self.max_capacitance_pf:g} pF",
            f"  setup slack {self.setup_slack_ns * 1e3:.3f} ps ({s.startpoint}->{s.endpoint}, "
            f"arrival {s.arrival_ns * 1e3:.3f} ps, underated {s.arrival_underated_ns * 1e3:.3f} ps;"
            f" path delay ratio {s.ratio:.6f}: cells {_r(s.cell_delay_ns, s.cell_delay_underated_ns)}"
            f", nets {_r(s.net_delay_ns, s.net_delay_underated_ns)})",
            f"  hold slack {self.hold_slack_ns * 1e3:.3f} ps ({h.startpoint}->{h.endpoint}, "
            f"arrival {h.arrival_ns * 1e3:.3f} ps, underated {h.arrival_underated_ns * 1e3:.3f} ps;"
            f" path delay ratio {h.ratio:.6f})",
            f"  worst slew {self.worst_slew_ns:.4g} ns (limit {self.worst_slew_limit_ns:.4g}), "
            f"worst load {self.worst_capacitance_pf:.4g} pF "
            f"(limit {self.worst_capacitance_limit_pf:.4g}); violators: "
            + (", ".join(f"{v.check} {v.pin} (slack {v.slack:.9g})" for v in self.violators)
               or "none")
            + f" [OpenSTA's own count: {self.sta_violation_counts}]",
        ]
        for rp in (self.reg2reg_setup, self.reg2reg_hold):
            if rp is not None:
                lines.append(f"  register to register {rp.check}: slack {rp.slack_ns * 1e3:.3f} ps"
                             f" ({rp.startpoint}->{rp.endpoint}, arrival "
                             f"{rp.arrival_ns * 1e3:.3f} ps, required {rp.required_ns * 1e3:.3f} ps)")
        if self.registers:
            lines.append(f"  registers: {self.registers}, {self.unclocked_registers} unclocked")
        lines += [f"  {g}" for g in self.misses]
        return "\n".join(lines)


def _r(a: float, b: float) -> str:
    return f"{a / b:.6f}" if b > 0 else "n/a"




# ------------------------------------------------------------------ the netlist's ports
def netlist_ports(verilog: Path, top: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of module `top` in a structural Verilog file (scalar ports)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(verilog).read_text(), flags=re.S)
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise TimingError("netlist", verilog, "ports", f"no module {top}")
    body = m.group(1)
    ports = {"input": [], "output": []}
    for d in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
        if d.group(1) == "inout" or "[" in d.group(2):
            raise TimingError("netlist", verilog, "ports",
                              f"only scalar inputs and outputs are handled: {d.group(0)!r}")
        ports[d.group(1)] += [n.strip() for n in d.group(2).split(",") if n.strip()]
    if not ports["input"] or not ports["output"]:
        raise TimingError("netlist", verilog, "ports", f"module {top} has no inputs or outputs")
    return ports["input"], ports["output"]


# ------------------------------------------------------------------ results file
_WORD = re.compile(r"\{([^{}]*)\}|(\S+)")


def tcl_words(line: str) -> list[str]:
    """The words of one Tcl list line (braced words unbraced)."""
    return [a if b == "" else b for a, b in _WORD.findall(line)]


def _num(s: str, what: str) -> float:
    try:
        v = float(s)
    except ValueError:
        raise TimingError("OpenSTA", SCRIPT, "results", f"{what}: not a number {s!r}") from None
    if not math.isfinite(v):
        raise TimingError("OpenSTA", SCRIPT, "results", f"{what}: {s}")
    return v


def parse_results(text: str) -> dict:
    """The results file -> {slack: {max, min} ns, paths: {tag: {...}}, violations,
    worst}; anything not understood raises TimingError."""
    out: dict = {"slack": {}, "paths": {}, "violations": {}, "worst": {}, "done": False,
                 "registers": None, "noreg": set(), "nopath": []}
    for line in text.splitlines():
        w = tcl_words(line)
        if not w:
            continue
        k = w[0]
        if k == "SLACK" and len(w) == 3 and w[1] in ("max", "min"):
            out["slack"][w[1]] = _num(w[2], line)
        elif k == "PATH" and len(w) == 7:
            out["paths"][w[1]] = {"slack_s": _num(w[2], line), "arrival_s": _num(w[3], line),
                                  "required_s": _num(w[4], line), "startpoint": w[5],
                                  "endpoint": w[6], "points": []}
        elif k == "POINT" and len(w) == 5 and w[3] in ("^", "v"):
            if w[1] not in out["paths"]:
                raise TimingError("OpenSTA", SCRIPT, "results", f"point before its path: {line!r}")
            out["paths"][w[1]]["points"].append(
                (w[2], "rise" if w[3] == "^" else "fall", _num(w[4], line)))
        elif k == "NOPATH" and len(w) == 2:
            out["nopath"].append(w[1])
        elif k == "VIOLATIONS" and len(w) == 3:
            out["violations"][w[1]] = int(_num(w[2], line))
        elif k == "WORST" and len(w) == 4:
            out["worst"][w[1]] = (_num(w[2], line), _num(w[3], line))
        elif k == "REGISTERS" and len(w) == 3:
            out["registers"] = (int(_num(w[1], line)), int(_num(w[2], line)))
        elif k == "NOREG" and len(w) == 2 and w[1] in REG_TAGS:
            out["noreg"].add(w[1])
        elif k == "DONE" and len(w) == 1:
            out["done"] = True
        else:
            raise TimingError("OpenSTA", SCRIPT, "results", f"cannot parse {line!r}")
    if out["nopath"]:
        n, clocked = out["registers"] or (0, 0)
        hint = (f"; {n - clocked} of {n} registers reached by no clock of the SDC (a "
                "clock port timed with a virtual clock?)" if n > clocked else "")
        raise TimingError("OpenSTA", SCRIPT, "find_timing_paths",
                          f"no constrained {out['nopath'][0]} path (is the SDC read?){hint}")
    want_paths = {"derated_max", "derated_min", "underated_max", "underated_min"}
    # registers: each register-to-register tag is a path or NOREG (none without registers)
    regs = {t for t in REG_TAGS if t in out["paths"]} | out["noreg"]
    if regs != (set(REG_TAGS) if out["registers"] and out["registers"][0] else set()) \
            or set(out["paths"]) & out["noreg"]:
        raise TimingError("OpenSTA", SCRIPT, "results",
                          f"register paths {sorted(regs)} for registers {out['registers']}")
    want_paths |= {t for t in REG_TAGS if t in out["paths"]}
    if (not out["done"] or set(out["slack"]) != {"max", "min"} or set(out["paths"]) != want_paths
            or set(out["violations"]) != {"max_slew", "max_capacitance"}
            or set(out["worst"]) != {"max_slew", "max_capacitance"}):
        raise TimingError("OpenSTA", SCRIPT, "results", "incomplete results file")
    return out


_CHECK_HEAD = {"max slew": "max_slew", "max capacitance": "max_capacitance"}
_CHECK_ROW = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+"
                        r"\((MET|VIOLATED)\)\s*$")


def parse_check_types(text: str) -> list[LimitCheck]:
    """report_check_types -max_slew -max_capacitance table text (one row a pin:
    limit, value, slack, (MET|VIOLATED)) -> checks. Any line that is not a section
    header, a column header, a rule, blank or a row raises TimingError, as does a row
    whose slack is not limit - value or whose label contradicts its own slack sign."""
    out: list[LimitCheck] = []
    check = None
    for line in text.splitlines():
        s = line.strip()
        if not s or set(s) == {"-"}:
            continue
        if s in _CHECK_HEAD:
            check = _CHECK_HEAD[s]
            continue
        if s.split()[:1] == ["Pin"] and s.split()[1:2] == ["Limit"] and s.split()[-1] == "Slack":
            continue
        m = _CHECK_ROW.match(s)
        if check is None or not m:
            raise TimingError("OpenSTA", SCRIPT, "report_check_types",
                              f"cannot parse {line!r}")
        c = LimitCheck(check, m.group(1), float(m.group(2)), float(m.group(3)),
                       float(m.group(4)))
        # printed to `digits` decimals from 32-bit floats (OpenSTA's storage)
        digits = len(m.group(4).split(".")[-1]) if "." in m.group(4) else 0
        if abs(c.limit - c.value - c.slack) > max(CHECK_ROW_DIGITS_TOL * 10.0 ** -digits,
                                                  CHECK_ROW_REL_TOL * max(abs(c.limit),
                                                                          abs(c.value))):
            raise TimingError("OpenSTA", SCRIPT, "report_check_types",
                              f"slack is not limit - value in {line!r}")
        out.append(c)
    return out


def parse_violators(text: str) -> list[LimitCheck]:
    """report_check_types -violators text: every row must be VIOLATED."""
    out = parse_check_types(text)
    if any(not v.slack <= 0 for v in out):
        raise TimingError("OpenSTA", SCRIPT, "report_check_types -violators",
                          "a listed violator has positive slack")
    return out


def _timed_path(check: str, der: dict, und: dict) -> TimedPath:
    pd, pu = der["points"], und["points"]
    if [(p, e) for p, e, _ in pd] != [(p, e) for p, e, _ in pu]:
        raise TimingError("OpenSTA", SCRIPT, f"{check} path",
                          "the worst path differs with and without derates: "
                          f"{[p for p, _, _ in pd]} vs {[p for p, _, _ in pu]}")
    if len(pd) < 2:
        raise TimingError("OpenSTA", SCRIPT, f"{check} path", f"path of {len(pd)} point(s)")
    points = []
    for i, ((pin, edge, a), (_, _, b)) in enumerate(zip(pd, pu)):
        if i == 0:
            kind = "start"
        else:
            prev = pd[i - 1][0]
            same_inst = "/" in pin and "/" in prev and \
                pin.rsplit("/", 1)[0] == prev.rsplit("/", 1)[0]
            kind = "cell" if same_inst else "net"
        points.append(PathPoint(pin, edge, a / 1e-9, b / 1e-9, kind))
    return TimedPath(check=check, startpoint=der["startpoint"], endpoint=der["endpoint"],
                     slack_ns=der["slack_s"] / 1e-9, arrival_ns=der["arrival_s"] / 1e-9,
                     required_ns=der["required_s"] / 1e-9,
                     slack_underated_ns=und["slack_s"] / 1e-9,
                     arrival_underated_ns=und["arrival_s"] / 1e-9, points=points)


# ------------------------------------------------------------------ the run
def _run_sta(liberty: Path, verilog: Path, top: str, spef: Path, spec, corner: str,
             work_dir: Path, case_analysis: dict | None, clock_port: str | None):
    """Write the SDC and the preamble, run signoff_timing.tcl; its result files."""
    inputs, outputs = netlist_ports(verilog, top)
    if clock_port:
        if clock_port not in inputs:
            raise TimingError("netlist", verilog, "ports", f"no input port {clock_port}")
        inputs = [p for p in inputs if p != clock_port]
    sdc_file = sdc.write_sdc(spec, work_dir / f"{top}.sdc", inputs, outputs,
                             clock_port=clock_port, case_analysis=dict(case_analysis or {}))
    preamble = sdc.write_sta_preamble(spec, work_dir / "preamble.tcl", corner)
    files = {k: work_dir / f"{k}.txt" for k in ("results", "violators", "limits", "checks")}
    for f in files.values():
        if f.exists():
            f.unlink()
    try:
        run = run_script(SCRIPT, {
            "liberty": str(liberty), "verilog": str(verilog), "top": top, "spef": str(spef),
            "sdc": str(sdc_file), "preamble": str(preamble),
            "out_file": str(files["results"]), "violators_file": str(files["violators"]),
            "limits_file": str(files["limits"]), "checks_file": str(files["checks"])},
            work_dir)
    except StaError as exc:
        raise TimingError("OpenSTA", SCRIPT, "read, derate, report", str(exc)) from None
    for f in files.values():
        if not f.exists():
            raise TimingError("OpenSTA", SCRIPT, "report", f"{f.name} was not written "
                              f"(log {work_dir / 'sta.log'})")
    return run, sdc_file, preamble, files


def _limit_counts(res: dict, sta_viols: list, checks: list) -> dict[str, int]:
    """Our count of max_slew / max_capacitance violators from the full listing, after
    checking OpenSTA's own count, list and worst slack agree with it."""
    sta_counts, counts = res["violations"], {}
    for check in ("max_slew", "max_capacitance"):
        listed = sum(v.check == check for v in sta_viols)
        if listed != sta_counts[check]:
            raise TimingError("OpenSTA", SCRIPT, "report_check_types",
                              f"{check}: {listed} violator(s) listed, OpenSTA counts "
                              f"{sta_counts[check]}")
        mine = [c for c in checks if c.check == check]
        if not mine:
            raise TimingError("OpenSTA", SCRIPT, "report_check_types",
                              f"no pin has a {check} check (is the SDC read?)")
        # the listing's worst is the one OpenSTA's API reports (9 digits vs float)
        api_slack = res["worst"][check][0]
        if abs(min(c.slack for c in mine) - api_slack) > listed_worst_tol(api_slack):
            raise TimingError("OpenSTA", SCRIPT, "report_check_types",
                              f"{check}: worst listed slack {min(c.slack for c in mine)} "
                              f"is not the worst {api_slack}")
        counts[check] = sum(c.violated for c in mine)
    missing = {(v.check, v.pin) for v in sta_viols} - {(v.check, v.pin)
                                                       for v in checks if v.violated}
    if missing:
        raise TimingError("OpenSTA", SCRIPT, "report_check_types",
                          f"OpenSTA's violators {sorted(missing)} are met in the full listing")
    return counts


def _gates(rep: "TimingReport", spec, run) -> list:
    where = f"{rep.corner} {rep.top}"
    setup, hold, counts = rep.setup, rep.hold, rep.violation_counts
    return [
        # run_script raised on any Warning/Error line: the session was clean
        gates.zero_count(int(run.gate.value), "sta_warnings",
                         f"{where}: OpenSTA reading Liberty, netlist, SPEF, SDC, derates"),
        gates.slack(rep.setup_slack_ns, "setup", f"{where} {setup.startpoint}->{setup.endpoint}"),
        gates.slack(rep.hold_slack_ns, "hold", f"{where} {hold.startpoint}->{hold.endpoint}"),
        gates.zero_count(counts["max_slew"], "max_slew_violators",
                         f"{where} (max_transition {spec.max_transition_ns:g} ns)"),
        gates.zero_count(counts["max_capacitance"], "max_capacitance_violators",
                         f"{where} (max_capacitance {spec.max_capacitance_pf:g} pF)"),
        gates.derate_ratio(setup.ratio, spec.derate_late, "late",
                           f"{where} setup path derated/underated delay"),
        gates.derate_ratio(hold.ratio, spec.derate_early, "early",
                           f"{where} hold path derated/underated delay"),
    ]


def signoff_timing(liberty: Path, verilog: Path, top: str, spef: Path, spec, corner: str,
                   work_dir: Path, case_analysis: dict | None = None, *,
                   clock_port: str | None = None) -> TimingReport:
    """Derated sign-off timing of a routed design (see the module doc).

    liberty: the corner's Liberty; verilog: the routed netlist (module `top`); spef:
    its extraction; spec: a wacor.signoff.sdc.Spec (spec/signoff.toml); corner: the
    spec's corner name (the preamble names its RC rules, which must be on this
    machine); case_analysis: port -> 0/1 for side inputs held by set_case_analysis;
    clock_port: a clock port, else the clock is virtual. Writes work_dir/<top>.sdc,
    preamble.tcl, results.txt, violators.txt, limits.txt, checks.txt, sta.log,
    report.json.
    """
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    liberty, verilog, spef = (Path(p).resolve() for p in (liberty, verilog, spef))
    for p, what in ((liberty, "Liberty"), (verilog, "routed netlist"), (spef, "SPEF")):
        if not p.is_file():
            raise TimingError("inputs", p, "inputs", f"{what} file does not exist")
    run, sdc_file, preamble, files = _run_sta(liberty, verilog, top, spef, spec, corner,
                                              work_dir, case_analysis, clock_port)
    res = parse_results(files["results"].read_text())
    sta_viols = parse_violators(files["violators"].read_text())
    checks = parse_check_types(files["limits"].read_text())
    paths = res["paths"]
    setup = _timed_path("setup", paths["derated_max"], paths["underated_max"])
    hold = _timed_path("hold", paths["derated_min"], paths["underated_min"])
    # two readings of one number: worst_slack (ns) and the worst path end's (s)
    for kind, p, mm in (("setup", setup, "max"), ("hold", hold, "min")):
        if abs(res["slack"][mm] - p.slack_ns) > SLACK_AGREE_NS:
            raise TimingError("OpenSTA", SCRIPT, f"{kind} slack",
                              f"worst_slack -{mm} {res['slack'][mm]} ns and the worst path's "
                              f"{p.slack_ns} ns disagree")
    counts = _limit_counts(res, sta_viols, checks)
    (sl_slack, sl_lim), (cap_slack, cap_lim) = (res["worst"]["max_slew"],
                                                res["worst"]["max_capacitance"])
    rep = TimingReport(
        corner=corner, top=top, liberty=str(liberty), verilog=str(verilog), spef=str(spef),
        sdc=str(sdc_file), preamble=str(preamble), work_dir=str(work_dir),
        derate_early=spec.derate_early, derate_late=spec.derate_late,
        max_transition_ns=spec.max_transition_ns, max_capacitance_pf=spec.max_capacitance_pf,
        clock_period_ns=spec.clock_period_ns,
        setup_slack_ns=res["slack"]["max"], hold_slack_ns=res["slack"]["min"],
        setup=setup, hold=hold, violation_counts=counts,
        sta_violation_counts=dict(res["violations"]), limit_checks=checks,
        violators=[c for c in checks if c.violated], sta_violators=sta_viols,
        worst_slew_ns=sl_lim - sl_slack, worst_slew_limit_ns=sl_lim,
        worst_capacitance_pf=cap_lim - cap_slack, worst_capacitance_limit_pf=cap_lim)
    if res["registers"]:
        rep.registers = res["registers"][0]
        rep.unclocked_registers = res["registers"][0] - res["registers"][1]
        rep.reg2reg_setup, rep.reg2reg_hold = (
            _reg_path(check, paths.get(tag)) for check, tag in zip(("setup", "hold"), REG_TAGS))
    rep.gates = _gates(rep, spec, run)
    if rep.registers:
        rep.gates.append(gates.zero_count(
            rep.unclocked_registers, "unclocked_registers",
            f"{corner} {top}: registers no clock of the SDC reaches (clock_port "
            f"{clock_port or 'none: a virtual clock'})"))
    (work_dir / "report.json").write_text(json.dumps(rep.to_json(), indent=1))
    return rep


def _reg_path(check: str, p: dict | None) -> RegPath | None:
    if p is None:
        return None
    return RegPath(check=check, startpoint=p["startpoint"], endpoint=p["endpoint"],
                   slack_ns=p["slack_s"] / 1e-9, arrival_ns=p["arrival_s"] / 1e-9,
                   required_ns=p["required_s"] / 1e-9,
                   points=[(pin, e, a / 1e-9) for pin, e, a in p["points"]])
