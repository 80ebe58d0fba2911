"""Yosys: map a small design onto ONLY the cells of a written Liberty, prove the mapped
netlist equivalent to its source, and count which cells the mapping used.

Mapping. A Liberty of a few cells does not work with `abc -liberty` (kit-facts), so ABC
gets a genlib written here from the library itself: each single-output combinational
cell with its Liberty `function` (read by our own small parser, written out fully
bracketed) and area, all at unit delay (so the map is the same at every corner),
plus the helpers ABC's genlib reader needs: constants, an inverter, a buffer and a
2-input NAND. The helpers cost far more than any cell, so ABC uses them only where no
library cell fits (with nand3_1 and inv_8 alone: every 2-input NAND); a generated
techmap then puts them onto library cells found by FUNCTION, not by name: each onto
the cell with the fewest inputs that forms it with its inputs tied in some pattern
(NAND2: nand2, else nand3 (A, A, B), else o22ai (A, A, B, B) ...; BUF: a buffer, else
two inverters). Constants stay unmapped (no tie cells): a design needing one fails
the map. Flops go through dfflibmap when the library has them. The ABC script
(yosys/map.abc, delay-led `&nf` over choices) was kept after trying others on the
design: `amap` drops mux2 for o22ai and inverters; with one extra hd cell beside the
six (79 tried), only clkinv_1 (an inverter smaller than inv_8) takes a family's uses.

Proof. Two methods in one Yosys run, both over the whole flattened design:
a SAT miter (`miter -equiv`, `sat -verify -prove trigger 0`), which on a difference
prints the input vector and both outputs, and `equiv_make / equiv_simple /
equiv_induct / equiv_status -assert`. The cells are read WITHOUT -lib so each becomes
its `function`: by default the mapped Liberty's own; with `reference_liberty` (sign-off
passes the kit's Liberty) the functions of the same cells in that reference, written
into a small Liberty in the work folder. So a mis-mapped netlist and a written Liberty
whose function is wrong (ABC then maps by the wrong function) both fail by value.

Usage. The design (designs/addcmp4.v) is ordinary RTL that maps onto all six cell
families of issue 8. `usage_gate` holds the mapping to it: every family of
REQUIRED_FAMILIES that the library holds has at least one instance whose inputs are
all distinct nets (a nand3 with two inputs tied is a NAND2, not a use of the nand3).
A family is the cell name without the library prefix and drive suffix (inv_8 -> inv):
a library holding two drives of one family needs one of them used (ABC maps a
function onto its smallest cell). Families the library lacks, and library cells
outside them, are not required; the per-cell counts go to the report.

Noise rule (the same as wacor/signoff/tools/sta.py's): every line of the log that holds
"warning" or "error" in any case, wherever it stands in the line, fails the run, as
does a non-zero exit. That covers Yosys's "Warning:"/"ERROR:" lines, its closing
summary "Warnings: N ...", ABC's relayed "ABC: Warning:"/"ABC: Error:" lines, and
indented or lower-case variants. No line is allowed through: our scripts print none of
these in a clean run (the map script runs ABC without scorr/dretime, whose chatter
would), so a benign line is removed at its cause in the script, never by an exception
here. The log echoes file names; keep "warning"/"error" out of folder and file names.
"""
from __future__ import annotations

import functools
import itertools
import json
import re
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from wacor.core import gates
from wacor.liberty.kitlib import parse_liberty
from wacor.core.tool import run_logged
from wacor.signoff.tools.sta import noise_lines  # one rule for every tool log: "warning"/"error", any case
from wacor.core.errors import ToolFailure

YOSYS_DIR = Path(__file__).resolve().parent / "yosys"
DESIGNS_DIR = Path(__file__).resolve().parents[1] / "designs"
YOSYS_EXE = "yosys"

# the small design the sign-off maps onto every library written
SMALL_DESIGN = DESIGNS_DIR / "addcmp4.v"
SMALL_TOP = "addcmp4"

# issue 8: the cell families the design must use wherever the library holds them
REQUIRED_FAMILIES = ("nand3", "inv", "a21oi", "o22ai", "mux2", "xor2")

# ABC's genlib reader needs constants, an inverter, a buffer and a 2-input NAND besides
# the library's cells (HELPERS below). Area and delay far above any cell's keep ABC off
# them wherever a library cell fits; the techmap puts those left onto library cells.
HELPER_AREA = 1000
HELPER_DELAY = 100
CELL_DELAY = 1          # every library cell: unit delay (the map is the same at every corner)


class YosysError(ToolFailure, RuntimeError):
    def __init__(self, script: str, detail: str, lines: list[str] | None = None):
        self.script = script
        self.lines = lines or []
        super().__init__(f"Yosys {script}: {detail}")


class NotEquivalent(YosysError):
    """The proof failed: an output differs (the message names the input vector)."""

    def __init__(self, script: str, detail: str, lines: list[str] | None = None,
                 counterexample: dict[str, str] | None = None):
        self.counterexample = counterexample or {}
        super().__init__(script, detail, lines)


def _tcl(v) -> str:
    from wacor.signoff.tools.sta import tcl_value
    return tcl_value(v)


def run_yosys(script: str, params: dict, work_dir: Path,
              timeout_s: float | None = 600) -> str:
    """Run wacor/signoff/tools/yosys/<script>.tcl with `params` set first (yosys -c)."""
    path = YOSYS_DIR / f"{script}.tcl"
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    driver = work_dir / f"{script}_run.tcl"
    driver.write_text("".join(f"set {k} {_tcl(v)}\n" for k, v in params.items())
                      + f"source {_tcl(str(path))}\n")
    try:
        run = run_logged([YOSYS_EXE, "-c", driver.name], work_dir, f"{script}.log",
                         timeout_s=timeout_s)
    except FileNotFoundError:
        raise YosysError(script, f"{YOSYS_EXE} is not on PATH") from None
    if run.timed_out:
        raise YosysError(script, run.hang_detail())
    log = run.text
    bad = noise_lines(log)
    if run.returncode != 0 or bad:
        detail = (f"exit code {run.returncode}; " if run.returncode else "") + \
            f"{len(bad)} warning/error line(s): " + " | ".join(bad[:5])
        if _proof_failed(log):
            cex = counterexample(log)
            raise NotEquivalent(script, detail + "; differs at " + _vector_text(cex), bad, cex)
        raise YosysError(script, detail, bad)
    return log


def _proof_failed(log: str) -> bool:
    """The SAT miter found a difference, or equiv_status -assert left cells unproven
    (not equiv_simple's progress line "Found N unproven $equiv cells (k groups)")."""
    return ("model found: FAIL!" in log
            or bool(re.search(r"unproven \$equiv cells in 'equiv_status -assert'", log)))


# a row of `sat -show-ports`: \name  decimal  hex  binary
_CEX_ROW = re.compile(r"^\s+\\(\S+)\s+\S+\s+\S+\s+([01xX]+)\s*$", re.M)


def counterexample(log: str) -> dict[str, str]:
    """Signal -> binary value from `sat -show-ports` after a failed proof."""
    start = log.find("model found: FAIL!")
    return dict(_CEX_ROW.findall(log[start:])) if start >= 0 else {}


def differing_outputs(cex: dict[str, str]) -> list[str]:
    """The outputs whose gold and gate values differ in a counterexample."""
    return sorted(k[len("gold_"):] for k, v in cex.items()
                  if k.startswith("gold_") and cex.get("gate_" + k[len("gold_"):], v) != v)


def _vector_text(cex: dict[str, str]) -> str:
    """'a=0011 b=0101: s source 1000 mapped 1001' from a counterexample."""
    if not cex:
        return "(no input vector printed)"
    ins = " ".join(f"{k[3:]}={v}" for k, v in cex.items() if k.startswith("in_"))
    outs = "; ".join(f"{o} source {cex['gold_' + o]} mapped {cex['gate_' + o]}"
                     for o in differing_outputs(cex))
    return f"{ins}: {outs}"


# ------------------------------------------------------------------ Liberty functions
_FN_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")


def _tokens(function: str) -> list[str]:
    toks, pos = [], 0
    text = function.rstrip()
    while pos < len(text):
        m = _FN_TOKEN.match(text, pos)
        if not m:
            raise YosysError("map", f"function {function!r}: cannot read {text[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
    return toks


def parse_function(function: str, pins: list[str]):
    """A Liberty function as a tree: ('pin', name) | ('const', 0/1) | ('not', x) |
    ('and'|'or'|'xor', x, y). Precedence (Liberty): ! and ' over ^ over & (also * and
    a space) over | (also +)."""
    toks = _tokens(function)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take(expect=None):
        nonlocal pos
        tok = peek()
        if tok is None or (expect and tok != expect):
            raise YosysError("map", f"function {function!r}: expected {expect or 'more'}")
        pos += 1
        return tok

    def unary():
        tok = take()
        if tok == "!":
            node = ("not", unary())
        elif tok == "(":
            node = binary(0)
            take(")")
        elif tok in ("0", "1"):
            node = ("const", int(tok))
        elif tok in pins:
            node = ("pin", tok)
        else:
            raise YosysError("map", f"function {function!r}: cannot translate {tok!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    levels = (("or", {"|", "+"}), ("and", {"&", "*"}), ("xor", {"^"}))

    def binary(level):
        if level == len(levels):
            return unary()
        kind, ops = levels[level]
        node = binary(level + 1)
        while True:
            tok = peek()
            implicit = kind == "and" and tok is not None and (tok in pins or tok in "!(01")
            if tok not in ops and not implicit:
                return node
            if not implicit:
                take()
            node = (kind, node, binary(level + 1))

    tree = binary(0)
    if pos != len(toks):
        raise YosysError("map", f"function {function!r}: cannot translate {toks[pos]!r}")
    return tree


def _eval(tree, values: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _eval(tree[1], values)
    a, b = _eval(tree[1], values), _eval(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def truth_table(function: str, pins: list[str]) -> int:
    """Bit r holds the function's value at row r, where pin i takes bit i of r."""
    tree = parse_function(function, pins)
    return sum(_eval(tree, {p: (r >> i) & 1 for i, p in enumerate(pins)}) << r
               for r in range(1 << len(pins)))


def genlib_function(function: str, pins: list[str]) -> str:
    """A Liberty function in genlib syntax, fully bracketed (no precedence left to ABC)."""
    def out(t, top=False):
        if t[0] == "pin":
            return t[1]
        if t[0] == "const":
            return f"CONST{t[1]}"
        if t[0] == "not":
            return "!" + out(t[1]) if top or t[1][0] in ("pin", "const") else f"(!{out(t[1])})"
        s = {"and": "*", "or": "+", "xor": "^"}[t[0]].join((out(t[1]), out(t[2])))
        return s if top else f"({s})"
    return out(parse_function(function, pins), top=True)


# ------------------------------------------------------------------ the library
@dataclass
class LibCell:
    name: str
    base: str              # the family: 'nand3' from sky130_fd_sc_hd__nand3_1
    area: float
    inputs: list[str]
    outputs: dict[str, str]   # output pin -> Liberty function
    has_ff: bool

    @property
    def combinational(self) -> bool:
        """One output with a function and no flop or latch: a cell ABC may use."""
        return not self.has_ff and len(self.outputs) == 1 and all(self.outputs.values())

    def table(self, ties: dict[str, str] | None = None) -> int:
        """Truth table of the output; with `ties` (input -> new pin name) over the new
        pins, sorted by name."""
        (fn, ) = self.outputs.values()
        if ties is None:
            return truth_table(fn, self.inputs)
        tree = parse_function(fn, self.inputs)
        new = sorted(set(ties.values()))
        return sum(_eval(tree, {p: (r >> new.index(ties[p])) & 1 for p in self.inputs}) << r
                   for r in range(1 << len(new)))


def family(cell_name: str) -> str:
    m = re.fullmatch(r"(?:.*__)?([a-z0-9]+?)(?:_\d+)?", cell_name)
    return m.group(1) if m else cell_name


def library_cells(liberty: Path) -> dict[str, LibCell]:
    top = parse_liberty(Path(liberty).read_text())
    out = {}
    for g in top.sub("cell"):
        pins = g.sub("pin")
        out[g.name] = LibCell(
            name=g.name, base=family(g.name),
            area=float(g.attrs.get("area", 0) or 0),
            inputs=[p.name for p in pins if p.attrs.get("direction") == "input"],
            outputs={p.name: p.attrs.get("function", "") for p in pins
                     if p.attrs.get("direction") == "output"},
            has_ff=bool(g.sub("ff") or g.sub("latch")))
    return out


def genlib_text(cells: dict[str, LibCell]) -> str:
    """The library's single-output combinational cells for ABC, plus the helpers."""
    lines = ["# generated by wacor/signoff/tools/synth.py from a written Liberty",
             f"GATE WACOR_ZERO {HELPER_AREA} Y=CONST0;", f"GATE WACOR_ONE {HELPER_AREA} Y=CONST1;"]
    pin = f"PIN * UNKNOWN 1 999 {HELPER_DELAY} 0 {HELPER_DELAY} 0"
    lines += [f"GATE {h} {HELPER_AREA} Y={fn}; {pin}" for h, (_, _, fn) in HELPERS.items()]
    for c in sorted(cells.values(), key=lambda c: c.name):
        if not c.combinational:
            continue
        (pin, fn), = c.outputs.items()
        lines.append(f"GATE {c.name} {c.area!r} {pin}={genlib_function(fn, c.inputs)}; "
                     f"PIN * UNKNOWN 1 999 {CELL_DELAY} 0 {CELL_DELAY} 0")
    return "\n".join(lines) + "\n"


# ABC's helpers: name -> (pins, truth table over them, genlib function). Bit r of a
# table is the value at row r, pin i taking bit i of r.
HELPERS = {
    "WACOR_INV": (("A",), 0b01, "!A"),
    "WACOR_BUF": (("A",), 0b10, "A"),
    "WACOR_NAND2": (("A", "B"), 0b0111, "!(A*B)"),
}
MAX_TIE_INPUTS = 6       # cells with more inputs are not searched for tie patterns


def tied_cell(cells: dict[str, LibCell], pins: tuple[str, ...],
              table: int) -> tuple[LibCell, dict[str, str]] | None:
    """The combinational cell with the fewest inputs (then the smallest) that computes
    `table` over `pins` with each of its inputs tied to one of them (every pin used),
    and that pattern; None if none. An inverter is itself; a 2-input NAND may be nand3
    (A, A, B) or o22ai (A, A, B, B)."""
    for c in sorted((c for c in cells.values() if c.combinational),
                    key=lambda c: (len(c.inputs), c.area, c.name)):
        if not len(pins) <= len(c.inputs) <= MAX_TIE_INPUTS:
            continue
        for pattern in itertools.product(pins, repeat=len(c.inputs)):
            if set(pattern) != set(pins):
                continue
            ties = dict(zip(c.inputs, pattern))
            if c.table(ties) == table:
                return c, ties
    return None


def _instance(cell: LibCell, ties: dict[str, str], out: str, name: str) -> str:
    (pin, ) = cell.outputs
    conns = ", ".join([f".{p}({t})" for p, t in ties.items()] + [f".{pin}({out})"])
    return f"  {cell.name} {name} ({conns});"


def helpers_map_text(cells: dict[str, LibCell]) -> str:
    """Techmap of ABC's helpers onto library cells found by function (each on the
    smallest cell that forms it with tied inputs; BUF, failing that, on two
    inverters). YosysError if the library forms no inverter or no 2-input NAND."""
    found = {h: tied_cell(cells, pins, table) for h, (pins, table, _) in HELPERS.items()}
    if found["WACOR_INV"] is None or found["WACOR_NAND2"] is None:
        raise YosysError("map", "the library needs cells that form an inverter and a "
                         f"2-input nand (inputs may be tied); cells: {sorted(cells)}")
    out = ["// generated by wacor/signoff/tools/synth.py: ABC helpers -> library cells"]
    for h, (pins, _, _) in HELPERS.items():
        out.append(f"module {h} ({', '.join(f'input {p}' for p in pins)}, output Y);")
        if found[h] is not None:
            out.append(_instance(*found[h], "Y", "_TECHMAP_REPLACE_"))
        else:      # a buffer from two inverters
            inv = found["WACOR_INV"]
            out += ["  wire n;", _instance(*inv, "n", "_TECHMAP_REPLACE_"),
                    _instance(inv[0], {p: "n" for p in inv[1]}, "Y", "second")]
        out.append("endmodule")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ map
@dataclass
class MapResult:
    netlist: Path
    cells: dict[str, int]            # cell name -> instances
    full_uses: dict[str, int]        # cell name -> instances with all inputs on distinct nets
    map_s: float = 0.0               # Yosys wall time of the map
    prove_s: float = 0.0             # ... and of the proof
    equivalence: gates.GateResult | None = None
    usage: gates.GateResult | None = None

    @property
    def gates(self) -> list[gates.GateResult]:
        return [g for g in (self.equivalence, self.usage) if g is not None]

    def summary(self) -> dict:
        return {"cells": dict(sorted(self.cells.items())),
                "full_uses": dict(sorted(self.full_uses.items())),
                "map_s": round(self.map_s, 3), "prove_s": round(self.prove_s, 3)}


def netlist_uses(netlist_json: Path, top: str) -> tuple[dict[str, int], dict[str, int]]:
    """(instances per cell type, instances whose inputs are all distinct non-constant
    nets) of `top` in a Yosys JSON netlist."""
    try:
        mod = json.loads(Path(netlist_json).read_text())["modules"][top]
    except (OSError, ValueError, KeyError) as exc:
        raise YosysError("map", f"cannot read {netlist_json} ({exc})") from None
    count, full = Counter(), Counter()
    for c in mod.get("cells", {}).values():
        count[c["type"]] += 1
        ins = [tuple(bits) for pin, bits in c["connections"].items()
               if c["port_directions"].get(pin) == "input"]
        constant = any(isinstance(b, str) for bits in ins for b in bits)   # "0"/"1"/"x"
        if not constant and len(set(ins)) == len(ins):
            full[c["type"]] += 1
    return dict(count), dict(full)


def map_design(design_files: list[Path], top: str, liberty: Path, work_dir: Path) -> MapResult:
    """Map onto the library's cells; raises YosysError on any warning/error."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    cells = library_cells(liberty)
    genlib = work_dir / "cells.genlib"
    genlib.write_text(genlib_text(cells))
    hmap = work_dir / "helpers_map.v"
    hmap.write_text(helpers_map_text(cells))
    out, out_json = work_dir / f"{top}_mapped.v", work_dir / f"{top}_mapped.json"
    has_ff = any(c.has_ff for c in cells.values())
    t0 = time.monotonic()
    run_yosys("map", {
        "design_files": [str(Path(f).resolve()) for f in design_files], "top": top,
        "liberty": str(Path(liberty).resolve()), "genlib": str(genlib),
        "helpers_map": str(hmap), "abc_script": str(YOSYS_DIR / "map.abc"),
        "dff_liberty": str(Path(liberty).resolve()) if has_ff else "",
        "out_netlist": str(out), "out_json": str(out_json)}, work_dir)
    used, full = netlist_uses(out_json, top)
    foreign = set(used) - set(cells)
    if foreign or not used:
        raise YosysError("map", f"mapped netlist uses {sorted(foreign) or 'no cells'}")
    return MapResult(netlist=out, cells=used, full_uses=full, map_s=time.monotonic() - t0)


def usage_gate(cells: dict[str, LibCell], full_uses: dict[str, int], where: str,
               required: tuple[str, ...] = REQUIRED_FAMILIES) -> gates.GateResult:
    """Every required family the library holds has at least one full use (inputs on
    distinct nets) in the mapped netlist: zero families missing."""
    held = sorted({c.base for c in cells.values() if c.base in required},
                  key=required.index)
    uses = {f: sum(n for c, n in full_uses.items() if family(c) == f) for f in held}
    missing = [f for f in held if uses[f] < 1]
    text = " ".join(f"{f}={uses[f]}" for f in held) or "none held"
    return gates.zero_count(len(missing), "unused_cell_families",
                            f"{where}: full uses {text}" +
                            (f"; not used: {', '.join(missing)}" if missing else ""))


# ------------------------------------------------------------------ prove
@functools.lru_cache(maxsize=8)
def _reference_cells(path: str, mtime_ns: int, names: tuple[str, ...]):
    from wacor.liberty.kitlib import LibertyParseError, read_kit_library
    try:
        return read_kit_library(Path(path), list(names)).cells
    except LibertyParseError as exc:
        raise YosysError("equiv", f"reference {path}: {exc}") from None


def reference_liberty_text(reference: Path, names: list[str]) -> str:
    """A small Liberty of the named cells with only their pins and the functions the
    `reference` Liberty (e.g. the kit's) gives them: what the proof reads as the cells."""
    reference = Path(reference)
    try:
        mtime = reference.stat().st_mtime_ns
    except OSError as exc:
        raise YosysError("equiv", f"reference {reference} cannot be read ({exc})") from None
    kc = _reference_cells(str(reference), mtime, tuple(sorted(names)))
    out = [f"/* generated by wacor/signoff/tools/synth.py: cell functions of {reference} */",
           'library ("wacor_reference") {']
    for name in sorted(names):
        out.append(f'  cell ("{name}") {{')
        for p in kc[name].pins.values():
            fn = f' function : "{p.function}";' if p.direction == "output" else ""
            out.append(f'    pin ("{p.name}") {{ direction : "{p.direction}";{fn} }}')
        out.append("  }")
    return "\n".join(out + ["}"]) + "\n"


def prove_equivalent(gold_files: list[Path], gate_netlist: Path, liberty: Path, top: str,
                     work_dir: Path, reference_liberty: Path | None = None) -> gates.GateResult:
    """Prove `gate_netlist` (cells read as `liberty`'s functions, or, with
    `reference_liberty`, as that library's functions of the same cells) equivalent to
    the source. NotEquivalent, naming the input vector, on any difference."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    cells_lib = Path(liberty).resolve()
    if reference_liberty is not None:
        names = sorted(set(_netlist_cell_types(gate_netlist)))
        cells_lib = work_dir / "reference_cells.lib"
        cells_lib.write_text(reference_liberty_text(reference_liberty, names))
    run_yosys("equiv", {
        "gold_files": [str(Path(f).resolve()) for f in gold_files],
        "gate_netlist": str(Path(gate_netlist).resolve()),
        "cells_liberty": str(cells_lib), "top": top}, work_dir)
    return gates.zero_count(0, "unproven_outputs", f"{top} vs {Path(gate_netlist).name}")


_INST = re.compile(r"^\s*(\\?[A-Za-z_][\w$]*)\s+(\\?[^\s(]+)\s*\(", re.M)


def _netlist_cell_types(netlist: Path) -> list[str]:
    """Cell types instantiated in a netlist written by map.tcl (write_verilog -noattr)."""
    text = Path(netlist).read_text()
    return [m.group(1) for m in _INST.finditer(text)
            if m.group(1) not in ("module", "input", "output", "wire", "assign")]


def map_and_prove(liberty: Path, work_dir: Path, design_files: list[Path] | None = None,
                  top: str | None = None, reference_liberty: Path | None = None) -> MapResult:
    """Map the small design onto `liberty`, prove it (see prove_equivalent) and count the
    uses. The result's `gates`: equivalence (a miss, naming the differing input
    vector, when the proof fails) and usage; a map that fails raises YosysError."""
    design_files = design_files or [SMALL_DESIGN]
    top = top or SMALL_TOP
    work_dir = Path(work_dir)
    res = map_design(design_files, top, liberty, work_dir)
    t0 = time.monotonic()
    try:
        res.equivalence = prove_equivalent(design_files, res.netlist, liberty, top, work_dir,
                                           reference_liberty)
    except NotEquivalent as exc:
        n_diff = max(1, len(differing_outputs(exc.counterexample)))
        res.equivalence = gates.zero_count(n_diff, "unproven_outputs",
                                           f"{top} vs {res.netlist.name}: {exc}")
    res.prove_s = time.monotonic() - t0
    res.usage = usage_gate(library_cells(liberty), res.full_uses, Path(liberty).name)
    return res
