"""The pipeline on CI's fixed sample, end to end, and what it wrote.

`ci_run` (tests/conftest.py) runs mc -> corners -> fit -> char -> liberty -> signoff
into runs/ci; the sign-off stage fails the run on any gate miss. These tests then
check the outputs themselves, and hold the written Liberty, as OpenSTA reads it, to
the independent reference wacor.signoff.refs.reference (its own deck and .meas, output edges and
sense from the measured levels; not wacor.char's code path).
"""
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from cases.liberty_cut import run_liberty, whole_sample
from wacor.core import leftout
from wacor.signoff.tools import sta
from wacor.signoff.refs import reference, refflop_lib
from wacor.core import gates, records
from wacor.char.extract import cell_netlist
from wacor.core.kit import open_kit
from wacor.liberty.kitlib import DELAY_TABLES, kit_liberty_path, read_kit_library
from wacor.liberty.reader import read_back
from wacor.core.config import load_config
from wacor.core.records import FIGURE_KEYS

LIB = "sky130_fd_sc_hd"
CI = load_config("ci")
CELLS = [CI.cell_name(c) for c in CI.cells]                  # CI's fixed sample
LIBCORNERS = ("tt",) + tuple(f"ep{c}" for c in CI.characterise)
EP = LIBCORNERS[1]                                        # CI's ep corner
# the default job's, which the committed samples come from
SAMPLE_CELLS = [load_config().cell_name(c) for c in load_config().cells]
SAMPLE_LIBCORNERS = ("tt",) + tuple(f"ep{c}" for c in load_config().characterise)
TWIN = load_config().twin_library
SAMPLE_TWIN_CELLS = [f"{TWIN}__{c}" for c in load_config().twin_cells]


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
    # OpenSTA reads the written file and the left-out cells' file of each corner
    left = leftout.left_out_cells(leftout.load(), LIB)
    assert rep["sections"]["sta_read"]["checks"] == len(LIBCORNERS) * (2 if left else 1)
    assert rep["sections"]["sta_read"]["left_out_libraries"] == (sorted(
        f"{LIB}__{lc}_025C_1v80.lib" for lc in LIBCORNERS) if left else [])
    # per library: the equivalence proof and the cell-usage check of the combinational
    # design, and with the flop the sequential design's proof, usage and clock checks
    per_lib = 5 if any(c.endswith("__dfxtp_1") for c in CELLS) else 2
    assert rep["sections"]["yosys"]["checks"] == per_lib * len(LIBCORNERS)


def test_twin_library_left_ci_and_its_sample_signed_off(ci_run):
    """Issue 15: CI's job has no twin library (hdll runs in the default job); the
    committed sample of the default job's sign-off holds every per-library section of
    hdll at every corner, each with checks and no miss, its left-out list judged, and
    the hd/hdll twin gate at each ep corner (issue 10)."""
    assert CI.twin_library == ""
    rep = json.loads((ci_run / "signoff" / "report.json").read_text())
    assert "twin" not in rep and "twins" not in rep["sections"]
    assert not any(name.startswith(f"{TWIN}:") for name in rep["sections"])
    assert not (ci_run / TWIN).exists()
    text = (SAMPLES / "report.md").read_text()
    rows = dict(re.findall(r"^\| (\S+) \| (\d+) \| \d+ \|$", text, re.M))
    misses = dict(re.findall(r"^\| (\S+) \| \d+ \| (\d+) \|$", text, re.M))
    want = {"sta_read", "yosys", "kit_median", "corner_order", "mcmm", "left_out",
            "model_cover"}
    want |= {f"{g}_{lc}" for g in ("reference", "offgrid", "path", "timing")
             for lc in SAMPLE_LIBCORNERS}
    for name in sorted(want) + ["twins"]:
        key = name if name == "twins" else f"{TWIN}:{name}"
        assert int(rows[key]) > 0 and misses[key] == "0", key
    assert text.splitlines()[2] == "Overall: **PASS**"
    assert (SAMPLES / "twins.md").read_text().startswith("# hd against hdll, arc by arc")


def test_corners_file_and_radius(ci_run):
    cs = json.loads((ci_run / "corners" / "corners.json").read_text())
    # the paper's rule with CI's variance threshold: k_total is the first count whose
    # cumulative explained variance reaches it
    thr = load_config("ci").variance_threshold
    cum = [sum(cs["explained_variance"][:n]) for n in range(1, len(cs["explained_variance"]) + 1)]
    assert cs["k_total"] == next(n for n, c in enumerate(cum, 1) if c >= thr)
    names = {c["name"] for c in cs["corners"]}
    assert names == {"TT", "SS", "FF", "FS", "SF"}
    for c in cs["corners"]:
        assert set(c["figures"]) == set(FIGURE_KEYS)
        r = sum(x * x for x in c["x"]) ** 0.5
        assert (abs(r - 3) <= 1e-9) if c["name"] != "TT" else r == 0
        assert all(l in (-1, 0, 1) for l in c["levels"]) and len(c["levels"]) == cs["k"]
    by = {c["name"]: c for c in cs["corners"]}
    mean = dict(zip(FIGURE_KEYS, cs["mean"]))
    tt = dict(zip(FIGURE_KEYS, cs["nominal"]))      # the labels' base: tt's own devices
    # the slow corner is slow in ION on every geometry of both devices
    assert all(by["SS"]["figures"][k] < mean[k] for k in FIGURE_KEYS if k.endswith("_ion_a"))
    # every corner measures as its name: the skews are real skews (short ION of NMOS
    # and PMOS moving apart on both short geometries, each beyond the +-0.5 % band
    # against tt's devices, recomputed here)
    for name in ("SS", "FF", "FS", "SF"):
        assert by[name]["label"] == name
        for dev, letter in zip(("nmos", "pmos"), name):
            for geom in ("short_wide", "short_narrow"):
                k = f"{dev}_{geom}_ion_a"
                shift = by[name]["figures"][k] / tt[k] - 1
                assert (shift > 0.005) if letter == "F" else (shift < -0.005), (name, k, shift)
        assert 0 <= by[name]["fraction"] <= by[name]["rule_fraction"] <= 1
    assert by["FS"]["rule_figures"] == [f"{d}_{g}_ion_a" for g in ("short_wide", "short_narrow")
                                        for d in ("nmos", "pmos")]
    assert cs["k"] == max(cs["k_total"], cs["k_skew"])


def test_fit_file_shape_and_playback(ci_run):
    fit = json.loads((ci_run / "fit" / "fit.json").read_text())
    assert sorted(fit) == sorted(["TT", *CI.characterise])
    for name in CI.characterise:
        devs = fit[name]["devices"]
        for dev in ("nmos", "pmos"):
            assert set(devs[dev]["params"]) == {"vth0", "u0", "a0", "dvt0", "pclm", "lint",
                                                "k3", "b0", "wint"}
            assert len(devs[dev]["playback"]) == 9
            for key, pb in devs[dev]["playback"].items():
                assert gates.playback(key, pb["target"], pb["model"]).ok, (name, key)
        assert (ci_run / "fit" / "models" / f"ep{name}" / "models.lib.sp").exists()


def test_every_liberty_file_with_the_corner_named(ci_run, kit):
    kitlib = read_kit_library(kit_liberty_path(kit, LIB), CELLS)
    assert sorted(p.name for p in (ci_run / "liberty").glob("*.lib")) == sorted(
        f"{LIB}__{lc}_025C_1v80.lib" for lc in LIBCORNERS)
    for corner in LIBCORNERS:
        p = ci_run / "liberty" / f"{LIB}__{corner}_025C_1v80.lib"
        text = p.read_text()
        assert f'library ("{LIB}__{corner}_025C_1v80")' in text or \
            f"library ({LIB}__{corner}_025C_1v80)" in text
        assert f"operating_conditions (\"{corner}_025C_1v80\")" in text or \
            f"operating_conditions ({corner}_025C_1v80)" in text
        # the cells LEFT_OUT.toml keeps out are in liberty/left_out/ alone (issue 15)
        out = {CI.cell_name(c) for c in leftout.left_out_cells(leftout.load(), LIB)}
        lib = read_back(p)
        assert {c.name for c in lib.cells} == set(CELLS) - out and out <= set(CELLS)
        left = read_back(ci_run / "liberty" / "left_out" / p.name)
        assert {c.name for c in left.cells} == out
        for c in lib.cells + left.cells:
            kit_s, kit_c = kitlib.cells[c.name].grid()
            for a in c.arcs:      # CI's grid is the kit's full 7x7 (kit), refined
                for t in (a.cell_rise, a.cell_fall, a.rise_transition, a.fall_transition):
                    if t is None:
                        continue
                    assert set(kit_s) <= set(t.index_1) and set(kit_c) <= set(t.index_2)
                    assert (t.index_1[0], t.index_1[-1]) == (kit_s[0], kit_s[-1])
                    assert (t.index_2[0], t.index_2[-1]) == (kit_c[0], kit_c[-1])


POINTS = ((1, 1), (5, 5))   # (slew index, load index): small/small and large/large


@pytest.fixture(scope="module")
def reference_at_ep(ci_run, tmp_path_factory):
    """wacor.signoff.refs.reference.check_liberty on CI's ep corner's Liberty (EP) with
    that corner's models and the extracted netlists, at two grid points of every arc,
    both input edges; and the reference's own rows at those points (read back from its
    per-point cache). The Liberty is the written file with the cells LEFT_OUT.toml keeps
    out of it merged back (liberty/left_out/, the same models and writer), so every cell
    CI characterised is held here, written or not.
    It starts from a copy of sign-off's own reference folders for EP (written and
    left-out cells) and the netlists sign-off read, the char stage's (the same runs at
    the same points, made afresh by ci_run in this session): each point is run again
    only where its deck, models or netlist differ (the cache key), so the test reads
    what sign-off computed rather than paying for it twice."""
    kit = open_kit()
    kitlib = read_kit_library(kit_liberty_path(kit, LIB), CELLS)
    models = ci_run / "signoff" / "models" / EP / "models.lib.sp"   # sign-off's own deck
    work = tmp_path_factory.mktemp("ref_ep")
    path = run_liberty(ci_run, LIB, EP, work / "lib")
    for sub in ("reference", "left_out_reference"):
        if (ci_run / "signoff" / sub / EP).is_dir():
            shutil.copytree(ci_run / "signoff" / sub / EP, work / "ref", dirs_exist_ok=True)
    nets = {c: cell_netlist(kit, LIB, c, "extracted", ci_run / "char" / "netlists" / LIB).path
            for c in CELLS}
    results = reference.check_liberty(path, models, nets, kitlib.path, work / "ref",
                                      points=POINTS)
    # the combinational cells (a flop's rows: refflop, test_flop_reference_* below)
    flops = refflop_lib.flop_names(path)
    comb = refflop_lib.without_cells(path, flops, work / "comb.lib")
    sim = reference.reference_simulator(models, nets, kitlib.path, work / "ref",
                                        reference.functions_of(comb),
                                        pg_pins=reference.pg_pins_of(comb))
    lib = read_back(comb)
    rows = {(c.name, a.related_pin): sim(c.name, a, [(a.cell_rise.index_1[i],
                                                       a.cell_rise.index_2[j])
                                                      for i, j in POINTS])
            for c in lib.cells for a in c.arcs}
    flop_res = [r for r in results if any(f"{f} " in r.where or f"{f}/" in r.where
                                          for f in flops)]
    return lib, [r for r in results if r not in flop_res], rows, flop_res, read_back(path)


def test_liberty_as_opensta_reads_it_agrees_with_the_reference(reference_at_ep):
    """Delay and transition of both output edges and the timing sense of every arc,
    and every input pin capacitance of CI's ep Liberty (every cell), as OpenSTA reads it,
    against the independent reference: catches a factor of 2, a rise/fall swap (see
    the next test), a wrong sense, min taken for max and a unit off by 1000."""
    lib, results, _, _, _ = reference_at_ep
    assert {c.name for c in lib.cells} == {c for c in CELLS if not c.endswith("__dfxtp_1")}
    pairs: dict[tuple[str, str, str], list[str]] = {}
    for c in lib.cells:
        for a in c.arcs:
            pairs.setdefault((c.name, a.related_pin, a.pin), []).append(a.timing_sense)
    # one check per (related pin, pin) pair, and one more per group of a pair with two
    # senses (xor2 A/B, mux2 S: each group on its own)
    n_checked = len(pairs) + sum(len(s) for s in pairs.values() if len(s) > 1)
    n_inputs = sum(1 for c in lib.cells for p in c.pins if p.direction == "input")
    kinds = {}
    for r in results:
        kinds[r.gate] = kinds.get(r.gate, 0) + 1
    assert kinds == {"point": 4 * len(POINTS) * n_checked, "sense": n_checked,
                     "capacitance": n_inputs}
    # the single-stage inverting cells measure negative_unate on every arc, and the
    # pairs with two groups measure non_unate as a pair
    for (cell, rp, pin), senses in pairs.items():
        mine = [r for r in results if r.gate == "sense" and f"{cell} {rp}->{pin}" in r.where]
        want = "negative_unate" if senses == ["negative_unate"] else None
        if want:
            assert all(f"(reference {want})" in r.where for r in mine), (cell, rp)
        else:
            assert any("(reference non_unate)" in r.where for r in mine) or len(senses) == 1
    gates.require(results)


def test_rise_and_fall_differ_beyond_the_tolerance_somewhere(reference_at_ep):
    """So the test above would catch a swapped edge on each cell."""
    lib, _, rows, _, _ = reference_at_ep
    for cell in lib.cells:
        seen = False
        for arc in cell.arcs:
            for cell_rise, cell_fall, _, _ in rows[(cell.name, arc.related_pin)]:
                seen |= not gates.point(cell_rise, cell_fall, "swap").ok
        assert seen, cell.name


def test_flop_as_written_agrees_with_the_reference(reference_at_ep):
    """The flop of the written ep Liberty against the reference's own flop deck
    (refflop): CLK->Q delay and transition of both Q edges at the POINTS, CLK and D
    capacitance, and at EVERY setup, hold and min_pulse_width entry
    the written value within the specification's point bound of the reference deck's own
    value, found by its own search to 0.2 ps (the worst state's; a pulse whose
    full-swing floor captures: the floor)."""
    _, _, _, flop_res, full = reference_at_ep
    flops = [c for c in full.cells if c.ff]
    assert [c.name for c in flops] == [c for c in CELLS if c.endswith("__dfxtp_1")]
    kinds = {}
    for r in flop_res:
        kinds[r.gate] = kinds.get(r.gate, 0) + 1
    f = flops[0]
    n_entries = (sum(len(t.index_1) * len(t.index_2) for k in f.constraints
                     for t in (k.rise_constraint, k.fall_constraint))
                 + sum(len(t.index_1) for w in f.pulse_widths
                       for t in (w.rise_constraint, w.fall_constraint)))
    # CLK->Q at the points, and one verdict an entry against the reference's own search
    assert kinds["point"] == 4 * len(POINTS) + n_entries and kinds["capacitance"] == 2
    gates.require(flop_res)


def test_stage_timings_recorded(ci_run):
    """timings.json: each stage's wall time, in seconds. Independent readings of the
    same times: a stage marked by done.json records its wall time there too (the same
    number, rounded to 0.01 s); and a stage cannot have taken longer than from the
    output of the stage before it to its own output (file times: a stage starts after
    its inputs are written and writes its output before it ends), 0.1 s allowed for
    the little a stage does after writing its output."""
    t = json.loads((ci_run / "timings.json").read_text())
    order = ["mc", "corners", "fit", "char", "liberty", "signoff"]
    assert set(t) == set(order) | {"usage"}
    # issue 16: each stage's usage beside it (tests/test_usage.py, test_bench.py)
    assert set(t["usage"]) == set(order)
    assert all(t["usage"][s]["wall_s"] == t[s] for s in order)
    assert {"combinational", "clk_q", "setup_hold", "pulse_width"} <= set(
        t["usage"]["char"]["kinds"])
    assert {"reference", "offgrid", "path"} <= set(t["usage"]["signoff"]["kinds"])
    for stage in ("char", "liberty", "signoff"):
        done = json.loads((ci_run / stage / "done.json").read_text())
        assert done["stage"] == stage and t[stage] == round(done["wall_s"], 2), stage
    marks = [ci_run / m for m in ("config.json", "mc/mc.json", "corners/corners.json",
                                  "fit/fit.json", "char/done.json", "liberty/done.json",
                                  "signoff/done.json")]
    times = [m.stat().st_mtime for m in marks]
    for stage, before, after in zip(order, times, times[1:]):
        assert 0 < t[stage] <= after - before + 0.1, (stage, t[stage], after - before)


SAMPLES = Path(__file__).resolve().parents[1] / "samples"


def test_committed_samples_read_clean_and_have_the_issue_shapes(tmp_path):
    libs = sorted(SAMPLES.glob("*.lib"))
    # issue 10: the ten files, hd and hdll at each corner, and the two reports
    assert {p.name for p in libs} == {f"{lib}__{lc}_025C_1v80.lib" for lc in SAMPLE_LIBCORNERS
                                      for lib in (LIB, TWIN)}
    # issue 15: each holds the job's cells but those LEFT_OUT.toml lists, in every corner's
    # file alike; the listed ones are in samples/left_out, nowhere else
    for lib, cells in ((LIB, SAMPLE_CELLS), (TWIN, SAMPLE_TWIN_CELLS)):
        listed = {f"{lib}__{c}" for c in leftout.left_out_cells(leftout.load(), lib)}
        for lc in SAMPLE_LIBCORNERS:
            name = f"{lib}__{lc}_025C_1v80.lib"
            assert [c.name for c in read_back(SAMPLES / name).cells] == [
                c for c in cells if c not in listed], name
            assert {c.name for c in read_back(SAMPLES / "left_out" / name).cells} == listed
    # issue 27: every Liberty sample names the run that wrote it (job, dies, seed, commit),
    # one run for all of them
    stamps = set()
    for p in libs + sorted((SAMPLES / "left_out").glob("*.lib")):
        second = p.read_text().split("\n", 2)[1]
        m = re.fullmatch(r"    /\* sample: written by the default job \(100 dies, seed 1\), "
                         r"commit ([0-9a-f]{7,40}) \*/", second)
        assert m, (p.name, second)
        stamps.add(m.group(1))
    assert len(stamps) == 1, stamps
    # the left-out files carry their library's name: OpenSTA reads them in a session
    # of their own
    sta.read_check(sorted((SAMPLES / "left_out").glob("*.lib")), tmp_path / "left_out")
    assert (SAMPLES / f"report_{TWIN}.md").read_text().startswith("# Wacor sign-off report")
    assert (SAMPLES / "twins.md").read_text().startswith("# hd against hdll, arc by arc")
    sta.read_check(libs, tmp_path)     # raises on any Warning/Error line
    cs = json.loads((SAMPLES / "corners.json").read_text())
    assert {"k", "explained_variance", "corners"} <= set(cs)
    for c in cs["corners"]:
        assert {"name", "label", "levels", "x", "radius", "figures", "fraction",
                "rule_fraction", "rule"} <= set(c)
        assert c["label"] == c["name"]                  # real FS and SF among them
    assert {c["name"] for c in cs["corners"]} == {"TT", "SS", "FF", "FS", "SF"}
    fit = json.loads((SAMPLES / "fit.json").read_text())
    assert sorted(fit) == ["FF", "FS", "SF", "SS", "TT"]
    for name in ("SS", "FF", "FS", "SF"):
        for dev in ("nmos", "pmos"):
            for key, pb in fit[name][dev]["playback"].items():
                assert set(pb) == {"target", "model", "error"}
                assert gates.playback(key, pb["target"], pb["model"]).ok, (name, key)


def test_committed_corners_hold_their_values():
    """samples/corners.json (the default job), recomputed from its own numbers: k by
    the 90 % rule on both variance lists (spec: the job's variance_threshold), every
    corner on the 3-sigma sphere (gate) at its grid levels scaled to (9/u)^1/2
    (README), its figures the map of x back (mean + std * loadings^T x), and its label
    from its short/wide ION against the mean, +-0.5 % (README)."""
    thr = load_config().variance_threshold
    cs = json.loads((SAMPLES / "corners.json").read_text())

    def k_by_rule(ev):
        cum = [sum(ev[:n]) for n in range(1, len(ev) + 1)]
        return next(n for n, c in enumerate(cum, 1) if c >= thr)
    assert cs["k_total"] == k_by_rule(cs["explained_variance"])
    assert cs["k_skew"] == k_by_rule(cs["skew_explained_variance"])
    assert cs["k"] == max(cs["k_total"], cs["k_skew"]) == len(cs["loadings"])
    mean = dict(zip(FIGURE_KEYS, cs["mean"]))
    std = dict(zip(FIGURE_KEYS, cs["std"]))
    for c in cs["corners"]:
        u = sum(1 for lv in c["levels"] if lv)
        want_x = [lv * math.sqrt(9 / u) if u else 0.0 for lv in c["levels"]]
        assert c["x"] == pytest.approx(want_x, abs=1e-12), c["name"]
        assert gates.radius(c["x"], c["name"]).ok if c["name"] != "TT" else u == 0
        for j, key in enumerate(FIGURE_KEYS):
            y = mean[key] + std[key] * sum(row[j] * x for row, x in zip(cs["loadings"], c["x"]))
            assert c["figures"][key] == pytest.approx(y, rel=1e-9, abs=1e-15), (c["name"], key)
        label = ""
        tt = dict(zip(FIGURE_KEYS, cs["nominal"]))     # the labels' base: tt's devices
        for dev in ("nmos", "pmos"):
            shifts = [c["figures"][f"{dev}_{g}_ion_a"] / tt[f"{dev}_{g}_ion_a"] - 1
                      for g in ("short_wide", "short_narrow")]
            label += ("F" if all(x > 0.005 for x in shifts) else
                      "S" if all(x < -0.005 for x in shifts) else "T")
        assert label == c["label"], (c["name"], label)
        assert c["name"] == "TT" or label == c["name"], (c["name"], label)


def test_committed_fit_plays_back_the_committed_corners():
    """samples/fit.json: the targets are the figures of the committed corners, the TT
    corner is the nominal models (no shift), and every recorded error is the playback
    gate's own reading of its target and model."""
    cs = {c["name"]: c for c in json.loads((SAMPLES / "corners.json").read_text())["corners"]}
    fit = json.loads((SAMPLES / "fit.json").read_text())
    assert all(v == 0.0 for dev in fit["TT"].values() for v in dev["params"].values())
    for name, devs in fit.items():
        for dev, d in devs.items():
            assert sorted(d["playback"]) == sorted(k for k in FIGURE_KEYS if k.startswith(dev))
            for key, pb in d["playback"].items():
                assert pb["target"] == pytest.approx(cs[name]["figures"][key], rel=1e-12)
                assert pb["error"] == pytest.approx(
                    gates.playback(key, pb["target"], pb["model"]).value, rel=1e-9, abs=1e-15)


def test_committed_libraries_on_the_kit_grid_and_in_corner_order(kit):
    """The committed Liberty: every table on the kit's grid and every timing group with
    the kit's sense (kit); at every grid point where tt's delay exceeds 5 ps (physics:
    nand3_1 and inv_8 are one inverting stage, so the rising output is the PMOS-driven
    edge) epSS later than tt and epFF earlier on both edges, epFS later rising and
    earlier falling, epSF the reverse; every cell in corner order where the drive sets
    the delay (README, labels at cell level)."""
    from wacor.signoff import cellorder
    kitlib = read_kit_library(kit_liberty_path(kit, LIB), SAMPLE_CELLS)
    # every cell the default job made: the written ones and the left-out ones merged
    paths = {lc: whole_sample(LIB, lc) for lc in SAMPLE_LIBCORNERS}
    libs = {lc: {c.name: c for c in read_back(p).cells} for lc, p in paths.items()}
    later = {"epSS": ("cell_rise", "cell_fall"), "epFF": (), "epFS": ("cell_rise",),
             "epSF": ("cell_fall",)}
    for lc, cells in libs.items():
        assert set(cells) == set(SAMPLE_CELLS)
        for name, cell in cells.items():
            grid = kitlib.cells[name].grid()
            kit_groups = sorted((t.related_pin, t.timing_sense)
                                for t in kitlib.cells[name].timings if t.tables)
            assert sorted((a.related_pin, a.timing_sense) for a in cell.arcs) == kit_groups
            for arc in cell.arcs:
                for t in DELAY_TABLES:
                    assert (getattr(arc, t).index_1, getattr(arc, t).index_2) == \
                        tuple(map(list, grid)), (lc, name, t)
                if lc == "tt" or name.split("__")[-1] not in ("nand3_1", "inv_8"):
                    continue
                tt = next(a for a in libs["tt"][name].arcs if a.related_pin == arc.related_pin)
                for t in ("cell_rise", "cell_fall"):
                    # physics: at the slowest input and the largest load of the grid a
                    # delay is far above 5 ps, so every table is compared somewhere
                    assert getattr(tt, t).values[-1][-1] > 0.005
                    for row, trow in zip(getattr(arc, t).values, getattr(tt, t).values):
                        for v, tv in zip(row, trow):
                            if tv > 0.005:
                                assert (v > tv) == (t in later[lc]), (lc, name, t, v, tv)
    order = cellorder.check_libraries(paths["tt"], {lc: (lc[2:], p) for lc, p in paths.items()
                                                    if lc != "tt"})
    assert order and all(r.ok for r in order), [str(r) for r in order if not r.ok]


def test_committed_twin_libraries_hold_the_kits_groups_and_corner_order(kit):
    """The committed hdll Liberty (issue 10): the seven twins, every timing group the kit
    lists with its when, sdf_cond, sense and timing type, every table on the kit's grid
    (the scan flop's CLK->Q groups with the one edge's two tables the kit gives them),
    its timing checks on D, SCD and SCE; every cell in corner order (cellorder)."""
    from wacor.signoff import cellorder
    kitlib = read_kit_library(kit_liberty_path(kit, TWIN), SAMPLE_TWIN_CELLS)
    paths = {lc: whole_sample(TWIN, lc) for lc in SAMPLE_LIBCORNERS}   # written + left out
    for lc, p in paths.items():
        cells = {c.name: c for c in read_back(p).cells}
        assert set(cells) == set(SAMPLE_TWIN_CELLS), lc
        for name, cell in cells.items():
            kc = kitlib.cells[name]
            kit_groups = sorted((t.related_pin, t.timing_sense, t.timing_type or "combinational",
                                 t.when, t.sdf_cond) for t in kc.timings if t.tables)
            ours = sorted((a.related_pin, a.timing_sense, a.timing_type or "combinational",
                           a.when, a.sdf_cond) for a in cell.arcs)
            assert ours == kit_groups, (lc, name)
            grid = tuple(map(list, kc.grid()))
            for arc in cell.arcs:
                held = [t for t in DELAY_TABLES if getattr(arc, t) is not None]
                assert len(held) in (2, 4), (lc, name, arc.when)
                for t in held:
                    assert (getattr(arc, t).index_1, getattr(arc, t).index_2) == grid
        flop = cells[f"{TWIN}__sdfxtp_1"]
        assert {(c.pin, c.timing_type) for c in flop.constraints} >= {
            (p, t) for p in ("D", "SCD", "SCE") for t in ("setup_rising", "hold_rising")}
    order = cellorder.check_libraries(paths["tt"], {lc: (lc[2:], p) for lc, p in paths.items()
                                                    if lc != "tt"})
    assert order and all(r.ok for r in order), [str(r) for r in order if not r.ok]
