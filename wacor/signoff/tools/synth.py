"""Yosys: map a small design onto ONLY the cells of a written Liberty, and prove the
mapped netlist equivalent to its source.

A Liberty of a few cells does not work with `abc -liberty` (kit-facts), so ABC gets a
genlib written here from the library itself: each single-output combinational cell
with its Liberty `function` and area, plus the helpers ABC's reader needs (constants,
a buffer, a 2-input NAND), which a generated techmap then puts onto library cells
(NAND2 onto nand2, or nand3 with C tied to B; BUF onto two inverters). Flops go
through dfflibmap when the library has them.
Equivalence: equiv_make / equiv_simple / equiv_induct / equiv_status -assert, with
the library read without -lib so each cell is its Liberty `function`.

Noise rule (the same as wacor/signoff/tools/sta.py's): every line of the log that holds "warning"
or "error" in any case, wherever it stands in the line, fails the run, as does a
non-zero exit. That covers Yosys's "Warning:"/"ERROR:" lines, its closing summary
"Warnings: N ...", ABC's relayed "ABC: Warning:"/"ABC: Error:" lines, and indented or
lower-case variants. No line is allowed through: our scripts print none of these in
a clean run (the map script runs ABC without scorr/dretime, whose chatter would), so
a benign line is removed at its cause in the script, never by an exception here.
The log echoes file names; keep "warning"/"error" out of folder and file names.
"""
from __future__ import annotations

import re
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
SMALL_DESIGN = DESIGNS_DIR / "aoi3.v"
SMALL_TOP = "aoi3"

# ABC's genlib reader needs constants, a buffer and a 2-input NAND besides the
# library's cells; these helpers are mapped onto library cells after ABC.
GENLIB_HELPERS = (
    "GATE WACOR_ZERO 1000 Y=CONST0;",
    "GATE WACOR_ONE 1000 Y=CONST1;",
    "GATE WACOR_BUF 1000 Y=A; PIN * UNKNOWN 1 999 1 0 1 0",
    "GATE WACOR_NAND2 1000 Y=!(A*B); PIN * UNKNOWN 1 999 1 0 1 0",
)
# helper NAND2 onto (cell base, pins A B tied as): first found wins
NAND2_CELLS = (("nand2", {"A": "A", "B": "B"}), ("nand3", {"A": "A", "B": "B", "C": "B"}),
               ("nand4", {"A": "A", "B": "B", "C": "B", "D": "B"}))

class YosysError(ToolFailure, RuntimeError):
    def __init__(self, script: str, detail: str, lines: list[str] | None = None):
        self.script = script
        self.lines = lines or []
        super().__init__(f"Yosys {script}: {detail}")


class NotEquivalent(YosysError):
    """equiv_status -assert found unproven outputs: the netlists differ."""


def _tcl(v) -> str:
    from wacor.signoff.tools.sta import tcl_value
    return tcl_value(v)


def run_yosys(script: str, params: dict, work_dir: Path,
              timeout_s: float | None = 600) -> str:
    """Run wacor/yosys/<script>.tcl with `params` set first (yosys -c)."""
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
        cls = NotEquivalent if any("unproven $equiv" in b for b in bad) else YosysError
        raise cls(script, detail, bad)
    return log


# ------------------------------------------------------------------ the library
@dataclass
class LibCell:
    name: str
    base: str              # 'nand3' from sky130_fd_sc_hd__nand3_1
    area: float
    inputs: list[str]
    outputs: dict[str, str]   # output pin -> Liberty function
    has_ff: bool


def library_cells(liberty: Path) -> dict[str, LibCell]:
    top = parse_liberty(Path(liberty).read_text())
    out = {}
    for g in top.sub("cell"):
        m = re.fullmatch(r"(?:.*__)?([a-z0-9]+?)(?:_\d+)?", g.name)
        pins = g.sub("pin")
        out[g.name] = LibCell(
            name=g.name, base=m.group(1) if m else g.name,
            area=float(g.attrs.get("area", 0) or 0),
            inputs=[p.name for p in pins if p.attrs.get("direction") == "input"],
            outputs={p.name: p.attrs.get("function", "") for p in pins
                     if p.attrs.get("direction") == "output"},
            has_ff=bool(g.sub("ff") or g.sub("latch")))
    return out


_FN_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()*+]|\S)")


def genlib_function(function: str, pins: list[str]) -> str:
    """A Liberty function ('!(A&B&C)', '(A0&!S) | (A1&S)', 'A^B') in genlib syntax."""
    out = []
    for tok in _FN_TOKEN.findall(function):
        if tok in ("&", "*"):
            out.append("*")
        elif tok in ("|", "+"):
            out.append("+")
        elif tok in ("!", "^", "(", ")"):
            out.append(tok)
        elif tok in pins:
            out.append(tok)
        else:
            raise YosysError("map", f"function {function!r}: cannot translate {tok!r}")
    return "".join(out)


def genlib_text(cells: dict[str, LibCell]) -> str:
    """The library's single-output combinational cells for ABC, plus the helpers."""
    lines = ["# generated by wacor/signoff/tools/synth.py from a written Liberty"] + list(GENLIB_HELPERS)
    for c in sorted(cells.values(), key=lambda c: c.name):
        if c.has_ff or len(c.outputs) != 1:
            continue
        (pin, fn), = c.outputs.items()
        if not fn:
            continue
        lines.append(f"GATE {c.name} {c.area!r} {pin}={genlib_function(fn, c.inputs)}; "
                     "PIN * UNKNOWN 1 999 1 0 1 0")
    return "\n".join(lines) + "\n"


def _find(cells: dict[str, LibCell], base: str, pins: set[str]) -> LibCell | None:
    cands = sorted((c for c in cells.values() if c.base == base and pins <= set(c.inputs)),
                   key=lambda c: c.name)
    return cands[0] if cands else None


def helpers_map_text(cells: dict[str, LibCell]) -> str:
    """Techmap of ABC's helpers onto library cells: NAND2 onto nand2 (or nand3/nand4
    with the extra inputs tied to B), BUF onto two inverters. Constants stay unmapped
    (no tie cells): a design needing one fails the map."""
    inv = next((c for c in sorted(cells.values(), key=lambda c: c.name)
                if not c.has_ff and len(c.inputs) == 1 and len(c.outputs) == 1
                and re.fullmatch(r"\s*\(?\s*!\s*\(?\s*%s\s*\)?\s*\)?\s*" % c.inputs[0],
                                 next(iter(c.outputs.values())))), None)
    nand = None
    for base, pins in NAND2_CELLS:
        cell = _find(cells, base, set(pins))
        if cell:
            nand = (cell, pins)
            break
    if inv is None or nand is None:
        raise YosysError("map", f"the library needs an inverter and a nand cell "
                         f"(cells: {sorted(cells)})")
    (ni, ), (no, ) = inv.inputs, inv.outputs
    cell, pins = nand
    (nout, ) = cell.outputs
    conns = ", ".join([f".{cp}({gp})" for cp, gp in pins.items()] + [f".{nout}(Y)"])
    return "\n".join([
        "// generated by wacor/signoff/tools/synth.py: ABC helpers -> library cells",
        "module WACOR_NAND2 (input A, input B, output Y);",
        f"  {cell.name} _TECHMAP_REPLACE_ ({conns});",
        "endmodule",
        "module WACOR_BUF (input A, output Y);",
        "  wire n;",
        f"  {inv.name} _TECHMAP_REPLACE_ (.{ni}(A), .{no}(n));",
        f"  {inv.name} second (.{ni}(n), .{no}(Y));",
        "endmodule",
    ]) + "\n"


# ------------------------------------------------------------------ map and prove
@dataclass
class MapResult:
    netlist: Path
    cells: dict[str, int]          # cell name -> instances
    equivalence: gates.GateResult | None = None


_INST = re.compile(r"^\s*(\\?[A-Za-z_][\w$]*)\s+(\\?\S+)\s*\(\s*$", re.M)


def netlist_cells(netlist: Path) -> dict[str, int]:
    text = Path(netlist).read_text()
    return dict(Counter(m.group(1) for m in _INST.finditer(text)
                        if m.group(1) not in ("module", "input", "output", "wire")))


def map_design(design_files: list[Path], top: str, liberty: Path, work_dir: Path) -> MapResult:
    """Map onto the library's cells; raises YosysError on any warning/error."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    cells = library_cells(liberty)
    genlib = work_dir / "cells.genlib"
    genlib.write_text(genlib_text(cells))
    hmap = work_dir / "helpers_map.v"
    hmap.write_text(helpers_map_text(cells))
    out = work_dir / f"{top}_mapped.v"
    has_ff = any(c.has_ff for c in cells.values())
    run_yosys("map", {
        "design_files": [str(Path(f).resolve()) for f in design_files], "top": top,
        "liberty": str(Path(liberty).resolve()), "genlib": str(genlib),
        "helpers_map": str(hmap),
        "dff_liberty": str(Path(liberty).resolve()) if has_ff else "",
        "out_netlist": str(out)}, work_dir)
    used = netlist_cells(out)
    foreign = set(used) - set(cells)
    if foreign or not used:
        raise YosysError("map", f"mapped netlist uses {sorted(foreign) or 'no cells'}")
    return MapResult(netlist=out, cells=used)


def prove_equivalent(gold_files: list[Path], gate_netlist: Path, liberty: Path, top: str,
                     work_dir: Path) -> gates.GateResult:
    """equiv_status -assert; NotEquivalent if any output is unproven."""
    run_yosys("equiv", {
        "gold_files": [str(Path(f).resolve()) for f in gold_files],
        "gate_netlist": str(Path(gate_netlist).resolve()),
        "liberty": str(Path(liberty).resolve()), "top": top}, work_dir)
    return gates.zero_count(0, "unproven_outputs", f"{top} vs {Path(gate_netlist).name}")


def map_and_prove(liberty: Path, work_dir: Path, design_files: list[Path] | None = None,
                  top: str | None = None) -> MapResult:
    """Map the small design (default wacor/designs/aoi3.v) onto `liberty` and prove it."""
    design_files = design_files or [SMALL_DESIGN]
    top = top or SMALL_TOP
    res = map_design(design_files, top, liberty, work_dir)
    res.equivalence = prove_equivalent(design_files, res.netlist, liberty, top, work_dir)
    return res
