"""hdll's two netlist kinds (issue #10): the library found beside the kit, the kit's CDL
as the plain kind (wacor.char.cdl), Magic on the GDS as the extracted kind, and which
device sizes the legacy model cards have no bin for (wacor.char.modelbins)."""
import json
import re
import time
from collections import Counter
from pathlib import Path

import pytest

from wacor.char import extract
from wacor.char.cdl import (SPECIAL_BELOW_W_UM, device_model, plain_from_cdl,
                            rename_notes)
from wacor.char.extract import (KNOWN_MODELS, ExtractError, cell_netlist, check_devices,
                                parse_subckts, read_netlist)
from wacor.char.modelbins import EDGE_TOL_M, kit_cards_text, read_bins, uncovered
from wacor.core.kit import Kit, NoKit, pdk_root
from wacor.core.spice import SpiceError, run_ngspice

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
SNFET = "sky130_fd_pr__special_nfet_01v8"
# transistors per cell: counted from each cell's function and drive (nand3: 3 + 3,
# a21oi: 3 + 3, o22ai: 4 + 4, inv_8: 8 + 8; mux2 with its select inverter and output
# buffer 6 + 6, xor2 5 + 5, the scan flop 16 + 16) and equal to the CDL's sum of m
DEVICES = {"nand3_1": 6, "a21oi_1": 6, "o22ai_1": 8, "mux2_1": 12, "xor2_1": 10,
           "inv_8": 16, "sdfxtp_1": 32}
HDLL_CELLS = sorted(DEVICES)
HD_CELLS = ["nand3_1", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1", "inv_8", "dfxtp_1"]
# sdfxtp_1's NMOS at W = 0.36 um (read from the CDL by eye: MI652, MI657, MI648, MI642)
SDF_NARROW = {"MI652", "MI657", "MI648", "MI642"}


def _cdl_path() -> Path:
    return pdk_root() / HDLL / "cdl" / f"{HDLL}.cdl"


def _cdl_cell(cell: str) -> tuple[list[str], int]:
    """The CDL's port order and sum of m for a cell, read here on their own."""
    text = _cdl_path().read_text()
    m = re.search(rf"^\.SUBCKT {cell} ([^\n]*)\n(.*?)^\.ENDS", text, re.M | re.S | re.I)
    body = m.group(2)
    count = sum(int(x) for x in re.findall(r"^M\S+ .*? m=(\d+)", body, re.M))
    return m.group(1).split(), count


@pytest.fixture(scope="module")
def hdll_nets(kit, tmp_path_factory):
    """Both kinds of the seven hdll cells, built once; Magic's seconds per cell kept."""
    out = tmp_path_factory.mktemp("hdll")
    nets, seconds = {}, {}
    for c in HDLL_CELLS:
        cell = f"{HDLL}__{c}"
        nets[c, "plain"] = cell_netlist(kit, HDLL, cell, "plain", out)
        t0 = time.monotonic()
        nets[c, "extracted"] = cell_netlist(kit, HDLL, cell, "extracted", out)
        seconds[c] = time.monotonic() - t0
    print("hdll extraction seconds:", {c: round(s, 2) for c, s in seconds.items()})
    return out, nets


# ------------------------------------------------------------------ the library folder
def test_std_lib_dir_finds_hdll_beside_the_kit(kit):
    hdll = kit.std_lib_dir(HDLL)
    assert hdll == pdk_root() / HDLL
    assert (hdll / "cdl").is_dir() and (hdll / "gds").is_dir()
    assert kit.std_lib_dir(HD) == kit.root / "libs.ref" / HD          # hd as before
    assert extract.kit_spice_path(kit, HDLL) == _cdl_path()
    assert extract.layout_source(kit, HDLL, f"{HDLL}__inv_8") == (
        "gds", hdll / "gds" / f"{HDLL}.gds")
    with pytest.raises(NoKit, match="nokit"):
        kit.std_lib_dir("nokit")


def test_std_lib_dir_forms(tmp_path):
    """A flat library folder beside the kit is found; an empty folder is not one."""
    root = tmp_path / "sky130A"
    (root / "libs.ref" / "nokit_ref").mkdir(parents=True)
    (tmp_path / "nokit_flat" / "cdl").mkdir(parents=True)
    (tmp_path / "nokit_nested" / "libs.ref" / "nokit_nested").mkdir(parents=True)
    (tmp_path / "nokit_empty").mkdir()
    k = Kit("sky130A", root)
    assert k.std_lib_dir("nokit_ref") == root / "libs.ref" / "nokit_ref"
    assert k.std_lib_dir("nokit_flat") == tmp_path / "nokit_flat"
    assert k.std_lib_dir("nokit_nested") == tmp_path / "nokit_nested" / "libs.ref" / "nokit_nested"
    for name in ("nokit_empty", "nokit"):
        with pytest.raises(NoKit, match=name):
            k.std_lib_dir(name)


# ------------------------------------------------------------------ CDL -> plain rules
HAND_CDL = """.SUBCKT hand_cell A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 Y A VGND VNB nfet_01v8 m=3 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MN2 Y A n1 VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1 sa=0.265
MN3 n1 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.75 l=0.18 mult=1 sa=0.265 topography=normal
.ENDS hand_cell
"""


def test_cdl_conversion_rules():
    sub, renames = plain_from_cdl(parse_subckts(HAND_CDL)["hand_cell"])
    assert sub.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sub.lines == [
        f"XN1_0 Y A VGND VNB {NFET} w=0.65 l=0.15",      # m=3: three instances
        f"XN1_1 Y A VGND VNB {NFET} w=0.65 l=0.15",
        f"XN1_2 Y A VGND VNB {NFET} w=0.65 l=0.15",
        f"XN2 Y A n1 VNB {SNFET} w=0.36 l=0.15",         # narrow: special_
        f"XN3 n1 A VGND VNB {NFET} w=0.42 l=0.15",       # at 0.42 um: not special
        f"XP1 Y A VPWR VPB {PFET} w=0.75 l=0.18",        # only w and l kept
    ]
    assert [(r.device, r.from_model, r.to_model) for r in renames] == [("MN2", NFET, SNFET)]
    assert rename_notes(renames) == [
        f"* MN2: {NFET} W=0.36 L=0.15 um named {SNFET} (the kit's rule: W < 0.42 um "
        f"is special_)"]
    # the rule's edge, both devices
    assert device_model("nfet_01v8", SPECIAL_BELOW_W_UM) == NFET
    assert device_model("nfet_01v8", 0.419) == SNFET
    assert device_model("pfet_01v8_hvt", 0.36) == "sky130_fd_pr__special_pfet_01v8_hvt"


@pytest.mark.parametrize("line, match", [
    ("MN9 Y A VGND VNB nfet_01v8_lvt m=1 w=0.65 l=0.15", r"MN9 uses nfet_01v8_lvt"),
    ("MN9 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=2", r"MN9 has mult=2"),
    ("MN9 Y A VGND VNB nfet_01v8 m=1.5 w=0.65 l=0.15", r"MN9 has m=1.5"),
    ("MN9 Y A VGND VNB nfet_01v8 m=1 w=0.65", r"MN9 has no \['l'\]"),
    ("rI12 VGND Y sky130_fd_pr__res_generic_po", r"rI12 .* not a transistor"),
])
def test_cdl_conversion_refuses(line, match):
    text = f".SUBCKT bad A VGND VNB VPB VPWR Y\n{line}\n.ENDS bad\n"
    with pytest.raises(ExtractError, match=match):
        plain_from_cdl(parse_subckts(text)["bad"])


def test_special_rule_is_the_kits_own(kit):
    """hd's spice netlist (the kit's own naming) follows the rule on every device of
    the two kinds: special_ below 0.42 um, the plain name at and above."""
    text = (kit.std_lib_dir(HD) / "spice" / f"{HD}.spice").read_text()
    pat = re.compile(r"^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__(special_)?(nfet_01v8|pfet_01v8_hvt)"
                     r" w=(\S+)", re.M)
    seen = Counter()
    for m in pat.finditer(text):
        kit_name = f"sky130_fd_pr__{m.group(1) or ''}{m.group(2)}"
        w_um = extract.spice_number(m.group(3))
        assert device_model(m.group(2), w_um) == kit_name, m.group(0)
        seen[bool(m.group(1))] += 1
    assert seen[True] > 200 and seen[False] > 5000


# ------------------------------------------------------------------ both kinds
@pytest.mark.parametrize("c", HDLL_CELLS)
def test_hdll_both_kinds(hdll_nets, c):
    out, nets = hdll_nets
    cell = f"{HDLL}__{c}"
    ports, m_sum = _cdl_cell(cell)
    plain, ext = nets[c, "plain"], nets[c, "extracted"]
    assert m_sum == DEVICES[c]
    for net in (plain, ext):
        assert net.ports == ports                               # the CDL's order
        assert len(net.devices) == DEVICES[c]
        assert {d.model for d in net.devices} <= set(KNOWN_MODELS)
        line = next(l for l in net.path.read_text().splitlines()
                    if l.startswith(f".subckt {cell} "))
        assert line.split()[2:] == ports
    # Magic's own ports were the CDL's: no port-order wrapper was needed
    meta = json.loads((out / f"{cell}.extracted.json").read_text())
    assert meta["ports_magic"] == ports
    assert f"{cell}__magic" not in ext.path.read_text()
    # the same devices by full name (special_ included), size and count in both kinds
    sizes = lambda n: Counter((d.model, round(d.w_um, 4), round(d.l_um, 4)) for d in n.devices)
    assert sizes(plain) == sizes(ext)
    check_devices(ext, plain)
    # the plain kind carries w and l only, in um as the CDL writes them
    assert all(set(d.params) == {"w", "l"} for d in plain.devices)
    assert all({"ad", "as", "pd", "ps"} <= set(d.params) for d in ext.devices)


def test_hdll_renamed_devices(kit, hdll_nets):
    """Only sdfxtp_1's four W = 0.36 um NMOS are named special_, in both kinds, and the
    plain file names each one."""
    out, nets = hdll_nets
    for c in HDLL_CELLS:
        for kind in ("plain", "extracted"):
            special = [d for d in nets[c, kind].devices if "special_" in d.model]
            want = 4 if c == "sdfxtp_1" else 0
            assert len(special) == want, (c, kind)
            assert all(d.model == SNFET and round(d.w_um, 4) == 0.36 for d in special)
    text = nets["sdfxtp_1", "plain"].path.read_text()
    noted = set(re.findall(rf"^\* (\S+): {NFET} W=0.36 L=0.15 um named {SNFET}", text, re.M))
    assert noted == SDF_NARROW
    _, renames = extract.kit_cell(kit, HDLL, f"{HDLL}__sdfxtp_1")
    assert {r.device for r in renames} == SDF_NARROW


def test_hdll_extraction_is_cached(kit, hdll_nets):
    out, nets = hdll_nets
    cell = f"{HDLL}__inv_8"
    log = out / f"magic_{cell}" / "magic.log"
    before = (nets["inv_8", "extracted"].path.stat().st_mtime_ns, log.stat().st_mtime_ns)
    again = cell_netlist(kit, HDLL, cell, "extracted", out)
    assert (again.path.stat().st_mtime_ns, log.stat().st_mtime_ns) == before


def test_hdll_extraction_twice_is_byte_identical(kit, tmp_path):
    """Two extractions of one hdll cell from the GDS into fresh folders write the same
    bytes (Magic swaps a capacitor's nodes between runs from a GDS: measured on
    nand3_1; canonical_body(sort_nodes=True) takes that out)."""
    cell = f"{HDLL}__nand3_1"
    a = cell_netlist(kit, HDLL, cell, "extracted", tmp_path / "a").path.read_bytes()
    b = cell_netlist(kit, HDLL, cell, "extracted", tmp_path / "b").path.read_bytes()
    assert a == b
    caps = [l.split() for l in a.decode().splitlines() if l.startswith("C")]
    assert len(caps) > 30 and all(f[1] <= f[2] for f in caps)


def _reads(order: list[str]):
    """A _load_commands that reads in another order (for the planted cases)."""
    def load(kind, src, cell, cdl):
        steps = {"gds": f"gds readonly true\ngds rescale false\ngds read {src}",
                 "cdl": f"readspice {cdl}", "load": f"load {cell}"}
        return "\n".join(steps[s] for s in order)
    return load


def test_readspice_after_load_is_caught(kit, tmp_path, monkeypatch):
    """Planted: the CDL read after `load` (Magic then writes another cell): a named
    error, and no netlist written."""
    cell = f"{HDLL}__nand3_1"
    monkeypatch.setattr(extract, "_load_commands", _reads(["gds", "load", "cdl"]))
    with pytest.raises(ExtractError, match=re.escape(cell)):
        cell_netlist(kit, HDLL, cell, "extracted", tmp_path)
    assert not (tmp_path / f"{cell}.extracted.sp").exists()


def test_readspice_before_gds_loses_the_port_order(kit, tmp_path, monkeypatch):
    """Planted: the CDL read before the GDS (the old order): Magic's ports come out in
    another order, which the checks above would see (here wrapped into the kit's)."""
    cell = f"{HDLL}__nand3_1"
    ports, _ = _cdl_cell(cell)
    monkeypatch.setattr(extract, "_load_commands", _reads(["cdl", "gds", "load"]))
    net = cell_netlist(kit, HDLL, cell, "extracted", tmp_path)
    meta = json.loads((tmp_path / f"{cell}.extracted.json").read_text())
    assert meta["ports_magic"] != ports and sorted(meta["ports_magic"]) == sorted(ports)
    assert f"{cell}__magic" in net.path.read_text() and net.ports == ports


def test_wrong_cell_under_the_right_name_is_caught(hdll_nets, tmp_path):
    out, nets = hdll_nets
    cell = f"{HDLL}__nand3_1"
    text = nets["inv_8", "extracted"].path.read_text().replace(f"{HDLL}__inv_8", cell)
    bad = tmp_path / "wrong.sp"
    bad.write_text(text)
    with pytest.raises(ExtractError, match=rf"{re.escape(cell)} .*16 devices"):
        check_devices(read_netlist(bad, cell, "extracted"), nets["nand3_1", "plain"])


# ------------------------------------------------------------------ model bins
def test_hd_cells_are_covered(kit, tmp_path):
    cards = kit_cards_text(kit)
    for c in HD_CELLS:
        net = cell_netlist(kit, HD, f"{HD}__{c}", "plain", tmp_path)
        assert uncovered(cards, net.devices) == [], c


def test_hdll_uncovered_is_sdfxtp_pfet(kit, hdll_nets):
    """Measured: the legacy PMOS card has no bin at W = 0.75, L = 0.18 um (sdfxtp_1's
    MI664); every other hdll device of the seven cells, the special NMOS at 0.36 um
    included, has one."""
    out, nets = hdll_nets
    cards = kit_cards_text(kit)
    for c in HDLL_CELLS:
        for kind in ("plain", "extracted"):
            want = [(PFET, 0.75, 0.18)] if c == "sdfxtp_1" else []
            got = [(m, round(w, 4), round(l_, 4)) for m, w, l_ in
                   uncovered(cards, nets[c, kind].devices)]
            assert got == want, (c, kind)


# nfet_01v8's bin nearest 0.36 um: W 0.359..0.361, L 0.149..0.151 um. ngspice's test
# takes both edges and 1 nm (EDGE_TOL_M) beyond: 0.1 nm inside / past that margin
EDGE_CASES = [((NFET, 0.3581, 0.15), True), ((NFET, 0.3579, 0.15), False),
              ((NFET, 0.3619, 0.15), True), ((NFET, 0.3621, 0.15), False),
              ((NFET, 0.36, 0.1481), True), ((NFET, 0.36, 0.1479), False),
              ((NFET, 0.36, 0.1519), True), ((NFET, 0.36, 0.1521), False),
              ((SNFET, 0.3581, 0.15), True), ((SNFET, 0.3579, 0.15), False)]


@pytest.mark.parametrize("dev, covered", EDGE_CASES)
def test_bin_edges(kit, dev, covered):
    assert (uncovered(kit.pm3_card("nmos"), [dev]) == []) == covered


def test_bin_edge_rule_on_a_hand_card():
    """Both edges count, and within EDGE_TOL_M of one; in metres after scale=1.0u."""
    card = (".subckt dev d g s b\nmdev d g s b dev__model l = {l} w = {w}\n.ends\n"
            ".model dev__model.0 nmos\n+ lmin = 1e-07 lmax = 2e-07 wmin = 1e-06 wmax = 2e-06\n")
    assert read_bins(card)["dev__model"][0].wmax == 2e-6
    tol_um = EDGE_TOL_M * 1e6
    inside = [("dev", 1.0, 0.1), ("dev", 2.0, 0.2), ("dev", 1.5, 0.15),
              ("dev", 1.0 - 0.9 * tol_um, 0.15), ("dev", 2.0 + 0.9 * tol_um, 0.15),
              ("dev", 1.5, 0.1 - 0.9 * tol_um), ("dev", 1.5, 0.2 + 0.9 * tol_um)]
    outside = [("dev", 1.0 - 1.1 * tol_um, 0.15), ("dev", 2.0 + 1.1 * tol_um, 0.15),
               ("dev", 1.5, 0.1 - 1.1 * tol_um), ("dev", 1.5, 0.2 + 1.1 * tol_um)]
    assert uncovered(card, inside) == []
    assert uncovered(card, outside) == sorted(outside)
    with pytest.raises(ValueError, match="nokit_fet"):
        uncovered(card, [("nokit_fet", 1.0, 0.15)])


def _one_device_deck(path: Path, models: Path, dev: tuple[str, float, float]) -> Path:
    model, w, l_ = dev
    nodes = "0 0 vdd vdd" if "pfet" in model else "vdd vdd 0 0"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* wacor test: one device\n.include {models}\nvdd vdd 0 1.8\n"
                    f"X1 {nodes} {model} w={w} l={l_}\n"
                    ".control\nop\nprint i(vdd)\n.endc\n.end\n")
    return path


def test_ngspice_agrees_with_uncovered(kit, models, tmp_path):
    """Wacor's model deck in ngspice: what `uncovered` names stops it, the rest runs;
    and the CDL's sizes in um mean what hd's 650000u means under scale=1.0u."""
    t0 = time.monotonic()
    cases = [(PFET, 0.75, 0.18), (PFET, 0.64, 0.18), (NFET, 0.3579, 0.15),
             (NFET, 0.3581, 0.15)]
    for i, dev in enumerate(cases):
        deck = _one_device_deck(tmp_path / f"d{i}" / "d.sp", models, dev)
        if uncovered(models, [dev]):
            with pytest.raises(SpiceError, match="could not find a valid modelname"):
                run_ngspice(deck, str(dev), timeout_s=120)
        else:
            assert re.search(r"i\(vdd\) = -\d", run_ngspice(deck, str(dev), timeout_s=120))
    assert [bool(uncovered(models, [d])) for d in cases] == [True, False, True, False]
    deck = tmp_path / "units" / "u.sp"
    deck.parent.mkdir()
    deck.write_text(f"* wacor test: units\n.include {models}\nv1 d1 0 1.8\nv2 d2 0 1.8\n"
                    f"X1 d1 d1 0 0 {NFET} w=0.65 l=0.15\n"
                    f"X2 d2 d2 0 0 {NFET} w=650000u l=150000u\n"
                    ".control\nop\nprint i(v1) i(v2)\n.endc\n.end\n")
    out = run_ngspice(deck, "units", timeout_s=120)
    i1, i2 = (float(x) for x in re.findall(r"i\(v[12]\) = (\S+)", out))
    assert i1 == i2 and 1e-4 < -i1 < 1e-3          # a 0.65/0.15 um NMOS: ~0.33 mA
    print(f"ngspice checks: {time.monotonic() - t0:.2f} s")
