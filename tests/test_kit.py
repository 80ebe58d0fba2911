"""Kit access, the two-device model deck and the kit Liberty reader."""
import re
import subprocess

import pytest

from wacor.core.kit import NoKit, open_kit
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
from wacor.stats.models import NINE_PARAMS, build_model_deck, hook_name
from wacor.core.spice import SpiceError, run_ngspice


def test_unknown_kit_is_nokit():
    with pytest.raises(NoKit, match="nokit"):
        open_kit("nokit")



@pytest.fixture(scope="module")
def deck(kit, tmp_path_factory):
    return build_model_deck(kit, tmp_path_factory.mktemp("models"))


def test_model_deck_holds_the_fifteen_statistical_params(deck):
    names = {s.name for s in deck.stat_params}
    # kit-facts: 6 NMOS-only, 6 PMOS-only, 3 shared
    assert len(names) == 15
    assert {"lvtox", "poly_cd", "diff_cd"} <= names
    assert sum(n.startswith("lvn_") for n in names) == 6
    text = deck.path.read_text()
    # no per-reference random draw in the parameter section (kit-facts: AGAUSS params
    # are re-drawn at every reference in ngspice 45, so a die would not be one die)
    assert "AGAUSS" not in text.split("* ---- ")[0].upper()
    for s in deck.stat_params:
        assert re.search(rf"^\.param {s.name} = [-0-9.e+]+$", text, re.M), s.name


def test_hooks_in_every_bin(kit, deck):
    """Each of the nine hooks once in every bin of the device's card: as many uses as
    the kit's legacy card has .model bins (kit)."""
    text = deck.path.read_text()
    for dev in ("nmos", "pmos"):
        nbins = len(re.findall(r"^\s*\.model\s", kit.pm3_card(dev).read_text(), re.M | re.I))
        for p in NINE_PARAMS:
            n = text.count(hook_name(dev, p) + "}") + text.count(hook_name(dev, p) + ")")
            assert n == nbins > 1, (dev, p, n, nbins)


def _ion(tmp_path, deck, alter=""):
    sp = tmp_path / "ion.sp"
    sp.write_text(f"""* ion
.include {deck.path}
.temp 25
vd d 0 1.8
vg g 0 1.8
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15
.control
{alter}
{'reset' if alter else ''}
op
print i(vd)
.endc
.end
""")
    out = run_ngspice(sp, "ion")
    return abs(float(re.search(r"i\(vd\) = (\S+)", out).group(1)))


def test_a_hook_moves_the_device_and_zero_shift_is_nominal(tmp_path, deck):
    base = _ion(tmp_path, deck)
    slower = _ion(tmp_path, deck, "alterparam wacor_nmos_vth0=0.05")
    same = _ion(tmp_path, deck, "alterparam wacor_nmos_vth0=0")
    # physics (alpha-power law, Id ~ (Vgs - VT)^alpha): +50 mV of VT takes
    # alpha * 0.05 / (Vgs - VT) off ION; alpha 1..2 and Vgs - VT 1.0..1.4 V at
    # Vgs = 1.8 V give 3.6 % .. 10 %. A wrong sign or a doubled shift falls outside.
    assert 0.90 < slower / base < 1 - 0.036
    assert same == pytest.approx(base, rel=1e-9)


def test_failed_deck_names_deck_and_point(tmp_path):
    sp = tmp_path / "bad.sp"
    sp.write_text("* bad\nx1 a b nosuchsubckt\n.end\n")
    with pytest.raises(SpiceError) as exc:
        run_ngspice(sp, "die 3 / nmos short_wide")
    assert "bad.sp" in str(exc.value) and "die 3 / nmos short_wide" in str(exc.value)


def test_kit_liberty_header_and_grid(kit):
    lib = read_kit_library(kit_liberty_path(kit, "sky130_fd_sc_hd"),
                           ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_8"])
    h = lib.header          # every value below: kit (the hd tt Liberty's header and grid)
    assert h.attrs["time_unit"].strip('"') == "1ns"
    assert h.capacitive_load_unit == (1.0, "pf")
    assert float(h.attrs["slew_derate_from_library"]) == 1.0
    assert float(h.attrs["slew_lower_threshold_pct_rise"]) == 20.0
    assert h.vdd_v == 1.8 and h.temp_c == 25.0
    nand = lib.cells["sky130_fd_sc_hd__nand3_1"]
    slews, loads = nand.grid()
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == 0.01 and slews[-1] == 1.5
    assert loads[-1] == nand.pins["Y"].max_capacitance_pf
    assert {(t.related_pin, t.timing_sense) for t in nand.timings} == {
        ("A", "negative_unate"), ("B", "negative_unate"), ("C", "negative_unate")}


def test_missing_liberty_is_nokit(tmp_path):
    with pytest.raises(NoKit):
        read_kit_library(tmp_path / "none.lib", [])


def test_tool_versions_the_project_relies_on():
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    assert "ngspice-45" in out
