"""The path design, built from the cells a written Liberty holds (issue 15).

A cell whose model misses an accuracy gate is left out of the written Liberty, and
which cells those are is decided by measurement, so the design cannot be a fixed file:
sign-off runs on what is written. `choose_design` builds it:

* the combinational stages are path8's (STAGES: the same order, instance names, side
  ports `c_<inst>_<pin>` and case-analysis levels, chosen for the reasons given at
  STAGES), keeping only the stages whose cell the Liberty holds, chained in order: the
  output net of a kept stage (n<k> of stage u<k>) drives the next kept stage's path pin;
* with the library's flop (FLOPS: hd dfxtp_1; hdll sdfxtp_1, its SCD and SCE on held
  ports at 0, the D flop) as launch u0 and capture u9 when the Liberty holds it: register
  to register, the spec's clock real on port clk, the checked path u0/CLK -> u9/D; else
  port din to port dout;
* a Liberty holding no combinational stage cell (of a library the path knows) is a named
  error.

With every cell held the design is exactly today's: REG8 / PATH8 / REG8_HDLL / PATH8_HDLL
here are built by the same code, and tests/test_pathdesign.py holds each to the committed
designs/reg8.v, path8.v, reg8_hdll.v, path8_hdll.v (the same tokens once comments and
whitespace are dropped, the same ports in order and the same instances) and to the
records the path check used before (case values, cells, seed places), so every figure
measured on them still holds. Those four files are that reference only; the path check
writes the Verilog it runs into its own run folder (write_design), never into the
repository. The old six-stage path6 (nand3_1 / inv_8 x 3) is gone: a Liberty of those
two cells now gets path8's u1 and u2.

Seed places: today's for the full designs (measured with them); a reduced design's
cells spread evenly between the same first and last x, alternating rows as today's.
"""
from __future__ import annotations

import dataclasses
import textwrap
from dataclasses import dataclass
from pathlib import Path

from wacor.signoff.pathrecords import PathCheckError, PathDesign


@dataclass(frozen=True)
class Stage:
    """One combinational stage: instance, cell (no library prefix), the cell's pins in
    the order the instance names them, the pin the path enters, the output, and each
    side pin's case-analysis level (on port c_<inst>_<pin>)."""
    inst: str
    cell: str
    pins: tuple[str, ...]
    path_pin: str
    output: str
    sides: dict[str, int]

    def side_port(self, pin: str) -> str:
        return f"c_{self.inst}_{pin.lower()}"


# path8's eight stages. Side levels: for each multi-state arc, the sensitising state
# that is the latest one at the path's own points, measured with the path check's state
# runs (PathReport.arcs[*].states; six-cell job, seed 1, tt and the four ep corners: the
# same ranking at each; ps at tt below). The worst path is din fall -> dout rise at
# every corner.
#   a21oi_1 B1: A1=1 A2=0 latest for both edges (B1 fall -> Y rise: 158.9 against
#     138.2 (A1=0 A2=1) and 107.6 (A1=A2=0));
#   o22ai_1 A1 (A2=0): B1=1 B2=0 latest for A1 rise -> Y fall, the worst path's edge
#     (114.3 against 105.3 and 100.3); for A1 fall -> Y rise B1=B2=1 is 5 % later
#     (200.2 against 189.9): no one state is the latest for both edges;
#   mux2_1 A0 (S=0): A1=1 latest (A0 fall: 306.9 against 278.5; rise within 0.4 %).
# Single-state groups: nand3_1 A (B=C=1), mux2_1 S positive_unate (A0=0, A1=1),
# xor2_1 A positive_unate (B=0), xor2_1 B negative_unate (A=1).
# hdll (its own measurements, reg8_hdll on Wacor's hdll Liberty at the kit's combined
# tt, ngspice at the path's points) ranks the states as hd: a21oi_1 B1 fall -> Y rise
# 216.4 ps with A1=1 A2=0 against 190.4 and 146.8; o22ai_1 A1 rise -> Y fall 145.5 with
# B1=1 B2=0 against 133.5 and 127.4 (A1 fall -> Y rise: 246.6 against 259.9 with
# B1=B2=1, as in hd); mux2_1 A0 fall 379.9 with A1=1 against 343.3. hdll writes one
# timing group per side state (`when`): the levels pick the group each arc is on the
# path with (every group is checked).
# Order: inv_8 follows nand3_1. Driven by the weak xor2_1 its input ramp was 0.4-0.6 ns,
# where OpenSTA's interpolation of the x8 inverter's table between the 0.28 and 0.65 ns
# grid slews misses ngspice by 2.3 ps (measured, epFF); a launch flop's Q drives
# nand3_1 A, a small load.
STAGES = (
    Stage("u1", "nand3_1", ("A", "B", "C", "Y"), "A", "Y", {"B": 1, "C": 1}),
    Stage("u2", "inv_8", ("A", "Y"), "A", "Y", {}),
    Stage("u3", "a21oi_1", ("A1", "A2", "B1", "Y"), "B1", "Y", {"A1": 1, "A2": 0}),
    Stage("u4", "o22ai_1", ("A1", "A2", "B1", "B2", "Y"), "A1", "Y",
          {"A2": 0, "B1": 1, "B2": 0}),
    Stage("u5", "mux2_1", ("A0", "A1", "S", "X"), "A0", "X", {"A1": 1, "S": 0}),
    Stage("u6", "mux2_1", ("A0", "A1", "S", "X"), "S", "X", {"A0": 0, "A1": 1}),
    Stage("u7", "xor2_1", ("A", "B", "X"), "A", "X", {"B": 0}),
    Stage("u8", "xor2_1", ("A", "B", "X"), "B", "X", {"A": 1}),
)


@dataclass(frozen=True)
class Flop:
    """A library's launch/capture flop: its pins in instance order and the inputs held
    by case analysis (on ports c_u0_<pin> and c_u9_<pin>)."""
    cell: str
    pins: tuple[str, ...]
    held: dict[str, int]
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"


# hd: dfxtp_1. hdll: sdfxtp_1, hd dfxtp_1's twin, the scan flop (next_state (D&!SCE) |
# (SCD&SCE)): SCE = 0 (the D flop), SCD = 0. The CLK->Q groups the held levels leave
# are (D&!SCD&!SCE) for Q rise and (!D&!SCD&!SCE) for Q fall; SCD's level hardly
# matters (measured as above: CLK->Q 373.3 ps with SCD=0, 373.9 with SCD=1 for Q rise;
# 378.38 both for Q fall).
FLOPS = {
    "sky130_fd_sc_hd": Flop("dfxtp_1", ("CLK", "D", "Q"), {}),
    "sky130_fd_sc_hdll": Flop("sdfxtp_1", ("CLK", "D", "SCD", "SCE", "Q"),
                              {"SCD": 0, "SCE": 0}),
}
LAUNCH, CAPTURE = "u0", "u9"
STAGE_CELLS = tuple(dict.fromkeys(s.cell for s in STAGES))     # in stage order

# Seed places (x um; rows alternate y 40 / 60 from the first cell). Today's, measured
# with the full designs, kept for them; a reduced design spreads its cells evenly
# between the same first and last x.
SEED_Y_UM = (40, 60)
FULL_SEED_X_UM = {
    False: (12, 23, 34, 45, 56, 67, 78, 88),                # path8: u1..u8
    True: (6, 17, 26, 35, 44, 53, 62, 71, 80, 85),          # reg8: u0..u9
}
PORT_LINE_COLS = 90      # the module line wraps before this column


def _full_name(library: str, cell: str) -> str:
    return f"{library}__{cell}"


def _seed_places(insts: list[str], registered: bool, full: bool) -> tuple:
    xs = FULL_SEED_X_UM[registered]
    if full:
        return tuple((u, x, SEED_Y_UM[k % 2]) for k, (u, x) in enumerate(zip(insts, xs)))
    if len(insts) == 1:
        return ((insts[0], round((xs[0] + xs[-1]) / 2), SEED_Y_UM[0]), )
    step = (xs[-1] - xs[0]) / (len(insts) - 1)
    return tuple((u, round(xs[0] + k * step), SEED_Y_UM[k % 2]) for k, u in enumerate(insts))


def _port_lines(top: str, ports: list[str]) -> list[str]:
    """`module top (a, b, ...);` wrapped before PORT_LINE_COLS, continued under '('."""
    head = f"module {top} ("
    lines, line = [], head
    for k, p in enumerate(ports):
        word = p + (");" if k == len(ports) - 1 else ",")
        if line not in (head, " " * len(head)) and len(line) + 1 + len(word) > PORT_LINE_COLS:
            lines.append(line)
            line = " " * len(head)
        line += word if line in (head, " " * len(head)) else " " + word
    return lines + [line]


def _instance(cell: str, width: int, inst: str, pins: tuple[str, ...],
              nets: dict[str, str]) -> str:
    conns = ", ".join(f".{p}({nets[p]})" for p in pins)
    return f"  {cell.ljust(width)} {inst} ({conns});"


def _header(library: str, top: str, kept: list[Stage], flop: Flop | None) -> list[str]:
    """The file's opening comment: what was built from which cells."""
    def name(s: Stage) -> str:
        return f"{s.inst} {s.cell} {s.path_pin}"
    left = [name(s) for s in STAGES if s not in kept]
    ends = (f"a launch {flop.cell} ({LAUNCH}, D from port `din`, clocked by port `clk`) to "
            f"a capture {flop.cell} ({CAPTURE}, Q on port `dout`)" if flop
            else "port `din` to port `dout`")
    held = (f" Each flop's {' and '.join(flop.held)} on held ports of its own "
            f"({', '.join(f'{p} = {v}' for p, v in flop.held.items())})."
            if flop and flop.held else "")
    text = (f"Wacor sign-off path {top} in {library} cells, written by "
            f"wacor/signoff/pathdesign.py from the cells the Liberty holds: {ends}, through "
            f"path8's stages in its order: {', '.join(name(s) for s in kept)}. Left out "
            f"(cell not in the Liberty): {', '.join(left) or 'none'}.{held} Every side "
            "input comes from its own port c_<inst>_<pin>, held by the SDC's "
            "set_case_analysis at the level pathdesign.STAGES names.")
    return textwrap.wrap(text, width=PORT_LINE_COLS - 2, initial_indent="// ",
                         subsequent_indent="// ")


def build_design(library: str, cells: set[str] | frozenset[str],
                 where: Path | str = "-") -> PathDesign:
    """The path design in `library` for a Liberty holding `cells` (see the module doc);
    its Verilog in `verilog_text`, `verilog` the file name write_design gives it."""
    if library not in FLOPS:
        raise PathCheckError("inputs", where, "path design",
                             f"no path design for library {library} (known: {sorted(FLOPS)})")
    kept = [s for s in STAGES if _full_name(library, s.cell) in cells]
    flop = FLOPS[library] if _full_name(library, FLOPS[library].cell) in cells else None
    if not kept:
        raise PathCheckError("inputs", where, "path design",
                             f"the Liberty holds none of the path's combinational stage "
                             f"cells in {library} ({', '.join(STAGE_CELLS)})"
                             + (f"; its flop {flop.cell} alone makes no path" if flop else ""))
    reg = flop is not None
    top = f"{'reg' if reg else 'path'}{len(kept)}" + ("_hdll" if library.endswith("hdll") else "")
    ins, outs, wires, case, rows = ["din"], ["dout"], [], [], []
    net = "din"
    if reg:
        ins.insert(0, "clk")
        held0 = {p: f"c_{LAUNCH}_{p.lower()}" for p in flop.held}
        ins += list(held0.values())
        case += [(n, flop.held[p]) for p, n in held0.items()]
        wires.append("q0")
        rows.append((flop.cell, LAUNCH, flop.pins, {flop.clock: "clk", flop.data: "din",
                                                   **held0, flop.output: "q0"}))
        net = "q0"
    for k, s in enumerate(kept):
        last = k == len(kept) - 1 and not reg
        out = "dout" if last else f"n{s.inst[1:]}"
        sides = {p: s.side_port(p) for p in s.pins if p in s.sides}
        ins += list(sides.values())
        case += [(s.side_port(p), s.sides[p]) for p in sides]
        if not last:
            wires.append(out)
        rows.append((s.cell, s.inst, s.pins, {s.path_pin: net, **sides, s.output: out}))
        net = out
    if reg:
        held9 = {p: f"c_{CAPTURE}_{p.lower()}" for p in flop.held}
        ins += list(held9.values())
        case += [(n, flop.held[p]) for p, n in held9.items()]
        rows.append((flop.cell, CAPTURE, flop.pins, {flop.clock: "clk", flop.data: net,
                                                    **held9, flop.output: "dout"}))
    width = max(len(_full_name(library, r[0])) for r in rows)
    text = (_header(library, top, kept, flop) + _port_lines(top, ins + outs)
            + [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
            + ([f"  wire {', '.join(wires)};"] if wires else [])
            + [_instance(_full_name(library, c), width, u, pins, nets)
               for c, u, pins, nets in rows] + ["endmodule"])
    insts = [r[1] for r in rows]
    cell_names = [s.cell for s in kept] + ([flop.cell] if reg else [])
    return PathDesign(
        verilog=Path(f"{top}.v"), verilog_text="\n".join(text) + "\n", top=top,
        startpoint=f"{LAUNCH}/{flop.clock}" if reg else "din",
        endpoint=f"{CAPTURE}/{flop.data}" if reg else "dout", case_values=tuple(case),
        cells=tuple(_full_name(library, c) for c in dict.fromkeys(cell_names)),
        seed_places=_seed_places(insts, reg, len(kept) == len(STAGES)),
        clock_port="clk" if reg else "", launch=LAUNCH if reg else "",
        capture=CAPTURE if reg else "", library=library)


def choose_design(cells: set[str] | frozenset[str], where: Path | str = "-") -> PathDesign:
    """The path design for a Liberty holding `cells`: built (build_design) in the one
    library of FLOPS whose cells it holds; cells of no such library, or of two, are a
    named error, as is a library holding no combinational stage cell."""
    cells = set(cells)
    libs = [lib for lib in FLOPS if any(c.startswith(f"{lib}__") for c in cells)]
    if len(libs) != 1:
        what = (f"cells of {len(libs)} libraries ({', '.join(libs)}): one a path" if libs
                else "no cell of " + " or ".join(FLOPS))
        raise PathCheckError("inputs", where, "path design",
                             f"the Liberty holds {what}; the path is built from "
                             f"{', '.join(STAGE_CELLS)} and the library's flop")
    return build_design(libs[0], cells, where)


def write_design(design: PathDesign, folder: Path) -> PathDesign:
    """The design with its Verilog written into `folder` (a run folder) and `verilog`
    naming that file; a design without text (a file given) comes back as it is."""
    if not design.verilog_text:
        return design
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = (folder / f"{design.top}.v").resolve()
    path.write_text(design.verilog_text)
    return dataclasses.replace(design, verilog=path)


def _every_cell(library: str, flop: bool) -> set[str]:
    names = {s.cell for s in STAGES} | ({FLOPS[library].cell} if flop else set())
    return {_full_name(library, c) for c in names}


# Today's designs: every cell held (tests/test_pathdesign.py holds them to designs/*.v).
PATH8 = build_design("sky130_fd_sc_hd", _every_cell("sky130_fd_sc_hd", False))
REG8 = build_design("sky130_fd_sc_hd", _every_cell("sky130_fd_sc_hd", True))
PATH8_HDLL = build_design("sky130_fd_sc_hdll", _every_cell("sky130_fd_sc_hdll", False))
REG8_HDLL = build_design("sky130_fd_sc_hdll", _every_cell("sky130_fd_sc_hdll", True))
