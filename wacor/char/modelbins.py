"""Which device sizes a legacy (pm3) model card has no bin for.

The kit's legacy cards (``libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{nfet_01v8,
pfet_01v8_hvt}.pm3.spice``, which `wacor.stats.models.build_model_deck` copies into
Wacor's two-device deck) are micro-binned: each ``.model <base>.<n>`` covers a small
box of L and W (``lmin lmax wmin wmax``, in metres). An instance whose size no bin of
its device covers stops ngspice ("could not find a valid modelname"); `uncovered`
names such devices before a simulation does.

How ngspice 45 picks a bin (inpgmod.c ``INPgetModBin``/``in_range``), measured on
this machine with Wacor's deck:
* sizes are scaled first: the decks' ``.option scale=1.0u`` makes ``w=0.75`` 0.75e-6 m
  (`SCALE_M`); W is divided by nf only under ``wnflag``, which these decks never set
  (and the cells' devices have nf = 1);
* a value is inside [min, max] when min < x < max or within `EDGE_TOL_M` (1e-9,
  absolute, in metres) of either edge: both edges count, and so does 1 nm beyond one.
  So not the textbook half-open rule lmin <= L < lmax: nfet_01v8's bin W 0.359..0.361
  um at L 0.149..0.151 um accepts W = 0.3581 and 0.3619 and refuses 0.3579 and 0.3621
  (tests/test_hdll_netlists.py runs these in ngspice).

A device's bins are found through the card's subckts: ``sky130_fd_pr__nfet_01v8``
instantiates the model ``sky130_fd_pr__nfet_01v8__model`` (its bins ``...__model.0``,
``.1``, ...), ``sky130_fd_pr__special_nfet_01v8`` wraps ``sky130_fd_pr__nfet_01v8``.

A size no bin covers (hdll sdfxtp_1's PMOS W = 0.75, L = 0.18 um) is given a named
bin: `substitute_bin` picks, among the device's bins whose L box covers L, the one
whose W box is nearest W (tie: the wider W; no bin at that L: BinCoverError, never a
bin at another L), and `cover_deck` writes a copy of the model deck with a copy of
that bin right after it, named <base>.<next number>, its box L, W +- 1 nm (its other
parameters, the statistical and fit hooks included, as they stand, so each corner
deck's shifts reach it). Each substitution is returned as a `Substitution` record for
the caller to log and report; wacor.char.bincheck measures what it moves.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from wacor.core.errors import BadInput

SCALE_M = 1e-6        # .option scale=1.0u in every Wacor model deck
EDGE_TOL_M = 1e-9     # ngspice's is_equal() on a bin edge, absolute, metres
_BIN_KEYS = ("lmin", "lmax", "wmin", "wmax")
_MODEL = re.compile(r"^\.model\s+(\S+)\s+\S+", re.I)


@dataclass(frozen=True)
class Bin:
    model: str            # e.g. sky130_fd_pr__nfet_01v8__model.52
    lmin: float           # metres
    lmax: float
    wmin: float
    wmax: float

    def covers(self, w_m: float, l_m: float) -> bool:
        return _in_range(l_m, self.lmin, self.lmax) and _in_range(w_m, self.wmin, self.wmax)


def _in_range(x: float, lo: float, hi: float) -> bool:
    """ngspice's bin test: lo < x < hi, or within EDGE_TOL_M of an edge."""
    return abs(x - lo) < EDGE_TOL_M or abs(x - hi) < EDGE_TOL_M or lo < x < hi


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _card_text(card_path_or_text: str | Path) -> str:
    if isinstance(card_path_or_text, Path):
        return card_path_or_text.read_text()
    if "\n" not in card_path_or_text:
        try:
            return Path(card_path_or_text).read_text()
        except OSError:
            raise ValueError(f"no card file {card_path_or_text[:200]!r}") from None
    return card_path_or_text


def read_bins(text: str) -> dict[str, list[Bin]]:
    """Every binned `.model <base>.<n>` of a card, by base name (lower case)."""
    bins: dict[str, list[Bin]] = {}
    for line in _logical_lines(text):
        m = _MODEL.match(line)
        if not m:
            continue
        name = m.group(1).lower()
        base, dot, n = name.rpartition(".")
        if not dot or not n.isdigit():
            continue
        values = {}
        for key in _BIN_KEYS:
            v = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", line, re.I)
            if v is None:
                raise ValueError(f"model {name}: no plain {key} (binned cards need all four)")
            values[key] = float(v.group(1))
        bins.setdefault(base, []).append(Bin(name, **values))
    return bins


def device_bases(text: str) -> dict[str, str]:
    """Each device subckt of a card -> the model base its MOS instance uses, through
    any wrapper subckts (special_nfet_01v8 -> nfet_01v8 -> nfet_01v8__model)."""
    inner: dict[str, str] = {}          # subckt -> ('m' model | 'x' subckt) it uses
    kind: dict[str, str] = {}
    cur = None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            cur = low.split()[1]
        elif low.startswith(".ends"):
            cur = None
        elif cur and low[0] in "mx" and cur not in inner:
            tokens = low.split()
            if len(tokens) > 5:           # name d g s b <model|subckt>
                inner[cur], kind[cur] = tokens[5], low[0]
    out = {}
    for name in inner:
        target, seen = name, set()
        while kind.get(target) == "x" and target not in seen:
            seen.add(target)
            target = inner[target]
        if kind.get(target) == "m":
            out[name] = inner[target]
    return out


def _size(device) -> tuple[str, float, float]:
    if isinstance(device, tuple):
        model, w_um, l_um = device
    else:
        model, w_um, l_um = device.model, device.w_um, device.l_um
    return model, float(w_um), float(l_um)


def covering_bins(text: str, devices) -> dict[tuple[str, float, float], list[Bin]]:
    """Each (model, W um, L um) of `devices` -> the bins of the card text that cover it
    (ngspice's rule, Bin.covers), in the card's order. A device the card does not
    define is a ValueError naming it."""
    bins, bases = read_bins(text), device_bases(text)
    out: dict[tuple[str, float, float], list[Bin]] = {}
    for dev in devices:
        model, w_um, l_um = _size(dev)
        base = bases.get(model.lower())
        if base is None or base not in bins:
            raise ValueError(f"device {model} is not defined (with binned models) in the "
                             f"card given; it defines {sorted(bases)}")
        w_m, l_m = w_um * SCALE_M, l_um * SCALE_M
        out[(model, w_um, l_um)] = [b for b in bins[base] if b.covers(w_m, l_m)]
    return out


def uncovered(card_path_or_text: str | Path, devices) -> list[tuple[str, float, float]]:
    """Every (model, W um, L um) among `devices` that no bin of the card covers, sorted
    and once each. `devices`: Device records (model, w_um, l_um) or such tuples; the
    card: a pm3 card (path or text), several cards' text, or Wacor's model deck. A
    device the card does not define is a ValueError naming it."""
    cover = covering_bins(_card_text(card_path_or_text), devices)
    return sorted(size for size, hit in cover.items() if not hit)


def kit_cards_text(kit) -> str:
    """The kit's two legacy cards (nfet_01v8, pfet_01v8_hvt) as one text."""
    from wacor.core.kit import DEVICE_TYPES
    paths = [kit.pm3_card(t) for t in DEVICE_TYPES]
    kit.require(*paths)
    return "\n".join(p.read_text() for p in paths)


# ====================================================================== substitution
# A device no bin covers (sdfxtp_1's PMOS W = 0.75, L = 0.18 um) is simulated through a
# named copy of the nearest bin at its L, its box narrowed to that one size: a reported
# substitution (records below, measured by wacor.char.bincheck), never a silent one.
BOX_HALF_NM = 1.0     # the copy's box: the device's L and W +- 1 nm (ngspice: +- 2 nm)


class BinCoverError(BadInput, ValueError):
    """A device size has no bin to copy (no bin of its card at its L), or a deck cannot
    be given the copy."""


@dataclass(frozen=True)
class Substitution:
    model: str                                   # device subckt, e.g. ..._pfet_01v8_hvt
    w_um: float
    l_um: float
    copied: str                                  # the bin copied, e.g. ...__model.63
    copied_box_um: tuple[float, float, float, float]   # its lmin, lmax, wmin, wmax
    new_bin: str                                 # the copy's name, e.g. ...__model.68

    def note(self) -> str:
        lo_l, hi_l, lo_w, hi_w = self.copied_box_um
        return (f"{self.model} W={self.w_um:g} L={self.l_um:g} um: no bin in the kit's "
                f"card; simulated through {self.new_bin}, a copy of {self.copied} "
                f"(L {lo_l:g}..{hi_l:g}, W {lo_w:g}..{hi_w:g} um) with its box narrowed "
                f"to W, L +- {BOX_HALF_NM:g} nm")


def _box_um(b: Bin) -> tuple[float, float, float, float]:
    return tuple(round(x / SCALE_M, 6) for x in (b.lmin, b.lmax, b.wmin, b.wmax))


def _w_distance_m(b: Bin, w_m: float) -> float:
    """Rounded to 1e-15 m, so that equal distances compare equal (the tie rule)."""
    return round(max(b.wmin - w_m, w_m - b.wmax, 0.0), 15)


def _bin_number(b: Bin) -> int:
    return int(b.model.rpartition(".")[2])


def _bins_at(text: str, model: str, w_um: float, l_um: float) -> list[Bin]:
    """The bins of `model`'s card whose L box covers l_um (ngspice's test), none of them
    covering w_um (else the device needs no copy): a BinCoverError when there is none."""
    bins, bases = read_bins(text), device_bases(text)
    base = bases.get(model.lower())
    if base is None or base not in bins:
        raise BinCoverError(f"device {model} is not defined (with binned models) in the "
                            f"card given; it defines {sorted(bases)}")
    l_m, w_m = l_um * SCALE_M, w_um * SCALE_M
    at_l = [b for b in bins[base] if _in_range(l_m, b.lmin, b.lmax)]
    if not at_l:
        raise BinCoverError(
            f"{model} W={w_um:g} L={l_um:g} um: no bin of {base} has an L box covering "
            f"L={l_um:g} um, so no bin at that L to copy (a bin at another L is never "
            f"substituted); give the device a size the kit's card bins")
    if any(b.covers(w_m, l_m) for b in at_l):
        raise BinCoverError(f"{model} W={w_um:g} L={l_um:g} um is covered by a bin of "
                            f"{base}: nothing to substitute")
    return at_l


def neighbour_bins(card_path_or_text: str | Path, model: str, w_um: float, l_um: float
                   ) -> tuple[Bin | None, Bin | None]:
    """The nearest bin below W and the nearest above W among the bins whose L box covers
    L (distance from W to the W box; equal distance: the narrower L box, then the lower
    bin number). Either may be None (W beyond every box at that L)."""
    at_l = _bins_at(_card_text(card_path_or_text), model, w_um, l_um)
    w_m = w_um * SCALE_M
    key = lambda b: (_w_distance_m(b, w_m), b.lmax - b.lmin, _bin_number(b))
    below = sorted((b for b in at_l if b.wmax < w_m), key=key)
    above = sorted((b for b in at_l if b.wmin > w_m), key=key)
    return (below[0] if below else None), (above[0] if above else None)


def substitute_bin(card_path_or_text: str | Path, model: str, w_um: float, l_um: float
                   ) -> Bin:
    """The rule: of the bins of the device whose L box covers L, the one whose W box is
    nearest W (distance to the box); a tie goes to the wider W. No bin at that L: a
    BinCoverError (never a bin at another L)."""
    below, above = neighbour_bins(card_path_or_text, model, w_um, l_um)
    w_m = w_um * SCALE_M
    if below is None or (above is not None
                         and _w_distance_m(above, w_m) <= _w_distance_m(below, w_m)):
        return above
    return below


def _nm_text(x_um: float, delta_nm: float) -> str:
    """A bin edge in metres as exact decimal text: the size in nm +- delta, e.g. 179e-09."""
    return f"{round(x_um * 1000.0 + delta_nm, 6):.10g}e-09"


def _block_span(lines: list[str], name: str) -> tuple[int, int]:
    """First and last line index of `.model <name>`: its continuation lines and the
    comments among and after them, up to the next statement."""
    pat = re.compile(r"^\s*\.model\s+" + re.escape(name) + r"\s", re.I)
    start = next((i for i, l in enumerate(lines) if pat.match(l)), None)
    if start is None:
        raise BinCoverError(f"no .model {name} in the deck")
    end = start
    for i in range(start + 1, len(lines)):
        s = lines[i].strip()
        if s.startswith(("+", "*")):
            end = i
        elif s:
            break
    return start, end


def _bin_copy(block: list[str], old: str, new: str, w_um: float, l_um: float,
              note: str) -> list[str]:
    """The copy of a bin's lines: renamed, its four box edges around W and L only."""
    edges = {"lmin": _nm_text(l_um, -BOX_HALF_NM), "lmax": _nm_text(l_um, BOX_HALF_NM),
             "wmin": _nm_text(w_um, -BOX_HALF_NM), "wmax": _nm_text(w_um, BOX_HALF_NM)}
    out, done = [f"* wacor bin substitution: {note}\n"], set()
    for k, line in enumerate(block):
        if k == 0:
            line = re.sub(r"(\.model\s+)" + re.escape(old) + r"(\s)",
                          lambda m: m.group(1) + new + m.group(2), line, count=1, flags=re.I)
        if line.lstrip().startswith("+"):
            for key, val in edges.items():
                line, n = re.subn(rf"\b{key}\s*=\s*[-+0-9.eE]+", f"{key} = {val}", line,
                                  flags=re.I)
                if n:
                    done.add(key)
        out.append(line)
    if done != set(edges):
        raise BinCoverError(f"bin {old}: box edges {sorted(set(edges) - done)} not found "
                            f"on its continuation lines")
    return out


def copy_bins(text: str, plans: list[tuple[str, float, float, Bin]]
              ) -> tuple[str, list[Substitution]]:
    """`text` with, for each (model, W um, L um, bin) of `plans`, a copy of `bin` right
    after it (inside the same subckt) named <base>.<next free number>, its box W, L
    +- BOX_HALF_NM. Sizes sharing a bin base and size share one copy. Deterministic."""
    lines = text.splitlines(keepends=True)
    if lines and not lines[-1].endswith("\n"):
        lines[-1] += "\n"
    next_n: dict[str, int] = {}
    for base, bl in read_bins(text).items():
        next_n[base] = max(_bin_number(b) for b in bl) + 1
    inserts: dict[int, list[str]] = {}
    made: dict[tuple[str, float, float], str] = {}
    subs = []
    for model, w_um, l_um, b in sorted(plans, key=lambda p: (p[0], p[1], p[2], p[3].model)):
        base = b.model.rpartition(".")[0]
        key = (base, w_um, l_um)
        fresh = key not in made
        if fresh:
            made[key] = f"{base}.{next_n[base]}"
            next_n[base] += 1
        sub = Substitution(model, w_um, l_um, b.model, _box_um(b), made[key])
        if fresh:
            start, end = _block_span(lines, b.model)
            inserts.setdefault(end, []).extend(
                _bin_copy(lines[start:end + 1], b.model, made[key], w_um, l_um, sub.note()))
        subs.append(sub)
    out = []
    for i, line in enumerate(lines):
        out.append(line)
        out += inserts.get(i, [])
    return "".join(out), subs


def _write_if_changed(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)


def cover_deck(deck: Path, devices, out_path: Path) -> tuple[Path, list[Substitution]]:
    """A model deck that covers every device of `devices` (Device records or
    (model, w_um, l_um)): `deck` itself when it covers them all (nothing written), else
    a copy at out_path with one substituted bin per uncovered size (`substitute_bin`,
    `copy_bins`), checked with `uncovered`. Returns the deck to use and the records."""
    deck, out_path = Path(deck), Path(out_path)
    try:
        text = deck.read_text()
    except OSError as exc:
        raise BinCoverError(f"model deck {deck} cannot be read ({exc})") from None
    missing = uncovered(text, devices)
    if not missing:
        return deck, []
    if out_path.resolve() == deck.resolve():
        raise BinCoverError(f"the covered deck would overwrite {deck}; give another path")
    plans = [(m, w, l_, substitute_bin(text, m, w, l_)) for m, w, l_ in missing]
    new_text, subs = copy_bins(text, plans)
    left = uncovered(new_text, devices)
    if left:
        raise BinCoverError(f"{deck}: the substituted bins still leave {left} uncovered")
    _write_if_changed(out_path, new_text)
    return out_path, subs
