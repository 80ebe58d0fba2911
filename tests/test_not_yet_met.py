"""NOT_YET_MET.md, the one list CI prints: every row holds a figure, a target, a
measured value and a reason; every cell LEFT_OUT.toml lists has a row naming its library
and cell (and its netlist kind, where the row states one); the brief's Phase 2 parts not
built each have a row."""
import re
from pathlib import Path

import pytest

from wacor.core import leftout

ROOT = Path(__file__).resolve().parents[1]
NYM = ROOT / "NOT_YET_MET.md"
COLUMNS = ("figure", "target", "measured", "why")


def rows(text: str) -> list[dict[str, str]]:
    """Every row of every table whose header is figure | target | measured | why; a
    table with another header, or a row of another width, is an error."""
    out, header = [], None
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            header = None
            continue
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if header is None:
            header = tuple(c.lower() for c in cells)
            assert header == COLUMNS, f"line {n}: a table with header {header}"
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        assert len(cells) == len(COLUMNS), f"line {n}: {len(cells)} cells, not 4: {line!r}"
        out.append(dict(zip(COLUMNS, cells), line=n))
    return out


def problems(text: str) -> list[str]:
    """What is wrong with the rows: an empty cell, or a target or measured value
    without a number (a part not built says what was measured of it: none)."""
    bad = []
    for r in rows(text):
        for c in COLUMNS:
            if not r[c]:
                bad.append(f"line {r['line']}: no {c}")
        for c in ("target", "measured"):
            if r[c] and not re.search(r"\d", r[c]):
                bad.append(f"line {r['line']}: {c} holds no figure: {r[c]!r}")
    return bad


def test_every_row_has_a_figure_target_measured_value_and_reason():
    text = NYM.read_text()
    assert rows(text), "NOT_YET_MET.md holds no row"
    assert problems(text) == []


@pytest.mark.parametrize("row, says", [
    ("| inv_8 |  | 1.5x | grid |", "no target"),
    ("| inv_8 | 5 % |  | grid |", "no measured"),
    ("| inv_8 | 5 % | 1.5x |  |", "no why"),
    ("|  | 5 % | 1.5x | grid |", "no figure"),
    ("| inv_8 | 5 % | not measured | grid |", "measured holds no figure"),
])
def test_a_row_missing_a_part_is_found(row, says):
    text = "| figure | target | measured | why |\n|---|---|---|---|\n" + row + "\n"
    assert any(says in p for p in problems(text))


def test_a_row_of_another_width_is_an_error():
    with pytest.raises(AssertionError, match="not 4"):
        rows("| figure | target | measured | why |\n|---|---|---|---|\n| a | 1 | 2 |\n")


def _names(figure: str, library: str, cell: str) -> re.Match | None:
    """`library cell` as whole words in a row's figure (hd's nand3_1 is not hdll's),
    with the netlist kind the row states right after it, if any."""
    return re.search(rf"(?<![\w]){re.escape(library)} {re.escape(cell)}(?![\w])"
                     r"(?:, (extracted|plain)\b)?", figure)


def unlisted(text: str, entries: list[leftout.LeftOut]) -> list[leftout.LeftOut]:
    """The entries no row of `text` stands for: a row names the entry's library and cell
    together and, where it states a netlist kind, the entry's."""
    out = []
    for e in entries:
        found = [m for r in rows(text) if (m := _names(r["figure"], e.library, e.cell))]
        if not any(m.group(1) in (None, e.netlist) for m in found):
            out.append(e)
    return out


def test_every_listed_cell_stands_there_by_library_cell_and_kind():
    assert [e.line() for e in unlisted(NYM.read_text(), leftout.load())] == []


def _without(text: str, library: str, cell: str) -> str:
    """`text` without the table rows whose figure names `library cell`."""
    return "\n".join(ln for ln in text.splitlines() if not (
        ln.startswith("|") and re.search(rf"(?<![\w]){re.escape(library)} "
                                         rf"{re.escape(cell)}(?![\w])",
                                         re.split(r"(?<!\\)\|", ln)[1])))


@pytest.mark.parametrize("entry", leftout.load(), ids=lambda e: f"{e.full_name}-{e.netlist}")
def test_a_listed_cell_whose_rows_are_gone_is_found(entry):
    """A copy of NOT_YET_MET.md without one listed cell's rows: that entry alone has no
    row (its twin in the other library, whose rows name the same cell, does not stand
    for it)."""
    text = NYM.read_text()
    copy = _without(text, entry.library, entry.cell)
    assert copy != text
    assert unlisted(copy, leftout.load()) == [entry]


def test_a_row_of_the_other_netlist_kind_does_not_stand_for_an_entry():
    e = next(e for e in leftout.load() if e.netlist == "plain")
    text = NYM.read_text().replace(f"{e.library} {e.cell}, plain",
                                   f"{e.library} {e.cell}, extracted")
    assert unlisted(text, leftout.load()) == [e]


def test_phase_2_has_its_rows():
    figures = " ".join(r["figure"].lower() for r in rows(NYM.read_text()))
    assert "latin-hypercube" in figures and "ring-oscillator" in figures
