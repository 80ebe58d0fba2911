"""The model deck cut to a job's bins (wacor.char.modelscope): the same ngspice
results as the full deck, for every scope device and for one cell edge; every bin that
covers a device kept, in order; parameters kept through other parameters; named
errors; a device outside the scope stops ngspice rather than finding another bin."""
import re
from pathlib import Path

import pytest

from wacor.char.bincheck import simulate_ids
from wacor.char.extract import cell_netlist
from wacor.char.modelbins import (BinCoverError, cover_deck, device_bases, read_bins,
                                  uncovered)
from wacor.char.modelscope import scope_deck, scope_text
from wacor.char.sources import ModelSource, include_line, scope_sources
from wacor.core.spice import SpiceError

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
SDF_PMOS = (PFET, 0.75, 0.18)            # hdll sdfxtp_1's size no bin covers
CELLS = {HD: ["nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1", "dfxtp_1"],
         HDLL: ["nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1", "sdfxtp_1"]}


@pytest.fixture(scope="module")
def sizes_by_library(kit, tmp_path_factory):
    """Library -> every distinct (model, W um, L um) of its scope cells, both kinds."""
    out = tmp_path_factory.mktemp("nets")
    return {lib: sorted({(d.model, float(d.w_um), float(d.l_um))
                         for c in cells for kind in ("plain", "extracted")
                         for d in cell_netlist(kit, lib, f"{lib}__{c}", kind,
                                               out / lib).devices})
            for lib, cells in CELLS.items()}


@pytest.fixture(scope="module")
def scope_devices(sizes_by_library):
    """Every size of the hd and hdll scope cells."""
    return sorted({d for sizes in sizes_by_library.values() for d in sizes})


@pytest.fixture(scope="module")
def decks(models, scope_devices, tmp_path_factory):
    """(full deck, covered for SDF_PMOS, scoped) for every scope device."""
    tmp = tmp_path_factory.mktemp("scope")
    full, _ = cover_deck(models, scope_devices, tmp / "covered" / "models.lib.sp")
    return full, scope_deck(full, scope_devices, tmp / "scoped" / "models.lib.sp")


def test_every_scope_device_gives_the_full_decks_current(decks, scope_devices, tmp_path):
    """|Id| at |Vgs| = |Vds| = 1.8 V of each size through both decks: equal to the
    last printed digit (the same bin, the same parameter values)."""
    full, scoped = decks
    assert len(scoped.read_text()) < len(full.read_text()) / 5
    for fet in (NFET, PFET):
        sizes = [d for d in scope_devices if d[0] == fet]
        a = simulate_ids(full, sizes, tmp_path / f"full_{fet}", "full deck")
        b = simulate_ids(scoped, sizes, tmp_path / f"scoped_{fet}", "scoped deck")
        assert len(a) == len(sizes) >= 3 and a == b, fet


def test_one_cell_edge_through_both_decks(decks, kit, tmp_path):
    """One reference edge of nand3_1 (extracted) at one point: every .meas value of
    ngspice's output equal through the full and the scoped deck."""
    from wacor.liberty.kitlib import kit_liberty_path
    from wacor.signoff.refs.reference import simulate_edge
    full, scoped = decks
    net = cell_netlist(kit, HD, f"{HD}__nand3_1", "extracted", tmp_path / "nets")
    got = [simulate_edge(f"{HD}__nand3_1", net.path, deck, "A", "Y", {"B": 1, "C": 1},
                         "rise", 0.2, 0.01, kit_liberty_path(kit, HD), tmp_path / name)
           for name, deck in (("full", full), ("scoped", scoped))]
    assert got[0].out_edge == got[1].out_edge == "fall"
    assert got[0].delay_ns == got[1].delay_ns and got[0].transition_ns == got[1].transition_ns
    assert got[0].delay_ns > 0 and got[0].cap_pf == got[1].cap_pf


def test_kept_bins_are_every_covering_bin_in_order(decks, scope_devices):
    full, scoped = decks
    fb, sb = read_bins(full.read_text()), read_bins(scoped.read_text())
    base_of = device_bases(full.read_text())   # special_nfet_01v8 -> nfet_01v8's bins
    for base, bins in fb.items():
        want = [b.model for b in bins
                if any(b.covers(w * 1e-6, l * 1e-6) for m, w, l in scope_devices
                       if base_of[m.lower()] == base)]
        assert [b.model for b in sb.get(base, [])] == want and want, base
    assert uncovered(scoped, scope_devices) == []


def test_outside_the_scope_ngspice_stops(decks, tmp_path):
    """W 5 um, L 0.15 um: a size of neither library's scope; the full deck has a bin for
    it, the scoped deck none, and ngspice says so (no other bin is taken)."""
    full, scoped = decks
    big = [(NFET, 5.0, 0.15)]
    assert simulate_ids(full, big, tmp_path / "full", "full deck")[0] > 1e-3
    with pytest.raises(SpiceError, match="could not find a valid modelname"):
        simulate_ids(scoped, big, tmp_path / "scoped", "scoped deck")


HAND = """* hand deck
.param used_direct = 1
.param used_through = 2
.param via = {used_through*2}
.param unused = 3
.param multi_a = 4 multi_b = 5
.param cont = 6
+ 0
.subckt dev d g s b
.param inside = 7
mdev d g s b dev__model l = {l} w = {w}
.model dev__model.0 nmos
+ lmin = 1e-07 lmax = 2e-07 wmin = 1e-06 wmax = 2e-06 vth0 = {used_direct + via}
* a comment of bin .0
.model dev__model.1 nmos
+ lmin = 1e-07 lmax = 2e-07 wmin = 2e-06 wmax = 3e-06 vth0 = {used_direct}
.model dev__model.2 nmos
+ lmin = 1e-07 lmax = 2e-07 wmin = 5e-06 wmax = 6e-06 vth0 = {unused}
.ends
"""


def _params(text: str) -> list[str]:
    return re.findall(r"^\.param\s+(\w+)", text, re.M)


def test_hand_deck_bins_and_parameters():
    # W 2 um sits on the shared edge of .0 and .1: both kept, in order; .2 dropped
    out = scope_text(HAND, [("dev", 2.0, 0.15)])
    assert [b.model for b in read_bins(out)["dev__model"]] == ["dev__model.0", "dev__model.1"]
    assert "* a comment of bin .0" in out and "wmin = 5e-06" not in out
    # kept: read directly, read through `via`, several on one line, continued, inside
    assert _params(out) == ["used_direct", "used_through", "via", "multi_a", "cont", "inside"]
    # W 1.5 um: only .0
    out = scope_text(HAND, [("dev", 1.5, 0.15)])
    assert [b.model for b in read_bins(out)["dev__model"]] == ["dev__model.0"]
    assert "used_through" in _params(out) and "unused" not in _params(out)
    # W 5.5 um: only .2, which reads `unused` alone; the others go
    out = scope_text(HAND, [("dev", 5.5, 0.15)])
    assert [b.model for b in read_bins(out)["dev__model"]] == ["dev__model.2"]
    assert _params(out) == ["unused", "multi_a", "cont", "inside"]


@pytest.mark.parametrize("devices, match", [
    ([("dev", 4.0, 0.15)], r"no bin covers dev W 4 um L 0.15 um"),
    ([("dev", 1.5, 0.15), ("nokit_fet", 1.0, 0.15)], r"device nokit_fet is not defined"),
    ([], r"no devices"),
])
def test_named_errors(devices, match):
    with pytest.raises(BinCoverError, match=match):
        scope_text(HAND, devices)


def test_files(tmp_path):
    deck = tmp_path / "hand.sp"
    deck.write_text(HAND)
    with pytest.raises(BinCoverError, match="would overwrite"):
        scope_deck(deck, [("dev", 1.5, 0.15)], deck)
    with pytest.raises(BinCoverError, match="cannot be read"):
        scope_deck(tmp_path / "none.sp", [("dev", 1.5, 0.15)], tmp_path / "o.sp")
    a = scope_deck(deck, [("dev", 1.5, 0.15)], tmp_path / "a" / "m.sp")
    mtime = a.stat().st_mtime_ns
    b = scope_deck(deck, [("dev", 1.5, 0.15)], tmp_path / "b" / "m.sp")
    assert a.read_bytes() == b.read_bytes()          # same input, same bytes
    assert scope_deck(deck, [("dev", 1.5, 0.15)], a) == a and a.stat().st_mtime_ns == mtime


def test_scope_sources(models, tmp_path):
    tt = ModelSource("tt", include_line(models), models, "legacy")
    kit_tt = ModelSource("kit_tt", '.include "/nokit/models.sp"', None, "combined")
    srcs = scope_sources([tt, kit_tt], [(NFET, 0.42, 0.15), (PFET, 0.64, 0.15)], tmp_path)
    want = tmp_path / "tt" / "models.lib.sp"
    assert srcs == [ModelSource("tt", include_line(want), want, "legacy"), kit_tt]


def test_ci_run_simulates_through_the_scoped_decks(ci_run):
    """The char stage's recorded model set and sign-off's cell decks are scoped ones."""
    import json
    for lc in ("tt", "epFS"):
        rec = json.loads((ci_run / "char" / lc / "models.json").read_text())
        want = ci_run / "char" / "models" / "scoped" / lc / "models.lib.sp"
        assert Path(rec["path"]).resolve() == want.resolve()
        assert (ci_run / "signoff" / "models" / lc / "models.lib.sp").is_file()



def test_conftest_hd_devices_are_the_netlists(sizes_by_library):
    """conftest.HD_DEVICES (the hd_models fixture's scope) is every size of hd's seven
    cells, both netlist kinds."""
    from conftest import HD_DEVICES
    assert sorted(HD_DEVICES) == sizes_by_library[HD]
