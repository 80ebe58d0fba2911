"""Conditional timing groups in the SDF (hdll: one timing group per state, each with its
`when` and `sdf_cond`), and their per-group check.

Measured with OpenSTA 3.1.0 on an hdll design (xor2_1, mux2_1, a21oi_1, o22ai_1, nand3_1,
inv_8; Wacor's own hdll Liberty): write_sdf writes each group with an sdf_cond as

    (COND A1==1'b0&&A2==1'b1
     (IOPATH B1 Y (0.103040::0.103317) (0.033562::0.034198)))

and read_sdf lays each COND IOPATH on the one group whose sdf_cond is the same text
(spaces ignored; reordered or parenthesised, it matches nothing: "Warning 191: ...
IOPATH B1 -> Y not found"), with no warning: every group, including the three
negative_unate groups of a21oi_1 B1 and o22ai_1 A1 and the two positive_unate groups of
mux2_1 A0, reads back with the delays OpenSTA computed before writing. OpenSTA's own
SDF is therefore the project's for such groups; nothing is rewritten. What can still go
wrong, each silent in read_sdf:
- a group without sdf_cond is written as a plain IOPATH, and read_sdf lays a plain
  IOPATH on EVERY group of the pin pair (the last line wins, as for hd's two senses);
- a COND that names another group's state: that group takes the line (the last
  wins), the group it was written for keeps its Liberty delay, unannotated;
- a dropped COND line: the group keeps its Liberty delay. In the read-back session that
  delay is (mostly to the digit) the one computed before writing, so a value
  comparison alone cannot see it.

The check, per group (the key carries the group's `when`: `("cell", inst, from, to,
sense, "when=<OpenSTA's cond>")`, listed by tools/sta/path_sdf_cond.tcl):
- the read-back lists every delay that no SDF line annotated as nan (path_sdf_cond.tcl
  mark_unannotated), so a lost group fails sdf.compare_edges by value on that group;
- `cond_mismatches` reads the SDF text: each COND IOPATH must state the same condition
  as exactly one group's `when` of its pin pair (compared as Boolean functions over the
  pins, both truth tables) and carry that group's delays before writing; each
  conditional group must have exactly one COND line; a pin pair with conditional groups
  must have no plain IOPATH. A swapped or changed COND, a Liberty whose sdf_cond does
  not state its `when`, or swapped delays are each a line naming the arc and group.
"""
from __future__ import annotations

import bisect
import itertools
import re

from wacor.signoff.sdf import SDF_ROUND_TRIP_TOL_NS, SdfError, _triple

# ------------------------------------------------------------------ the listing
_CELL_EDGE = re.compile(r"^EDGE cell (\S+) (\S+) (\S+) ")


def merge_listing(plain: str, cond: str) -> str:
    """path_edges.tcl's EDGE lines with every cell line of a pin pair that
    path_sdf_cond.tcl lists (`cond`) left out, then those lines: one listing with one
    line per group."""
    pairs = {m.groups() for m in map(_CELL_EDGE.match, cond.splitlines()) if m}
    kept = [ln for ln in plain.splitlines()
            if not ((m := _CELL_EDGE.match(ln)) and m.groups() in pairs)]
    return "\n".join(kept + [ln for ln in cond.splitlines() if ln.startswith("EDGE ")]) + "\n"


# ------------------------------------------------------------------ conditions as functions
# sdf_cond (Verilog-like: A1==1'b0&&A2==1'b1, !, ~, &, |, ^) and OpenSTA's `cond`
# (!A1*A2, + for or) in one grammar; evaluated by Python on 0/1 pin values
_TOKEN = re.compile(r"\s*(?:(?P<const>1'[bB][01]|'[bB][01]|[01])\b|(?P<op>===|!==|==|!=|&&|"
                    r"\|\||[!~&|*+^()])|(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*))")
_PY = {"===": "==", "!==": "!=", "==": "==", "!=": "!=", "&&": " and ", "&": " and ",
       "*": " and ", "||": " or ", "|": " or ", "+": " or ", "!": " not ", "~": " not ",
       "^": "^", "(": "(", ")": ")"}


def _compile(text: str):
    """(pins, code) of a condition; ValueError if not understood."""
    out, pins, pos = [], set(), 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise ValueError(f"condition {text!r} not understood at {text[pos:]!r}")
        pos = m.end()
        if m.group("const"):
            out.append(m.group("const")[-1])
        elif m.group("op"):
            out.append(_PY[m.group("op")])
        else:
            pins.add(m.group("name"))
            out.append(f"v[{m.group('name')!r}]")
    try:
        code = compile("".join(out).strip() or "1", "<cond>", "eval")
    except SyntaxError:
        raise ValueError(f"condition {text!r} not understood") from None
    return pins, code


def equivalent(a: str, b: str) -> bool:
    """Two conditions (sdf_cond or OpenSTA `cond` text) true in the same pin states."""
    (pa, ca), (pb, cb) = _compile(a), _compile(b)
    pins = sorted(pa | pb)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        v = dict(zip(pins, bits))
        if bool(eval(ca, {"__builtins__": {}}, {"v": v})) != \
                bool(eval(cb, {"__builtins__": {}}, {"v": v})):
            return False
    return True


# ------------------------------------------------------------------ COND lines of an SDF
_INST = re.compile(r"\(INSTANCE\s*([^)\s]*)\s*\)")
_PIN = r"(\((?:posedge|negedge)\s+[^()\s]+\)|[^()\s]+)"
_IOPATH_ANY = re.compile(r"\(IOPATH\s+" + _PIN + r"\s+([^()\s]+)((?:\s*\([^()]*\))+)")
_COND = re.compile(r"\(COND\s+(?:\"[^\"]*\"\s+)?(.*?)\s*(?=\(IOPATH\b)", re.S)


def iopaths(text: str) -> list[tuple[str, str, str, str | None, list[str]]]:
    """Every IOPATH of an SDF: (instance, from pin (edge removed), to pin, COND
    condition or None, its rvalues: [rise triple, fall triple] as OpenSTA writes them;
    "()" for a transition the group has no table for, the fall left out when only the
    rise is there: kit hdll sdfxtp_1's CLK->Q groups), in file order."""
    insts = list(_INST.finditer(text))
    starts = [m.start() for m in insts]
    conds = {m.end(): m.group(1).strip() for m in _COND.finditer(text)}
    out = []
    for m in _IOPATH_ANY.finditer(text):
        k = bisect.bisect_right(starts, m.start()) - 1
        a = re.sub(r"^\((?:posedge|negedge)\s+(\S+)\)$", r"\1", m.group(1))
        out.append((insts[k].group(1) if k >= 0 else "", a, m.group(2), conds.get(m.start()),
                    re.findall(r"\([^()]*\)", m.group(3))))
    return out


def cond_mismatches(text: str, before: dict, tol_ns: float = SDF_ROUND_TRIP_TOL_NS,
                    what="-") -> list[str]:
    """The SDF's COND IOPATHs against the conditional groups of `before` (the edges
    OpenSTA computed before writing, keyed with their `when`): one line per problem
    (module doc), named by the group's key as sdf.compare_edges names it, or by the
    line when it belongs to no group. A design without conditional groups and COND
    lines gives []."""
    names = ("min rise", "max rise", "min fall", "max fall")
    groups: dict[tuple[str, str, str], dict[str, tuple]] = {}
    for key in before:
        if key[0] == "cell" and len(key) == 6 and key[5] != "when=-":
            groups.setdefault(key[1:4], {})[key[5][len("when="):]] = key
    bad, seen = [], {}
    for inst, a, x, cond, rvalues in iopaths(text):
        pair = groups.get((inst, a, x))
        where = f"{inst} {a}->{x}"
        if cond is None:
            if pair:
                bad.append(f"{where}: an IOPATH without COND on a pin pair with "
                           f"{len(pair)} conditional groups (read_sdf lays it on all)")
            continue
        if not pair:
            bad.append(f"{where} (COND {cond}): no conditional group on this pin pair")
            continue
        try:
            hit = [w for w in pair if equivalent(cond, w)]
        except ValueError as exc:
            bad.append(f"{where} (COND {cond}): {exc}")
            continue
        if len(hit) != 1:
            bad.append(f"{where} (COND {cond}): the when of {len(hit)} groups "
                       f"(groups: {', '.join(sorted(pair))})")
            continue
        key = pair[hit[0]]
        seen[key] = seen.get(key, 0) + 1
        # a transition the line gives no value for is not compared (read_sdf leaves
        # it alone; the read-back compares what it annotates)
        got: list[float | None] = []
        try:
            for rv in (rvalues + ["()"])[:2]:
                got += [None, None] if not rv[1:-1].strip() else list(_triple(rv, what, rv))
        except SdfError as exc:
            bad.append(f"{' '.join(key)}: COND {cond}: {exc}")
            continue
        diffs = [f"{n} {b:.6f} -> {g:.6f}" for n, b, g in zip(names, before[key], got)
                 if g is not None and not abs(g - b) <= tol_ns]
        if diffs:
            bad.append(f"{' '.join(key)}: COND {cond}: " + ", ".join(diffs))
    for pair in groups.values():
        for key in pair.values():
            if seen.get(key, 0) != 1:
                bad.append(f"{' '.join(key)}: {seen.get(key, 0)} COND lines")
    return bad

