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

A flop's clock-to-output arc (timing_type rising_edge / falling_edge) is written by
OpenSTA as `(IOPATH CLK Q ...)`; `edge_qualify_clocked` makes it `(IOPATH (posedge CLK)
Q ...)` (negedge for a falling_edge group), as the SDF standard writes an edge-triggered
path and as read_sdf annotates it (the same arcs). Its TIMINGCHECK block (SETUP, HOLD,
WIDTH) is kept as OpenSTA writes it; the edge listing names a check by its role.

Timing checks and the analysis type. In OpenSTA's default analysis type
(on_chip_variation) read_sdf puts a check triple's MAX on both its min and max
(SdfReader::timingCheck1: "always use triple max value for check"), so a hold check's
min margin (OpenSTA's value at the min data slew, the one its hold analysis uses) does
not survive any SDF. The gated read-back session therefore reads in
`-analysis_type single`, where read_sdf keeps every number of every triple (IOPATHs
read the same in both); the default reading is recorded (`round_trip(..., analysis_type
="")`): the check slots it changes.

`compare_edges` is the round-trip gate's comparison: every edge (cell arcs per sense,
and wires) read back from an SDF must carry the delays OpenSTA computed before writing,
to SDF_ROUND_TRIP_TOL_NS.

Conditional groups (hdll: one timing group per state, each with `when` and `sdf_cond`):
OpenSTA writes each as (COND <sdf_cond> (IOPATH ...)) and read_sdf lays it on its own
group, so nothing is rewritten; the check is per group (wacor/signoff/sdfcond.py): both
sessions also run tools/sta/path_sdf_cond.tcl, which lists each group of a pin pair with
a `when` under its own key (sense + "when=<cond>"), a delay the SDF did not annotate as
nan in the read-back, and round_trip adds sdfcond.cond_mismatches (each COND line states
one group's `when` and carries that group's delays). A design without `when` (hd) lists
and compares exactly as before.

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
_EDGE = re.compile(r"^EDGE (cell \S+ \S+ \S+|wire \S+ \S+) (\S+)((?: when=\S+)?)"
                   r" (\S+) (\S+) (\S+) (\S+)\s*$")


def parse_edges(text: str, what="-") -> dict[tuple, tuple[float, float, float, float]]:
    """EDGE lines -> {(kind, ..., sense): (min_rise, max_rise, min_fall, max_fall) ns};
    a conditional group's line (tools/sta/path_sdf_cond.tcl) carries its `when`:
    {(kind, ..., sense, "when=<cond>"): ...}. A delay the SDF did not annotate is nan
    there (the read-back), which compares unequal to everything."""
    out: dict[tuple, tuple[float, float, float, float]] = {}
    for line in text.splitlines():
        if not line.startswith("EDGE "):
            continue
        m = _EDGE.match(line)
        if not m:
            raise SdfError(what, "edges", f"line not understood: {line!r}")
        key = tuple(m.group(1).split()) + (m.group(2),) + tuple(m.group(3).split())
        try:
            vals = tuple(float(m.group(k)) for k in range(4, 8))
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


_CELLTYPE = re.compile(r'^\s*\(CELLTYPE\s+"([^"]+)"\s*\)\s*$')
_IOPATH_PLAIN = re.compile(r"^(\s*)\(IOPATH\s+([^\s()]+)\s+(\S+)\s+(.*)$")
CLOCKED_EDGE = {"rising_edge": "posedge", "falling_edge": "negedge"}


def clocked_arcs(liberty: Path, cells: set[str]) -> dict[tuple[str, str, str], str]:
    """(cell, clock pin, output pin) -> posedge / negedge for every edge-triggered
    timing group of `cells` (those the Liberty holds) in the Liberty."""
    from wacor.liberty.kitlib import cell_text
    from wacor.liberty.parse import parse_liberty
    text = Path(liberty).read_text()
    out = {}
    # the SDF's CELLTYPEs hold the top module too: only the Liberty's cells are read
    for c in sorted(set(cells) & set(re.findall(r'\bcell\s*\(\s*"?([^"\s)]+)', text))):
        g = parse_liberty('library ("x") {\n' + cell_text(text, c) + "\n}\n").sub("cell")[0]
        for pin in g.sub("pin"):
            for t in pin.sub("timing"):
                kind = t.attrs.get("timing_type", "").strip('"')
                if kind in CLOCKED_EDGE:
                    out[(c, t.attrs.get("related_pin", "").strip('"'), pin.name)] = \
                        CLOCKED_EDGE[kind]
    return out


def sdf_celltypes(text: str) -> set[str]:
    return {m.group(1) for m in map(_CELLTYPE.match, text.splitlines()) if m}


def edge_qualify_clocked(text: str, clocked: dict[tuple[str, str, str], str], what="-"
                         ) -> tuple[str, list[str]]:
    """Every unqualified IOPATH of an edge-triggered arc (`clocked`, from clocked_arcs)
    rewritten as (IOPATH (posedge CLK) Q ...); returns (text, one note a line)."""
    lines, notes, cell, inst = text.splitlines(), [], None, None
    for k, line in enumerate(lines):
        m = _CELLTYPE.match(line)
        if m:
            cell = m.group(1)
            continue
        m = _INSTANCE.match(line)
        if m:
            inst = m.group(1)
            continue
        m = _IOPATH_PLAIN.match(line)
        if m and (cell, m.group(2), m.group(3)) in clocked:
            edge = clocked[(cell, m.group(2), m.group(3))]
            lines[k] = f"{m.group(1)}(IOPATH ({edge} {m.group(2)}) {m.group(3)} {m.group(4)}"
            notes.append(f"{inst} {m.group(2)}->{m.group(3)}: ({edge} {m.group(2)})")
    return "\n".join(lines) + "\n", notes


def count_lines(text: str) -> dict[str, int]:
    """How many IOPATH (plain / edge-qualified) and timing-check lines an SDF holds."""
    n = {"iopath": 0, "iopath_posedge": 0, "iopath_negedge": 0, "setup": 0, "hold": 0,
         "width": 0}
    for line in text.splitlines():
        w = line.replace("(", " ( ").split()
        if w[:2] == ["(", "IOPATH"]:
            n["iopath_" + w[3] if w[2:3] == ["("] and w[3] in ("posedge", "negedge")
              else "iopath"] += 1
        elif w[:2] in (["(", "SETUP"], ["(", "HOLD"], ["(", "WIDTH"]):
            n[w[1].lower()] += 1
    return n


def flop_lines_missing(text: str, flops: dict[str, tuple[str, str, str]]) -> list[str]:
    """Each flop (instance -> (clock, output, data pin); rising-edge flops) must have in
    the SDF its clock-to-output IOPATH qualified with the clock edge, and a SETUP and a
    HOLD line for each data edge against that clock edge: the lines missing, as
    "inst: line"."""
    blocks = dict(re.findall(r"\(INSTANCE\s+(\S+?)\s*\)(.*?)(?=\(CELL\b|\Z)", text, re.S))
    missing = []
    for inst, (clk, q, d) in sorted(flops.items()):
        body = " ".join(blocks.get(inst, "").split())
        want = [f"(IOPATH (posedge {clk}) {q} "] + [
            f"({kind} ({e} {d}) (posedge {clk}) " for kind in ("SETUP", "HOLD")
            for e in ("posedge", "negedge")]
        missing += [f"{inst}: {w.strip()}" for w in want if w not in body]
    return missing


# ------------------------------------------------------------------ OpenSTA sessions
def _section(text: str, name: str) -> str:
    m = re.search(r"^WACOR_BEGIN " + re.escape(name) + r"\s*$(.*?)^WACOR_END\b", text,
                  re.M | re.S)
    return m.group(1) if m else ""


def _listing(text: str) -> str:
    """The session's EDGE lines, one per timing group: path_edges.tcl's, each pin pair
    with conditional groups listed by path_sdf_cond.tcl instead (sdfcond.merge_listing;
    a design without `when` keeps path_edges.tcl's lines as they are)."""
    from wacor.signoff.sdfcond import merge_listing
    cond = _section(text, "cond_edges")
    return merge_listing(_section(text, "edges"), cond) if cond.strip() else \
        _section(text, "edges")


def _run_listed(script: Path, params: dict, work_dir: Path, mark_unannotated: bool):
    """`script` (path_sdf_write.tcl / path_sdf_read.tcl) run through path_sdf_cond.tcl,
    which lists the conditional groups after it."""
    return run_script(STA_DIR / "path_sdf_cond.tcl",
                      dict(params, sdf_script=script.name,
                           mark_unannotated=int(mark_unannotated)), Path(work_dir))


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
        out = _run_listed(script, params, work_dir, False).output
    except StaError as exc:
        raise SdfError(script, "write_sdf", str(exc)) from None
    if "WACOR_COND_DONE" not in out or not Path(raw_sdf).is_file():
        raise SdfError(script, "write_sdf", f"script did not finish (log {work_dir}/sta.log)")
    return parse_edges(_listing(out), script)


def write_project_sdf(liberty: Path, verilog: Path, top: str, sdf: Path, work_dir: Path,
                      spef: Path | None = None, sdc: Path | None = None
                      ) -> tuple[Path, dict, list[str]]:
    """The project's SDF: OpenSTA's (written beside it as <stem>_opensta.sdf) with
    both senses of every non-unate arc kept (write_both_senses) and every flop's
    clock-to-output IOPATH edge-qualified (edge_qualify_clocked). Returns (OpenSTA's
    SDF, the edges before writing, the notes of the lines rewritten)."""
    sdf = Path(sdf)
    raw = sdf.with_name(f"{sdf.stem}_opensta.sdf")
    edges = opensta_sdf(liberty, verilog, top, raw, work_dir, spef, sdc)
    text, notes = write_both_senses(raw.read_text(), edges, what=raw)
    text, clocked = edge_qualify_clocked(text, clocked_arcs(liberty, sdf_celltypes(text)), raw)
    sdf.write_text(text)
    return raw, edges, notes + clocked


def read_back(sdf: Path, liberty: Path, verilog: Path, top: str, out_dir: Path,
              analysis_type: str = "single") -> tuple[list[str], int, str]:
    """A fresh OpenSTA session reads the SDF: (Warning/Error lines, unannotated arcs
    and checks (-1: the session stopped), its EDGE lines of every edge's delays as read
    back). analysis_type: set before read_sdf ("single" keeps both numbers of every
    check triple, see the module doc; "" = OpenSTA's default)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    script = STA_DIR / "path_sdf_read.tcl"
    params = {"liberty": str(Path(liberty).resolve()), "verilog": str(Path(verilog).resolve()),
              "top": top, "sdf": str(Path(sdf).resolve()), "analysis_type": analysis_type}
    try:
        out = _run_listed(script, params, out_dir, True).output
        lines: list[str] = []
    except StaError as exc:
        # Warning/Error lines are what this step counts: they become a gate, not an
        # exception; the log holds the rest
        lines = [ln.strip() for ln in exc.lines] or [str(exc)]
        out = (out_dir / "sta.log").read_text() if (out_dir / "sta.log").exists() else ""
    if "WACOR_COND_DONE" not in out:
        # read_sdf stopped the script: nothing was annotated
        return lines or [f"script did not finish (log {out_dir / 'sta.log'})"], -1, ""
    m = re.findall(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", _section(out, "annotated"), re.M)
    c = re.findall(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", _section(out, "checks"), re.M)
    if not m or not c:
        raise SdfError(script, "report_annotated_delay/check", "summary not understood")
    return lines, int(m[-1][2]) + int(c[-1][2]), _listing(out)


def round_trip(sdf: Path, before: dict, liberty: Path, verilog: Path, top: str,
               out_dir: Path, analysis_type: str = "single"
               ) -> tuple[list[str], int, int, list[str]]:
    """The SDF round-trip check: read `sdf` back and compare every edge and sense (and
    conditional group) with `before` (the delays OpenSTA computed before write_sdf), then
    the SDF's COND lines with the conditional groups (sdfcond). Returns (Warning/Error
    lines, unannotated arcs, edges compared, mismatch lines); an SDF the session could
    not finish reading mismatches on every edge."""
    lines, unann, edges = read_back(sdf, liberty, verilog, top, out_dir, analysis_type)
    if not edges:
        return lines, unann, len(before), [f"{sdf}: not read back ({e})" for e in
                                           sorted(" ".join(k) for k in before)]
    n, bad = compare_edges(before, parse_edges(edges, Path(out_dir) / "sta.log"))
    from wacor.signoff.sdfcond import cond_mismatches
    return lines, unann, n, bad + cond_mismatches(Path(sdf).read_text(), before, what=sdf)
