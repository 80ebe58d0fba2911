"""OpenSTA's reading of a flop's timing checks (ref_checks.tcl beside this file), run by
the thin runner wacor.signoff.tools.sta.run_script: the setup, hold and min_pulse_width
values a timing run takes from a written Liberty at given clock and data slews, for the
check of those tables at points they were never built on (issue 27: unseen points,
judged as the off-grid check judges delays).

Each query names the checked input pin, the clock's slew and the pin's slew (ns). The
clock is ideal, so its slew is set with set_clock_transition: without it OpenSTA reads
the tables at a clock slew of 0 (measured: hd dfxtp_1 setup rise at a clock slew of
0.103 ns read 75.8 ps with the port's input transition alone, 60.6 ps with the clock's;
the table's bilinear value at 0.103 is 60.6). Per query the answer holds, per timing
check edge from the clock to the pin, its role (setup, hold) and its value for the pin
rising and falling (rise_constraint, fall_constraint), with the edge's condition as
OpenSTA read it; and the clock's min_pulse_width, high and low. Units are fixed in the
script (ps); ns back.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from wacor.signoff.refs.refsta import finite_number, one_cell_verilog
from wacor.signoff.tools.sta import StaError, run_script

CHECKS_TCL = Path(__file__).resolve().parent / "ref_checks.tcl"
ROLE_OF = {"setup": "setup_rising", "hold": "hold_rising"}     # OpenSTA role -> Liberty
_EDGE = re.compile(r"E (\S+) (\S+) (\S+) \S+ -> \S+ \S+(?: (.*))?")


@dataclass(frozen=True)
class CheckQuery:
    pin: str                 # the checked (constrained) input
    clk_slew_ns: float       # the clock's transition (related_pin_transition)
    data_slew_ns: float      # the pin's transition (constrained_pin_transition)


@dataclass
class CheckAnswer:
    query: CheckQuery
    # (timing_type, table) -> ns, e.g. ("setup_rising", "rise_constraint"); several edges
    # of one role (a `when` each) -> keyed by their condition too: (type, table, cond)
    values: dict[tuple, float] = field(default_factory=dict)
    width_high_ns: float = math.nan      # min_pulse_width rise_constraint (the HIGH pulse)
    width_low_ns: float = math.nan       # min_pulse_width fall_constraint (the LOW pulse)


def _ns(word: str, line: str) -> float:
    return finite_number(word, line, "ref_checks") / 1e3      # ps -> ns


def query_checks(liberty: Path, cell: str, clock: str, inputs: list[str],
                 outputs: list[str], queries: list[CheckQuery], work_dir: Path,
                 script: Path | None = None) -> list[CheckAnswer]:
    """One OpenSTA process for every query of one flop; an answer per query, in order.
    A query whose pin has no setup or hold edge from the clock, an edge role other than
    setup or hold, two edges of one role and condition, or a line that cannot be read
    is a StaError. script: the Tcl to run (default ref_checks.tcl)."""
    for q in queries:
        if q.pin == clock or q.pin not in inputs:
            raise StaError("ref_checks", f"{q.pin} is not a checked input of {cell} "
                                         f"(inputs {inputs}, clock {clock})")
    work_dir = Path(work_dir)
    out = work_dir / "ref_checks.txt"
    if out.exists():
        out.unlink()
    net = one_cell_verilog(cell, inputs, outputs, work_dir / "ref_one_cell.v")
    qs = [[q.pin, q.clk_slew_ns * 1e3, q.data_slew_ns * 1e3] for q in queries]
    run_script(script or CHECKS_TCL, {
        "ref_lib": str(Path(liberty).resolve()), "ref_netlist": str(net),
        "ref_clock": clock, "ref_queries": qs, "ref_out": str(out)}, work_dir)
    answers: list[CheckAnswer] = []
    for line in out.read_text().splitlines():
        w = line.split()
        if len(w) == 2 and w[0] == "Q" and len(answers) < len(queries):
            q = queries[len(answers)]
            if w[1] != q.pin:
                raise StaError("ref_checks", f"answer for {w[1]} to query {q}")
            answers.append(CheckAnswer(q))
        elif w and w[0] == "E" and answers:
            m = _EDGE.fullmatch(line.strip())
            if not m or m.group(1) not in ROLE_OF:
                raise StaError("ref_checks", f"cannot read the check edge {line!r}")
            ttype, cond = ROLE_OF[m.group(1)], (m.group(4) or "").strip()
            got = answers[-1].values
            for table, word in (("rise_constraint", m.group(2)),
                                ("fall_constraint", m.group(3))):
                key = (ttype, table) if not cond else (ttype, table, cond)
                if key in got:
                    raise StaError("ref_checks", f"two {m.group(1)} edges {key} for "
                                                 f"{answers[-1].query}")
                got[key] = _ns(word, line)
        elif len(w) == 3 and w[0] == "W" and answers:
            # the width arc's value ending in a rise is the LOW pulse's (measured)
            answers[-1].width_low_ns = _ns(w[1], line)
            answers[-1].width_high_ns = _ns(w[2], line)
        else:
            raise StaError("ref_checks", f"cannot read {line!r}")
    if len(answers) != len(queries):
        raise StaError("ref_checks", f"{len(answers)} answers for {len(queries)} queries")
    for a in answers:
        if not any(k[0] in ("setup_rising", "hold_rising") for k in a.values):
            raise StaError("ref_checks", f"no setup or hold edge from {clock} to "
                                         f"{a.query.pin} in {liberty}")
    return answers
