"""The reference's own OpenSTA query (ref_query.tcl beside this file), run by the
thin runner wacor.signoff.tools.sta.run_script (which fails on any Warning/Error
line), with its own one-cell netlist. Not sta.cell_timing / cell_timing.tcl.

Each query gives the related pin its own rise slew and its own fall slew (ns) at one
load (pF); OpenSTA answers, for the output, the latest arrival and the largest slew of
each edge over every timing group of the pair (what sign-off takes), and the pair's
timing sense; then the same for each timing group of the pair on its own (the
pair's other OpenSTA edges disabled), with that group's sense and its condition (the
group's `when` as OpenSTA read it, from the edge's name; "" without one); per input
pin its capacitance. Units are fixed in the script (ps, fF),
whatever the library says.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from wacor.signoff.tools.sta import StaError, run_script

QUERY_TCL = Path(__file__).resolve().parent / "ref_query.tcl"
KEYS = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")


@dataclass(frozen=True)
class Query:
    related_pin: str
    pin: str
    rise_slew_ns: float          # the related pin rising ...
    fall_slew_ns: float          # ... and falling, each with its own slew
    load_pf: float


@dataclass
class GroupAnswer:
    sense: str                   # the timing group's own timing_sense
    delay_rise: float            # output rising, ns, this group alone
    delay_fall: float
    slew_rise: float
    slew_fall: float
    cond: str = ""               # its `when` as OpenSTA read it ("" without one)


_EDGE_NAME = re.compile(r"C (\S+) (\S+) \S+ -> \S+ \S+(?: (.*))?")


@dataclass
class Answer:
    query: Query
    sense: str
    delay_rise: float            # output rising, ns (latest over the pair's groups)
    delay_fall: float
    slew_rise: float             # output transition, ns (largest over the groups)
    slew_fall: float
    groups: list[GroupAnswer] = field(default_factory=list)    # one per timing group


@dataclass
class CellAnswers:
    answers: list[Answer]
    pin_caps: dict[str, float] = field(default_factory=dict)    # pF


def one_cell_verilog(cell: str, inputs: list[str], outputs: list[str], path: Path) -> Path:
    """module ref_top with one instance ref_u of `cell`, a port per pin, by name."""
    pins = list(inputs) + list(outputs)
    text = (f"module ref_top ({', '.join(pins)});\n"
            + "".join(f"  input {p};\n" for p in inputs)
            + "".join(f"  output {p};\n" for p in outputs)
            + f"  {cell} ref_u ({', '.join(f'.{p}({p})' for p in pins)});\nendmodule\n")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def finite_number(word: str, line: str, script: str = "ref_query") -> float:
    """A word of an answer line as a finite number (the script's StaError otherwise)."""
    try:
        v = float(word)
    except ValueError:
        v = math.nan
    if not math.isfinite(v):
        raise StaError(script, f"not a finite number {word!r} in {line!r}")
    return v


def _cond_line(line: str, q: Query) -> str | None:
    """The condition a C line gives for query q's pair (None: not such a line)."""
    m = _EDGE_NAME.fullmatch(line.strip())
    if not m or (m.group(1), m.group(2)) != (q.related_pin, q.pin):
        return None
    return (m.group(3) or "").strip()


def query_cell(liberty: Path, cell: str, inputs: list[str], outputs: list[str],
               queries: list[Query], work_dir: Path, script: Path | None = None
               ) -> CellAnswers:
    """One OpenSTA process for every query of one cell; ns and pF back.

    script: the Tcl to run (default ref_query.tcl; a test gives a mutated copy)."""
    work_dir = Path(work_dir)
    out = work_dir / "ref_query.txt"
    if out.exists():
        out.unlink()
    net = one_cell_verilog(cell, inputs, outputs, work_dir / "ref_one_cell.v")
    qs = [[q.related_pin, q.pin, q.rise_slew_ns * 1e3, q.fall_slew_ns * 1e3, q.load_pf * 1e3]
          for q in queries]
    run_script(script or QUERY_TCL, {
        "ref_lib": str(Path(liberty).resolve()), "ref_netlist": str(net),
        "ref_inputs": list(inputs), "ref_queries": qs, "ref_out": str(out)}, work_dir)
    answers, caps = [], {}
    for line in out.read_text().splitlines():
        w = line.split()
        if len(w) == 8 and w[0] == "Q" and len(answers) < len(queries):
            q = queries[len(answers)]
            if (w[1], w[2]) != (q.related_pin, q.pin):
                raise StaError("ref_query", f"answer {w[1]}->{w[2]} to query {q}")
            answers.append(Answer(q, w[3], *(finite_number(x, line) / 1e3 for x in w[4:8])))
        elif len(w) == 8 and w[0] == "G" and answers and (w[1], w[2]) == (
                answers[-1].query.related_pin, answers[-1].query.pin):
            answers[-1].groups.append(GroupAnswer(w[3], *(finite_number(x, line) / 1e3
                                                          for x in w[4:8])))
        elif w and w[0] == "C" and answers and answers[-1].groups and _cond_line(
                line, answers[-1].query) is not None:
            answers[-1].groups[-1].cond = _cond_line(line, answers[-1].query)
        elif len(w) == 3 and w[0] == "CAP":
            caps[w[1]] = finite_number(w[2], line) / 1e3
        else:
            raise StaError("ref_query", f"cannot read {line!r}")
    if any(not a.groups for a in answers):
        raise StaError("ref_query", "a query without its timing groups")
    if len(answers) != len(queries) or set(caps) != set(inputs):
        raise StaError("ref_query", f"{len(answers)} answers for {len(queries)} queries, "
                                    f"capacitances of {sorted(caps)} for inputs {inputs}")
    return CellAnswers(answers, caps)
