"""The pipeline on CI's fixed sample, end to end, and what it wrote.

`ci_run` (tests/conftest.py) runs mc -> corners -> fit -> char -> liberty -> signoff
into runs/ci; the sign-off stage fails the run on any gate miss. These tests then
check the outputs themselves, and hold the written Liberty, as OpenSTA reads it, to
the hand-written independent deck of tests/cases/char (not wacor.char's code path).
"""
import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from test_char import HAND_SIDES, independent_edge
from wacor import gates, records, sta
from wacor.extract import cell_netlist
from wacor.kit import open_kit
from wacor.kitlib import kit_liberty_path, read_kit_library
from wacor.liberty import read_back
from wacor.records import FIGURE_KEYS

LIB = "sky130_fd_sc_hd"
CELLS = [f"{LIB}__nand3_1", f"{LIB}__inv_8"]


def test_signoff_report_passes_every_section(ci_run):
    rep = json.loads((ci_run / "signoff" / "report.json").read_text())
    assert rep["ok"] is True
    want = {"radius", "projection", "labels", "playback", "playback_independent",
            "labels_simulated", "sta_read", "yosys", "kit_median", "offgrid_epSS", "path_epSS"}
    assert want <= set(rep["sections"])
    for name in want:
        sec = rep["sections"][name]
        assert sec["ok"] and sec["checks"] > 0 and not sec["misses"], name
    assert all(g["ok"] for g in rep["gates"])
    assert (ci_run / "signoff" / "report.md").read_text().count("PASS") == 1


def test_corners_file_and_radius(ci_run):
    cs = json.loads((ci_run / "corners" / "corners.json").read_text())
    assert cs["k"] >= 1 and sum(cs["explained_variance"][:cs["k"]]) >= 0.90
    names = {c["name"] for c in cs["corners"]}
    assert names == {"TT", "SS", "FF", "FS", "SF"}
    for c in cs["corners"]:
        assert set(c["figures"]) == set(FIGURE_KEYS)
        r = sum(x * x for x in c["x"]) ** 0.5
        assert (abs(r - 3) <= 1e-9) if c["name"] != "TT" else r == 0
        assert all(l in (-1, 0, 1) for l in c["levels"]) and len(c["levels"]) == cs["k"]
    ss = next(c for c in cs["corners"] if c["name"] == "SS")
    mean = dict(zip(FIGURE_KEYS, cs["mean"]))
    # the slow corner is slow in ION on every geometry of both devices
    assert all(ss["figures"][k] < mean[k] for k in FIGURE_KEYS if k.endswith("_ion_a"))
    assert ss["label"] == "SS"


def test_fit_file_shape_and_playback(ci_run):
    fit = json.loads((ci_run / "fit" / "fit.json").read_text())
    ss = fit["SS"]["devices"]
    for dev in ("nmos", "pmos"):
        assert set(ss[dev]["params"]) == {"vth0", "u0", "a0", "dvt0", "pclm", "lint", "k3",
                                          "b0", "wint"}
        assert len(ss[dev]["playback"]) == 9
        for key, pb in ss[dev]["playback"].items():
            assert gates.playback(key, pb["target"], pb["model"]).ok, key
    assert (ci_run / "fit" / "models" / "epSS" / "models.lib.sp").exists()


def test_two_liberty_files_with_the_corner_named(ci_run):
    for corner in ("tt", "epSS"):
        p = ci_run / "liberty" / f"{LIB}__{corner}_025C_1v80.lib"
        text = p.read_text()
        assert f'library ("{LIB}__{corner}_025C_1v80")' in text or \
            f"library ({LIB}__{corner}_025C_1v80)" in text
        assert f"operating_conditions (\"{corner}_025C_1v80\")" in text or \
            f"operating_conditions ({corner}_025C_1v80)" in text
        lib = read_back(p)
        assert {c.name for c in lib.cells} == set(CELLS)
        for c in lib.cells:
            for a in c.arcs:
                assert len(a.cell_rise.index_1) == 7 and len(a.cell_rise.index_2) == 7


@pytest.fixture(scope="module")
def independent_at_epss(ci_run, tmp_path_factory):
    """The hand-written deck at the epSS corner's models, at two grid points of every
    arc (small slew/small load and large slew/large load), both input edges."""
    kit = open_kit()
    kitlib = read_kit_library(kit_liberty_path(kit, LIB), CELLS)
    h = kitlib.header
    models = ci_run / "fit" / "models" / "epSS" / "models.lib.sp"
    work = tmp_path_factory.mktemp("indep_epss")
    lib = read_back(ci_run / "liberty" / f"{LIB}__epSS_025C_1v80.lib")
    jobs = []
    for cell in lib.cells:
        net = cell_netlist(kit, LIB, cell.name, "extracted", work / "netlists")
        max_load = max(kitlib.cells[cell.name].grid()[1])
        for arc in cell.arcs:
            t = arc.cell_rise
            for i, j in ((1, 1), (5, 5)):
                for edge in ("rise", "fall"):
                    jobs.append(((cell.name, arc.related_pin, i, j, edge), dict(
                        folder=work / f"{cell.name}_{arc.related_pin}_{i}{j}{edge}",
                        netlist=net.path, cell=cell.name, models=models,
                        related=arc.related_pin, out_pin=arc.pin,
                        sides=HAND_SIDES[(cell.name, arc.related_pin)], in_edge=edge,
                        slew_ns=t.index_1[i], load_pf=t.index_2[j], vdd=h.vdd_v,
                        temp=h.temp_c, derate=float(h.attrs["slew_derate_from_library"]),
                        max_load_pf=max_load)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        res = list(pool.map(lambda j: independent_edge(**j[1]), jobs))
    return lib, {k: r for (k, _), r in zip(jobs, res)}


def test_liberty_as_opensta_reads_it_agrees_with_independent_runs(independent_at_epss,
                                                                  ci_run, tmp_path):
    """Delay, transition (both edges) and timing sense of every arc, and every input
    pin capacitance of the written epSS Liberty, against the independent deck:
    catches a factor of 2, a rise/fall swap, a wrong sense, min taken for max and a
    unit off by 1000."""
    lib, ind = independent_at_epss
    path = ci_run / "liberty" / f"{LIB}__epSS_025C_1v80.lib"
    for cell in lib.cells:
        inputs = [p.name for p in cell.pins if p.direction == "input"]
        outputs = [p.name for p in cell.pins if p.direction == "output"]
        queries, keys = [], []
        for arc in cell.arcs:
            t = arc.cell_rise
            for i, j in ((1, 1), (5, 5)):
                queries.append(sta.ArcQuery(arc.related_pin, arc.pin, t.index_1[i],
                                            t.index_1[i], t.index_2[j]))
                keys.append((arc.related_pin, i, j))
        got = sta.cell_timing(path, cell.name, inputs, outputs, queries, tmp_path / cell.name)
        for (rp, i, j), v in zip(keys, got.values):
            rise_in = ind[(cell.name, rp, i, j, "rise")]   # output falls
            fall_in = ind[(cell.name, rp, i, j, "fall")]   # output rises
            assert rise_in["out_edge"] == "fall"   # independent: the cell inverts
            gates.require([gates.sense(v.sense, "negative_unate", f"{cell.name} {rp}")])
            checks = [gates.point(v.delay_fall, rise_in["delay"], f"{cell.name} {rp} fall"),
                      gates.point(v.delay_rise, fall_in["delay"], f"{cell.name} {rp} rise"),
                      gates.point(v.slew_fall, rise_in["slew"], f"{cell.name} {rp} fall tr"),
                      gates.point(v.slew_rise, fall_in["slew"], f"{cell.name} {rp} rise tr")]
            gates.require(checks)
            # a swap of rise and fall would miss here: they differ by more than the bound
        for pin in inputs:
            ref = [(ind[(cell.name, pin, 1, 1, e)]["cap"]) for e in ("rise", "fall")]
            ref_c = sum(ref) / 2
            gates.require([gates.capacitance(got.pin_caps[pin], ref_c, f"{cell.name}/{pin}")])


def test_rise_and_fall_differ_beyond_the_tolerance_somewhere(independent_at_epss):
    """So the test above would catch a swapped edge on each cell."""
    lib, ind = independent_at_epss
    for cell in lib.cells:
        seen = False
        for arc in cell.arcs:
            for i, j in ((1, 1), (5, 5)):
                r = ind[(cell.name, arc.related_pin, i, j, "fall")]["delay"]
                f = ind[(cell.name, arc.related_pin, i, j, "rise")]["delay"]
                seen |= not gates.point(r, f, "swap").ok
        assert seen, cell.name


def test_stage_timings_recorded(ci_run):
    t = json.loads((ci_run / "timings.json").read_text())
    assert set(t) >= {"mc", "corners", "fit", "char", "liberty", "signoff"}
    assert all(v > 0 for v in t.values())


def test_committed_samples_read_clean_and_have_the_issue_shapes(tmp_path):
    from pathlib import Path
    samples = Path(__file__).resolve().parents[1] / "samples"
    libs = sorted(samples.glob("*.lib"))
    assert {p.name for p in libs} == {f"{LIB}__tt_025C_1v80.lib", f"{LIB}__epSS_025C_1v80.lib"}
    sta.read_check(libs, tmp_path)     # raises on any Warning/Error line
    cs = json.loads((samples / "corners.json").read_text())
    assert {"k", "explained_variance", "corners"} <= set(cs)
    for c in cs["corners"]:
        assert {"name", "label", "levels", "x", "radius", "figures"} <= set(c)
    fit = json.loads((samples / "fit.json").read_text())
    pb = fit["SS"]["pmos"]["playback"]["pmos_short_wide_ion_a"]
    assert set(pb) == {"target", "model", "error"}
