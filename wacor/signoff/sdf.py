"""SDF that keeps both senses of a non-unate arc, and the round-trip check of an SDF.

OpenSTA 3.1.0's `write_sdf` writes a timing group per IOPATH line, without COND; hd's
xor2 A/B and mux2 S have two groups (positive_unate and negative_unate) for the same
pins, so a cell gets two `(IOPATH S X ...)` lines, and `read_sdf` lays each line on
BOTH groups: the last line wins and one sense is lost, with no warning (measured:
mux2_1 S v->X ^ read back as the positive group's S ^->X ^ delay).

`write_both_senses` rewrites such a pair into two edge-qualified IOPATHs, one per
input edge, each holding the output edge that sense gives:

    positive_unate: A rise -> X rise, A fall -> X fall
    negative_unate: A rise -> X fall, A fall -> X rise
    (IOPATH (posedge A) X <positive's rise> <negative's fall>)
    (IOPATH (negedge A) X <negative's rise> <positive's fall>)

Which raw line is which sense is decided by value: each line's four numbers must equal
one group's delays as OpenSTA computed them before write_sdf (`EDGE` lines of
tools/sta/path_edges.tcl); a line that matches neither is a named error.

`compare_edges` is the round-trip gate's comparison: every edge (cell arcs per sense,
and wires) read back from an SDF must carry the delays OpenSTA computed before writing,
to SDF_ROUND_TRIP_TOL_NS.

The OpenSTA sessions: `opensta_sdf` (tools/sta/path_sdf_write.tcl: the design with its
SPEF and SDC, every edge's delays, write_sdf), `write_project_sdf` (that, then the
rewrite), `read_back` (tools/sta/path_sdf_read.tcl, a fresh session: read_sdf, the
annotation summary, every edge's delays) and `round_trip` (read_back + compare_edges).
Warning/Error lines of the read-back are returned (the caller gates them), never raised.
"""
from __future__ import annotations

import re
from pathlib import Path

from wacor.core.errors import StepFailure
from wacor.signoff.tools.sta import STA_DIR, StaError, run_script

# Both sides are printed to 6 decimals of a ns (write_sdf -digits 6, and OpenSTA's
# get_property of an edge delay): a value read back may differ from the one printed
# before by one last digit (two roundings of one float), 1e-6 ns; a lost sense moves a
# delay by picoseconds (measured: 70 ps on mux2_1 S at tt).
SDF_ROUND_TRIP_TOL_NS = 1.5e-6

SENSES = ("positive_unate", "negative_unate")


class SdfError(StepFailure):
    """An SDF or an edge listing that cannot be read or rewritten."""

    def __init__(self, what, step: str, detail: str):
        super().__init__("SDF", what, step, detail)


# ------------------------------------------------------------------ edges (OpenSTA)
_EDGE = re.compile(r"^EDGE (cell \S+ \S+ \S+|wire \S+ \S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


def parse_edges(text: str, what="-") -> dict[tuple, tuple[float, float, float, float]]:
    """EDGE lines -> {(kind, ..., sense): (min_rise, max_rise, min_fall, max_fall) ns}."""
    out: dict[tuple, tuple[float, float, float, float]] = {}
    for line in text.splitlines():
        if not line.startswith("EDGE "):
            continue
        m = _EDGE.match(line)
        if not m:
            raise SdfError(what, "edges", f"line not understood: {line!r}")
        key = tuple(m.group(1).split()) + (m.group(2),)
        try:
            vals = tuple(float(m.group(k)) for k in range(3, 7))
        except ValueError:
            raise SdfError(what, "edges", f"not a number in {line!r}") from None
        if key in out:
            raise SdfError(what, "edges", f"edge {' '.join(key)} listed twice")
        out[key] = vals
    if not out:
        raise SdfError(what, "edges", "no EDGE lines")
    return out


def compare_edges(before: dict, after: dict, tol_ns: float = SDF_ROUND_TRIP_TOL_NS
                  ) -> tuple[int, list[str]]:
    """Every edge before writing against the same edge read back: (edges compared,
    one line per edge whose delays differ by more than tol_ns or that is missing)."""
    names = ("min rise", "max rise", "min fall", "max fall")
    bad = []
    for key in sorted(set(before) | set(after)):
        where = " ".join(key)
        if key not in after or key not in before:
            bad.append(f"{where}: {'not read back' if key in before else 'not written'}")
            continue
        diffs = [f"{n} {b:.6f} -> {a:.6f}" for n, b, a in zip(names, before[key], after[key])
                 if not abs(a - b) <= tol_ns]
        if diffs:
            bad.append(f"{where}: " + ", ".join(diffs))
    return len(before), bad


# ------------------------------------------------------------------ IOPATH rewriting
_DATE = re.compile(r'^\s*\(DATE\s+"[^"]*"\s*\)\s*$')
_INSTANCE = re.compile(r"^\s*\(INSTANCE\s*([^)\s]*)\s*\)\s*$")
_IOPATH = re.compile(r"^(\s*)\(IOPATH\s+([^\s()]+)\s+(\S+)\s+(\([^()]*\))\s+(\([^()]*\))\s*\)\s*$")
_TRIPLE = re.compile(r"^\(\s*([-\d.eE+]*)\s*:\s*([-\d.eE+]*)\s*:\s*([-\d.eE+]*)\s*\)$")


def _triple(text: str, what, line: str) -> tuple[float, float]:
    """(min, max) of an SDF triple '(min:typ:max)' (typ may be empty)."""
    m = _TRIPLE.match(text.replace(" ", ""))
    if not m or not m.group(1) or not m.group(3):
        raise SdfError(what, "IOPATH", f"triple {text!r} not understood in {line.strip()!r}")
    return float(m.group(1)), float(m.group(3))


def _matches(rise: str, fall: str, vals, tol_ns: float, what, line: str) -> bool:
    got = _triple(rise, what, line) + _triple(fall, what, line)
    want = (vals[0], vals[1], vals[2], vals[3])
    return all(abs(g - w) <= tol_ns for g, w in zip(got, want))


def write_both_senses(text: str, edges: dict, what="-", tol_ns: float = SDF_ROUND_TRIP_TOL_NS
                      ) -> tuple[str, list[str]]:
    """OpenSTA's SDF text with every pair of unconditioned IOPATH lines for the same
    pins of one instance rewritten as (posedge ...) / (negedge ...) IOPATHs (module
    doc). edges: parse_edges of OpenSTA's listing before write_sdf. Returns (text,
    one note per rewritten pair). More than two such lines, or a line whose values
    match neither sense's delays, is a named error. The DATE line is left out."""
    # OpenSTA stamps the SDF with the time it was written; the project's SDF leaves the
    # (optional) DATE out, so the same inputs give the same bytes
    lines = [ln for ln in text.splitlines() if not _DATE.match(ln)]
    inst = None
    groups: dict[tuple[str, str, str], list[int]] = {}
    for k, line in enumerate(lines):
        m = _INSTANCE.match(line)
        if m:
            inst = m.group(1)
            continue
        m = _IOPATH.match(line)
        if m and inst is not None:
            groups.setdefault((inst, m.group(2), m.group(3)), []).append(k)
    notes = []
    for (inst, a, x), ks in sorted(groups.items()):
        if len(ks) == 1:
            continue
        if len(ks) > 2:
            raise SdfError(what, "IOPATH", f"{inst} {a}->{x}: {len(ks)} IOPATH lines")
        parts = [_IOPATH.match(lines[k]) for k in ks]
        vals = {s: edges.get(("cell", inst, a, x, s)) for s in SENSES}
        if None in vals.values():
            raise SdfError(what, "IOPATH", f"{inst} {a}->{x}: two IOPATH lines but the "
                           f"edges list {[s for s, v in vals.items() if v]}")
        sense_of = []
        for p in parts:
            hit = [s for s in SENSES
                   if _matches(p.group(4), p.group(5), vals[s], tol_ns, what, p.group(0))]
            if not hit:
                raise SdfError(what, "IOPATH", f"{inst} {a}->{x}: {p.group(0).strip()!r} "
                               "matches neither sense's delays before write_sdf")
            sense_of.append(hit)
        # each line takes a sense it matches, the two lines different senses
        if "positive_unate" in sense_of[0] and "negative_unate" in sense_of[1]:
            pos, neg = parts
        elif "negative_unate" in sense_of[0] and "positive_unate" in sense_of[1]:
            neg, pos = parts
        else:
            raise SdfError(what, "IOPATH", f"{inst} {a}->{x}: both lines match only "
                           f"{sense_of[0]}")
        ind = pos.group(1)
        lines[ks[0]] = f"{ind}(IOPATH (posedge {a}) {x} {pos.group(4)} {neg.group(5)})"
        lines[ks[1]] = f"{ind}(IOPATH (negedge {a}) {x} {neg.group(4)} {pos.group(5)})"
        notes.append(f"{inst} {a}->{x}: two IOPATHs without COND -> posedge/negedge")
    return "\n".join(lines) + "\n", notes


# ------------------------------------------------------------------ OpenSTA sessions
def _section(text: str, name: str) -> str:
    m = re.search(r"^WACOR_BEGIN " + re.escape(name) + r"\s*$(.*?)^WACOR_END\b", text,
                  re.M | re.S)
    return m.group(1) if m else ""


def opensta_sdf(liberty: Path, verilog: Path, top: str, raw_sdf: Path, work_dir: Path,
                spef: Path | None = None, sdc: Path | None = None) -> dict:
    """OpenSTA's own SDF of `top` (with its SPEF and SDC) written to raw_sdf; returns
    parse_edges of every edge's delays as that session computed them. Any Warning/Error
    line, or a script that does not finish, raises SdfError naming the step."""
    script = STA_DIR / "path_sdf_write.tcl"
    params = {"liberty": str(Path(liberty).resolve()), "verilog": str(Path(verilog).resolve()),
              "top": top, "spef": str(Path(spef).resolve()) if spef else "",
              "sdc": str(Path(sdc).resolve()) if sdc else "", "sdf": str(Path(raw_sdf).resolve())}
    try:
        out = run_script(script, params, Path(work_dir)).output
    except StaError as exc:
        raise SdfError(script, "write_sdf", str(exc)) from None
    if "WACOR_DONE" not in out or not Path(raw_sdf).is_file():
        raise SdfError(script, "write_sdf", f"script did not finish (log {work_dir}/sta.log)")
    return parse_edges(_section(out, "edges"), script)


def write_project_sdf(liberty: Path, verilog: Path, top: str, sdf: Path, work_dir: Path,
                      spef: Path | None = None, sdc: Path | None = None
                      ) -> tuple[Path, dict, list[str]]:
    """The project's SDF: OpenSTA's (written beside it as <stem>_opensta.sdf) with
    both senses of every non-unate arc kept (write_both_senses). Returns (OpenSTA's
    SDF, the edges before writing, the notes of the pairs rewritten)."""
    sdf = Path(sdf)
    raw = sdf.with_name(f"{sdf.stem}_opensta.sdf")
    edges = opensta_sdf(liberty, verilog, top, raw, work_dir, spef, sdc)
    text, notes = write_both_senses(raw.read_text(), edges, what=raw)
    sdf.write_text(text)
    return raw, edges, notes


def read_back(sdf: Path, liberty: Path, verilog: Path, top: str, out_dir: Path
              ) -> tuple[list[str], int, str]:
    """A fresh OpenSTA session reads the SDF: (Warning/Error lines, unannotated arcs
    (-1: the session stopped), its EDGE lines of every edge's delays as read back)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    script = STA_DIR / "path_sdf_read.tcl"
    params = {"liberty": str(Path(liberty).resolve()), "verilog": str(Path(verilog).resolve()),
              "top": top, "sdf": str(Path(sdf).resolve())}
    try:
        out = run_script(script, params, out_dir).output
        lines: list[str] = []
    except StaError as exc:
        # Warning/Error lines are what this step counts: they become a gate, not an
        # exception; the log holds the rest
        lines = [ln.strip() for ln in exc.lines] or [str(exc)]
        out = (out_dir / "sta.log").read_text() if (out_dir / "sta.log").exists() else ""
    if "WACOR_DONE" not in out:
        # read_sdf stopped the script: nothing was annotated
        return lines or [f"script did not finish (log {out_dir / 'sta.log'})"], -1, ""
    m = re.findall(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", _section(out, "annotated"), re.M)
    if not m:
        raise SdfError(script, "report_annotated_delay", "summary not understood")
    return lines, int(m[-1][2]), _section(out, "edges")


def round_trip(sdf: Path, before: dict, liberty: Path, verilog: Path, top: str,
               out_dir: Path) -> tuple[list[str], int, int, list[str]]:
    """The SDF round-trip check: read `sdf` back and compare every edge and sense with
    `before` (the delays OpenSTA computed before write_sdf). Returns (Warning/Error
    lines, unannotated arcs, edges compared, mismatch lines); an SDF the session could
    not finish reading mismatches on every edge."""
    lines, unann, edges = read_back(sdf, liberty, verilog, top, out_dir)
    if not edges:
        return lines, unann, len(before), [f"{sdf}: not read back ({e})" for e in
                                           sorted(" ".join(k) for k in before)]
    n, bad = compare_edges(before, parse_edges(edges, Path(out_dir) / "sta.log"))
    return lines, unann, n, bad
