"""The Liberty side of the Yosys map (wacor/signoff/tools/synth.py runs it): the cells
of a written Liberty read with their `function`s, the genlib ABC maps onto, the
techmap that puts ABC's helpers onto library cells found by function, and the one that
puts a mux-on-flop onto the library's scan flop, found by its ff group (scan_flop).

A Liberty of a few cells does not work with `abc -liberty` (kit-facts), so ABC gets a
genlib written here from the library: each single-output combinational cell with its
Liberty `function` (read by our own small parser, written out fully bracketed) and
area, all at unit delay (the map is the same at every corner), plus the helpers ABC's
genlib reader needs (constants, an inverter, a buffer, a 2-input NAND). They cost far
more than any cell, so ABC uses them only where no cell fits (with nand3_1 and inv_8
alone: every NAND2); the generated techmap puts them onto library cells found by
FUNCTION: the cell with the fewest inputs that forms one with its inputs tied (NAND2:
nand2, else nand3 (A, A, B), else o22ai (A, A, B, B) ...; BUF: a buffer, else two
inverters). Where no cell forms a helper with its inputs tied among themselves (a
library left with mux2_1 and a flop, say: issue 15 leaves out every cell whose model
misses), inputs may also be tied to a constant, written as a Verilog 1'b0 / 1'b1 (what
a flow's tie cell drives; no tie cell is in the scope): an inverter is then mux2 (S = A,
A0 = 1, A1 = 0) or xor2 (A, 1); a 2-input NAND that no one cell forms is an AND formed
so (mux2 (S = A, A0 = 0, A1 = B)) into the inverter. ABC's constants map to the same
Verilog constants. A library that forms no inverter or no 2-input NAND even so fails
the map with a named error.

YosysError (every failure of a Yosys step, this module's included: a function it
cannot read fails the map) is defined here and re-exported by synth.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from wacor.core.errors import ToolFailure
from wacor.liberty.kitlib import parse_liberty

# ABC's genlib reader needs constants, an inverter, a buffer and a 2-input NAND besides
# the library's cells (HELPERS below). Area and delay far above any cell's keep ABC off
# them wherever a library cell fits; the techmap puts those left onto library cells.
HELPER_AREA = 1000
HELPER_DELAY = 100
CELL_DELAY = 1          # every library cell: unit delay (the map is the same at every corner)


class YosysError(ToolFailure, RuntimeError):
    """A Yosys step failed: `script` names it, `lines` holds its log's warning/error
    lines."""

    def __init__(self, script: str, detail: str, lines: list[str] | None = None):
        self.script = script
        self.lines = lines or []
        super().__init__(f"Yosys {script}: {detail}")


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
    base: str              # the family: 'nand3' from <library>__nand3_1 (hd, hdll)
    area: float
    inputs: list[str]
    outputs: dict[str, str]   # output pin -> Liberty function
    has_ff: bool              # an ff or a latch group
    ff: dict[str, str] | None = None   # the ff group's attributes (clocked_on, next_state)
    ff_vars: tuple[str, ...] = ()      # the ff group's state variables ("IQ", "IQ_N")

    @property
    def clock_pins(self) -> list[str]:
        """The inputs named in a flop's clocked_on ("CLK", "!CLK" -> ["CLK"])."""
        names = re.findall(r"[A-Za-z_]\w*", (self.ff or {}).get("clocked_on", ""))
        return [p for p in self.inputs if p in names]

    @property
    def combinational(self) -> bool:
        """One output with a function and no flop or latch: a cell ABC may use."""
        return not self.has_ff and len(self.outputs) == 1 and all(self.outputs.values())

    def table(self, ties: dict[str, str] | None = None) -> int:
        """Truth table of the output; with `ties` (input -> new pin name, or a constant
        of CONSTANTS) over the new pins, sorted by name."""
        (fn, ) = self.outputs.values()
        if ties is None:
            return truth_table(fn, self.inputs)
        tree = parse_function(fn, self.inputs)
        new = sorted(set(ties.values()) - set(CONSTANTS))

        def value(p: str, r: int) -> int:
            t = ties[p]
            return CONSTANTS[t] if t in CONSTANTS else (r >> new.index(t)) & 1
        return sum(_eval(tree, {p: value(p, r) for p in self.inputs}) << r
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
            has_ff=bool(g.sub("ff") or g.sub("latch")),
            ff=dict(g.sub("ff")[0].attrs) if g.sub("ff") else None,
            ff_vars=tuple(g.sub("ff")[0].args) if g.sub("ff") else ())
    return out


def genlib_text(cells: dict[str, LibCell]) -> str:
    """The library's single-output combinational cells for ABC, plus the helpers."""
    lines = ["# generated by wacor/signoff/tools/genlib.py from a written Liberty",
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
CONSTANTS = {"1'b0": 0, "1'b1": 1}     # a tie to a constant, as Verilog writes it
AND2 = 0b1000            # A & B over (A, B): half of a NAND2 no one cell forms


def tied_cell(cells: dict[str, LibCell], pins: tuple[str, ...], table: int,
              constants: bool = False) -> tuple[LibCell, dict[str, str]] | None:
    """The combinational cell with the fewest inputs (then the smallest) that computes
    `table` over `pins` with each of its inputs tied to one of them (every pin used) or,
    with `constants`, also to 1'b0 / 1'b1, and that pattern; None if none. An inverter
    is itself; a 2-input NAND may be nand3 (A, A, B) or o22ai (A, A, B, B)."""
    ends = tuple(pins) + (tuple(CONSTANTS) if constants else ())
    for c in sorted((c for c in cells.values() if c.combinational),
                    key=lambda c: (len(c.inputs), c.area, c.name)):
        if not len(pins) <= len(c.inputs) <= MAX_TIE_INPUTS:
            continue
        for pattern in itertools.product(ends, repeat=len(c.inputs)):
            if not set(pins) <= set(pattern):
                continue
            ties = dict(zip(c.inputs, pattern))
            if c.table(ties) == table:
                return c, ties
    return None


def _helper(cells: dict[str, LibCell], pins: tuple[str, ...], table: int
            ) -> tuple[LibCell, dict[str, str]] | None:
    """tied_cell among the pins alone, else with constants too."""
    return tied_cell(cells, pins, table) or tied_cell(cells, pins, table, constants=True)


def _instance(cell: LibCell, ties: dict[str, str], out: str, name: str) -> str:
    (pin, ) = cell.outputs
    conns = ", ".join([f".{p}({t})" for p, t in ties.items()] + [f".{pin}({out})"])
    return f"  {cell.name} {name} ({conns});"


def helpers_map_text(cells: dict[str, LibCell]) -> str:
    """Techmap of ABC's helpers onto library cells found by function (each on the
    smallest cell that forms it with tied inputs, constants only where none forms it
    without; BUF, failing that, on two inverters; NAND2, failing that, an AND into the
    inverter) and of ABC's constants onto Verilog constants. YosysError if the library
    forms no inverter or no 2-input NAND."""
    found = {h: _helper(cells, pins, table) for h, (pins, table, _) in HELPERS.items()}
    and2 = (_helper(cells, ("A", "B"), AND2)
            if found["WACOR_NAND2"] is None and found["WACOR_INV"] else None)
    missing = [what for h, what in (("WACOR_INV", "an inverter"),
                                    ("WACOR_NAND2", "a 2-input nand")) if found[h] is None
               and not (h == "WACOR_NAND2" and and2)]
    if missing:
        raise YosysError("map", f"no cell of the library forms {' or '.join(missing)} "
                         "with its inputs tied to each other or to a constant (ABC's map "
                         f"needs both); cells: {sorted(cells)}")
    inv = found["WACOR_INV"]
    out = ["// generated by wacor/signoff/tools/genlib.py: ABC helpers -> library cells"]
    for h, (pins, _, _) in HELPERS.items():
        out.append(f"module {h} ({', '.join(f'input {p}' for p in pins)}, output Y);")
        if found[h] is not None:
            out.append(_instance(*found[h], "Y", "_TECHMAP_REPLACE_"))
        elif h == "WACOR_BUF":      # a buffer from two inverters
            out += ["  wire n;", _instance(*inv, "n", "_TECHMAP_REPLACE_"),
                    _instance(inv[0], {p: ("n" if t not in CONSTANTS else t)
                                       for p, t in inv[1].items()}, "Y", "second")]
        else:                       # a NAND2 from an AND into the inverter
            out += ["  wire n;", _instance(*and2, "n", "_TECHMAP_REPLACE_"),
                    _instance(inv[0], {p: ("n" if t not in CONSTANTS else t)
                                       for p, t in inv[1].items()}, "Y", "second")]
        out.append("endmodule")
    for h, v in (("WACOR_ZERO", "1'b0"), ("WACOR_ONE", "1'b1")):
        out += [f"module {h} (output Y);", f"  assign Y = {v};", "endmodule"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ the scan flop
# yosys/scanff.v is the pattern Yosys's `extract` replaces in a design: a $_MUX_ whose
# output loads only a $_DFF_P_ (the flop's D = SE ? SI : D), by a WACOR_SCANFF cell; the
# techmap written here puts that cell onto the library's scan flop, found by FUNCTION
# (its ff group), as the helpers are. dfflibmap cannot: it maps D flops only (measured:
# a scan flop's next_state "(D&!SCE) | (SCD&SCE)" is "not supported").
SCAN_ROLES = ("D", "SI", "SE")           # WACOR_SCANFF's data, scan data, scan enable
SCAN_MUX = 0b11001010                    # SE ? SI : D over (D, SI, SE), bit r at row r


def scan_flop(cells: dict[str, LibCell]) -> tuple[LibCell, dict[str, str]] | None:
    """The smallest scan flop of the library and its pins by role (D, SI, SE, C, Q);
    None if none. A scan flop: an ff group clocked on the rising edge of one input pin
    (clocked_on a bare pin), an output whose function is the ff's first state variable
    (Q, not Q_N), and a next_state that is a mux of the three other inputs (D while SE
    is low, SI while it is high): "(D&!SCE) | (SCD&SCE)" gives D=D, SI=SCD, SE=SCE, and
    a Liberty that swaps SCD and SCE there gets them swapped here (the proof against the
    reference's ff group then fails by value). A next_state not over those pins (an
    enable flop's, naming IQ) is no scan flop."""
    for c in sorted((c for c in cells.values() if c.ff), key=lambda c: (c.area, c.name)):
        clock = c.ff.get("clocked_on", "").strip()
        data = [p for p in c.inputs if p != clock]
        q = [p for p, fn in c.outputs.items() if c.ff_vars and fn.strip() == c.ff_vars[0]]
        if clock not in c.inputs or len(data) != len(SCAN_ROLES) or not q:
            continue
        for order in itertools.permutations(data):
            try:
                table = truth_table(c.ff.get("next_state", ""), list(order))
            except YosysError:
                break
            if table == SCAN_MUX:
                return c, {**dict(zip(SCAN_ROLES, order)), "C": clock, "Q": q[0]}
    return None


def scan_map_text(flop: tuple[LibCell, dict[str, str]]) -> str:
    """Techmap of WACOR_SCANFF (yosys/scanff.v's cell) onto the library's scan flop."""
    cell, pins = flop
    conns = ", ".join(f".{pins[r]}({r})" for r in ("C", "D", "SI", "SE", "Q"))
    return ("// generated by wacor/signoff/tools/genlib.py: the scan flop pattern -> "
            "the library's scan flop\n"
            "module WACOR_SCANFF (input C, input D, input SI, input SE, output Q);\n"
            f"  {cell.name} _TECHMAP_REPLACE_ ({conns});\nendmodule\n")
