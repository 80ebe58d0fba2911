"""wacor.signoff.twins: hd against hdll arc by arc, on made-up records and Liberty text.

Every number is made up here. Tables are linear in load, so the comparison grid's
linear interpolation is exact and every expected figure is known in closed form.
Grids: both sides share the slews (as both kits do); hd's loads run further than
hdll's (as nand3_1's do: 0.146 pF against 0.0996 pF), so hd is interpolated.
"""
from __future__ import annotations

import copy

import pytest

from wacor.core.records import CellChar, PinChar, Table2D, TimingArc
from wacor.signoff import twins, twins_report
from wacor.signoff.twins import ArcKey, TwinError

HD, HDLL = twins.HD, twins.HDLL
L = twins.TWIN_SHIFT_LIMIT
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
HD_LOADS = [0.0005 * (0.146494 / 0.0005) ** (j / 6) for j in range(7)]
HDLL_LOADS = [0.0005 * (0.0995736 / 0.0005) ** (j / 6) for j in range(7)]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
BASE = {"cell_rise": (0.021, 0.31, 5.5), "cell_fall": (0.015, 0.22, 9.0),
        "rise_transition": (0.012, 0.12, 11.0), "fall_transition": (0.009, 0.09, 17.0)}


def table(loads, tab, scale=1.0, slews=SLEWS) -> Table2D:
    d0, ks, r = BASE[tab]
    return Table2D(index_1=list(slews), index_2=list(loads),
                   values=[[scale * (d0 + ks * s + r * c) for c in loads] for s in slews])


def arc(rp, pin, sense, loads, scale=1.0, when="", scales=None) -> TimingArc:
    """scales: table -> factor over `scale` (one table moved on its own)."""
    scales = scales or {}
    return TimingArc(related_pin=rp, pin=pin, timing_sense=sense, when=when,
                     sdf_cond=when.replace("&", "&&") if when else "",
                     **{t: table(loads, t, scale * scales.get(t, 1.0)) for t in TABLES})


def cell(lib, base, arcs, corner) -> CellChar:
    pins = sorted({a.related_pin for a in arcs})
    out = arcs[0].pin
    return CellChar(name=f"{lib}__{base}", area=1.0, netlist_kind="extracted", corner=corner,
                    pins=[PinChar(p, "input", 0.002) for p in pins] + [PinChar(out, "output")],
                    arcs=arcs)


def hd_cells(corner, scale=1.0, loads=HD_LOADS):
    """hd's way: one group per key, xor2 and mux2 S split by sense without `when`."""
    neg, pos = "negative_unate", "positive_unate"
    return [cell(HD, "nand3_1", [arc(p, "Y", neg, loads, scale) for p in "ABC"], corner),
            cell(HD, "mux2_1", [arc("A0", "X", pos, loads, scale),
                                arc("A1", "X", pos, loads, scale),
                                arc("S", "X", pos, loads, scale),
                                arc("S", "X", neg, loads, scale)], corner),
            cell(HD, "xor2_1", [arc(p, "X", s, loads, scale) for p in "AB"
                                for s in (pos, neg)], corner),
            cell(HD, "dfxtp_1", [TimingArc("CLK", "Q", "non_unate", timing_type="rising_edge",
                                           **{t: table(loads, t, scale) for t in TABLES})],
                 corner)]


def hdll_cells(corner, scale=1.0, mux_a0_hi=1.0):
    """hdll's way: a `when` group per state. mux2 A0's second state is mux_a0_hi times
    the first at fast slews and 1/mux_a0_hi at slow ones (the latest differs by point)."""
    neg, pos = "negative_unate", "positive_unate"
    a0b = arc("A0", "X", pos, HDLL_LOADS, scale, when="(A1&!S)")
    for i, row in enumerate(a0b.cell_rise.values):
        f = mux_a0_hi if i < 3 else 1 / mux_a0_hi
        a0b.cell_rise.values[i] = [v * f for v in row]
    return [cell(HDLL, "nand3_1", [arc(p, "Y", neg, HDLL_LOADS, scale, when=w) for p, w in
                                   (("A", "(B&C)"), ("B", "(A&C)"), ("C", "(A&B)"))], corner),
            cell(HDLL, "mux2_1", [arc("A0", "X", pos, HDLL_LOADS, scale, when="(!A1&!S)"), a0b,
                                  arc("A1", "X", pos, HDLL_LOADS, scale, when="(!A0&S)"),
                                  arc("A1", "X", pos, HDLL_LOADS, scale, when="(A0&S)"),
                                  arc("S", "X", pos, HDLL_LOADS, scale, when="(!A0&A1)"),
                                  arc("S", "X", neg, HDLL_LOADS, scale, when="(A0&!A1)")],
                 corner),
            cell(HDLL, "xor2_1", [arc("A", "X", pos, HDLL_LOADS, scale, when="(!B)"),
                                  arc("A", "X", neg, HDLL_LOADS, scale, when="(B)"),
                                  arc("B", "X", pos, HDLL_LOADS, scale, when="(!A)"),
                                  arc("B", "X", neg, HDLL_LOADS, scale, when="(A)")], corner)]


def sets(hd_scale: dict, hdll_scale: dict, hd_loads=HD_LOADS, **kw):
    return ({c: hd_cells(c, s, hd_loads) for c, s in hd_scale.items()},
            {c: hdll_cells(c, s, **kw) for c, s in hdll_scale.items()})


def model(tab, s, c, scale=1.0):
    d0, ks, r = BASE[tab]
    return scale * (d0 + ks * s + r * c)


NAND_A = ArcKey("nand3_1", "A", "Y", "negative_unate")


# ------------------------------------------------------------------ pairing
def test_pairing_keys_senses_and_cells_without_twin():
    p = twins.pair_arcs(hd_cells("tt"), hdll_cells("tt"))
    labels = sorted(k.label() for k in p.pairs)
    assert labels == sorted(
        [f"nand3_1 {x}->Y neg" for x in "ABC"] + ["mux2_1 A0->X pos", "mux2_1 A1->X pos",
                                                  "mux2_1 S->X pos", "mux2_1 S->X neg"]
        + [f"xor2_1 {x}->X {s}" for x in "AB" for s in ("pos", "neg")])
    assert p.unpaired == [] and p.no_twin == [f"{HD}__dfxtp_1"]
    hd_g, hdll_g = p.pairs[ArcKey("mux2_1", "A0", "X", "positive_unate")]
    assert len(hd_g) == 1 and [a.when for a in hdll_g] == ["(!A1&!S)", "(A1&!S)"]
    (xb,) = p.pairs[ArcKey("xor2_1", "B", "X", "negative_unate")][1]
    assert xb.when == "(A)"


def test_pairing_names_an_arc_without_twin_and_the_gate_misses():
    hdll = hdll_cells("tt")
    hdll[2].arcs = [a for a in hdll[2].arcs if not (a.related_pin == "B" and a.when == "(A)")]
    p = twins.pair_arcs(hd_cells("tt"), hdll)
    assert p.unpaired == [f"{HD} xor2_1 B->X neg"]
    hd_s, hdll_s = sets({"tt": 1.0, "epSS": 1.4}, {"tt": 1.2, "epSS": 1.68})
    for c in hdll_s:
        hdll_s[c][2].arcs = [a for a in hdll_s[c][2].arcs
                             if not (a.related_pin == "B" and a.when == "(A)")]
    tables, pairing = twins.twin_tables(hd_s, hdll_s)
    (pg,) = [g for g in twins.shift_gate(tables, pairing) if g.gate == "twin_pairs"]
    assert not pg.ok and pg.value == 1 and "xor2_1 B->X neg" in pg.where


def test_flop_twin_by_name():
    hd = hd_cells("tt")
    flop = copy.deepcopy(hd[3])
    flop.name = f"{HDLL}__sdfxtp_1"
    flop.arcs[0].when = "(!SCE)"
    p = twins.pair_arcs(hd, hdll_cells("tt") + [flop])
    key = ArcKey("dfxtp_1", "CLK", "Q", "non_unate", "rising_edge")
    assert key in p.pairs and p.no_twin == []


def test_hdll_states_merge_to_the_latest_value_by_value():
    tables, _ = twins.twin_tables(*sets({"tt": 1.0}, {"tt": 1.0}, mux_a0_hi=1.3))
    (t,) = [x for x in tables if x.key.label() == "mux2_1 A0->X pos" and x.table == "cell_rise"]
    n = len(t.loads)
    for i, s in enumerate(SLEWS):
        hi = 1.3 if i < 3 else 1.0              # the second state where it is later
        for j, c in enumerate(t.loads):
            assert t.hdll["tt"][i * n + j] == pytest.approx(model("cell_rise", s, c, hi),
                                                           rel=1e-12)


# ------------------------------------------------------------------ grid
def test_comparison_grid_takes_the_shorter_loads_and_interpolates_the_other():
    slews, loads = twins.comparison_grid(table(HD_LOADS, "cell_fall"),
                                         table(HDLL_LOADS, "cell_fall"))
    assert slews == SLEWS and loads == HDLL_LOADS
    v = twins.resample(table(HD_LOADS, "cell_fall"), slews, loads)
    assert v[7 * 3 + 5] == pytest.approx(model("cell_fall", SLEWS[3], HDLL_LOADS[5]), rel=1e-12)
    # the other way round: hdll longer
    assert twins.comparison_grid(table(HDLL_LOADS, "cell_fall"),
                                 table(HD_LOADS, "cell_fall"))[1] == HDLL_LOADS


def test_comparison_grid_takes_the_slews_both_refined_tables_hold():
    """Each side with its own added slews (the adaptive index): the slews compared are
    the ones both hold (the kit's); a table's rows are taken at them."""
    hd_s = sorted(SLEWS + [(SLEWS[5] + SLEWS[6]) / 2])
    hdll_s = sorted(SLEWS + [(SLEWS[4] + SLEWS[5]) / 2])
    hd, hdll = table(HD_LOADS, "cell_fall", slews=hd_s), table(HDLL_LOADS, "cell_fall",
                                                                 slews=hdll_s)
    slews, loads = twins.comparison_grid(hd, hdll)
    assert slews == SLEWS and loads == HDLL_LOADS
    v = twins.resample(hd, slews, loads)
    assert v[7 * 6 + 5] == pytest.approx(model("cell_fall", SLEWS[6], HDLL_LOADS[5]), rel=1e-12)
    # the same ends on both sides are required
    with pytest.raises(TwinError, match="slews"):
        twins.comparison_grid(hd, table(HDLL_LOADS, "cell_fall", slews=SLEWS[:-1]))


def test_grid_refuses_other_slews_and_extrapolation():
    other = [s * 1.01 for s in SLEWS]
    with pytest.raises(TwinError, match="slews"):
        twins.comparison_grid(table(HD_LOADS, "cell_rise"),
                              table(HDLL_LOADS, "cell_rise", slews=other))
    with pytest.raises(TwinError, match="outside"):
        twins.resample(table(HDLL_LOADS, "cell_rise"), SLEWS, HD_LOADS)


# ------------------------------------------------------------------ figures
def test_ratio_shift_and_disagreement_on_known_numbers():
    # hdll 1.25 x hd at tt; at epSS hd moves 1.4, hdll 1.4 x 1.03
    hd_s, hdll_s = sets({"tt": 1.0, "epSS": 1.4}, {"tt": 1.25, "epSS": 1.25 * 1.4 * 1.03})
    tables, _ = twins.twin_tables(hd_s, hdll_s)
    assert len(tables) == 11 * 4
    t = tables[0]
    assert twins.spread(twins.ratios(t, "tt")).median == pytest.approx(1.25, rel=1e-12)
    assert twins.spread(twins.ratios(t, "epSS")).hi == pytest.approx(1.25 * 1.03, rel=1e-12)
    assert twins.spread(twins.shifts(t, HD, "epSS")).lo == pytest.approx(1.4, rel=1e-12)
    assert twins.spread(twins.shifts(t, HDLL, "epSS")).median == pytest.approx(1.442, rel=1e-12)
    assert all(d == pytest.approx(0.03, rel=1e-9) for d in twins.disagreement(t, "epSS"))
    med = twins.cell_ratio_medians(tables)
    assert med["nand3_1"]["epSS"] == pytest.approx(1.25 * 1.03, rel=1e-12)


def by_corner(gates):
    """twin_shift results by corner, the pairing result by its gate's name."""
    return {g.where.split(":")[0] if g.gate == "twin_shift" else g.gate: g for g in gates}


def _gate_at(d: float, corner: str = "epFS"):
    hd_s, hdll_s = sets({"tt": 1.0, "epSS": 1.5, corner: 0.8},
                        {"tt": 1.1, "epSS": 1.1 * 1.5, corner: 1.1 * 0.8})
    # one table of one arc moves on its own by (1 + d) at this corner
    (nand,) = [c for c in hdll_s[corner] if c.name.endswith("nand3_1")]
    nand.arcs[1] = arc("B", "Y", "negative_unate", HDLL_LOADS, 1.1 * 0.8, when="(A&C)",
                       scales={"rise_transition": 1 + d})
    tables, pairing = twins.twin_tables(hd_s, hdll_s)
    return by_corner(twins.shift_gate(tables, pairing))


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_just_inside_and_just_past_on_each_side(sign):
    inside = _gate_at(sign * L * (1 - 1e-6))
    assert all(g.ok for g in inside.values())
    assert inside["epFS"].value == pytest.approx(L, rel=1e-5)
    past = _gate_at(sign * L * (1 + 1e-6))
    assert not past["epFS"].ok and past["epSS"].ok
    assert past["epFS"].where == "epFS: nand3_1 B->Y neg rise_transition"
    assert past["epFS"].value == pytest.approx(L, rel=1e-5) and past["epFS"].value > L


# ------------------------------------------------------------------ the planted mix-up
@pytest.mark.parametrize("same_grid", [True, False])
def test_planted_mixup_is_caught_on_that_arc_by_value(same_grid):
    """hdll is r x hd at every corner (shifts agree, d = 0); one hdll table written
    into hd at epSF makes hd's shift r x hdll's there: d = 1/r - 1 = -3L."""
    r = 1 / (1 - 3 * L)
    # same_grid: hd on hdll's loads, so only the values can give the mix-up away
    hd_s, hdll_s = sets({"tt": 1.0, "epSS": 1.5, "epSF": 1.2},
                        {"tt": r, "epSS": r * 1.5, "epSF": r * 1.2},
                        hd_loads=HDLL_LOADS if same_grid else HD_LOADS)
    tables, pairing = twins.twin_tables(hd_s, hdll_s)
    assert all(g.ok for g in twins.shift_gate(tables, pairing))
    bad = twins.plant_mixup(hd_s, hdll_s, NAND_A, "cell_fall", "epSF")
    tables, pairing = twins.twin_tables(bad, hdll_s)
    gates = by_corner(twins.shift_gate(tables, pairing))
    assert gates["epSS"].ok and gates["twin_pairs"].ok
    g = gates["epSF"]
    assert not g.ok and g.where == "epSF: nand3_1 A->Y neg cell_fall"
    assert g.value == pytest.approx(3 * L, rel=1e-9)
    (t,) = [x for x in tables if x.key == NAND_A and x.table == "cell_fall"]
    assert all(d == pytest.approx(-3 * L, rel=1e-9) for d in twins.disagreement(t, "epSF"))
    assert hd_s["epSF"][0].arcs[0].cell_fall.values[0][0] != \
        bad["epSF"][0].arcs[0].cell_fall.values[0][0]      # the original is untouched


def test_plant_refuses_an_unknown_arc():
    hd_s, hdll_s = sets({"tt": 1.0}, {"tt": 1.0})
    with pytest.raises(TwinError, match="no hdll group"):
        twins.plant_mixup(hd_s, hdll_s, ArcKey("nand3_1", "D", "Y", "negative_unate"),
                          "cell_fall", "tt")


def test_corners_must_match():
    with pytest.raises(TwinError, match="corners"):
        twins.twin_tables(*sets({"tt": 1.0, "epSS": 1.4}, {"tt": 1.0}))


# ------------------------------------------------------------------ Liberty text and report
def liberty_text(lib: str, corner: str, cells: list[CellChar]) -> str:
    """A minimal Liberty of our own writing's shape, enough for read_back."""
    def tab(kind, t):
        row = ", \\\n".join('"' + ", ".join(f"{v:.10g}" for v in r) + '"' for r in t.values)
        return (f'{kind} ("t") {{ index_1 ("{", ".join(f"{x:.10g}" for x in t.index_1)}");'
                f' index_2 ("{", ".join(f"{x:.10g}" for x in t.index_2)}");'
                f" values ({row}); }}\n")
    out = [f'library ("{lib}__{corner}_025C_1v80") {{\n/* wacor corner={corner} '
           'netlist_kind=extracted: test */\ntime_unit : "1ns";\n'
           'capacitive_load_unit (1, "pf");\n']
    for c in cells:
        out.append(f'cell ("{c.name}") {{ area : 1;\n')
        for p in c.pins[:-1]:
            out.append(f'pin ("{p.name}") {{ direction : "input"; capacitance : 0.002; }}\n')
        out.append(f'pin ("{c.pins[-1].name}") {{ direction : "output";\n')
        for a in c.arcs:
            when = f'when : "{a.when}"; sdf_cond : "{a.sdf_cond}";' if a.when else ""
            out.append(f'timing () {{ related_pin : "{a.related_pin}"; timing_sense : '
                       f'"{a.timing_sense}"; timing_type : "{a.timing_type}"; {when}\n')
            out += [tab(k, getattr(a, k)) for k in TABLES] + ["}\n"]
        out.append("} }\n")
    return "".join(out) + "}\n"


def test_liberty_files_read_and_report(tmp_path):
    """hdll (1 + 2L) x hd at tt, shifts disagreeing by L/2 at epSS: the gate passes, and
    each planted mix-up (d = 1/(1 + 2L) - 1, past L) is caught."""
    r, e = 1 + 2 * L, L / 2
    hd_s, hdll_s = sets({"tt": 1.0, "epSS": 1.4}, {"tt": r, "epSS": r * 1.4 * (1 + e)})
    for lib, s, d in ((HD, hd_s, "hd"), (HDLL, hdll_s, "hdll")):
        (tmp_path / d).mkdir()
        for c, cells in s.items():
            (tmp_path / d / f"{lib}__{c}_025C_1v80.lib").write_text(
                liberty_text(lib, c, [x for x in cells if not x.name.endswith("dfxtp_1")]))
    hd_r, hdll_r = twins_report.read_set(tmp_path / "hd", HD), twins_report.read_set(tmp_path / "hdll", HDLL)
    assert sorted(hd_r) == ["epSS", "tt"]
    assert [a.when for a in hdll_r["tt"][1].arcs][:2] == ["(!A1&!S)", "(A1&!S)"]
    tables, pairing = twins.twin_tables(hd_r, hdll_r)
    gates = twins.shift_gate(tables, pairing)
    assert gates[0].value == pytest.approx(e, rel=1e-6) and all(g.ok for g in gates)
    out = tmp_path / "twins.md"
    assert twins_report.main(["--hd", str(tmp_path / "hd"), "--hdll", str(tmp_path / "hdll"),
                       "--out", str(out), "--sweep"]) == 0
    md = out.read_text()
    a, b = f"{r:.3f}", f"{r * (1 + e):.3f}"
    assert f"| nand3_1 | {a} ({a}; {a}) | {b} ({b}; {b}) |" in md
    assert "| mux2_1 A0->X pos | cell_rise | (!A1&!S); (A1&!S) |" in md
    assert "Planted mix-up: hdll mux2_1 S->X neg cell_fall written into hd at epSS" in md
    assert "44 of 44 caught" in md


def test_read_set_needs_tt(tmp_path):
    with pytest.raises(TwinError, match="tt"):
        twins_report.read_set(tmp_path, HD)


def test_points_below_the_floor_are_left_out():
    """A delay near or below zero (a slow ramp into a strong cell) has no ratio: the
    point is left out at every corner whose figures would divide by it."""
    hd_s, hdll_s = sets({"tt": 1.0, "epFF": 0.8}, {"tt": 1.2, "epFF": 0.96})
    hd_s["tt"][0].arcs[0].cell_fall.values[6][0] = -0.02         # nand3_1 A, slowest slew
    hdll_s["epFF"][0].arcs[0].cell_fall.values[5][0] = twins.MIN_VALUE_NS * 0.999
    hdll_s["epFF"][0].arcs[0].cell_fall.values[4][0] = twins.MIN_VALUE_NS   # kept
    tables, _ = twins.twin_tables(hd_s, hdll_s)
    (t,) = [x for x in tables if x.key == NAND_A and x.table == "cell_fall"]
    n = len(t.loads)
    assert twins.kept(t, "tt") == [k for k in range(7 * n) if k != 6 * n]
    assert twins.kept(t, "epFF") == [k for k in range(7 * n) if k not in (5 * n, 6 * n)]
    assert len(twins.ratios(t, "epFF")) == 7 * n - 2
    assert twins.spread(twins.ratios(t, "tt")).lo == pytest.approx(1.2, rel=1e-12)
    with pytest.raises(TwinError, match="no point"):
        twins.spread([])
