"""A flop's trials packed: several trials in one transient, as independent instances of
the flop in one deck (issue 16: the timing checks' searches; the CLK->Q tables keep
wacor.char.flop.run_trials, one trial a transient).

Each instance ("slot") has its own clock and data sources, its own other-data-input
sources (a scan flop), its own load and its own subcircuit instance; only the supply
is shared (an ideal source). One transient ("pack") runs one trial in each slot, to the
latest stop time of its trials; each trial's waveform is cut at its own stop time and
measured by wacor.char.flop.measure_trial, so the measurement's rules are the same as
one trial a transient's. The instances share the transient's time steps, so a trial's
numbers depend slightly on its companions: a pack's results are kept on disk as one
record (packs/<key>.json) keyed by the job, the pack templates and the pack's trials in
slot order, and the packing (`pack_groups`) is a deterministic function of the trial
list, so a re-run or a resume forms the same packs and reads the same numbers.

A pack whose transient does not finish ("timestep too small" on a data corner during a
slow clock ramp, wacor.char.flop.SHIFTS_S) runs again with every slot's data corners
moved by a femtosecond; ngspice's echo of each slot's waveforms, load and levels must be
what its trial asked for (a named SpiceError otherwise).
"""
from __future__ import annotations

import hashlib
import json
import math
import re
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from wacor.char.common import CharError, read_json
from wacor.char.flop import (DECKS_DIR, SHIFTS_S, FlopJob, Trial, TrialResult, _nodes,
                             _pwl_text, _side_source, complete_wave, measure_trial)
from wacor.core.spice import SpiceError, render, run_ngspice

PACK_DECK = "char_flop_pack.sp"
PACK_INSTANCE = "char_flop_pack_instance.sp"
PACK_SLOT = "char_flop_pack_slot.sp"
PACK_TRAN = "char_flop_pack_tran.sp"
CHUNK_PACKS = 16              # transients per ngspice process
# A pack that stops ("timestep too small") runs again with its data corners moved by a
# femtosecond (wacor.char.flop.SHIFTS_S), then with a finer maximum step: measured, hdll
# sdfxtp_1 (kit tt, plain) SCE setup rise, six trials of one point a few ps apart: at
# 5 ps every shift stopped at 1.004 ns on a side source's branch; 4 ps ran.
RETRIES = tuple((s, 1.0) for s in SHIFTS_S) + ((0.0, 0.8), (0.0, 0.5))
# the pack records' form, part of every key
PACK_FORM = 1


def pack_groups(trials: list[Trial], k: int) -> list[list[int]]:
    """The trials' indices in packs of at most k: trials with the same maximum time step
    together (a transient has one), sorted by stop time (a pack runs to its latest: an
    instance idle after its own stop still costs), split into as few packs as k allows
    with sizes differing by at most one. A function of the list alone (ties: list order)."""
    if k < 1:
        raise ValueError(f"pack size {k}")
    out = []
    for step in sorted({tr.tstep_s for tr in trials}):
        idx = sorted((n for n, tr in enumerate(trials) if tr.tstep_s == step),
                     key=lambda n: (trials[n].tstop_s, n))
        g = math.ceil(len(idx) / k)
        size, extra = divmod(len(idx), g)
        at = 0
        for m in range(g):
            n = size + (m < extra)
            out.append(idx[at:at + n])
            at += n
    return out


def pack_job_key(job: FlopJob) -> str:
    h = hashlib.sha1(job.cache_key().encode())
    for name in (PACK_DECK, PACK_INSTANCE, PACK_SLOT, PACK_TRAN):
        h.update((DECKS_DIR / name).read_text().encode())
    h.update(str(PACK_FORM).encode())
    return h.hexdigest()


def pack_key(jkey: str, pack: list[Trial]) -> str:
    return hashlib.sha1((jkey + "|" + ",".join(tr.key() for tr in pack)).encode()).hexdigest()


# ====================================================================== the deck
def _slot_nodes(nodes: dict[str, str], slot: int) -> dict[str, str]:
    """Every pin node of the instance in `slot` its own; supplies shared."""
    return {p: (n if n in ("vdd", "0") else f"{n}_{slot}") for p, n in nodes.items()}


def _render(job: FlopJob, packs: list[tuple[int, list[Trial]]]) -> str:
    """One deck: as many slots as the packs' trials (every pack of a process the same
    size), each pack one transient."""
    nodes = _nodes(job)
    vdd, cf = job.th.vdd_v, job.th.cap_scale_f
    n_slots = len(packs[0][1])
    insts = []
    for s, tr in enumerate(packs[0][1]):
        sn = _slot_nodes(nodes, s)
        sides = "\n".join(f"{_side_source(p)}_{s} {sn[p]} 0 dc {lvl * vdd:g}"
                          for p, lvl in tr.sides)
        insts.append(render(DECKS_DIR / PACK_INSTANCE, slot=s, clk_node=sn[job.clock_pin],
                            d_node=sn[job.data_pin], q_node=sn[job.out_pin],
                            clk_pwl0=_pwl_text(tr.clk_pwl, vdd), d_pwl0=_pwl_text(tr.d_pwl, vdd),
                            side_sources=sides or "* (no other data inputs)",
                            cload0=f"{tr.load_pf * cf:.9e}",
                            instance_nodes=" ".join(sn[p] for p in job.netlist.ports),
                            subckt=job.netlist.subckt).rstrip())
    runs = []
    for k, pack in packs:
        slots, vectors = [], []
        for s, tr in enumerate(pack):
            sn = _slot_nodes(nodes, s)
            slots.append(render(DECKS_DIR / PACK_SLOT, index=k, slot=s,
                                clk_pwl=_pwl_text(tr.clk_pwl, vdd), d_pwl=_pwl_text(tr.d_pwl, vdd),
                                side_alters=_side_alters(job, k, s, tr),
                                cload_f=f"{tr.load_pf * cf:.9e}").rstrip())
            vectors += [f"v({sn[job.clock_pin]})", f"v({sn[job.data_pin]})",
                        f"v({sn[job.out_pin]})", f"i(vclk_{s})", f"i(vd_{s})"]
        runs.append(render(DECKS_DIR / PACK_TRAN, index=k, slots="\n".join(slots),
                           tstep=f"{pack[0].tstep_s:.3e}",
                           tstop=f"{max(tr.tstop_s for tr in pack):.6e}",
                           vectors=" ".join(vectors)).rstrip())
    return render(DECKS_DIR / PACK_DECK, title=f"{job.cell} trials, {n_slots} a transient "
                  f"({job.kind}, {job.libcorner})", slots=n_slots, models_line=job.models,
                  netlist=job.netlist.path.resolve(), temp_c=f"{job.th.temp_c:g}",
                  vdd_node="vdd", vdd_v=f"{vdd:g}", instances="\n".join(insts),
                  runs="\n".join(runs))


def _side_alters(job: FlopJob, k: int, s: int, tr: Trial) -> str:
    """The slot's lines that set and echo its other data inputs' levels."""
    if tuple(p for p, _ in tr.sides) != job.side_pins:
        raise CharError(f"{job.where()}: a trial holds {[p for p, _ in tr.sides]}, the "
                        f"deck's other data inputs are {list(job.side_pins)}")
    out = []
    for p, lvl in tr.sides:
        v = f"{_side_source(p)}_{s}"
        out += [f"alter @{v}[dc] = {lvl * job.th.vdd_v:g}", f"let wacor_s = @{v}[dc]",
                f"echo wacor-side {k} {s} {p} $&wacor_s"]
    return "\n".join(out) or "* (no other data inputs)"


def check_applied(job: FlopJob, out: str, packs: list[tuple[int, list[Trial]]],
                  deck: Path, name) -> None:
    """What ngspice holds for every slot of every pack (its own echo) must be what the
    slot's trial asked for; a missing or garbled echo is a named SpiceError."""
    vdd, cf = job.th.vdd_v, job.th.cap_scale_f
    # (echo tag, what it is, the trial's values, absolute tolerance: s and V, or F)
    for tag, what, want_of, tol in (
            ("clk", "clk PWL", lambda tr: [x for t, lv in tr.clk_pwl for x in (t, lv * vdd)], 1e-15),
            ("d", "d PWL", lambda tr: [x for t, lv in tr.d_pwl for x in (t, lv * vdd)], 1e-15),
            ("applied", "load", lambda tr: [tr.load_pf * cf], 1e-21)):
        got = {}
        for m in re.finditer(rf"^wacor-{tag} (\d+) (\d+) (.*)$", out, re.M):
            try:
                got[(int(m.group(1)), int(m.group(2)))] = [float(x) for x in m.group(3).split()]
            except ValueError:
                got[(int(m.group(1)), int(m.group(2)))] = m.group(3)
        for k, pack in packs:
            for s, tr in enumerate(pack):
                want = want_of(tr)
                g = got.get((k, s))
                # (ngspice prints 6 significant digits)
                if not isinstance(g, list) or len(g) != len(want) or any(
                        abs(a - b) > 2e-5 * abs(b) + tol for a, b in zip(g, want)):
                    raise SpiceError(deck, name(tr), f"ngspice holds {what} {g} in "
                                     f"transient {k} instance {s}, wanted {want}")
    got = {}
    for m in re.finditer(r"^wacor-side (\d+) (\d+) (\w+) (\S+)$", out, re.M):
        try:
            got[(int(m.group(1)), int(m.group(2)), m.group(3))] = float(m.group(4))
        except ValueError:
            pass
    for k, pack in packs:
        for s, tr in enumerate(pack):
            for p, lvl in tr.sides:
                g = got.get((k, s, p))
                if g is None or abs(g - lvl * vdd) > 1e-6:
                    raise SpiceError(deck, name(tr), f"ngspice holds {p} at {g} V in "
                                     f"transient {k} instance {s}, wanted {lvl * vdd:g} V")


def instance_wave(w: dict[str, np.ndarray], job: FlopJob, slot: int, tstop: float
                  ) -> dict[str, np.ndarray]:
    """The slot's vectors under one trial's names (measure_trial's), cut at the trial's
    own stop time (the last sample interpolated there), so that Q's end level is read
    where a transient of its own would end."""
    nodes = _nodes(job)
    sn = _slot_nodes(nodes, slot)
    names = {f"v({nodes[p]})": f"v({sn[p]})" for p in (job.clock_pin, job.data_pin,
                                                        job.out_pin)}
    names.update({"i(vclk)": f"i(vclk_{slot})", "i(vd)": f"i(vd_{slot})"})
    t = w["time"]
    vecs = {mine: w[theirs] for mine, theirs in names.items() if theirs in w}
    cut = int(np.searchsorted(t, tstop, side="right"))     # the samples up to tstop
    out = {"time": t[:cut], **{n: v[:cut] for n, v in vecs.items()}}
    if 0 < cut < t.size and t[cut - 1] < tstop:
        out["time"] = np.append(out["time"], tstop)
        for n, v in vecs.items():
            out[n] = np.append(out[n], np.interp(tstop, t, v))
    return out


# ====================================================================== running
def run_packed(job: FlopJob, trials: list[Trial], folder: Path, k: int,
               describe=lambda tr: "") -> list[TrialResult]:
    """Every trial's result, in order: the trials packed k a transient (`pack_groups`),
    each pack's results read from folder/packs when kept, else run in ngspice
    (CHUNK_PACKS transients a process, packs of one size a process) and kept."""
    folder = Path(folder)
    pdir = folder / "packs"
    pdir.mkdir(parents=True, exist_ok=True)
    jkey = pack_job_key(job)
    groups = pack_groups(trials, k)
    keys = [pack_key(jkey, [trials[n] for n in g]) for g in groups]
    out: dict[int, TrialResult] = {}
    todo = []
    for m, (g, key) in enumerate(zip(groups, keys)):
        got = read_json(pdir / f"{key}.json").get("results")
        if isinstance(got, list) and len(got) == len(g):
            out.update({n: TrialResult(**r) for n, r in zip(g, got)})
        else:         # a record cut short by a crash reads as nothing: simulated again
            todo.append(m)

    def name(tr: Trial) -> str:
        return f"{job.where()}, {describe(tr)}"

    for size in sorted({len(groups[m]) for m in todo}):
        same = [m for m in todo if len(groups[m]) == size]
        for c0 in range(0, len(same), CHUNK_PACKS):
            chunk = same[c0:c0 + CHUNK_PACKS]
            for attempt, (shift, f) in enumerate(RETRIES):
                run = [(m, [_retried(trials[n], shift, f) for n in groups[m]])
                       for m in chunk]
                got, failed, why = _run_chunk(job, run, folder / f"pack_{keys[chunk[0]][:10]}"
                                              f"_{attempt}", name)
                for m, rs in got.items():
                    (pdir / f"{keys[m]}.json").write_text(json.dumps(
                        {"results": [asdict(r) for r in rs]}) + "\n")
                    out.update(dict(zip(groups[m], rs)))
                chunk = failed
                if not chunk:
                    break
            if chunk:
                deck, detail = why
                raise SpiceError(deck, name(trials[groups[chunk[0]][0]]), detail)
    return [out[n] for n in range(len(trials))]


def _retried(tr: Trial, shift_s: float, step_factor: float) -> Trial:
    tr = tr.data_shifted(shift_s)
    return tr if step_factor == 1.0 else replace(tr, tstep_s=tr.tstep_s * step_factor)


def _run_chunk(job: FlopJob, packs: list[tuple[int, list[Trial]]], run_dir: Path, name
               ) -> tuple[dict[int, list[TrialResult]], list[int], tuple[Path, str]]:
    """One ngspice process over the packs: each finished pack's results (slot order),
    the packs whose transient did not finish, and (deck, ngspice's complaint)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("tr*.raw"):
        old.unlink()
    deck = run_dir / "deck.sp"
    deck.write_text(_render(job, packs))
    first = packs[0][1][0]
    detail = ""
    try:
        text = run_ngspice(deck, point=name(first), timeout_s=3600)
        if "wacor-batch-done" not in text:
            raise SpiceError(deck, name(first), "the batch did not finish")
    except SpiceError as exc:
        # ngspice goes on after a failed `tran` in a .control block: the packs whose
        # waveform is complete are kept (their echo checked), the others are named
        detail = str(exc).split(": ", 2)[-1]
        log = run_dir / "deck.out.txt"
        text = log.read_text(errors="replace") if log.is_file() else ""
    nodes = _nodes(job)
    got, failed = {}, []
    for m, pack in packs:
        raw = run_dir / f"tr{m}.raw"
        w = complete_wave(raw, max(tr.tstop_s for tr in pack))
        if w is None:
            failed.append(m)
            continue
        check_applied(job, text, [(m, pack)], deck, name)
        got[m] = [measure_trial(tr, instance_wave(w, job, s, tr.tstop_s), job.th, nodes, job,
                                deck, f"{name(tr)} (transient {m}, instance {s})")
                  for s, tr in enumerate(pack)]
        raw.unlink()      # measured: the waveform is not kept
    if detail and not failed:
        raise SpiceError(deck, name(first), detail)
    return got, failed, (deck, detail or "no complete waveform")
