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
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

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


def uncovered(card_path_or_text: str | Path, devices) -> list[tuple[str, float, float]]:
    """Every (model, W um, L um) among `devices` that no bin of the card covers, sorted
    and once each. `devices`: Device records (model, w_um, l_um) or such tuples; the
    card: a pm3 card (path or text), several cards' text, or Wacor's model deck. A
    device the card does not define is a ValueError naming it."""
    text = _card_text(card_path_or_text)
    bins, bases = read_bins(text), device_bases(text)
    out = set()
    for dev in devices:
        model, w_um, l_um = _size(dev)
        base = bases.get(model.lower())
        if base is None or base not in bins:
            raise ValueError(f"device {model} is not defined (with binned models) in the "
                             f"card given; it defines {sorted(bases)}")
        w_m, l_m = w_um * SCALE_M, l_um * SCALE_M
        if not any(b.covers(w_m, l_m) for b in bins[base]):
            out.add((model, w_um, l_um))
    return sorted(out)


def kit_cards_text(kit) -> str:
    """The kit's two legacy cards (nfet_01v8, pfet_01v8_hvt) as one text."""
    from wacor.core.kit import DEVICE_TYPES
    paths = [kit.pm3_card(t) for t in DEVICE_TYPES]
    kit.require(*paths)
    return "\n".join(p.read_text() for p in paths)
