"""The pipeline on CI's fixed sample, end to end, and what it wrote.

`ci_run` (tests/conftest.py) runs mc -> corners -> fit -> char -> liberty -> signoff
into runs/ci; the sign-off stage fails the run on any gate miss. These tests then
check the outputs themselves, and hold the written Liberty, as OpenSTA reads it, to
the independent reference wacor.reference (its own deck and .meas, output edges and
sense from the measured levels; not wacor.char's code path).
"""
import json

import pytest

from wacor.signoff.tools import sta
from wacor.signoff.refs import reference
from wacor.core import gates, records
from wacor.char.extract import cell_netlist
from wacor.core.kit import open_kit
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
from wacor.liberty.reader import read_back
from wacor.core.records import FIGURE_KEYS

LIB = "sky130_fd_sc_hd"
CELLS = [f"{LIB}__nand3_1", f"{LIB}__inv_8"]
LIBCORNERS = ("tt", "epSS", "epFF", "epFS", "epSF")


def test_signoff_report_passes_every_section(ci_run):
    rep = json.loads((ci_run / "signoff" / "report.json").read_text())
    assert rep["ok"] is True
    want = {"radius", "projection", "labels", "playback", "playback_independent",
            "labels_simulated", "sta_read", "yosys", "kit_median", "corner_order"}
    # every gate at every corner written, tt included (issue #5)
    want |= {f"{g}_{lc}" for g in ("reference", "offgrid", "path", "timing")
             for lc in LIBCORNERS}
    assert want <= set(rep["sections"])
    for name in want:
        sec = rep["sections"][name]
        assert sec["ok"] and sec["checks"] > 0 and not sec["misses"], name
    assert all(g["ok"] for g in rep["gates"])
    assert (ci_run / "signoff" / "report.md").read_text().count("PASS") == 1
    # each fitted corner played back (fit's evaluator and the independent deck), and
    # each corner's sta_read / yosys on its own library
    for sec in ("playback", "playback_independent"):
        assert set(rep["sections"][sec]) >= {lc for lc in LIBCORNERS if lc != "tt"}
    assert rep["sections"]["sta_read"]["checks"] == len(LIBCORNERS)
    assert rep["sections"]["yosys"]["checks"] == len(LIBCORNERS)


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
    by = {c["name"]: c for c in cs["corners"]}
    mean = dict(zip(FIGURE_KEYS, cs["mean"]))
    # the slow corner is slow in ION on every geometry of both devices
    assert all(by["SS"]["figures"][k] < mean[k] for k in FIGURE_KEYS if k.endswith("_ion_a"))
    # every corner measures as its name: the skews are real skews (short/wide ION
    # of NMOS and PMOS moving apart, each beyond the +-0.5 % band, recomputed here)
    for name in ("SS", "FF", "FS", "SF"):
        assert by[name]["label"] == name
        for dev, letter in zip(("nmos", "pmos"), name):
            k = f"{dev}_short_wide_ion_a"
            shift = by[name]["figures"][k] / mean[k] - 1
            assert (shift > 0.005) if letter == "F" else (shift < -0.005), (name, dev, shift)
        assert 0 <= by[name]["fraction"] <= by[name]["rule_fraction"] <= 1
    assert by["FS"]["rule_figures"] == ["nmos_short_wide_ion_a", "pmos_short_wide_ion_a"]
    assert cs["k"] == max(cs["k_total"], cs["k_skew"])


def test_fit_file_shape_and_playback(ci_run):
    fit = json.loads((ci_run / "fit" / "fit.json").read_text())
    assert sorted(fit) == ["FF", "FS", "SF", "SS", "TT"]
    for name in ("SS", "FF", "FS", "SF"):
        devs = fit[name]["devices"]
        for dev in ("nmos", "pmos"):
            assert set(devs[dev]["params"]) == {"vth0", "u0", "a0", "dvt0", "pclm", "lint",
                                                "k3", "b0", "wint"}
            assert len(devs[dev]["playback"]) == 9
            for key, pb in devs[dev]["playback"].items():
                assert gates.playback(key, pb["target"], pb["model"]).ok, (name, key)
        assert (ci_run / "fit" / "models" / f"ep{name}" / "models.lib.sp").exists()


def test_five_liberty_files_with_the_corner_named(ci_run):
    assert sorted(p.name for p in (ci_run / "liberty").glob("*.lib")) == sorted(
        f"{LIB}__{lc}_025C_1v80.lib" for lc in LIBCORNERS)
    for corner in LIBCORNERS:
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


POINTS = ((1, 1), (5, 5))   # (slew index, load index): small/small and large/large


@pytest.fixture(scope="module")
def reference_at_epss(ci_run, tmp_path_factory):
    """wacor.reference.check_liberty on the written epSS Liberty with the epSS models
    and the extracted netlists, at two grid points of every arc, both input edges; and
    the reference's own rows at those points (read back from its per-point cache)."""
    kit = open_kit()
    kitlib = read_kit_library(kit_liberty_path(kit, LIB), CELLS)
    models = ci_run / "fit" / "models" / "epSS" / "models.lib.sp"
    path = ci_run / "liberty" / f"{LIB}__epSS_025C_1v80.lib"
    work = tmp_path_factory.mktemp("ref_epss")
    nets = {c: cell_netlist(kit, LIB, c, "extracted", work / "netlists").path for c in CELLS}
    results = reference.check_liberty(path, models, nets, kitlib.header, work / "ref",
                                      points=POINTS)
    sim = reference.reference_simulator(models, nets, kitlib.header, work / "ref",
                                        reference.functions_of(path),
                                        pg_pins=reference.pg_pins_of(path))
    lib = read_back(path)
    rows = {(c.name, a.related_pin): sim(c.name, a, [(a.cell_rise.index_1[i],
                                                       a.cell_rise.index_2[j])
                                                      for i, j in POINTS])
            for c in lib.cells for a in c.arcs}
    return lib, results, rows


def test_liberty_as_opensta_reads_it_agrees_with_the_reference(reference_at_epss):
    """Delay and transition of both output edges and the timing sense of every arc,
    and every input pin capacitance of the written epSS Liberty, as OpenSTA reads it,
    against the independent reference: catches a factor of 2, a rise/fall swap (see
    the next test), a wrong sense, min taken for max and a unit off by 1000."""
    lib, results, _ = reference_at_epss
    n_arcs = sum(len(c.arcs) for c in lib.cells)
    n_inputs = sum(1 for c in lib.cells for p in c.pins if p.direction == "input")
    kinds = {}
    for r in results:
        kinds[r.gate] = kinds.get(r.gate, 0) + 1
    assert kinds == {"point": 4 * len(POINTS) * n_arcs, "sense": n_arcs,
                     "capacitance": n_inputs}
    # both cells invert: the reference measures negative_unate on every arc
    assert all("(reference negative_unate)" in r.where for r in results if r.gate == "sense")
    gates.require(results)


def test_rise_and_fall_differ_beyond_the_tolerance_somewhere(reference_at_epss):
    """So the test above would catch a swapped edge on each cell."""
    lib, _, rows = reference_at_epss
    for cell in lib.cells:
        seen = False
        for arc in cell.arcs:
            for cell_rise, cell_fall, _, _ in rows[(cell.name, arc.related_pin)]:
                seen |= not gates.point(cell_rise, cell_fall, "swap").ok
        assert seen, cell.name


def test_stage_timings_recorded(ci_run):
    t = json.loads((ci_run / "timings.json").read_text())
    assert set(t) >= {"mc", "corners", "fit", "char", "liberty", "signoff"}
    assert all(v > 0 for v in t.values())


def test_committed_samples_read_clean_and_have_the_issue_shapes(tmp_path):
    from pathlib import Path
    samples = Path(__file__).resolve().parents[1] / "samples"
    libs = sorted(samples.glob("*.lib"))
    assert {p.name for p in libs} == {f"{LIB}__{lc}_025C_1v80.lib" for lc in LIBCORNERS}
    sta.read_check(libs, tmp_path)     # raises on any Warning/Error line
    cs = json.loads((samples / "corners.json").read_text())
    assert {"k", "explained_variance", "corners"} <= set(cs)
    for c in cs["corners"]:
        assert {"name", "label", "levels", "x", "radius", "figures", "fraction",
                "rule_fraction", "rule"} <= set(c)
        assert c["label"] == c["name"]                  # real FS and SF among them
    assert {c["name"] for c in cs["corners"]} == {"TT", "SS", "FF", "FS", "SF"}
    fit = json.loads((samples / "fit.json").read_text())
    assert sorted(fit) == ["FF", "FS", "SF", "SS", "TT"]
    for name in ("SS", "FF", "FS", "SF"):
        for dev in ("nmos", "pmos"):
            for key, pb in fit[name][dev]["playback"].items():
                assert set(pb) == {"target", "model", "error"}
                assert gates.playback(key, pb["target"], pb["model"]).ok, (name, key)
