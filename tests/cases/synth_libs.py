"""The libraries the Yosys tests (tests/test_synth.py, tests/test_synth_seq.py) map
onto, and the netlist edits their planted faults share.

Two kinds of library, both made at run time and never committed: `write_lib` writes
one with wacor.liberty.writer from records made up here (tables linear in slew and
load; cell names, pins, functions and areas from the kit's Liberty); `kit_cells_lib`
copies the kit's header and the named cells' groups as the kit writes them (the flop
dfxtp_1 with them), optionally with one edit in the flop's group.

`kit_path` is a fixture: a test module takes it with `from cases.synth_libs import
kit_path`.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from wacor.core.records import CellChar, PinChar, Table2D, TimingArc
from wacor.liberty import writer as liberty
from wacor.liberty.kitlib import cell_text, kit_liberty_path
from wacor.signoff.tools import synth

LIB = "sky130_fd_sc_hd"
SIX = [f"{LIB}__{c}" for c in ("nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1")]
DFXTP = f"{LIB}__dfxtp_1"

# the SAT miter's part of yosys/equiv.tcl and yosys/seq_equiv.tcl (up to the gate's read)
NO_MITER = r"yosys miter .*?yosys design -reset\n.*?-as gate \$top\n"


@pytest.fixture(scope="module")
def kit_path(kit):
    return kit_liberty_path(kit, LIB)


def records(kl, names, corner="epSS", scale=1.0, functions=None) -> list[CellChar]:
    """Made-up records of kit cells: the kit's pins, function and area; tables linear
    in slew and load, times `scale`."""
    out = []
    for n in names:
        kc = kl.cells[n]
        slews, loads = kc.grid()
        (pin, ) = kc.outputs()

        def table(d0):
            return Table2D(index_1=list(slews), index_2=list(loads),
                           values=[[scale * (d0 + 0.3 * s + 5.0 * c) for c in loads]
                                   for s in slews])
        arcs = [TimingArc(related_pin=t.related_pin, pin=pin, timing_sense=t.timing_sense,
                          cell_rise=table(0.02), cell_fall=table(0.015),
                          rise_transition=table(0.012), fall_transition=table(0.01))
                for t in kc.timings]
        fn = (functions or {}).get(n, kc.pins[pin].function)
        pins = [PinChar(p, "input", 0.002) for p in kc.inputs()] + [PinChar(pin, "output", 0.0, fn)]
        out.append(CellChar(name=n, area=kc.area, pins=pins, arcs=arcs,
                            netlist_kind="extracted", corner=corner))
    return out


def write_lib(kl, path, names, corner="epSS", **kw):
    """A library written by wacor.liberty.writer from `records` (keywords as there)."""
    return liberty.write_liberty(path, kl.header, records(kl, names, corner, **kw), corner,
                                 LIB, kl.cells)


def kit_cells_lib(kit_text, path, names, edit=None):
    """A Liberty of kit cells made at run time: the kit's header and the named cells'
    groups as the kit writes them; `edit` (old, new) is made once in the flop's group."""
    head = kit_text[:re.search(r"\n\s*cell\s*\(", kit_text).start()]
    cells = [cell_text(kit_text, n) for n in names]
    if edit:
        i = names.index(DFXTP)
        assert cells[i].count(edit[0]) == 1, edit
        cells[i] = cells[i].replace(*edit)
    path.write_text(head + "\n" + "\n".join(cells) + "\n}\n")
    return path


def instances(text: str, cell: str):
    """The instances of `cell` in a mapped netlist: group 1 the name, 2 the pins."""
    return list(re.finditer(rf"{cell} (\S+) \((.*?)\);", text, re.S))


def pins(body: str) -> dict[str, str]:
    return dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))


def without_miter(script: str, folder: Path) -> Path:
    """`folder`, made here, holding yosys/<script>.tcl with its SAT miter taken out (so
    only the equiv_* passes can fail a proof): to stand in for synth.YOSYS_DIR."""
    path = Path(folder) / f"{script}.tcl"
    path.parent.mkdir()
    path.write_text(re.sub(NO_MITER, "", (synth.YOSYS_DIR / path.name).read_text(),
                           flags=re.S))
    assert "yosys sat" not in path.read_text()
    return path.parent
