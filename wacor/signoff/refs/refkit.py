"""The reference's own reading of the kit: trip points from the kit Liberty's header
and each cell's port order from the kit's CDL, by a few lines of its own (not kitlib,
not wacor.char.extract).

* Trip points (`read_trip`): the library-level simple attributes of the kit Liberty
  (the text before its first `cell (`; a gzipped kit Liberty, hdll's `.lib.gz`, is
  read through the gzip module as it streams, nothing written beside the kit),
  read with a regex of their own:
  input/output_threshold_pct_{rise,fall}, slew_lower/upper_threshold_pct_{rise,fall},
  slew_derate_from_library (1.0 when absent), nom_voltage, nom_temperature. Each must
  appear exactly once there (RefError otherwise).
* Port order (`instance_ports`): the cell's `.SUBCKT` line in the kit's CDL (beside the
  Liberty: <lib dir>/cdl/<lib>.cdl), `+` continuations joined. The netlist's own
  `.subckt` line is read the same way; a netlist whose ports differ from the CDL's, as
  a set or in order (SPICE wires by position), is a RefError naming both lists.

`ref_kit(header)` takes the kit Liberty's path (sign-off: owned reading, CDL beside
it) or, for synthetic cases, a record with the trip points (kitlib's LibHeader: its
`attrs`, `vdd_v`, `temp_c`; no CDL, so the netlist's own order is used).
"""
from __future__ import annotations

import gzip
import re
import threading
from dataclasses import dataclass
from pathlib import Path

from wacor.signoff.refs.reffunction import RefError

HEADER_CHUNK = 1 << 18          # the kit header sits in the first few kB of a 13 MB file
GZIP_MAGIC = b"\x1f\x8b"         # a gzipped kit Liberty (hdll: nldm/*.lib.gz)
_EDGES = ("rise", "fall")
_CELL = re.compile(r"\n\s*cell\s*\(")
_LOCK = threading.Lock()
_CACHE: dict[tuple, object] = {}


@dataclass(frozen=True)
class Trip:
    """The kit header's trip points (percent of the supply) and operating point."""
    vdd: float
    temp: float
    in_pct: dict
    out_pct: dict
    lower_pct: dict
    upper_pct: dict
    derate: float


@dataclass(frozen=True)
class RefKit:
    trip: Trip
    cdl: Path | None            # the kit's CDL (None: synthetic cases, netlist order)


def _cached(key: tuple, make):
    with _LOCK:
        if key not in _CACHE:
            _CACHE[key] = make()
        return _CACHE[key]


def _file_key(path: Path) -> tuple:
    st = Path(path).stat()
    return (str(Path(path).resolve()), st.st_mtime_ns, st.st_size)


# ====================================================================== trip points
def _open_text(path: Path):
    """The file as text: through gzip when it starts with gzip's magic bytes (the
    name is not trusted either way), else as it is."""
    with open(path, "rb") as fh:
        gz = fh.read(2) == GZIP_MAGIC
    if gz:
        return gzip.open(path, "rt", encoding="utf-8", errors="replace")
    return open(path, encoding="utf-8", errors="replace")


def _header_text(path: Path) -> str:
    with _open_text(path) as fh:
        text = fh.read(HEADER_CHUNK)
        while not _CELL.search(text):
            more = fh.read(HEADER_CHUNK)
            if not more:
                break
            text += more
    m = _CELL.search(text)
    return text[:m.start()] if m else text


def _attr(text: str, name: str, path: Path, default: str | None = None) -> float:
    hits = re.findall(r"(?:^|[;{\s])" + name + r"\s*:\s*\"?([^\";\s]+)\"?\s*;", text)
    if not hits and default is not None:
        return float(default)
    if len(hits) != 1:
        raise RefError(f"{path}: the header holds {len(hits)} `{name}` attributes, "
                       f"the reference needs exactly one")
    try:
        return float(hits[0])
    except ValueError:
        raise RefError(f"{path}: `{name} : {hits[0]}` is not a number") from None


def read_trip(kit_liberty: Path) -> Trip:
    """The trip points, supply and temperature of a kit Liberty, read from its header."""
    path = Path(kit_liberty)
    if not path.is_file():
        raise RefError(f"no kit Liberty {path}")

    def make() -> Trip:
        text = _header_text(path)

        def pct(stem):
            return {e: _attr(text, f"{stem}_{e}", path) for e in _EDGES}
        return Trip(vdd=_attr(text, "nom_voltage", path),
                    temp=_attr(text, "nom_temperature", path),
                    in_pct=pct("input_threshold_pct"), out_pct=pct("output_threshold_pct"),
                    lower_pct=pct("slew_lower_threshold_pct"),
                    upper_pct=pct("slew_upper_threshold_pct"),
                    derate=_attr(text, "slew_derate_from_library", path, default="1.0"))
    return _cached(("trip",) + _file_key(path), make)


def _trip_of_record(header) -> Trip:
    """A record holding the trip points (kitlib.LibHeader or alike): synthetic cases."""
    a = header.attrs

    def pct(stem):
        return {e: float(a[f"{stem}_{e}"]) for e in _EDGES}
    return Trip(vdd=float(header.vdd_v), temp=float(header.temp_c),
                in_pct=pct("input_threshold_pct"), out_pct=pct("output_threshold_pct"),
                lower_pct=pct("slew_lower_threshold_pct"),
                upper_pct=pct("slew_upper_threshold_pct"),
                derate=float(a.get("slew_derate_from_library", 1.0)))


def cdl_of(kit_liberty: Path) -> Path:
    """The kit's CDL of the library a kit Liberty belongs to: <lib dir>/cdl/<lib>.cdl."""
    lib_dir = Path(kit_liberty).resolve().parent.parent
    return lib_dir / "cdl" / f"{lib_dir.name}.cdl"


def ref_kit(header) -> RefKit:
    """The reference's view of the kit: a kit Liberty path (owned reading, CDL beside
    it), a RefKit as is, or a trip-point record (synthetic cases: no CDL)."""
    if isinstance(header, RefKit):
        return header
    if isinstance(header, Trip):
        return RefKit(header, None)
    if isinstance(header, (str, Path)):
        cdl = cdl_of(header)
        if not cdl.is_file():
            raise RefError(f"no CDL {cdl} beside the kit Liberty {header}")
        return RefKit(read_trip(Path(header)), cdl)
    return RefKit(_trip_of_record(header), None)


# ====================================================================== ports
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
WIDTH_TOL_UM = 1e-6             # total widths agree to float formatting only


def _logical(text: str) -> list[str]:
    """Lines with their `+` continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Every `.subckt` (any case) of a SPICE/CDL text: name -> (ports, body lines)."""
    out: dict[str, tuple[list[str], list[str]]] = {}
    body: list[str] | None = None
    for line in _logical(text):
        words = line.split()
        low = words[0].lower() if words else ""
        if low == ".subckt" and len(words) > 1:
            ports = []
            for w in words[2:]:
                if "=" in w or w.lower().startswith("params:"):
                    break
                ports.append(w)
            body = []
            out[words[1]] = (ports, body)
        elif low.startswith(".ends"):
            body = None
        elif body is not None and words and not low.startswith("*"):
            body.append(line)
    return out


def _value(word: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not m:
        raise ValueError(word)
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def transistor_widths(ports: list[str], body: list[str]) -> dict[tuple, float]:
    """Total transistor width (um, as written under scale 1u) per (nfet|pfet, gate pin
    or 'internal', length): M and X lines whose model names an nfet or a pfet;
    w x m x mult per line."""
    out: dict[tuple, float] = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() not in "mx":
            continue
        pos = [w for w in words[1:] if "=" not in w]
        kind = next((k for k in ("nfet", "pfet") if len(pos) >= 5 and k in pos[4].lower()),
                    None)
        if kind is None:
            continue
        par = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        try:
            w = _value(par["w"]) * _value(par.get("m", "1")) * _value(par.get("mult", "1"))
            key = (kind, pos[1] if pos[1] in ports else "internal", round(_value(par["l"]), 6))
        except (KeyError, ValueError):
            raise RefError(f"cannot read the transistor {line.strip()!r}") from None
        out[key] = out.get(key, 0.0) + w
    return out


def _cdl(cdl: Path) -> dict[str, tuple[list[str], list[str]]]:
    return _cached(("cdl",) + _file_key(cdl), lambda: _subckts(Path(cdl).read_text()))


def cdl_ports(cdl: Path, cell: str) -> list[str]:
    """The cell's port order in the kit's CDL."""
    subs = _cdl(cdl)
    if cell not in subs:
        raise RefError(f"{cdl}: no .SUBCKT {cell}")
    return list(subs[cell][0])


def _netlist(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    subs = _subckts(Path(netlist).read_text())
    if cell not in subs:
        raise RefError(f"{netlist}: no .subckt {cell}")
    return subs[cell]


def _check_widths(netlist: Path, cell: str, cdl: Path, have: dict, want: dict) -> None:
    bad = {k: (have.get(k, 0.0), want.get(k, 0.0)) for k in set(have) | set(want)
           if abs(have.get(k, 0.0) - want.get(k, 0.0)) > WIDTH_TOL_UM}
    if bad:
        shown = "; ".join(f"{kind} gate {g} L {l:g}: netlist W {h:.9g}, CDL W {w:.9g}"
                          for (kind, g, l), (h, w) in sorted(bad.items()))
        raise RefError(f"{cell}: the transistors of {netlist} are not the CDL's "
                       f"({Path(cdl).name}): {shown}")


def instance_ports(netlist: Path, cell: str, cdl: Path | None) -> list[str]:
    """The port order to instantiate `cell` with: the CDL's, after checking that the
    netlist's .subckt has the same ports in the same order and the same transistors
    (total W per device kind, gate pin and L) as the CDL (RefError naming both)."""
    have, body = _netlist(netlist, cell)
    if cdl is None:
        return list(have)
    want = cdl_ports(cdl, cell)
    if set(have) != set(want):
        raise RefError(f"{cell}: netlist {netlist} ports {have} are not the CDL's {want} "
                       f"({Path(cdl).name}): missing {sorted(set(want) - set(have))}, "
                       f"extra {sorted(set(have) - set(want))}")
    if have != want:
        raise RefError(f"{cell}: netlist {netlist} ports {have} are in another order than "
                       f"the CDL's {want} ({Path(cdl).name}); SPICE wires by position")
    _check_widths(netlist, cell, cdl, transistor_widths(have, body),
                  transistor_widths(want, _cdl(cdl)[cell][1]))
    return list(want)
