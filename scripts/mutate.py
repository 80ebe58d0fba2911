#!/usr/bin/env python3
"""Mutation check: apply each planted fault to a scratch copy of the repository and run
the tests that must catch it; print a table (mutation -> tests that failed).

    python3 scripts/mutate.py [NAME ...] [--keep]

Each mutation replaces one exact piece of source text (it must occur exactly once, so
a refactor that moves the code makes the mutation fail loudly instead of silently
testing nothing). A mutation is caught when at least one of its tests fails; the
tests are chosen to catch it by a value on the arc or figure concerned (see each
test's docstring), and none needs the CI pipeline run (runs/ci). Exit 1 if any
mutation survives. A scratch copy is one `git ls-files` checkout in a temp folder.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Mutation:
    name: str
    what: str
    file: str
    old: str
    new: str
    tests: tuple[str, ...]


CHAR_GATE = ("tests/test_char.py::test_the_good_netlist_passes_the_reference_gate",)
SENSE = """w(f'                timing_sense : "{a.timing_sense}";')"""
FLIP = ("""w(f'                timing_sense : "{ {"negative_unate": "positive_unate", """
        """"positive_unate": "negative_unate"}.get(a.timing_sense, a.timing_sense)}";')""")
DOUBLE_L = ("netlist=(lambda p, d: (d.write_text(re.sub(r'(?im)^(x\\S*\\s.*?\\bl=)"
            "([0-9.eE+-]+)', lambda m: m.group(1) + repr(2 * float(m.group(2))), "
            "p.read_text(), count=1)), d)[1])(job.netlist.path.resolve(), "
            "job.netlist.path.resolve().with_suffix('.dbl.sp')),")
AS_BUILT = ("tests/test_tolerances.py::test_synthetic_waveform_measures_as_built",)
MUTATIONS = (
    Mutation("min_for_max_ref_query", "the reference's STA query reads OpenSTA's min arrival",
             "wacor/signoff/refs/ref_query.tcl",
             "set dr [get_property $pin arrival_max_rise]\n"
             "  set df [get_property $pin arrival_max_fall]",
             "set dr [get_property $pin arrival_min_rise]\n"
             "  set df [get_property $pin arrival_min_fall]",
             ("tests/test_reference.py::test_ref_query_reads_the_worst_of_two_timing_groups",)),
    Mutation("min_for_max_cell_timing", "off-grid's STA query reads OpenSTA's min arrival",
             "wacor/signoff/tools/sta/cell_timing.tcl",
             "[get_property $out arrival_max_rise] [get_property $out arrival_max_fall]",
             "[get_property $out arrival_min_rise] [get_property $out arrival_min_fall]",
             ("tests/test_sta.py::test_cell_timing_reads_the_worst_of_two_timing_groups",)),
    Mutation("flipped_sense", "the writer swaps positive_unate and negative_unate",
             "wacor/liberty/writer.py", SENSE, FLIP, CHAR_GATE),
    Mutation("cell_fall_from_cell_rise", "the writer writes cell_fall from the cell_rise table",
             "wacor/liberty/writer.py", "tab: Table2D = getattr(a, t)",
             'tab: Table2D = getattr(a, "cell_rise" if t == "cell_fall" else t)', CHAR_GATE),
    Mutation("doubled_length", "char simulates its netlist with one transistor's L doubled",
             "wacor/char/runner.py", "netlist=job.netlist.path.resolve(),", DOUBLE_L,
             CHAR_GATE),
    Mutation("output_slew_thresholds_swapped", "char measures output transitions 80 % to 20 %",
             "wacor/char/waveform.py",
             'first, second = (lo, hi) if edge == "rise" else (hi, lo)',
             'first, second = (lo, hi) if (edge == "rise") != (side == "output") else (hi, lo)',
             AS_BUILT + CHAR_GATE),
    Mutation("output_slew_thresholds_moved", "char's lower output slew threshold 10 % lower",
             "wacor/char/waveform.py", "lo = self.slew_lower_pct[edge] / 100 * self.vdd_v",
             "lo = (self.slew_lower_pct[edge] - 10 * (side == 'output')) / 100 * self.vdd_v",
             AS_BUILT + CHAR_GATE),
    Mutation("vt_without_half_vds", "VT from the tangent without the -Vds/2 term",
             "wacor/stats/measure.py", "vt = v1 - (vds / 2.0 if half_vds else 0.0)",
             "vt = v1 - 0.0", ("tests/test_measure.py", "tests/test_devref.py")),
    Mutation("earliest_state", "char writes each table from the earliest sensitising state",
             "wacor/char/combinational.py",
             "latest[k] = [[max(st[k][i][j] for st in per_state)",
             "latest[k] = [[min(st[k][i][j] for st in per_state)",
             ("tests/test_char_states.py::test_every_table_agrees_with_the_independent_reference",
              "tests/test_states.py::test_b1_has_three_states_and_each_table_is_their_latest")),
    Mutation("one_state_only", "char simulates only the first sensitising state of a group",
             "wacor/char/arcs.py",
             "        states.append((env, out))\n",
             "        states.append((env, out))\n        break\n",
             ("tests/test_char_states.py::test_every_table_agrees_with_the_independent_reference",)),
)


def scratch_copy(dst: Path) -> None:
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                           capture_output=True).stdout.decode().split("\0")
    for f in filter(None, files):
        src = ROOT / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)


def apply(m: Mutation, repo: Path) -> None:
    p = repo / m.file
    text = p.read_text()
    n = text.count(m.old)
    if n != 1:
        raise SystemExit(f"mutation {m.name}: {m.old!r} occurs {n} times in {m.file} "
                         f"(must be exactly once): update scripts/mutate.py")
    p.write_text(text.replace(m.old, m.new))


def run_tests(m: Mutation, repo: Path) -> list[str]:
    """The failed tests, each with pytest's one-line reason (-rf summary lines), so the
    table shows that a value caught it (an assertion or a gate miss), not a crash."""
    env = dict(os.environ, PYTHONPATH=str(repo), MPLBACKEND="Agg", COLUMNS="400")
    out = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p",
                          "no:cacheprovider", *m.tests], cwd=repo, env=env,
                         capture_output=True, text=True)
    return [ln[len("FAILED "):][:240] for ln in out.stdout.splitlines()
            if ln.startswith("FAILED ")]


def main(argv: list[str]) -> int:
    keep = "--keep" in argv
    names = [a for a in argv if not a.startswith("--")]
    chosen = [m for m in MUTATIONS if not names or m.name in names]
    rows, survived = [], []
    for m in chosen:
        with tempfile.TemporaryDirectory(prefix=f"wacor_mut_{m.name}_") as tmp:
            repo = Path(tmp)
            scratch_copy(repo)
            apply(m, repo)
            failed = run_tests(m, repo)
            if keep:
                shutil.copytree(repo, Path(tempfile.gettempdir()) / f"kept_{m.name}",
                                dirs_exist_ok=True)
        rows.append((m, failed))
        if not failed:
            survived.append(m.name)
        print(f"{m.name}: {len(failed)} test(s) failed", file=sys.stderr, flush=True)
    print("| mutation | what | tests that failed |\n|---|---|---|")
    for m, failed in rows:
        shown = "<br>".join(f.replace("|", "/") for f in failed) if failed else \
            "**none: survived**"
        print(f"| {m.name} | {m.what} | {shown} |")
    return 1 if survived else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
