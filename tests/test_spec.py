"""The SDC and STA preamble the project writes carry exactly the spec's values:
clock, I/O delays, input transition, load, derates, limits and the corner-RC pairs.
The spec is read here with tomllib directly (not through wacor.signoff.sdc), and the written
files are parsed back as Tcl words."""
import hashlib
import os
import re
import tomllib
from pathlib import Path

import pytest

from wacor.signoff.tools import sta
from wacor.signoff import sdc

SPEC = Path(__file__).resolve().parent.parent / "spec" / "signoff.toml"


@pytest.fixture(scope="module")
def raw():
    return tomllib.loads(SPEC.read_text())


@pytest.fixture(scope="module")
def spec():
    return sdc.load_spec()


def _commands(text: str) -> list[list[str]]:
    """Tcl-ish words of each command line: [get_ports {a b}] -> 'ports:a b'."""
    out = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        line = re.sub(r"\[get_ports \{([^}]*)\}\]", lambda m: "ports:" + m.group(1).replace(" ", ","), line)
        line = re.sub(r"\[get_clocks \{([^}]*)\}\]", lambda m: "clocks:" + m.group(1), line)
        line = line.replace("[current_design]", "design:")
        line = re.sub(r"\{([^}]*)\}", lambda m: m.group(1), line)
        out.append(line.split())
    return out


def _opt(words: list[str], name: str) -> str:
    return words[words.index(name) + 1]


def test_sdc_carries_every_spec_value(spec, raw, tmp_path):
    p = sdc.write_sdc(spec, tmp_path / "x.sdc", ["din", "en_b", "en_c"], ["dout"],
                      case_analysis={"en_b": 1, "en_c": 1})
    cmds = _commands(p.read_text())
    by = {}
    for c in cmds:
        by.setdefault(c[0], []).append(c)
    (u,) = by["set_units"]
    assert _opt(u, "-time") == raw["units"]["time"] == "ns"
    assert _opt(u, "-capacitance") == raw["units"]["capacitance"] == "pF"
    (clk,) = by["create_clock"]
    assert _opt(clk, "-name") == raw["clock"]["name"]
    assert float(_opt(clk, "-period")) == raw["clock"]["period_ns"]
    assert not any(w.startswith("ports:") for w in clk)          # virtual clock
    (ind,) = by["set_input_delay"]
    assert float(ind[1]) == raw["io"]["input_delay_ns"]
    assert _opt(ind, "-clock") == raw["clock"]["name"] and ind[-1] == "ports:din"
    (outd,) = by["set_output_delay"]
    assert float(outd[1]) == raw["io"]["output_delay_ns"]
    assert _opt(outd, "-clock") == raw["clock"]["name"] and outd[-1] == "ports:dout"
    (tr,) = by["set_input_transition"]
    assert float(tr[1]) == raw["io"]["input_transition_ns"] and tr[-1] == "ports:din"
    (ld,) = by["set_load"]
    assert float(ld[1]) == raw["io"]["output_load_pf"] and ld[-1] == "ports:dout"
    (mt,) = by["set_max_transition"]
    assert float(mt[1]) == raw["limits"]["max_transition_ns"] and mt[2] == "design:"
    (mc,) = by["set_max_capacitance"]
    assert float(mc[1]) == raw["limits"]["max_capacitance_pf"] and mc[2] == "design:"
    assert sorted((c[1], c[2]) for c in by["set_case_analysis"]) == [
        ("1", "ports:en_b"), ("1", "ports:en_c")]
    assert set(by) == {"set_units", "create_clock", "set_input_delay", "set_output_delay",
                       "set_input_transition", "set_load", "set_max_transition",
                       "set_max_capacitance", "set_case_analysis"}


def test_sdc_with_a_clock_port(spec, raw, tmp_path):
    """A real clock on its port: the spec's input transition on it, and propagated (each
    clock pin sees its routed wire and OpenSTA's own slew there, not an ideal 0 ns)."""
    cmds = _commands(sdc.sdc_text(spec, ["d"], ["q"], clock_port="clk"))
    (clk,) = [c for c in cmds if c[0] == "create_clock"]
    assert clk[-1] == "ports:clk" and float(_opt(clk, "-period")) == raw["clock"]["period_ns"]
    trs = {c[-1]: float(c[1]) for c in cmds if c[0] == "set_input_transition"}
    assert trs == {"ports:clk": raw["io"]["input_transition_ns"],
                   "ports:d": raw["io"]["input_transition_ns"]}
    assert [c for c in cmds if c[0] == "set_propagated_clock"] == [
        ["set_propagated_clock", "clocks:" + raw["clock"]["name"]]]
    # the clock port gets no input delay; a virtual clock is never propagated
    (ind,) = [c for c in cmds if c[0] == "set_input_delay"]
    assert ind[-1] == "ports:d"
    assert "set_propagated_clock" not in sdc.sdc_text(spec, ["d"], ["q"])


@pytest.mark.parametrize("corner", ["tt", "epSS"])
def test_sta_preamble_carries_derates_and_the_corner_rc_pair(spec, raw, corner, tmp_path):
    p = sdc.write_sta_preamble(spec, tmp_path / "pre.tcl", corner)
    cmds = _commands(p.read_text())
    derates = {c[1]: float(c[2]) for c in cmds if c[0] == "set_timing_derate"}
    assert derates == {"-early": raw["derate"]["early"], "-late": raw["derate"]["late"]}
    sets = {c[1]: c[2] for c in cmds if c[0] == "set"}
    assert sets["wacor_corner"] == corner
    want = os.path.expandvars(raw["rc"][corner]["file"].replace(
        "${PDK_ROOT}", os.environ.get("PDK_ROOT", "/opt/pdk")))
    assert sets["wacor_rc_rules"] == want
    assert hashlib.sha256(Path(want).read_bytes()).hexdigest() == raw["rc"][corner]["sha256"]


def test_corner_rc_pairs(raw, spec):
    """tt: the sky130hd platform's own (nominal) rules; epSS: the PDK's max rules."""
    assert raw["rc"]["tt"]["file"] == "${FLOW_HOME}/platforms/sky130hd/rcx_patterns.rules"
    assert raw["rc"]["epSS"]["file"].endswith("rules.openrcx.sky130A.max.calibre")
    assert raw["rc"]["epFF"]["file"].endswith("rules.openrcx.sky130A.min.calibre")
    assert set(spec.rc) == set(raw["rc"])
    for corner, r in raw["rc"].items():
        try:
            p = spec.rc_rules(corner)
        except sdc.NoKit as exc:       # only a file of the kit (under $PDK_ROOT)
            assert "${PDK_ROOT}" in r["file"], exc
            pytest.skip(f"nokit: {exc}")
        assert hashlib.sha256(p.read_bytes()).hexdigest() == r["sha256"]
    with pytest.raises(sdc.SpecError, match="no RC rules"):
        spec.rc_rules("epXX")


def test_missing_flow_home_is_an_error_not_nokit(spec, monkeypatch, tmp_path):
    """$FLOW_HOME names the OpenROAD flow folder (platforms/sky130hd), a tool the
    machine must have: missing, or without the file, it fails (SpecError naming it
    and scripts/check_tools.sh), it is not reported as a missing kit."""
    monkeypatch.delenv("FLOW_HOME", raising=False)
    for corner in ("tt", "epFS"):
        with pytest.raises(sdc.SpecError, match=r"\$\{FLOW_HOME\} is not set.*check_tools"):
            spec.rc_rules(corner)
    with pytest.raises(sdc.SpecError, match="FLOW_HOME"):
        sdc.write_sta_preamble(spec, tmp_path / "pre.tcl", "tt")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(sdc.SpecError, match="no file"):
        spec.rc_rules("tt")
    assert not issubclass(sdc.SpecError, sdc.NoKit)


def test_flow_home_is_checked_by_check_tools(tmp_path):
    """scripts/check_tools.sh names FLOW_HOME with a clear message when it is unset
    or holds no sky130hd platform."""
    import subprocess
    script = Path(__file__).resolve().parent.parent / "scripts" / "check_tools.sh"
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    out = subprocess.run(["bash", str(script)], env=env, capture_output=True, text=True)
    assert out.returncode != 0 and "FLOW_HOME is not set" in out.stderr, out.stderr
    env["FLOW_HOME"] = str(tmp_path)
    out = subprocess.run(["bash", str(script)], env=env, capture_output=True, text=True)
    assert out.returncode != 0 and "platforms/sky130hd" in out.stderr, out.stderr


def test_spec_values_equal_the_loaded_spec(spec, raw):
    assert (spec.clock_name, spec.clock_period_ns) == (raw["clock"]["name"],
                                                       raw["clock"]["period_ns"])
    assert (spec.input_delay_ns, spec.output_delay_ns, spec.input_transition_ns,
            spec.output_load_pf) == tuple(raw["io"][k] for k in (
                "input_delay_ns", "output_delay_ns", "input_transition_ns", "output_load_pf"))
    assert (spec.derate_early, spec.derate_late) == (raw["derate"]["early"],
                                                     raw["derate"]["late"])
    assert (spec.max_transition_ns, spec.max_capacitance_pf) == (
        raw["limits"]["max_transition_ns"], raw["limits"]["max_capacitance_pf"])


def test_opensta_reads_sdc_and_preamble_cleanly(spec, tmp_path):
    from cases import synthetic
    from wacor.liberty import writer as liberty
    from wacor.core.kit import NoKit, open_kit
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
    try:
        kl = read_kit_library(kit_liberty_path(open_kit(), "sky130_fd_sc_hd"),
                              list(synthetic.CELLS))
    except NoKit as exc:
        pytest.skip(f"nokit: {exc}")
    recs = synthetic.cells({n: kl.cells[n].grid() for n in synthetic.CELLS})
    lib = liberty.write_liberty(tmp_path / "l.lib", kl.header, recs, "epSS",
                                "sky130_fd_sc_hd", kl.cells)
    v = sta.one_cell_netlist("sky130_fd_sc_hd__nand3_1", ["A", "B", "C"], ["Y"],
                             tmp_path / "one.v")
    s = sdc.write_sdc(spec, tmp_path / "x.sdc", ["A", "B", "C"], ["Y"],
                      case_analysis={"B": 1, "C": 1})
    pre = sdc.write_sta_preamble(spec, tmp_path / "pre.tcl", "epSS")
    rep = tmp_path / "checks.txt"
    sta.read_check([lib], tmp_path / "w", verilog_files=[v], top="wacor_one",
                   sdc_files=[s, pre], report_file=rep)
    text = rep.read_text()
    assert "wacor_clk" in text and "slack" in text
    # the derates act: the cell's delay on the min path is early x the faster edge,
    # on the max path late x the slower one (tables read at the spec's slew and load)
    arc = recs[0].arcs[0]
    i = arc.cell_rise.index_1
    j = arc.cell_rise.index_2

    def at(tab):   # the synthetic tables are bilinear: interpolate exactly
        from numpy import interp
        col = [interp(spec.output_load_pf, j, row) for row in tab.values]
        return float(interp(spec.input_transition_ns, i, col))
    rise, fall = at(arc.cell_rise), at(arc.cell_fall)
    delays = [float(m.group(1)) for m in re.finditer(
        r"^\s+[\d.]+\s+[\d.]+\s+([\d.]+)\s+[\d.]+ [v^] u1/Y", text, re.M)]
    assert len(delays) == 2                       # min path first, then max
    assert delays[0] == pytest.approx(spec.derate_early * min(rise, fall), abs=1e-4)
    assert delays[1] == pytest.approx(spec.derate_late * max(rise, fall), abs=1e-4)


@pytest.mark.parametrize("edit,match", [
    (("early = 0.95", "early = 1.05"), "early"),
    (("period_ns = 5.0", "period_ns = -5.0"), "period_ns"),
    (('time = "ns"', 'time = "ps"'), "units"),
    (("output_load_pf = 0.01", ""), "output_load_pf"),
])
def test_bad_spec_refused(edit, match, tmp_path):
    p = tmp_path / "s.toml"
    p.write_text(SPEC.read_text().replace(*edit))
    with pytest.raises(sdc.SpecError, match=match):
        sdc.load_spec(p)


def test_rc_file_with_other_content_refused(tmp_path):
    rule = sdc.RcRule("tt", str(SPEC), "0" * 64)
    with pytest.raises(sdc.SpecError, match="sha256"):
        rule.path()
