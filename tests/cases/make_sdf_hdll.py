"""Writes tests/cases/sdf_hdll/hdll_cond.lib, the Liberty of Wacor's hdll SDF tests
(tests/test_sdf_hdll.py): one timing group per sensitising state, each with its `when`
and `sdf_cond`, as the hdll kit writes them.

- sky130_fd_sc_hdll__xor2_1 is the cell of tests/cases/hdll_xor2_tt.lib (written by
  Wacor at tt, 2x2 tables; its header, derate 0.75 included, is this library's);
- mux2_1, a21oi_1, o22ai_1, nand3_1 and inv_8 are MADE UP: scalar tables, every group
  its own numbers (cell_rise 0.100 + 0.003 k ns, cell_fall 0.050 + 0.003 k ns for the
  k-th group), so a group read back on another group's place shows in its values.
  Their groups are each function's sensitising states (the other inputs counted in
  binary, first pin most significant), `when` "(!A1&A2)" and `sdf_cond`
  "A1==1'b0&&A2==1'b1" as the kit spells them: a21oi_1 B1 and o22ai_1 A1 three
  negative_unate groups each, mux2_1 A0 two positive_unate groups, mux2_1 S one of
  each sense; inv_8 one group without `when`.

Run from the repository root:  python3 tests/cases/make_sdf_hdll.py
(deterministic; tests/test_sdf_hdll.py checks the committed file is what this writes).
"""
from __future__ import annotations

import itertools
from pathlib import Path

HERE = Path(__file__).resolve().parent
XOR2 = HERE / "hdll_xor2_tt.lib"
OUT = HERE / "sdf_hdll" / "hdll_cond.lib"
LIB = "sky130_fd_sc_hdll"
NAME = "wacor_sdf_hdll_cond"

# cell -> (inputs, output, Liberty function, the function on 0/1 values)
CELLS = {
    "mux2_1": (("A0", "A1", "S"), "X", "(A0&!S) | (A1&S)",
               lambda v: (v["A0"] and not v["S"]) or (v["A1"] and v["S"])),
    "a21oi_1": (("A1", "A2", "B1"), "Y", "(!A1&!B1) | (!A2&!B1)",
                lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    "o22ai_1": (("A1", "A2", "B1", "B2"), "Y", "(!B1&!B2) | (!A1&!A2)",
                lambda v: not ((v["A1"] or v["A2"]) and (v["B1"] or v["B2"]))),
    "nand3_1": (("A", "B", "C"), "Y", "(!A) | (!B) | (!C)",
                lambda v: not (v["A"] and v["B"] and v["C"])),
    "inv_8": (("A",), "Y", "(!A)", lambda v: not v["A"]),
}


def groups(inputs, fn) -> list[tuple[str, str, str, str]]:
    """(related pin, sense, when, sdf_cond) of every sensitising state, in order."""
    out = []
    for p in inputs:
        others = [q for q in inputs if q != p]
        for bits in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, bits))
            lo, hi = bool(fn({**v, p: 0})), bool(fn({**v, p: 1}))
            if lo == hi:
                continue
            sense = "positive_unate" if hi else "negative_unate"
            if not others:
                out.append((p, sense, "", ""))
                continue
            when = "(" + "&".join(("" if b else "!") + q for q, b in v.items()) + ")"
            cond = "&&".join(f"{q}==1'b{b}" for q, b in v.items())
            out.append((p, sense, when, cond))
    return out


def _cell(name: str, k0: int) -> tuple[str, int]:
    inputs, output, func, fn = CELLS[name]
    lines = [f'    cell ("{LIB}__{name}") {{', "        area : 10;"]
    for p in inputs:
        lines += [f'        pin ("{p}") {{', '            direction : "input";',
                  "            capacitance : 0.002;", "        }"]
    lines += [f'        pin ("{output}") {{', '            direction : "output";',
              f'            function : "{func}";']
    k = k0
    for rp, sense, when, cond in groups(inputs, fn):
        lines += ["            timing () {", f'                related_pin : "{rp}";',
                  f'                timing_sense : "{sense}";',
                  '                timing_type : "combinational";']
        if when:
            lines += [f'                when : "{when}";', f'                sdf_cond : "{cond}";']
        for table, v in (("cell_rise", 0.100 + 0.003 * k), ("cell_fall", 0.050 + 0.003 * k),
                         ("rise_transition", 0.05), ("fall_transition", 0.04)):
            lines.append(f'                {table} (scalar) {{ values ("{v:.3f}"); }}')
        lines.append("            }")
        k += 1
    lines += ["        }", "    }"]
    return "\n".join(lines), k


def text() -> str:
    """The library: hdll_xor2_tt.lib (renamed, with a note) and the made-up cells."""
    lib = XOR2.read_text()
    head, _, _ = lib.partition("\n")
    body = lib[len(head) + 1:].rstrip()
    if not body.endswith("}"):
        raise ValueError(f"{XOR2}: does not end with the library's closing brace")
    cells, k = [], 0
    for name in CELLS:
        c, k = _cell(name, k)
        cells.append(c)
    note = ("    /* Wacor SDF tests (tests/cases/make_sdf_hdll.py): xor2_1 as Wacor wrote it"
            " (tests/cases/hdll_xor2_tt.lib); the other cells made up, scalar delays */")
    return (f'library ("{NAME}") {{\n{note}\n' + body[:-1].rstrip() + "\n"
            + "\n".join(cells) + "\n}\n")


if __name__ == "__main__":
    OUT.parent.mkdir(exist_ok=True)
    OUT.write_text(text())
    print(OUT)
