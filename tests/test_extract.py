"""Extraction of the kit cells with Magic (capacitance only) and the plain netlist kind."""
import json
import random
import re
from collections import Counter
from pathlib import Path

import pytest

from wacor.char import extract
from wacor.char.extract import (ExtractError, Subckt, canonical_body, cell_netlist,
                           check_devices, extract_cell, in_kit_port_order, parse_subckts,
                           plain_netlist, read_netlist, render_tcl, spice_number)

LIB = "sky130_fd_sc_hd"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# what the hd cells hold (counted from the cells' function and drive, not read from
# a kit file): nand3_1 = 3 series NMOS + 3 parallel PMOS; inv_8 = 8 NMOS + 8 PMOS
EXPECTED = {
    "sky130_fd_sc_hd__nand3_1": {
        "ports": ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "devices": {(NFET, 0.65, 0.15): 3, (PFET, 1.0, 0.15): 3},
        "gates": {"A": 2, "B": 2, "C": 2},
    },
    "sky130_fd_sc_hd__inv_8": {
        "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "devices": {(NFET, 0.65, 0.15): 8, (PFET, 1.0, 0.15): 8},
        "gates": {"A": 16},
    },
}



@pytest.fixture(scope="module")
def nets_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("netlists")


def test_spice_numbers():
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("0.15") == pytest.approx(0.15)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)


@pytest.mark.parametrize("cell", sorted(EXPECTED))
@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_devices_models_and_port_order(kit, nets_dir, cell, kind):
    net = cell_netlist(kit, LIB, cell, kind, nets_dir)
    exp = EXPECTED[cell]
    assert net.ports == exp["ports"]
    got = {}
    for d in net.devices:
        k = (d.model, round(d.w_um, 4), round(d.l_um, 4))
        got[k] = got.get(k, 0) + 1
    assert got == exp["devices"]
    gates = {}
    for d in net.devices:
        gates[d.g] = gates.get(d.g, 0) + 1
    assert gates == exp["gates"]
    # the file's own .subckt line carries the kit's port order
    text = net.path.read_text()
    line = next(l for l in text.splitlines() if l.startswith(f".subckt {cell} "))
    assert line.split()[2:] == exp["ports"]
    assert Path(net.path).is_relative_to(nets_dir)  # written to the run folder only


def test_extracted_has_parasitics_plain_has_none(kit, nets_dir):
    for cell in EXPECTED:
        ext = cell_netlist(kit, LIB, cell, "extracted", nets_dir)
        plain = cell_netlist(kit, LIB, cell, "plain", nets_dir)
        etext, ptext = ext.path.read_text(), plain.path.read_text()
        caps = re.findall(r"^C\d+ \S+ \S+ ([0-9.e+-]+)f", etext, re.M)
        # physics: a cell's ports and internal nodes couple to one another and to the
        # wells, more than ten pairs; and a few um of local wiring per node at ~0.1
        # fF/um make well over 1 fF
        assert len(caps) > 10
        assert sum(float(c) for c in caps) > 1.0          # fF of wiring capacitance
        assert all({"ad", "as", "pd", "ps"} <= set(d.params) for d in ext.devices)
        assert not re.search(r"^C", ptext, re.M)
        assert not any("ad" in d.params for d in plain.devices)


def test_extraction_is_cached(kit, nets_dir):
    cell = "sky130_fd_sc_hd__nand3_1"
    net = extract_cell(kit, LIB, cell, nets_dir)
    mtime = net.path.stat().st_mtime_ns
    log = nets_dir / f"magic_{cell}" / "magic.log"
    log_mtime = log.stat().st_mtime_ns
    again = extract_cell(kit, LIB, cell, nets_dir)
    assert again.path.stat().st_mtime_ns == mtime
    assert log.stat().st_mtime_ns == log_mtime            # magic did not run again


def test_wrong_device_count_is_an_error(kit, nets_dir, tmp_path):
    cell = "sky130_fd_sc_hd__nand3_1"
    net = cell_netlist(kit, LIB, cell, "extracted", nets_dir)
    ref = plain_netlist(kit, LIB, cell, nets_dir)
    lines = net.path.read_text().splitlines()
    first_dev = next(i for i, l in enumerate(lines) if l.startswith("X"))
    bad = tmp_path / "missing_device.sp"
    bad.write_text("\n".join(lines[:first_dev] + lines[first_dev + 1:]) + "\n")
    with pytest.raises(ExtractError, match="5 devices"):
        check_devices(read_netlist(bad, cell, "extracted"), ref)
    # a wrong width is an error as well
    wide = tmp_path / "wide_device.sp"
    wide.write_text(net.path.read_text().replace("w=0.65", "w=0.75", 1))
    with pytest.raises(ExtractError, match="differ"):
        check_devices(read_netlist(wide, cell, "extracted"), ref)
    # an unknown device model is an error
    odd = tmp_path / "odd_model.sp"
    odd.write_text(net.path.read_text().replace(NFET, "sky130_fd_pr__nfet_01v8_lvt", 1))
    with pytest.raises(ExtractError, match="lvt"):
        read_netlist(odd, cell, "extracted")


def test_port_order_wrapper(kit, nets_dir, tmp_path):
    """An extraction with another port order is wrapped into the kit's order."""
    cell = "sky130_fd_sc_hd__nand3_1"
    ext = parse_subckts(cell_netlist(kit, LIB, cell, "extracted", nets_dir).path.read_text())[cell]
    shuffled = Subckt(ext.name, list(reversed(ext.ports)), ext.lines)
    kit_order = EXPECTED[cell]["ports"]
    f = tmp_path / "wrapped.sp"
    f.write_text(in_kit_port_order(shuffled, kit_order))
    net = read_netlist(f, cell, "extracted")
    assert net.ports == kit_order
    assert len(net.devices) == 6
    check_devices(net, plain_netlist(kit, LIB, cell, nets_dir))
    with pytest.raises(ExtractError):
        in_kit_port_order(Subckt(cell, kit_order[:-1] + ["Z"], ext.lines), kit_order)


def test_tcl_template_is_filled_completely():
    text = render_tcl(load_commands="load x.mag", out_dir="/tmp/x", out_spice="/tmp/x/y.spice")
    assert "$" not in text.replace("$PDK_ROOT", "")
    assert "ext2spice cthresh 0" in text
    assert "extresist" not in text            # capacitance only (kit-facts)
    with pytest.raises(ValueError):
        render_tcl(load_commands="load x.mag")


# ------------------------------------------------------------------ canonical order
# a small netlist written by hand in Magic's form: devices, then coupling capacitors
# (one 0-valued, two on the same node pair, one in exponent notation)
HAND_DEVICES = [
    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15",
]
HAND_CAPS = ["Y A 0.82932f", "VGND Y 0.57481f", "a_109_47# B 0", "VPWR A 0.15267f",
             "Y VPB 0.03479f", "A VPB 0.25409f", "Y A 0.1f", "VPB VNB 8.7055e-16",
             "VGND VPB 0.00793f", "A VNB 0.50414f"]


def _shuffled_caps(seed: int) -> list[str]:
    caps = list(HAND_CAPS)
    random.Random(seed).shuffle(caps)
    return HAND_DEVICES + [f"C{i} {c}" for i, c in enumerate(caps)]


def _cap_multiset(lines: list[str]) -> Counter:
    return Counter((f[1], f[2], spice_number(f[3]))
                   for f in (l.split() for l in lines) if f[0][0] in "Cc")


def test_canonical_order_does_not_depend_on_magics_order():
    a, b = _shuffled_caps(1), _shuffled_caps(2)
    assert a != b and _cap_multiset(a) == _cap_multiset(b)
    ca, cb = canonical_body(a), canonical_body(b)
    assert ca == cb
    assert canonical_body(ca) == ca                             # idempotent
    assert ca[:2] == HAND_DEVICES                               # devices as written, in place
    assert _cap_multiset(ca) == _cap_multiset(a)                # same node pairs and values
    caps = ca[2:]
    assert [l.split()[0] for l in caps] == [f"C{i}" for i in range(len(HAND_CAPS))]
    keys = [(f[1], f[2], spice_number(f[3])) for f in (l.split() for l in caps)]
    assert keys == sorted(keys)
    assert caps[0] == "C0 A VNB 0.50414f"
    assert caps[6:8] == ["C6 Y A 0.1f", "C7 Y A 0.82932f"]     # the value breaks a tie
    with pytest.raises(ExtractError, match="capacitor"):
        canonical_body(HAND_DEVICES + ["C0 Y A"])


def test_swapped_capacitor_nodes_are_one_form_when_asked():
    """From a GDS Magic may write a capacitor's nodes either way round (hdll): with
    sort_nodes both orders give the same text; without it (hd's .mag) Magic's order is
    kept, so an hd file keeps its bytes."""
    a = _shuffled_caps(1)
    b = [(f"{l.split()[0]} {l.split()[2]} {l.split()[1]} {l.split()[3]}"
          if l.startswith("C") and k % 2 else l) for k, l in enumerate(_shuffled_caps(3))]
    assert canonical_body(a) != canonical_body(b)
    assert canonical_body(a, sort_nodes=True) == canonical_body(b, sort_nodes=True)
    assert all(f[1] <= f[2] for f in (l.split() for l in canonical_body(b, sort_nodes=True))
               if f[0].startswith("C"))
    assert canonical_body(a)[2:] != canonical_body(a, sort_nodes=True)[2:]
    assert "C7 Y A 0.82932f" in canonical_body(a)                # Magic's node order kept


def test_written_text_is_canonical_whatever_the_order():
    """The file text (header, ports, devices kept byte for byte) from two orders."""
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    texts = []
    for seed in (3, 4):
        raw = (f".subckt inv A VGND VNB VPB VPWR Y\n" + "\n".join(_shuffled_caps(seed))
               + "\n.ends\n")
        texts.append(in_kit_port_order(parse_subckts(raw)["inv"], ports))
    assert texts[0] == texts[1]
    lines = texts[0].splitlines()
    assert lines[0] == ".subckt inv A VGND VNB VPB VPWR Y" and lines[-1] == ".ends"
    assert lines[1:3] == HAND_DEVICES
    # wrapped (Magic's port order differs): the core's capacitors are canonical as well
    rev = Subckt("inv", list(reversed(ports)), _shuffled_caps(5))
    wrapped = in_kit_port_order(rev, ports)
    assert canonical_body(_shuffled_caps(5)) == parse_subckts(wrapped)["inv__magic"].lines


def test_extraction_twice_gives_identical_netlists(kit, tmp_path):
    """Magic's capacitor order varies between extractions; the written files do not."""
    for cell in EXPECTED:
        runs = [cell_netlist(kit, LIB, cell, "extracted", tmp_path / d) for d in "abc"]
        texts = [n.path.read_bytes() for n in runs]
        assert texts[0] == texts[1] == texts[2], cell
        for d in "abc":                                   # Magic ran in each fresh folder
            assert (tmp_path / d / f"magic_{cell}" / "magic.log").exists()
        # against Magic's own file: same devices as written, same capacitors
        raw = parse_subckts((tmp_path / "a" / f"magic_{cell}" / f"{cell}.spice").read_text())
        ours = parse_subckts(texts[0].decode())[cell].lines
        assert [l for l in ours if l[0] != "C"] == [l for l in raw[cell].lines if l[0] != "C"]
        assert _cap_multiset(ours) == _cap_multiset(raw[cell].lines)


def test_netlist_of_an_older_post_processing_is_rewritten(kit, tmp_path):
    """A cached file without the current netlist form in its stamp is extracted again."""
    cell = "sky130_fd_sc_hd__inv_8"
    net = extract_cell(kit, LIB, cell, tmp_path)
    good = net.path.read_text()
    meta_path = tmp_path / f"{cell}.extracted.json"
    meta = json.loads(meta_path.read_text())
    meta["sources"] = [s for s in meta["sources"] if s[0] != "netlist_form"]
    meta_path.write_text(json.dumps(meta))
    lines = good.splitlines()
    caps = [i for i, l in enumerate(lines) if l.startswith("C")]
    old = list(lines)
    for i, j in zip(caps, reversed(caps)):                # an old, uncanonical order
        old[i] = f"C{i} " + lines[j].split(None, 1)[1]
    net.path.write_text("\n".join(old) + "\n")
    again = extract_cell(kit, LIB, cell, tmp_path)
    assert again.path.read_text() == good
    assert json.loads(meta_path.read_text())["sources"][-1] == ["netlist_form",
                                                                extract.NETLIST_FORM]


def test_magic_floating_tails_are_dropped():
    """Magic ends a substrate capacitor's line with "**FLOATING" (mux2_1's layout);
    ngspice 45 reads that as a parameter and stops, so the reader drops such a tail
    and keeps the capacitor; a whole-line comment stays a comment."""
    text = (".subckt c A VNB\nC52 a_505_21# VNB 0.21228f **FLOATING\n"
            "** a comment line\nC1 A VNB 1f\n.ends\n")
    sub = extract.parse_subckts(text)["c"]
    assert sub.lines == ["C52 a_505_21# VNB 0.21228f", "C1 A VNB 1f"]
