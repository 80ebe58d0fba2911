"""The reference's own enumeration of sensitising states (wacor.signoff.refs.reffunction,
refarcs.group_states): every assignment of the other inputs under which the related
pin toggles the output in the group's sense, `when` respected; written out by hand
for the hd cells of issue #8, and the counts per timing group of the kit's own
Liberty functions against THE ARC RULE's table (no ngspice). Then the rule at the
reference gate (ngspice, about 45 s on two cores): a library whose tables are the
maximum over each group's states passes; the minimum over a21oi B1's states, xor2
A's groups the other way round and mux2 S's negative group from the positive state
are each caught by value on their own arc."""
import math
import re
from pathlib import Path

import pytest

from wacor.core import gates
from wacor.core.records import CellChar, PinChar, Table2D, TimingArc
from wacor.liberty import writer as liberty
from wacor.signoff.refs import reference, refarcs
from wacor.signoff.refs.reffunction import (RefError, sensitising_states, side_inputs,
                                            state_sense, state_tag)

POS, NEG, NON = "positive_unate", "negative_unate", "non_unate"
A21OI = "(!A1&!B1) | (!A2&!B1)"
O22AI = "(!B1&!B2) | (!A1&!A2)"
MUX2 = "(A0&!S) | (A1&S)"
XOR2 = "(A&!B) | (!A&B)"
NAND3 = "(!A) | (!B) | (!C)"


@pytest.mark.parametrize("func,inputs,rp,sense,want", [
    # a21oi B1: A1 & A2 must not both be 1: three states
    (A21OI, ["A1", "A2", "B1"], "B1", NEG,
     [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]),
    (A21OI, ["A1", "A2", "B1"], "A1", NEG, [{"A2": 1, "B1": 0}]),
    # o22ai A1: A2 = 0 and B1, B2 not both 0: three states
    (O22AI, ["A1", "A2", "B1", "B2"], "A1", NEG,
     [{"A2": 0, "B1": 0, "B2": 1}, {"A2": 0, "B1": 1, "B2": 0},
      {"A2": 0, "B1": 1, "B2": 1}]),
    (O22AI, ["A1", "A2", "B1", "B2"], "B2", NEG,
     [{"A1": 0, "A2": 1, "B1": 0}, {"A1": 1, "A2": 0, "B1": 0},
      {"A1": 1, "A2": 1, "B1": 0}]),
    # mux2 A0: S = 0, A1 free: two states
    (MUX2, ["A0", "A1", "S"], "A0", POS, [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
    (MUX2, ["A0", "A1", "S"], "A1", POS, [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
    # mux2 S: positive where the output follows S, negative where it inverts it
    (MUX2, ["A0", "A1", "S"], "S", POS, [{"A0": 0, "A1": 1}]),
    (MUX2, ["A0", "A1", "S"], "S", NEG, [{"A0": 1, "A1": 0}]),
    (MUX2, ["A0", "A1", "S"], "S", NON, [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]),
    # xor2 A: positive from B = 0, negative from B = 1
    (XOR2, ["A", "B"], "A", POS, [{"B": 0}]),
    (XOR2, ["A", "B"], "A", NEG, [{"B": 1}]),
    (XOR2, ["A", "B"], "B", POS, [{"A": 0}]),
    (XOR2, ["A", "B"], "B", NEG, [{"A": 1}]),
    (NAND3, ["A", "B", "C"], "A", NEG, [{"B": 1, "C": 1}]),
    (NAND3, ["A", "B", "C"], "C", NEG, [{"A": 1, "B": 1}]),
    ("(!A)", ["A"], "A", NEG, [{}]),
])
def test_states_by_hand(func, inputs, rp, sense, want):
    assert sensitising_states(func, rp, inputs, sense) == want
    for st in want:       # each state shows the group's sense (non_unate: either)
        assert state_sense(func, rp, st) in ((POS, NEG) if sense == NON else (sense,))


@pytest.mark.parametrize("func,inputs,rp,sense,when,want", [
    (MUX2, ["A0", "A1", "S"], "A0", POS, "A1", [{"A1": 1, "S": 0}]),
    (MUX2, ["A0", "A1", "S"], "A0", POS, "!A1&!S", [{"A1": 0, "S": 0}]),
    (XOR2, ["A", "B"], "A", NON, "B", [{"B": 1}]),
    (XOR2, ["A", "B"], "A", NEG, "B", [{"B": 1}]),
    (A21OI, ["A1", "A2", "B1"], "B1", NEG, "!A1", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}]),
    # `when` naming the related pin must hold at both its levels
    (A21OI, ["A1", "A2", "B1"], "B1", NEG, "!A1 | B1 | !B1", [{"A1": 0, "A2": 0},
                                                               {"A1": 0, "A2": 1},
                                                               {"A1": 1, "A2": 0}]),
])
def test_when_is_respected(func, inputs, rp, sense, when, want):
    assert sensitising_states(func, rp, inputs, sense, when) == want


@pytest.mark.parametrize("func,inputs,rp,sense,when,match", [
    ("A&Z", ["A", "B"], "A", POS, "", r"names \['Z'\]"),          # unknown pin
    (MUX2, ["A0", "A1", "S"], "A0", POS, "Q", r"names \['Q'\]"),   # ... in `when`
    (MUX2, ["A0", "A1", "S"], "X", POS, "", "not among the inputs"),
    (NAND3, ["A", "B", "C"], "A", POS, "", "positive_unate"),      # no state shows it
    (XOR2, ["A", "B"], "A", POS, "B", "when 'B'"),                 # when excludes it
    ("A&B", ["A", "B"], "A", POS, "!B", "when '!B'"),
    (NAND3, ["A", "B", "C"], "A", "unate", "", "timing_sense 'unate'"),
    ("(A&B", ["A", "B"], "A", POS, "", "A&B"),                     # does not parse
])
def test_named_errors(func, inputs, rp, sense, when, match):
    with pytest.raises(RefError, match=match):
        sensitising_states(func, rp, inputs, sense, when)


def test_side_inputs_is_one_state_of_the_sense():
    """The one-state helper: within the asked sense (the old helper ignored it, so
    xor2 A's two groups got one state)."""
    assert side_inputs(XOR2, "A", ["A", "B"], sense=POS) == {"B": 0}
    assert side_inputs(XOR2, "A", ["A", "B"], sense=NEG) == {"B": 1}
    assert side_inputs(MUX2, "S", ["A0", "A1", "S"], sense=NEG) == {"A0": 1, "A1": 0}
    assert side_inputs(O22AI, "A1", ["A1", "A2", "B1", "B2"], sense=NEG) == \
        {"A2": 0, "B1": 1, "B2": 1}
    assert state_tag({"B": 1, "A": 0}) == "A0B1" and state_tag({}) == "none"


def test_a_wrong_declared_sense_is_measured_over_every_toggling_state():
    """check_liberty measures a group whose declared sense no state shows over every
    state that toggles the output, so the wrong sense is caught by value; a pin that
    never toggles the output is still a RefError."""
    assert refarcs.group_states(NAND3, "A", ["A", "B", "C"], POS) == [{"B": 1, "C": 1}]
    assert refarcs.group_states(XOR2, "A", ["A", "B"], NEG) == [{"B": 1}]
    with pytest.raises(RefError):
        refarcs.group_states("A", "B", ["A", "B"], NEG)


# the arc rule's table: states per timing group in hd (related_pin, sense)
RULE = {
    "nand3_1": {("A", NEG): 1, ("B", NEG): 1, ("C", NEG): 1},
    "inv_8": {("A", NEG): 1},
    "a21oi_1": {("A1", NEG): 1, ("A2", NEG): 1, ("B1", NEG): 3},
    "o22ai_1": {(p, NEG): 3 for p in ("A1", "A2", "B1", "B2")},
    "mux2_1": {("A0", POS): 2, ("A1", POS): 2, ("S", POS): 1, ("S", NEG): 1},
    "xor2_1": {("A", POS): 1, ("A", NEG): 1, ("B", POS): 1, ("B", NEG): 1},
}


def test_state_counts_from_the_kit_functions(kit):
    """The kit Liberty's own functions and timing groups: the counts of the rule's
    table, and every state distinct within a group."""
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
    lib = "sky130_fd_sc_hd"
    kl = read_kit_library(kit_liberty_path(kit, lib), [f"{lib}__{c}" for c in RULE])
    for short, want in RULE.items():
        kc = kl.cells[f"{lib}__{short}"]
        got = {}
        for t in kc.timings:
            states = sensitising_states(kc.pins[t.pin].function, t.related_pin, kc.inputs(),
                                        t.timing_sense, t.when)
            assert len({state_tag(s) for s in states}) == len(states)
            got[(t.related_pin, t.timing_sense)] = len(states)
        assert got == want, short


# ====================================================================== at the gate (ngspice)
# a21oi_1, mux2_1, xor2_1 with the nominal legacy models and extracted netlists on a
# 2x2 subset of the kit grid (positions 1 and 5). The clean library is written by the
# project's writer from the reference's own runs of every state (each table the
# maximum over the group's states): no kit table, no char. The planted faults edit it.

LIB = "sky130_fd_sc_hd"
A21OI_C, MUX2_C, XOR2_C = (f"{LIB}__{c}" for c in ("a21oi_1", "mux2_1", "xor2_1"))
NEW = [A21OI_C, MUX2_C, XOR2_C]
SUB = (1, 5)                    # kit grid positions of the 2x2 tables
POINTS = ((0, 0), (1, 1))       # check_liberty's points on them (every entry is read)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")



@pytest.fixture(scope="session")
def models(hd_models):
    """The nominal deck cut to hd's bins (conftest.hd_models): this module simulates
    hd's scope cells only, and the cut deck gives the full deck's results."""
    return hd_models

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("refstates")


@pytest.fixture(scope="module")
def kit3(kit):
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
    return read_kit_library(kit_liberty_path(kit, LIB), NEW)


@pytest.fixture(scope="module")
def nets3(kit, work):
    from wacor.char.extract import cell_netlist
    return {c: cell_netlist(kit, LIB, c, "extracted", work / "nets").path for c in NEW}


@pytest.fixture(scope="module")
def per_state(kit3, nets3, models, work):
    """{(cell, group index): [per state {table: 2x2 values}, ...]} and {(cell, pin):
    [per state mean charge / swing]} from the reference's own runs (check_liberty's
    folders: it reads these back)."""
    jobs, keys = [], []
    for c in NEW:
        kc = kit3.cells[c]
        slews, loads = kc.grid()
        for g, t in enumerate(kc.timings):
            states = sensitising_states(kc.pins[t.pin].function, t.related_pin,
                                        kc.inputs(), t.timing_sense, t.when)
            for k, st in enumerate(states):
                for i, si in enumerate(SUB):
                    for j, lj in enumerate(SUB):
                        for e in ("rise", "fall"):
                            keys.append((c, g, k, i, j, e))
                            jobs.append(reference._job(c, nets3[c], models, kit3.path,
                                                       kc.pg_pins, t.related_pin, t.pin, st,
                                                       e, slews[si], loads[lj],
                                                       work / "ref"))
    runs = dict(zip(keys, reference._run_all(jobs, 2)))
    tabs, caps = {}, {}
    for (c, g, k, i, j, e), r in runs.items():
        st = tabs.setdefault((c, g), {}).setdefault(
            k, {t: [[math.nan] * 2 for _ in range(2)] for t in TABLES})
        st[f"cell_{r.out_edge}"][i][j] = r.delay_ns
        st[f"{r.out_edge}_transition"][i][j] = r.transition_ns
        if (i, j, e) == (0, 0, "rise"):     # check_liberty's first point: rise at slew 0,
            fall = runs[(c, g, k, 1, 0, "fall")]        # fall at its mirror, slew 1
            pin = kit3.cells[c].timings[g].related_pin
            caps.setdefault((c, pin), []).append((r.cap_pf + fall.cap_pf) / 2)
    return {key: [v[k] for k in sorted(v)] for key, v in tabs.items()}, caps


def _records(kit3, per_state, pick=None) -> list[CellChar]:
    """The cells' records, each table `pick` (default max) over the group's states;
    pick: {(cell, related_pin): function} overrides it for one pair."""
    tabs, caps = per_state
    out = []
    for c in NEW:
        kc = kit3.cells[c]
        slews, loads = kc.grid()
        arcs = []
        for g, t in enumerate(kc.timings):
            how = (pick or {}).get((c, t.related_pin), max)
            states = tabs[(c, g)]
            vals = {n: [[how(s[n][i][j] for s in states) for j in range(2)] for i in range(2)]
                    for n in TABLES}
            assert all(math.isfinite(v) for n in TABLES for row in vals[n] for v in row)
            arcs.append(TimingArc(t.related_pin, t.pin, t.timing_sense, when=t.when, **{
                n: Table2D([slews[k] for k in SUB], [loads[k] for k in SUB], vals[n])
                for n in TABLES}))
        pins = [PinChar(p, "input", max(caps[(c, p)])) for p in kc.inputs()]
        pins += [PinChar(p, "output", 0.0, kc.pins[p].function) for p in kc.outputs()]
        out.append(CellChar(name=c, area=kc.area, pins=pins, arcs=arcs,
                            netlist_kind="extracted", corner="tt"))
    return out


@pytest.fixture(scope="module")
def clean3(kit3, per_state, work):
    return liberty.write_liberty(work / "clean" / f"{LIB}__tt_025C_1v80.lib", kit3.header,
                                 _records(kit3, per_state), "tt", LIB, kit3.cells)


def _held(lib: Path, models, nets3, kit3, work):
    return reference.check_liberty(lib, models, nets3, kit3.path, work / "ref",
                                   points=POINTS)


@pytest.fixture(scope="module")
def held3(clean3, models, nets3, kit3, work):
    return _held(clean3, models, nets3, kit3, work)


def _spread(states: list[dict]) -> dict[str, float]:
    """Per table the largest (max - min) / max over the states, over the 2x2 points."""
    return {n: max((max(v) - min(v)) / max(v) for i in range(2) for j in range(2)
                   for v in [[s[n][i][j] for s in states]]) for n in TABLES}


def test_the_rule_library_passes_with_every_kind_of_result(held3, per_state):
    """The max-over-states library, as OpenSTA reads it, against the reference: every
    result passes; pairs of two senses (mux2 S, xor2 A, B) get each group checked too."""
    kinds = {}
    for r in held3:
        kinds[r.gate] = kinds.get(r.gate, 0) + 1
    pairs, multi = 3 + 3 + 2, 2 + 2 + 2        # a21oi A1 A2 B1; mux2 A0 A1 S; xor2 A B
    assert kinds == {"point": (pairs + multi) * len(POINTS) * 4,
                     "sense": pairs + multi, "capacitance": 3 + 3 + 2}
    groups = [r.where for r in held3 if " group" in r.where]
    assert len(groups) == multi * len(POINTS) * 4 + multi
    assert not [str(r) for r in held3 if not r.ok]
    for (c, g), states in sorted(per_state[0].items()):
        print(c.split("__")[1], g, len(states), {n: f"{v:.3f}" for n, v in
                                                 _spread(states).items()})


def _misses(res) -> list[gates.GateResult]:
    return [r for r in res if not r.ok]


def test_min_over_states_is_caught_on_its_arc(kit3, per_state, models, nets3, work, held3):
    """a21oi B1's tables the minimum over its three states instead of the maximum:
    caught by value on a21oi B1->Y only; where the states differ by more than the
    point tolerance (measured: printed)."""
    tabs, _ = per_state
    g = next(k for k, t in enumerate(kit3.cells[A21OI_C].timings) if t.related_pin == "B1")
    spread = _spread(tabs[(A21OI_C, g)])
    print("a21oi B1 state spread:", spread)
    assert max(spread.values()) > 2 * gates.POINT_REL_TOL       # the fault is visible ...
    bad = liberty.write_liberty(work / "min" / f"{LIB}__tt_025C_1v80.lib", kit3.header,
                                _records(kit3, per_state, {(A21OI_C, "B1"): min}), "tt", LIB,
                                kit3.cells)
    misses = _misses(_held(bad, models, nets3, kit3, work))
    assert misses, "min over states not caught"
    for r in misses:
        assert r.gate == "point" and r.where.startswith(f"{A21OI_C} B1->Y "), str(r)
    keys = {r.where.split()[2] for r in misses}
    print("caught:", sorted(keys), max(r.value for r in misses))
    # measured: the states differ most on the rising output (cell_rise 40 %, rise
    # transition 43 % at the small point: 30 ps), the fall delay by under 5 %
    assert {"delay_rise", "slew_rise"} <= keys and "delay_fall" not in keys
    assert max(r.value for r in misses) > 2                     # ... and far past it


def _timing_blocks(text: str, cell: str, related_pin: str) -> list[tuple[int, int]]:
    """Spans of the cell's timing groups with that related_pin, in file order."""
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    end = len(text) if end < 0 else end
    spans = []
    for m in re.finditer(r"timing \(\) \{", text[start:end]):
        a, depth = start + m.start(), 0
        for b in range(a + m.end() - m.start() - 1, end):
            depth += {"{": 1, "}": -1}.get(text[b], 0)
            if depth == 0:
                break
        if f'related_pin : "{related_pin}";' in text[a:b]:
            spans.append((a, b + 1))
    return spans


def _edited(clean: Path, work: Path, name: str, edit) -> Path:
    text = clean.read_text()
    new = edit(text)
    assert new != text
    p = work / name / clean.name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(new)
    return p


def _swap_senses(text: str, cell: str, rp: str) -> str:
    """The pair's positive and negative groups written the other way round."""
    (a0, a1), (b0, b1) = _timing_blocks(text, cell, rp)
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}

    def f(block):
        return re.sub(r'timing_sense : "(\w+)";',
                      lambda m: f'timing_sense : "{flip[m.group(1)]}";', block)
    return text[:a0] + f(text[a0:a1]) + text[a1:b0] + f(text[b0:b1]) + text[b1:]


def _one_sense_only(text: str, cell: str, rp: str) -> str:
    """The negative group's tables are the positive group's (one sense simulated)."""
    spans = _timing_blocks(text, cell, rp)
    blocks = [text[a:b] for a, b in spans]
    pos = next(b for b in blocks if '"positive_unate"' in b)
    k = next(n for n, b in enumerate(blocks) if '"negative_unate"' in b)
    tables = pos[pos.index("cell_rise ("):pos.rindex("}")]
    neg = blocks[k]
    new = neg[:neg.index("cell_rise (")] + tables + neg[neg.rindex("}"):]
    a, b = spans[k]
    return text[:a] + new + text[b:]


@pytest.mark.parametrize("cell,rp,pin,edit", [
    (XOR2_C, "A", "X", _swap_senses),
    (MUX2_C, "S", "X", _one_sense_only),
])
def test_a_group_from_the_other_state_is_caught_on_its_arc(cell, rp, pin, edit, clean3,
                                                           models, nets3, kit3, work, held3,
                                                           per_state):
    """xor2 A->X's positive and negative groups the other way round; mux2 S's negative
    group from the positive state's runs: caught by value on that pair's groups."""
    bad = _edited(clean3, work, f"{edit.__name__}_{rp}", lambda t: edit(t, cell, rp))
    res = _held(bad, models, nets3, kit3, work)
    misses = _misses(res)
    assert misses, f"{edit.__name__} on {cell} {rp} not caught"
    for r in misses:
        assert r.where.startswith(f"{cell} {rp}->{pin}"), str(r)
    points = [r for r in misses if r.gate == "point"]
    assert points and max(r.value for r in points) > 2, misses
    assert any(" group " in r.where for r in points)       # the group check sees it
    print(edit.__name__, cell, rp, [f"{r.where} {r.value:.2f}" for r in misses])


def test_reference_simulator_is_the_maximum_over_a_groups_states(kit3, per_state, models,
                                                                 nets3, work):
    """The off-grid simulator, per timing group: at the points where both input edges
    share one slew (the 2x2 diagonal) it is the maximum over the group's states of the
    very runs above (read back), each table on its own; for xor2 A the two groups
    give other values (their own states)."""
    tabs, _ = per_state
    funcs = {c: {p: kit3.cells[c].pins[p].function for p in kit3.cells[c].outputs()}
             for c in NEW}
    sim = reference.reference_simulator(models, nets3, kit3.path, work / "ref", funcs)
    for c in NEW:
        kc = kit3.cells[c]
        slews, loads = kc.grid()
        pts = [(slews[SUB[d]], loads[SUB[d]]) for d in range(2)]
        rows = {}
        for g, t in enumerate(kc.timings):
            arc = TimingArc(t.related_pin, t.pin, t.timing_sense, None, None, None, None,
                            when=t.when)
            rows[(t.related_pin, t.timing_sense)] = got = sim(c, arc, pts)
            for d in range(2):
                want = [max(s[n][d][d] for s in tabs[(c, g)]) for n in TABLES]
                assert got[d] == pytest.approx(want, rel=1e-12), (c, t.related_pin)
        if c == XOR2_C:
            pos, neg = rows[("A", POS)], rows[("A", NEG)]
            assert any(not gates.point(pos[d][k], neg[d][k], "").ok
                       for d in range(2) for k in range(4))
