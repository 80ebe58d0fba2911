"""The accuracy limits are the specification's: spec/accuracy.toml holds them and
wacor/core/gates.py reads them. The file is read here with tomllib directly (not through
gates.load_accuracy) and every constant of gates.py is held to it. A file that cannot
give every limit (missing, unreadable, not TOML, a key missing, unknown, of the wrong type
or out of its sane range) is gates.AccuracySpecError, bad input (exit 2): tried on copies
in tmp_path through load_accuracy's path argument, and once through the command line on
a copy of the package, never on the real file."""
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from wacor.core import errors, gates

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "accuracy.toml"

# gates.py's constant -> (section, key) in the file, written out here
WHERE = {
    "POINT_REL_TOL": ("point", "rel_tol"),
    "POINT_ABS_TOL_NS": ("point", "abs_tol_ns"),
    "PATH_REL_TOL": ("path", "rel_tol"),
    "KIT_MEDIAN_EXTRACTED": ("kit_median", "extracted"),
    "KIT_MEDIAN_PLAIN": ("kit_median", "plain"),
    "CAP_REL_TOL": ("capacitance", "rel_tol"),
    "PLAYBACK_REL_TOL": ("playback", "rel_tol"),
    "PLAYBACK_VT_TOL_V": ("playback", "vt_tol_v"),
    "RADIUS_TARGET": ("radius", "target"),
    "RADIUS_TOL": ("radius", "tol"),
}
# the values the specification gives (the list), so a changed file is seen too
VALUES = {"POINT_REL_TOL": 0.05, "POINT_ABS_TOL_NS": 0.002, "PATH_REL_TOL": 0.10,
          "KIT_MEDIAN_EXTRACTED": 0.10, "KIT_MEDIAN_PLAIN": 0.25, "CAP_REL_TOL": 0.05,
          "PLAYBACK_REL_TOL": 0.01, "PLAYBACK_VT_TOL_V": 0.002, "RADIUS_TARGET": 3.0,
          "RADIUS_TOL": 1e-9}


@pytest.fixture(scope="module")
def raw() -> dict:
    return tomllib.loads(SPEC.read_text())


def test_every_gates_constant_is_the_files_value(raw):
    for name, (section, key) in WHERE.items():
        assert getattr(gates, name) == raw[section][key] == VALUES[name], name
    assert {(s, k) for s, t in raw.items() for k in t} == set(WHERE.values())
    assert {n: (s, k) for n, (s, k, _) in gates.ACCURACY_KEYS.items()} == WHERE


def test_the_file_says_where_each_value_comes_from():
    """Each section's comment names its source: the product brief's section, or the
    project's own setting for the radius tolerance."""
    text = SPEC.read_text()
    blocks = text.split("\n[")[1:]
    assert len(blocks) == len({s for s, _ in WHERE.values()})
    for block in blocks:
        assert 'section "How it is proved"' in block, block.splitlines()[0]
    assert "the project's own" in text.split("[radius]")[1]


def _write(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "accuracy.toml"
    p.write_text(text)
    return p


def _set(section: str, key: str, value: str | None) -> str:
    """The real file's text with `key` of `section` given `value` (None: removed)."""
    out, here = [], ""
    for ln in SPEC.read_text().splitlines():
        if ln.startswith("["):
            here = ln.strip("[] ")
        if here == section and ln.split("#")[0].strip().startswith(key + " ="):
            if value is not None:
                out.append(f"{key} = {value}")
            continue
        out.append(ln)
    text = "\n".join(out) + "\n"
    assert text != SPEC.read_text()
    return text


def _refused(path: Path, *needles: str) -> str:
    with pytest.raises(gates.AccuracySpecError) as exc:
        gates.load_accuracy(path)
    assert isinstance(exc.value, errors.BadInput) and errors.exit_code(exc.value) == 2
    msg = str(exc.value)
    assert "\n" not in msg and str(path) in msg, msg
    for n in needles:
        assert n in msg, msg
    return msg


def test_a_copy_of_the_file_loads_to_the_same_values(tmp_path):
    got = gates.load_accuracy(_write(tmp_path, SPEC.read_text()))
    assert got == {n: getattr(gates, n) for n in WHERE} == VALUES


def test_a_missing_file_is_named(tmp_path):
    _refused(tmp_path / "none.toml", "no accuracy spec")


def test_an_unreadable_file_is_named(tmp_path):
    (tmp_path / "dir.toml").mkdir()
    _refused(tmp_path / "dir.toml", "cannot be read")
    bin_path = tmp_path / "bin.toml"
    bin_path.write_bytes(b"\xff\xfe\x00garbage")
    _refused(bin_path, "cannot be read")


@pytest.mark.parametrize("garble", ["open_section", "double_equals", "two_values",
                                    "truncated"])
def test_a_garbled_file_is_named(tmp_path, garble):
    text = {"open_section": "[point\nrel_tol = 0.05\n",
            "double_equals": "rel_tol = = 1\n",
            "two_values": _set("path", "rel_tol", "0.10 0.2"),
            "truncated": SPEC.read_text().split("rel_tol = 0.10")[0] + "rel_tol = [0.1"}[garble]
    _refused(_write(tmp_path, text), "not valid TOML")


@pytest.mark.parametrize("name", list(WHERE))
def test_each_missing_key_is_named(tmp_path, name):
    section, key = WHERE[name]
    _refused(_write(tmp_path, _set(section, key, None)), f"[{section}] {key} is missing")


def test_an_unknown_key_or_section_is_named(tmp_path):
    _refused(_write(tmp_path, SPEC.read_text() + "\n[point_wide]\nrel_tol = 0.1\n"),
             "unknown entry 'point_wide'")
    _refused(_write(tmp_path, SPEC.read_text().replace(
        "[path]\n", "[path]\nrel_tol_wide = 0.2\n")), "unknown keys ['rel_tol_wide']")
    _refused(_write(tmp_path, "stray = 1\n" + SPEC.read_text()), "unknown entry 'stray'")
    _refused(_write(tmp_path, "path = 0.1\n" + SPEC.read_text().replace("[path]", "[pathx]")),
             "path must be a table")


@pytest.mark.parametrize("value,needle", [('"0.05"', "is not a number"),
                                          ("true", "is not a number"),
                                          ("[0.05]", "is not a number"),
                                          ("0", "outside its sane range"),
                                          ("-0.05", "outside its sane range"),
                                          ("inf", "outside its sane range"),
                                          ("nan", "outside its sane range"),
                                          ("0.6", "outside its sane range")])
def test_a_wrong_type_or_a_value_out_of_range_is_named(tmp_path, value, needle):
    _refused(_write(tmp_path, _set("path", "rel_tol", value)), "[path] rel_tol", needle)


@pytest.mark.parametrize("name", list(WHERE))
def test_each_sane_range_at_its_ends(tmp_path, name):
    """Each value is taken at its ceiling and at the smallest positive float, and
    refused at the next float past the ceiling and at zero."""
    section, key = WHERE[name]
    ceiling = gates.ACCURACY_KEYS[name][2]
    raw = tomllib.loads(SPEC.read_text())
    for v, ok in ((ceiling, True), (5e-324, True),
                  (math.nextafter(ceiling, math.inf), False), (0.0, False)):
        raw[section][key] = v
        p = _write(tmp_path, "".join(
            f"[{s}]\n" + "".join(f"{k} = {val!r}\n" for k, val in t.items())
            for s, t in raw.items()))
        if ok:
            assert gates.load_accuracy(p)[name] == v
        else:
            _refused(p, f"[{section}] {key}")


# ---------------------------------------------------------------- the command line
def _package_copy(tmp_path: Path, spec_text: str | None) -> Path:
    """wacor/, spec/ and the files at the top of the checkout (lists the package reads
    from there) copied; the copy's accuracy spec replaced (None: removed)."""
    repo = tmp_path / "repo"
    shutil.copytree(ROOT / "wacor", repo / "wacor",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", repo / "spec")
    for f in ROOT.iterdir():
        if f.is_file():
            shutil.copy2(f, repo / f.name)
    if spec_text is None:
        (repo / "spec" / "accuracy.toml").unlink()
    else:
        (repo / "spec" / "accuracy.toml").write_text(spec_text)
    return repo


def test_gates_takes_every_value_from_the_file(tmp_path):
    """gates.py imported from a copy whose file halves every value has every constant
    halved: no value is written in gates.py itself."""
    raw = tomllib.loads(SPEC.read_text())
    text = "".join(f"[{s}]\n" + "".join(f"{k} = {v / 2!r}\n" for k, v in t.items())
                   for s, t in raw.items())
    repo = _package_copy(tmp_path, text)
    code = ("import json; from wacor.core import gates; "
            f"print(json.dumps({{n: getattr(gates, n) for n in {sorted(WHERE)!r}}}))")
    res = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True,
                         text=True, env={**os.environ, "PYTHONPATH": str(repo)}, timeout=120)
    assert res.returncode == 0, res.stderr
    assert json.loads(res.stdout) == {n: v / 2 for n, v in VALUES.items()}


@pytest.mark.parametrize("spec_text,needle", [
    (None, "no accuracy spec"),
    ("[point\n", "not valid TOML"),
    (_set("point", "abs_tol_ns", "2.0"), "[point] abs_tol_ns = 2.0 lies outside"),
], ids=["missing", "garbled", "out_of_range"])
def test_the_command_line_says_one_line_and_exits_2(tmp_path, kit, spec_text, needle):
    """`wacor corners` on a copy of the package whose accuracy spec is bad: gates.py is
    imported when the stage starts, inside the command's error handling, so the error
    is one line and exit 2, and the stage writes nothing."""
    from wacor.core import records
    from wacor.core.config import load_config, save_config
    repo = _package_copy(tmp_path, spec_text)
    run = tmp_path / "run"
    save_config(load_config("ci"), run)
    records.save(run / "mc" / "mc.json", records.McResult(
        kit="sky130A", n_dies=50, seed=1, geometries={}, vds_lin_v=0.1, vdd_v=1.8,
        temp_c=25.0, nominal={}, dies=[]))
    before = sorted(p.relative_to(run) for p in run.rglob("*"))
    res = subprocess.run([sys.executable, "-m", "wacor", "corners", "--run", str(run)],
                         cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(repo)},
                         capture_output=True, text=True, timeout=300)
    assert res.returncode == 2, res.stderr
    assert "Traceback" not in res.stderr and not res.stdout
    lines = [ln for ln in res.stderr.splitlines() if ln.startswith("wacor: error:")]
    assert len(lines) == 1 and res.stderr.splitlines()[-1] == lines[0], res.stderr
    assert needle in lines[0] and str(repo / "spec" / "accuracy.toml") in lines[0]
    assert sorted(p.relative_to(run) for p in run.rglob("*")) == before

