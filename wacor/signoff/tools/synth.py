"""Yosys: map small designs onto ONLY the cells of a written Liberty, prove each mapped
netlist equivalent to its source, and count which cells the mapping used.

Mapping. ABC maps onto a genlib of the library's combinational cells, and a techmap
puts the helpers ABC needs onto library cells found by function: both written by
wacor/signoff/tools/genlib.py (which reads the cells and their functions, says why
and how, and holds YosysError, re-exported here). Flops go through dfflibmap (by the
library's `ff` groups) before ABC. The ABC script (yosys/map.abc, delay-led `&nf`
over choices) was kept after trying others: `amap` drops mux2 for o22ai and
inverters; with one extra hd cell beside the six (79 tried), only clkinv_1 (an
inverter smaller than inv_8) takes a family's uses.

Proof. The cells are read WITHOUT -lib, each as its `function` and a flop as its `ff`
group (a $_DFF_P_ on clocked_on, D = next_state, "!CLK" an inverter on C): the mapped
Liberty's own, or with `reference_liberty` (sign-off passes the kit's: hd's .lib, hdll's
.lib.gz, read decompressed in memory) those of the same cells in the reference, written
into a small Liberty in the work folder. So a mis-mapped netlist and a written Liberty
whose function or ff group is wrong (ABC or dfflibmap maps by it) both fail by value.
addcmp4 (yosys/equiv.tcl): a SAT miter that prints the differing input vector, and
equiv_make/simple/induct/status. cntlfsr4 (or cntlfsr4s, below), mapped when the
library holds a flop (yosys/seq_equiv.tcl, which states what each proof assumes): a SAT
miter over clk2fflogic models by temporal induction from every initial state after one
reset edge (a difference prints the trace, every port at every step), and the equiv_*
passes over the registers.

Usage. No cell is named here: the cells come from the Liberty and a family is a name
without library prefix, so hd and hdll map alike. The designs are ordinary RTL:
addcmp4.v maps onto all six families of issue 8, hd and hdll (issue 10) and is required to
use each the library holds; cntlfsr4.v onto the flop (issue 9) and whichever of those
ABC takes, required to use the flop. hdll's flop sdfxtp_1 (next_state "(D&!SCE) |
(SCD&SCE)", a scan mux) is no D flop to dfflibmap (measured: "cannot be legalized: D
flip-flops are not supported"). So a library holding a scan flop (genlib.scan_flop,
found by its ff group) maps, instead of cntlfsr4, the same design with a scan chain as
a user of a scan flop writes it (cntlfsr4s.v; scan_en overrides reset and function),
which uses the flop fully: map.tcl's `extract` finds each mux on a flop's D
(yosys/scanff.v) and a generated techmap puts mux and flop into the scan flop
(measured on hdll: all nine registers, scan_en on SCE, the chain on SCD, the function
on D). Its proof holds scan_en low at the reset edge (high, the registers take the
chain, not the reset). Tying SCE low onto a D-flop mapping would leave SCE and SCD on
constants: no full use. A flop that is neither fails at dfflibmap. `usage_gate`: every
required family the library holds has an instance with all inputs on distinct nets (a
nand3 with two inputs tied is a NAND2). A family is the cell name without library
prefix and drive suffix (inv_8 -> inv; of two drives one must be used); families the
library lacks are not required. `clock_gate`: every flop's clock pin on the clock input
itself.

Noise rule (wacor/signoff/tools/sta.py's): a non-zero exit, or any log line holding
"warning" or "error" in any case and place (Yosys's lines and "Warnings: N" summary,
ABC's relayed lines) fails the run. None is let through: our scripts print none in a
clean run (map.tcl runs ABC without scorr/dretime, whose chatter would), so a benign
line is removed at its cause, never excepted here. Keep both words out of file names.
"""
from __future__ import annotations

import dataclasses
import functools
import json
import re
import time
import zlib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from wacor.core import gates
from wacor.liberty.kitlib import parse_liberty
from wacor.core.tool import run_logged
# the cells read from the Liberty, the genlib and helper techmap the map runs on
from wacor.signoff.tools.genlib import (LibCell, YosysError, family, genlib_text,
                                        helpers_map_text, library_cells, scan_flop,
                                        scan_map_text)
# one rule for every tool log ("warning"/"error", any case); Tcl quoting
from wacor.signoff.tools.sta import noise_lines, tcl_value as _tcl

YOSYS_DIR = Path(__file__).resolve().parent / "yosys"
DESIGNS_DIR = Path(__file__).resolve().parents[1] / "designs"
YOSYS_EXE = "yosys"

# the small design the sign-off maps onto every library written
SMALL_DESIGN = DESIGNS_DIR / "addcmp4.v"
SMALL_TOP = "addcmp4"

# issue 8: the cell families the design must use wherever the library holds them
REQUIRED_FAMILIES = ("nand3", "inv", "a21oi", "o22ai", "mux2", "xor2")



@dataclass(frozen=True)
class SeqDesign:
    """A sequential design: its source and top, its clock, its active-high synchronous
    reset, the flop families it must use, and the inputs its proof holds low at the
    reset edge."""
    path: Path
    top: str
    clock: str
    reset: str
    families: tuple[str, ...]
    held_low: tuple[str, ...] = ()


# issue 9: the sequential design, mapped when the library holds a flop (an `ff` group)
SEQ = SeqDesign(DESIGNS_DIR / "cntlfsr4.v", "cntlfsr4", "clk", "rst", ("dfxtp", ))
SEQ_DESIGN, SEQ_TOP, SEQ_CLOCK, SEQ_RESET = SEQ.path, SEQ.top, SEQ.clock, SEQ.reset
SEQ_FAMILIES = SEQ.families
# issue 10: instead, when the library holds a scan flop (genlib.scan_flop: hdll's
# sdfxtp), the same design with a scan chain; the family required is the scan flop's
SCAN = SeqDesign(DESIGNS_DIR / "cntlfsr4s.v", "cntlfsr4s", "clk", "rst", (),
                 held_low=("scan_en", ))
SEQ_MAX_STEPS = 8       # the longest temporal induction tried (a count); cntlfsr4 closes at 1
EQUIV_SEQ_STEPS = 4     # equiv_simple / equiv_induct -seq (equiv_induct's default)


class NotEquivalent(YosysError):
    """The proof failed: an output differs (the message names the input vector)."""

    def __init__(self, script: str, detail: str, lines: list[str] | None = None,
                 counterexample: dict[str, str] | None = None,
                 trace: dict[int, dict[str, str]] | None = None):
        self.counterexample = counterexample or {}      # the (last) differing step
        self.trace = trace or {}                        # sequential: step -> port -> bits
        super().__init__(script, detail, lines)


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
            steps = trace(log)
            cex = steps[max(steps)] if steps else counterexample(log)
            where = _trace_text(steps) if steps else _vector_text(cex)
            raise NotEquivalent(script, f"{detail}; differs at {where}", bad, cex, steps)
        if "Reached maximum number of time steps -> proof failed." in log:
            detail = f"temporal induction did not close within -maxsteps ({detail})"
        raise YosysError(script, detail, bad)
    return log


def _proof_failed(log: str) -> bool:
    """The SAT miter found a difference (combinational "model found: FAIL!", temporal
    induction "model found for base case: FAIL!"), or equiv_status -assert left cells
    unproven (not equiv_simple's progress line "Found N unproven $equiv cells (k
    groups)"). An induction that does not close within -maxsteps is no difference."""
    return (bool(re.search(r"model found(?: for base case)?: FAIL!", log))
            or bool(re.search(r"unproven \$equiv cells in 'equiv_status -assert'", log)))


# a row of `sat -show-ports`: [step]  \name  decimal  hex  binary (a step in a trace)
_CEX_ROW = re.compile(r"^\s+(\d*)\s*\\(\S+)\s+\S+\s+\S+\s+([01xX]+)\s*$", re.M)


def _rows(log: str, marker: str) -> list[tuple[str, str, str]]:
    start = log.find(marker)
    return _CEX_ROW.findall(log[start:]) if start >= 0 else []


def counterexample(log: str) -> dict[str, str]:
    """Signal -> binary value from `sat -show-ports` after a failed proof."""
    return {name: bits for step, name, bits in _rows(log, "model found: FAIL!") if not step}


def trace(log: str) -> dict[int, dict[str, str]]:
    """Step -> signal -> binary value from a failed temporal induction's base case."""
    out: dict[int, dict[str, str]] = {}
    for step, name, bits in _rows(log, "model found for base case: FAIL!"):
        out.setdefault(int(step), {})[name] = bits
    return out


def differing_outputs(cex: dict[str, str]) -> list[str]:
    """The outputs whose gold and gate values differ in a counterexample."""
    return sorted(k[len("gold_"):] for k, v in cex.items()
                  if k.startswith("gold_") and cex.get("gate_" + k[len("gold_"):], v) != v)


def _inputs_text(cex: dict[str, str]) -> str:
    return " ".join(f"{k[3:]}={v}" for k, v in sorted(cex.items()) if k.startswith("in_"))


def _outputs_text(cex: dict[str, str]) -> str:
    return "; ".join(f"{o} source {cex['gold_' + o]} mapped {cex['gate_' + o]}"
                     for o in differing_outputs(cex))


def _vector_text(cex: dict[str, str]) -> str:
    """'a=0011 b=0101: s source 1000 mapped 1001' from a counterexample."""
    if not cex:
        return "(no input vector printed)"
    return f"{_inputs_text(cex)}: {_outputs_text(cex)}"


def _trace_text(steps: dict[int, dict[str, str]]) -> str:
    """'step 3 (inputs by step 1: clk=0 rst=1; 2: ...; 3: ...): hit source 0 mapped 1'."""
    ins = "; ".join(f"{t}: {_inputs_text(steps[t])}" for t in sorted(steps))
    return f"step {max(steps)} (inputs by step {ins}): {_outputs_text(steps[max(steps)])}"


# ------------------------------------------------------------------ map
@dataclass
class MapResult:
    netlist: Path
    top: str
    cells: dict[str, int]            # cell name -> instances
    full_uses: dict[str, int]        # cell name -> instances with all inputs on distinct nets
    map_s: float = 0.0               # Yosys wall time of the map
    prove_s: float = 0.0             # ... and of the proof
    equivalence: gates.GateResult | None = None
    usage: gates.GateResult | None = None
    clocking: gates.GateResult | None = None     # sequential: flops on the clock input
    sequential: "MapResult | None" = None        # the sequential design, if it was mapped

    @property
    def gates(self) -> list[gates.GateResult]:
        own = [g for g in (self.equivalence, self.usage, self.clocking) if g is not None]
        return own + (self.sequential.gates if self.sequential else [])

    def summary(self) -> dict:
        out = {"cells": dict(sorted(self.cells.items())),
               "full_uses": dict(sorted(self.full_uses.items())),
               "map_s": round(self.map_s, 3), "prove_s": round(self.prove_s, 3)}
        if self.sequential:
            out["sequential"] = {"design": self.sequential.top, **self.sequential.summary()}
        return out


def _json_module(netlist_json: Path, top: str) -> dict:
    try:
        return json.loads(Path(netlist_json).read_text())["modules"][top]
    except (OSError, ValueError, KeyError) as exc:
        raise YosysError("map", f"cannot read {netlist_json} ({exc})") from None


def netlist_uses(netlist_json: Path, top: str) -> tuple[dict[str, int], dict[str, int]]:
    """(instances per cell type, instances whose inputs are all distinct non-constant
    nets) of `top` in a Yosys JSON netlist."""
    count, full = Counter(), Counter()
    for c in _json_module(netlist_json, top).get("cells", {}).values():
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
    scan = scan_flop(cells)
    scan_map = (work_dir / "scan_map.v").resolve()
    if scan:
        scan_map.write_text(scan_map_text(scan))
    t0 = time.monotonic()
    run_yosys("map", {
        "design_files": [str(Path(f).resolve()) for f in design_files], "top": top,
        "liberty": str(Path(liberty).resolve()), "genlib": str(genlib),
        "helpers_map": str(hmap), "abc_script": str(YOSYS_DIR / "map.abc"),
        "dff_liberty": str(Path(liberty).resolve()) if has_ff else "",
        "scan_needle": str(YOSYS_DIR / "scanff.v") if scan else "",
        "scan_map": str(scan_map) if scan else "",
        "out_netlist": str(out), "out_json": str(out_json)}, work_dir)
    used, full = netlist_uses(out_json, top)
    foreign = set(used) - set(cells)
    if foreign or not used:
        raise YosysError("map", f"mapped netlist uses {sorted(foreign) or 'no cells'}")
    return MapResult(netlist=out, top=top, cells=used, full_uses=full,
                     map_s=time.monotonic() - t0)


def clock_gate(cells: dict[str, LibCell], netlist_json: Path, top: str, clock: str,
               where: str) -> gates.GateResult:
    """Every flop's clock pin (the pin its clocked_on names) on the `clock` input itself:
    zero flops off it (an inverter or any cell between fails, naming the flop's output)."""
    mod = _json_module(netlist_json, top)
    clk_bits = mod["ports"].get(clock, {}).get("bits")
    names = {}          # bit -> net name, a public name first
    for name, n in sorted(mod.get("netnames", {}).items(), key=lambda kv: kv[0][0] == "$"):
        for i, b in enumerate(n["bits"]):
            names.setdefault(b, name if len(n["bits"]) == 1 else f"{name}[{i}]")
    flops = [c for c in mod.get("cells", {}).values()
             if c["type"] in cells and cells[c["type"]].ff]
    off = sorted(names.get(bits[0], "?") for c in flops for pin in cells[c["type"]].clock_pins
                 if c["connections"].get(pin) != clk_bits
                 for out, bits in c["connections"].items()
                 if c["port_directions"].get(out) == "output")
    return gates.zero_count(len(off), "flops_off_clock",
                            f"{where}: {len(flops)} flops, clock {clock}" +
                            (f"; off it: the flops of {' '.join(off)}" if off else ""))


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
def _reference_cells(path: str, mtime_ns: int, names: tuple[str, ...]) -> dict:
    """The named cell groups of a reference Liberty (only their text is parsed: the
    kit's files are 13 MB; hdll's, gzipped, are read decompressed in memory)."""
    from wacor.liberty.kitlib import LibertyParseError, cell_text, liberty_text_of
    try:
        text = liberty_text_of(Path(path))
    except (OSError, EOFError, UnicodeDecodeError, zlib.error) as exc:
        raise YosysError("equiv", f"reference {path} cannot be read ({exc})") from None
    try:
        return {n: parse_liberty(f'library ("x") {{ {cell_text(text, n)} }}').sub("cell")[0]
                for n in names}
    except LibertyParseError as exc:
        raise YosysError("equiv", f"reference {path}: {exc}") from None


def reference_liberty_text(reference: Path, names: list[str]) -> str:
    """A small Liberty of the named cells with only their pins, the functions and the
    ff/latch groups the `reference` Liberty (e.g. the kit's) gives them: what the proof
    reads as the cells."""
    reference = Path(reference)
    try:
        mtime = reference.stat().st_mtime_ns
    except OSError as exc:
        raise YosysError("equiv", f"reference {reference} cannot be read ({exc})") from None
    groups = _reference_cells(str(reference), mtime, tuple(sorted(names)))
    out = [f"/* generated by wacor/signoff/tools/synth.py: cell functions of {reference} */",
           'library ("wacor_reference") {']
    for name in sorted(names):
        out.append(f'  cell ("{name}") {{')
        for st in groups[name].sub("ff") + groups[name].sub("latch"):
            args = ", ".join(f'"{a}"' for a in st.args)
            body = " ".join(f'{k} : "{v}";' for k, v in st.attrs.items())
            out.append(f"    {st.kind} ({args}) {{ {body} }}")
        for p in groups[name].sub("pin"):
            d, fn = p.attrs.get("direction", ""), p.attrs.get("function", "")
            fn = f' function : "{fn}";' if d == "output" and fn else ""
            out.append(f'    pin ("{p.name}") {{ direction : "{d}";{fn} }}')
        out.append("  }")
    return "\n".join(out + ["}"]) + "\n"


def _cells_liberty(gate_netlist: Path, liberty: Path, work_dir: Path,
                   reference_liberty: Path | None) -> Path:
    """The Liberty the proof reads the cells from: `liberty`, or the reference's."""
    work_dir.mkdir(parents=True, exist_ok=True)
    if reference_liberty is None:
        return Path(liberty).resolve()
    names = sorted(set(_netlist_cell_types(gate_netlist)))
    path = work_dir / "reference_cells.lib"
    path.write_text(reference_liberty_text(reference_liberty, names))
    return path


def _prove(script: str, gold_files: list[Path], gate_netlist: Path, liberty: Path,
           top: str, work_dir: Path, reference_liberty: Path | None, **params):
    cells_lib = _cells_liberty(gate_netlist, liberty, Path(work_dir), reference_liberty)
    run_yosys(script, {"gold_files": [str(Path(f).resolve()) for f in gold_files],
                       "gate_netlist": str(Path(gate_netlist).resolve()),
                       "cells_liberty": str(cells_lib), "top": top, **params}, work_dir)
    return gates.zero_count(0, "unproven_outputs", f"{top} vs {Path(gate_netlist).name}")


def prove_equivalent(gold_files: list[Path], gate_netlist: Path, liberty: Path, top: str,
                     work_dir: Path, reference_liberty: Path | None = None) -> gates.GateResult:
    """Prove `gate_netlist` (cells read as `liberty`'s functions, or, with
    `reference_liberty`, as that library's functions of the same cells) equivalent to
    the source. NotEquivalent, naming the input vector, on any difference."""
    return _prove("equiv", gold_files, gate_netlist, liberty, top, work_dir, reference_liberty)


def prove_sequential(gold_files: list[Path], gate_netlist: Path, liberty: Path, top: str,
                     work_dir: Path, reference_liberty: Path | None = None,
                     clock: str = SEQ_CLOCK, reset: str = SEQ_RESET,
                     held_low: tuple[str, ...] = ()) -> gates.GateResult:
    """Prove a mapped sequential netlist equivalent to its source (yosys/seq_equiv.tcl:
    from every initial state after one rising clock edge with `reset` high and the
    `held_low` inputs low, and by equiv_induct), the cells read as in prove_equivalent.
    NotEquivalent, with the trace (every port at every step), on any difference."""
    return _prove("seq_equiv", gold_files, gate_netlist, liberty, top, work_dir,
                  reference_liberty, clock=clock, reset=reset, held_low=list(held_low),
                  max_steps=SEQ_MAX_STEPS, equiv_steps=EQUIV_SEQ_STEPS)


_INST = re.compile(r"^\s*(\\?[A-Za-z_][\w$]*)\s+(\\?[^\s(]+)\s*\(", re.M)


def _netlist_cell_types(netlist: Path) -> list[str]:
    """Cell types instantiated in a netlist written by map.tcl (write_verilog -noattr)."""
    text = Path(netlist).read_text()
    return [m.group(1) for m in _INST.finditer(text)
            if m.group(1) not in ("module", "input", "output", "wire", "assign")]


def _prove_into(res: MapResult, prove, design_files: list[Path], liberty: Path, top: str,
                work_dir: Path, reference_liberty: Path | None) -> None:
    """Run `prove` and put its verdict in res.equivalence: a miss naming the differing
    vector or trace when the proof fails."""
    t0 = time.monotonic()
    try:
        res.equivalence = prove(design_files, res.netlist, liberty, top, work_dir,
                                reference_liberty)
    except NotEquivalent as exc:
        n_diff = max(1, len(differing_outputs(exc.counterexample)))
        res.equivalence = gates.zero_count(n_diff, "unproven_outputs",
                                           f"{top} vs {res.netlist.name}: {exc}")
    res.prove_s = time.monotonic() - t0


def map_and_prove(liberty: Path, work_dir: Path, design_files: list[Path] | None = None,
                  top: str | None = None, reference_liberty: Path | None = None) -> MapResult:
    """Map the small design onto `liberty`, prove it (see prove_equivalent) and count the
    uses; when the library holds a flop, the same for its sequential design (cntlfsr4,
    or cntlfsr4s for a scan flop: sequential_design; in work_dir/sequential, see
    prove_sequential; its result in `.sequential`). The result's `gates`: equivalence
    (a miss, naming the differing input vector or trace, when a proof fails), usage
    and, sequential, clocking; a map that fails raises YosysError."""
    design_files = design_files or [SMALL_DESIGN]
    top = top or SMALL_TOP
    work_dir = Path(work_dir)
    cells = library_cells(liberty)
    res = map_design(design_files, top, liberty, work_dir)
    _prove_into(res, prove_equivalent, design_files, liberty, top, work_dir, reference_liberty)
    res.usage = usage_gate(cells, res.full_uses, Path(liberty).name)
    if any(c.ff for c in cells.values()):
        res.sequential = map_and_prove_sequential(liberty, work_dir / "sequential",
                                                  reference_liberty)
    return res


def sequential_design(cells: dict[str, LibCell]) -> SeqDesign:
    """The scan design (requiring the scan flop's family) when the library holds a scan
    flop, else cntlfsr4 (its flops by dfflibmap)."""
    scan = scan_flop(cells)
    return dataclasses.replace(SCAN, families=(family(scan[0].name), )) if scan else SEQ


def map_and_prove_sequential(liberty: Path, work_dir: Path,
                             reference_liberty: Path | None = None) -> MapResult:
    """The library's sequential design (sequential_design) mapped, proven (see
    prove_sequential) and gated on usage and clocking."""
    cells = library_cells(liberty)
    d = sequential_design(cells)
    seq = map_design([d.path], d.top, liberty, work_dir)
    prove = functools.partial(prove_sequential, clock=d.clock, reset=d.reset,
                              held_low=d.held_low)
    _prove_into(seq, prove, [d.path], liberty, d.top, work_dir, reference_liberty)
    where = f"{Path(liberty).name} {d.top}"
    # its flop families: what the design uses by construction (every register onto a
    # flop); the six combinational families are required of addcmp4, and ABC's choice
    # among them here follows the tables (CI at 3f3b8f9, every hd cell but inv_8
    # written: cntlfsr4 took a21oi and o22ai where it had taken mux2), so requiring
    # them here would judge ABC, not the library; the sequential proof covers what it
    # uses
    seq.usage = usage_gate(cells, seq.full_uses, where, d.families)
    seq.clocking = clock_gate(cells, seq.netlist.with_suffix(".json"), d.top, d.clock, where)
    return seq
