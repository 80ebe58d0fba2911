"""The independent reference on sky130_fd_sc_hdll (issue #10, item 3: "the independent
reference checks each group in its own state").

* refkit reads the hdll kit header from its .lib.gz (gzip module, nothing written
  beside the kit): slew_derate_from_library 0.75, which sets the reference's ramp
  (slew x 0.75 between the 20/80 % thresholds) and its transitions (measured / 0.75);
* every hdll combinational timing group (31 in the six cells) is measured in exactly
  the state its `when` names, derived by the reference from the `when` and the
  function (reffunction), and that state is also the one the kit's `sdf_cond` names
  and shows the group's timing_sense; a `when` no state satisfies, or whose states
  all block the related pin, is a RefError naming cell, group and `when`;
* check_liberty passes a Liberty Wacor wrote for hdll at tt, each `when` group held
  alone (its own OpenSTA edge, matched by condition) against its own state;
* planted faults on that library are each caught by value on the arc concerned (gate
  `point`, never a simulator error): xor2_1 A->X's two `when` groups with their tables
  exchanged; the 0.75 derate applied twice to the transitions (x 1/0.75) and not at
  all (x 0.75).

The library under check is tests/cases/hdll_xor2_tt.lib, a committed sample kept tiny:
ONE cell (sky130_fd_sc_hdll__xor2_1, its four `when` groups) at a 2x2 subset of the
kit grid (slew and load indices 1 and 5), written by tests/cases/make_hdll_samples.py with
Wacor's own char and writer at tt (nominal legacy models, extracted netlist); run that
script again when the models, the extraction or the writer change. The reference runs
here (16 ngspice runs on one core, then OpenSTA only for the faults) use the same
nominal model deck (the conftest `models` fixture) and the netlist extracted afresh.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from wacor.char.extract import cell_netlist
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
from wacor.signoff.refs import reference, refarcs, refkit, refliberty, refsta
from wacor.signoff.refs.reffunction import (RefError, sensitising_states, state_sense)
from cases.hdll_cases import hdll_kit, hdll_kit_path, timing_spans  # noqa: F401 (a fixture)

HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
XOR2 = f"{HDLL}__xor2_1"
# the six combinational twins and their timing groups in the kit (one group per
# side-input state, each with when + sdf_cond; inv_8 one group with neither)
GROUPS = {"nand3_1": 3, "inv_8": 1, "a21oi_1": 5, "o22ai_1": 12, "mux2_1": 6, "xor2_1": 4}
COMB = [f"{HDLL}__{c}" for c in GROUPS]
SAMPLE = Path(__file__).resolve().parent / "cases" / "hdll_xor2_tt.lib"
POINTS = ((0, 0), (1, 1))          # both points of the sample's 2x2 tables
TRANSITIONS = ("rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def hdll(hdll_kit):
    return read_kit_library(hdll_kit, COMB)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("ref_hdll")


@pytest.fixture(scope="module")
def nets(kit, work):
    return {XOR2: cell_netlist(kit, HDLL, XOR2, "extracted", work / "nets").path}


@pytest.fixture(scope="module")
def clean(hdll_kit, models, nets, work):
    return reference.check_liberty(SAMPLE, models, nets, hdll_kit, work / "ref",
                                   points=POINTS, n_workers=1)


def _check(lib: Path, hdll_kit, models, nets, work):
    # the same reference folder as `clean`: the runs are read back, only OpenSTA runs
    return reference.check_liberty(lib, models, nets, hdll_kit, work / "ref",
                                   points=POINTS, n_workers=1)


# ------------------------------------------------------------------ (1) the header
def test_refkit_reads_the_hdll_header_from_the_gz(hdll_kit, kit, tmp_path):
    before = sorted(x.name for x in hdll_kit.parent.iterdir())
    assert hdll_kit.name.endswith(".lib.gz")
    trip = refkit.read_trip(hdll_kit)
    assert trip.derate == 0.75
    assert (trip.vdd, trip.temp) == (1.8, 25.0)
    for e in ("rise", "fall"):
        assert (trip.in_pct[e], trip.out_pct[e]) == (50.0, 50.0)
        assert (trip.lower_pct[e], trip.upper_pct[e]) == (20.0, 80.0)
    # the other hdll corners the same way; hd's plain .lib is read as before
    for corner, vt in (("ff_100C_1v95", (1.95, 100.0)), ("ss_n40C_1v44", (1.44, -40.0))):
        t = refkit.read_trip(hdll_kit_path(kit, corner))
        assert ((t.vdd, t.temp), t.derate) == (vt, 0.75)
    assert refkit.read_trip(kit_liberty_path(kit, HD)).derate == 1.0
    # the sign-off form: the kit Liberty's path, its CDL beside it (cdl/ of the library)
    rk = refkit.ref_kit(hdll_kit)
    assert rk.trip == trip and rk.cdl == hdll_kit.parent.parent / "cdl" / f"{HDLL}.cdl"
    # gzip is told by its magic bytes, not by the name: the same bytes under a plain
    # name read the same; nothing was written beside the kit
    odd = tmp_path / "named_plain.lib"
    shutil.copyfile(hdll_kit, odd)
    assert refkit.read_trip(odd) == trip
    assert sorted(x.name for x in hdll_kit.parent.iterdir()) == before


def test_a_gz_header_without_the_derate_is_read_as_one(tmp_path):
    """The reference's own default (slew_derate_from_library absent: 1.0) holds for a
    gzipped file too, and a gzipped header with the attribute twice is refused."""
    import gzip
    head = ("library (x) {\n" + "".join(f"  {k}_{e} : {v};\n" for k, v in (
        ("input_threshold_pct", 50), ("output_threshold_pct", 50),
        ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))
        for e in ("rise", "fall")) + "  nom_voltage : 1.8;\n  nom_temperature : 25;\n")
    p = tmp_path / "one.lib.gz"
    p.write_bytes(gzip.compress((head + '  cell ("c") {\n  }\n}\n').encode()))
    assert refkit.read_trip(p).derate == 1.0
    q = tmp_path / "two.lib.gz"
    q.write_bytes(gzip.compress((head + "  slew_derate_from_library : 0.75;\n"
                                 "  slew_derate_from_library : 0.5;\n"
                                 '  cell ("c") {\n  }\n}\n').encode()))
    with pytest.raises(RefError, match="2 `slew_derate_from_library`"):
        refkit.read_trip(q)


# ------------------------------------------------------------------ (2) the states
def _literals(when: str) -> dict[str, int]:
    """The state a kit `when` of hdll names: a conjunction of pins and negated pins."""
    body = when.strip().strip("()")
    out = {}
    for lit in body.split("&"):
        lit = lit.strip()
        out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


def _sdf_state(cond: str) -> dict[str, int]:
    return {p: int(v) for p, v in re.findall(r"(\w+)==1'b([01])", cond)}


def test_each_hdll_group_is_measured_in_the_state_its_when_names(hdll):
    seen = 0
    for short, n in GROUPS.items():
        cell = hdll.cells[f"{HDLL}__{short}"]
        inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
        func = next(p.function for p in cell.pins.values() if p.direction == "output")
        groups = [t for t in cell.timings if t.timing_type == "combinational"]
        assert len(groups) == n
        for t in groups:
            states = refarcs.group_states(func, t.related_pin, inputs, t.timing_sense,
                                          t.when)
            where = f"{short} {t.related_pin} when {t.when!r}"
            if not t.when:                                    # inv_8: nothing to hold
                assert short == "inv_8" and states == [{}], where
            else:
                assert states == [_literals(t.when)], where
                assert states == [_sdf_state(t.sdf_cond)], where
            assert state_sense(func, t.related_pin, states[0]) == t.timing_sense, where
            seen += 1
    assert seen == sum(GROUPS.values()) == 31


def test_the_written_hdll_groups_get_their_own_states():
    """The same through the reference's reading of a written Liberty (refliberty,
    refarcs.cell_groups): xor2_1's four groups, one state each, all different."""
    (cell,) = refliberty.read_liberty(SAMPLE)
    groups = refarcs.cell_groups(cell)
    got = [(g.related_pin, g.sense, g.when, g.states) for g in groups]
    assert got == [("A", "positive_unate", "(!B)", [{"B": 0}]),
                   ("A", "negative_unate", "(B)", [{"B": 1}]),
                   ("B", "positive_unate", "(!A)", [{"A": 0}]),
                   ("B", "negative_unate", "(A)", [{"A": 1}])]


NAND3_F = "(!A) | (!B) | (!C)"


@pytest.mark.parametrize("when,match", [
    ("(B&!B)", r"when '\(B&!B\)': the `when` holds in no state"),     # no state at all
    ("(A&B&C)", r"when '\(A&B&C\)': the `when` holds in no state"),   # at one A level only
    ("(!B&C)", r"when '\(!B&C\)': the `when` holds only in \[\{'B': 0, 'C': 1\}\], none "
               r"of which lets A through"),                               # A blocked
])
def test_a_when_without_a_sensitising_state_is_a_named_error(when, match):
    with pytest.raises(RefError, match=match):
        sensitising_states(NAND3_F, "A", ["A", "B", "C"], "non_unate", when)


@pytest.mark.parametrize("new,match", [
    ('when : "(B&!B)";', "holds in no state"),
    ('when : "(!A)";', "holds in no state"),        # names the related pin itself
])
def test_check_liberty_names_the_cell_and_group_of_a_bad_when(new, match, nets, tmp_path):
    """Planted in the sample: xor2_1 A's second group's `when` replaced. check_liberty
    stops before any simulation with a RefError naming cell, arc, group and `when`
    (no model is opened: its path does not exist)."""
    text = SAMPLE.read_text()
    assert text.count('when : "(B)";') == 1
    bad = tmp_path / "bad_when.lib"
    bad.write_text(text.replace('when : "(B)";', new))
    with pytest.raises(RefError, match=match) as ei:
        reference.check_liberty(bad, tmp_path / "no_models.sp",
                                nets,
                                refkit.Trip(1.8, 25.0, *({"rise": p, "fall": p}
                                                         for p in (50.0, 50.0, 20.0, 80.0)),
                                            0.75), tmp_path / "ref", points=POINTS)
    assert f"{XOR2} A->X timing group 1" in str(ei.value)
    assert not (tmp_path / "ref").exists()


def test_same_condition_reads_openstas_form():
    assert refarcs.same_condition("(!A2&B1&B2)", "(!A2*B1)*B2")
    assert not refarcs.same_condition("(!A2&B1&B2)", "(!A2*B1)*!B2")
    assert refarcs.same_condition("(B)", "B") and not refarcs.same_condition("(B)", "!B")
    assert refarcs.same_condition("", "") and not refarcs.same_condition("(B)", "")


def test_ref_query_gives_each_edge_its_condition(tmp_path):
    """OpenSTA's edges of xor2_1 A->X come back with their conditions (from the edge's
    name), one per `when` group of the sample, whatever order OpenSTA lists them in."""
    q = [refsta.Query("A", "X", 0.0230506, 0.650743, 0.0010752)]
    got = refsta.query_cell(SAMPLE, XOR2, ["A", "B"], ["X"], q, tmp_path)
    conds = {g.cond: g.sense for g in got.answers[0].groups}
    assert conds == {"!B": "positive_unate", "B": "negative_unate"}


# ------------------------------------------------------------------ (3) passes
def test_check_liberty_passes_wacors_hdll_library(clean):
    kinds: dict[str, int] = {}
    for r in clean:
        kinds[r.gate] = kinds.get(r.gate, 0) + 1
    # 2 pairs x 2 points x 4 values, and each of the 4 `when` groups alone the same;
    # sense: 2 pairs + 4 groups; capacitance: A and B
    assert kinds == {"point": (2 + 4) * len(POINTS) * 4, "sense": 2 + 4, "capacitance": 2}
    per_when = [r for r in clean if " when " in r.where]
    assert len(per_when) == 4 * len(POINTS) * 4 + 4
    assert {r.where.split(" when ")[1].split()[0] for r in per_when} == {
        "(!B)", "(B)", "(!A)", "(A)"}
    misses = [str(r) for r in clean if not r.ok]
    worst = max((r for r in clean if r.gate == "point"), key=lambda r: r.value)
    print(f"hdll xor2_1 sample vs reference: worst point {worst.value:.2e} of the bound "
          f"({worst.where})")
    assert not misses, "\n".join(misses)


# ------------------------------------------------------------------ (4) planted faults
def _tables(block: str) -> str:
    """The block's four tables (everything from its first table on)."""
    return block[block.index("cell_rise ("):]


def swap_when_groups(text: str, related_pin: str, when_a: str, when_b: str) -> str:
    """The two groups' tables exchanged; their related_pin, sense, when and sdf_cond
    stay where they were."""
    blocks = timing_spans(text)

    def find(when):
        hits = [(a, b) for a, b in blocks if f'related_pin : "{related_pin}";' in text[a:b]
                and f'when : "{when}";' in text[a:b]]
        assert len(hits) == 1, when
        return hits[0]
    (a0, a1), (b0, b1) = sorted([find(when_a), find(when_b)])
    blk_a, blk_b = text[a0:a1], text[b0:b1]
    new_a = blk_a.replace(_tables(blk_a), _tables(blk_b))
    new_b = blk_b.replace(_tables(blk_b), _tables(blk_a))
    return text[:a0] + new_a + text[a1:b0] + new_b + text[b1:]


def scale_transitions(text: str, factor: float) -> str:
    """Every rise/fall_transition table's values (not its indices) times factor."""
    def values(m):
        nums = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                      lambda n: f"{float(n.group(0)) * factor:.10g}", m.group(2))
        return m.group(1) + nums
    pat = re.compile(r"((?:rise|fall)_transition \([^)]*\) \{[^}]*?values )(\([^;]*;)")
    new, n = pat.subn(values, text)
    assert n == 4 * 2, n                    # xor2_1: 4 groups x 2 transition tables
    return new


def _write(text: str, work: Path, name: str) -> Path:
    p = work / "faults" / name / SAMPLE.name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def test_swapped_when_groups_are_caught_by_value(clean, hdll_kit, models, nets, work):
    """xor2_1 A->X: the (!B) group carries the (B) group's tables and back. Each group
    held alone against its own state misses, by value, on A->X only (the pair's worst
    may miss too: the swapped tables are read at the other input edge's slew)."""
    assert all(r.ok for r in clean)
    text = SAMPLE.read_text()
    bad = _write(swap_when_groups(text, "A", "(!B)", "(B)"), work, "swap_when")
    assert bad.read_text() != text
    res = _check(bad, hdll_kit, models, nets, work)
    misses = [r for r in res if not r.ok]
    assert misses, "swapped when groups not caught"
    for r in misses:
        assert r.gate == "point" and r.where.startswith(f"{XOR2} A->X "), str(r)
    per_when = [r for r in misses if " when " in r.where]
    assert {r.where.split(" when ")[1].split()[0] for r in per_when} == {"(!B)", "(B)"}
    worst = max(r.value for r in per_when)
    print(f"swapped when groups: {len(misses)} misses ({len(per_when)} of single "
          f"groups), worst {worst:.1f}x the bound")
    assert worst > 3
    assert all(r.ok for r in res if r.where.startswith(f"{XOR2} B->X"))


@pytest.mark.parametrize("name,factor", [("derate_twice", 1 / 0.75),
                                         ("derate_never", 0.75)])
def test_derate_twice_or_never_in_the_transitions_is_caught_by_value(
        clean, hdll_kit, models, nets, work, name, factor):
    """Transitions written as measured / 0.75 / 0.75 (derate twice) or as the measured
    20-80 % time itself (derate never): every arc misses on its transitions, by value
    (25 % / 33 % off, the bound is 5 % or 2 ps), its delays still pass."""
    bad = _write(scale_transitions(SAMPLE.read_text(), factor), work, name)
    res = _check(bad, hdll_kit, models, nets, work)
    misses = [r for r in res if not r.ok]
    assert misses and all(r.gate == "point" for r in misses), [str(r) for r in misses]
    assert {r.where.split()[2] for r in misses} == {"slew_rise", "slew_fall"}
    for pair in ("A->X", "B->X"):
        mine = [r for r in misses if r.where.startswith(f"{XOR2} {pair} ")]
        assert {r.where.split()[2] for r in mine} == {"slew_rise", "slew_fall"}, pair
        assert min(r.value for r in mine) > 1.5, pair
    slews = [r for r in res if r.gate == "point" and r.where.split()[2].startswith("slew")]
    assert all(not r.ok for r in slews), [str(r) for r in slews if r.ok]
    print(f"{name}: {len(misses)} misses, least {min(r.value for r in misses):.2f}x "
          f"the bound")
    assert all(r.ok for r in res if r.gate != "point"
               or r.where.split()[2].startswith("delay"))
