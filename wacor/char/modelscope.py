"""A legacy model deck cut to the bins a job's devices use, for faster loading.

Wacor's two-device deck (`wacor.stats.models.build_model_deck`) carries every micro-bin
of the kit's legacy nfet_01v8 and pfet_01v8_hvt cards (131 `.model` blocks) and the
2,900 top-level `.param`s their expressions read. ngspice parses all of it in every
run: about 0.5 s of a one-edge reference run's 0.95 s on this machine, measured with the
CI job's tt deck (`ngspice -b` of a deck with the include and an .op only: 0.52 s).
The cells of a library use a handful of sizes (hd's seven cells: eight), so a deck
holding only the bins that cover them, and the parameters that the kept text reads,
loads in 0.02 s (the same .op deck on sign-off's cut tt deck of CI's job).

What is kept, in the original order (so ngspice's choice among overlapping bins, the
first in the list that covers a size, is the same):
* every line that is not a `.model <base>.<n>` bin block or a removable `.param`;
* every bin that covers some device of `devices` by ngspice's rule
  (`wacor.char.modelbins.Bin.covers`, both edges within 1 nm);
* every top-level single-assignment `.param` whose name the kept text reads, directly
  or through another kept `.param` (a line with several assignments, one continued
  with '+', or one inside a `.subckt` is always kept).

A device of `devices` that no bin covers is a BinCoverError (cover it first:
`modelbins.cover_deck`). A device outside `devices` that the deck later meets finds no
bin and stops ngspice ("could not find a valid modelname"): the scoped deck is for the
devices named, nothing else. The results are the full deck's: the same bins and the
same parameter values (tests/test_modelscope.py compares ngspice's measurements).
"""
from __future__ import annotations

import re
from pathlib import Path

from wacor.char.modelbins import BinCoverError, _size, covering_bins, read_bins, uncovered

_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\{[^{}]*\}|[-+0-9.eE]+)\s*$", re.I)
_IDENT = re.compile(r"[a-z_]\w*")
_MODEL = re.compile(r"^\s*\.model\s+(\S+)\s", re.I)


def _kept_bins(text: str, devices) -> set[str]:
    try:
        cover = covering_bins(text, devices)
    except ValueError as exc:
        raise BinCoverError(str(exc).replace("card given", "deck")) from None
    keep: set[str] = set()
    for (model, w_um, l_um), hit in cover.items():
        if not hit:
            raise BinCoverError(f"no bin covers {model} W {w_um:g} um L {l_um:g} um; "
                                f"cover it first (wacor.char.modelbins.cover_deck)")
        keep.update(b.model for b in hit)
    return keep


def _model_spans(lines: list[str]) -> dict[str, tuple[int, int]]:
    """Model name (lower case) -> first and last line of its block: the `.model` line,
    its continuation lines and the comments among and after them (modelbins'
    block rule, in one pass)."""
    out: dict[str, tuple[int, int]] = {}
    cur, start = None, 0
    for i, raw in enumerate(lines):
        s = raw.strip()
        if cur is not None:
            if s.startswith(("+", "*")):
                out[cur] = (start, i)
                continue
            if s:
                cur = None
        m = _MODEL.match(raw)
        if m:
            cur, start = m.group(1).lower(), i
            out[cur] = (i, i)
    return out


def _removable_params(lines: list[str]) -> dict[int, str]:
    """Line index -> name of each top-level single-assignment `.param` not continued."""
    out: dict[int, str] = {}
    depth = 0
    for i, raw in enumerate(lines):
        s = raw.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth = max(0, depth - 1)
        elif depth == 0 and low.startswith(".param"):
            m = _PARAM.match(s)
            nxt = next((l.strip() for l in lines[i + 1:] if l.strip()), "")
            if m and not nxt.startswith("+"):
                out[i] = m.group(1).lower()
    return out


def scope_text(text: str, devices) -> str:
    """The deck text cut to `devices` (module doc); BinCoverError as described there."""
    devices = list(devices)
    if not devices:
        raise BinCoverError("no devices to scope the model deck to")
    keep = _kept_bins(text, devices)
    lines = text.splitlines(keepends=True)
    stripped = [l.rstrip("\n") for l in lines]
    drop: set[int] = set()
    spans = _model_spans(stripped)
    for base_bins in read_bins(text).values():
        for b in base_bins:
            if b.model not in keep:
                start, end = spans[b.model]
                drop.update(range(start, end + 1))
    params = {i: n for i, n in _removable_params(stripped).items() if i not in drop}
    by_name = {n: i for i, n in params.items()}
    body = "".join(lines[i] for i in range(len(lines)) if i not in drop and i not in params)
    need = set(_IDENT.findall(body.lower())) & set(by_name)
    todo = list(need)
    while todo:       # parameters read by kept parameters
        expr = stripped[by_name[todo.pop()]].split("=", 1)[1].lower()
        for name in set(_IDENT.findall(expr)) & set(by_name):
            if name not in need:
                need.add(name)
                todo.append(name)
    drop.update(i for i, n in params.items() if n not in need)
    out = "".join(l for i, l in enumerate(lines) if i not in drop)
    left = uncovered(out, devices)
    if left:
        raise BinCoverError(f"the scoped deck leaves {left} uncovered")
    return out


def scope_deck(deck: Path, devices, out_path: Path) -> Path:
    """scope_text of the file `deck`, written to out_path (only when its bytes change:
    a resumed run's cache keys stay); returns out_path. BinCoverError when the deck
    cannot be read or out_path is the deck itself."""
    deck, out_path = Path(deck), Path(out_path)
    if out_path.resolve() == deck.resolve():
        raise BinCoverError(f"the scoped deck would overwrite {deck}; give another path")
    try:
        text = deck.read_text()
    except OSError as exc:
        raise BinCoverError(f"model deck {deck} cannot be read ({exc})") from None
    new = f"* {deck.name} cut to the bins of {len(set(map(_size, devices)))} device " \
          f"sizes (wacor.char.modelscope)\n" + scope_text(text, devices)
    if not out_path.is_file() or out_path.read_text() != new:
        out_path.parent.mkdir(parents=True, exist_ok=True)
        tmp = out_path.with_suffix(out_path.suffix + ".tmp")
        tmp.write_text(new)
        tmp.replace(out_path)
    return out_path
