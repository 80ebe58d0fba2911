"""The two netlist kinds of a kit cell, written into a run folder.

* ``extracted``: the cell's layout extracted with Magic in batch, capacitance only
  (``ext2spice cthresh 0``: every coupling capacitor, device ad/as/pd/ps). The Tcl
  script is the template ``wacor/magic/extract.tcl``.
* ``plain``: the cell's ``.subckt`` block of the kit's plain netlist (no ad/as/pd/ps,
  no wiring capacitance; kit-facts), written to the run folder as it stands (hd); for a
  library whose kit netlist is a CDL (hdll), the cell converted by `wacor.char.cdl`
  (X lines with the decks' device names, one instance per m, w/l only, narrow devices
  named special_ by the kit's rule, each such device listed in the file).

hdll has no Magic layouts, only the library's GDS: Magic reads the GDS, then the CDL
(``readspice``, which sets each cell's ports in the CDL's order), then loads the cell
(`_load_commands`; measured: the CDL read before the GDS leaves the ports in an arbitrary
order, mux2_1 even without its port A0; read after ``load``, another cell is written).

Both use the kit's size convention (``.option scale=1.0u`` in the model decks: the
plain file's ``w=650000u`` and Magic's ``w=0.65`` both mean 0.65 um). Both files
carry a ``.subckt`` with the kit's port order; an extracted cell whose port order
differs is wrapped. The extracted devices are checked against the plain netlist:
same count, same models (a ``special_`` variant counts as its base device), same
W/L multiset, same gate nets for gates on ports. Any difference is an ExtractError.

Magic writes the same coupling capacitors in another order on each extraction (and
ngspice sums them in the order given, so delays moved in their last digits): the
extracted netlist is written with its capacitors in a canonical order
(`canonical_body`), so two extractions give byte-identical files.

Nothing is copied into the repository: all output goes to ``out_dir``. Results are
cached per folder (a second call reuses the files after re-checking them).
"""
from __future__ import annotations

import json
import os
import re
import threading
from collections import Counter
from dataclasses import asdict, dataclass, field
from pathlib import Path
from string import Template

from wacor.core.kit import Kit, NoKit
from wacor.core.tool import run_logged
from wacor.core.errors import ToolFailure

MAGIC_DIR = Path(__file__).resolve().parent / "magic"
KINDS = ("extracted", "plain")
# version of the text written from Magic's netlist; part of the cache stamp, so a file
# written by an older post-processing is extracted again (2: capacitors in canonical order)
NETLIST_FORM = 3   # 3: Magic's "**FLOATING" tails dropped

# device subckts the model decks define (wacor.models and the combined-tt deck)
KNOWN_MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
)


class ExtractError(ToolFailure, RuntimeError):
    """Extraction failed, or its netlist disagrees with the kit's plain netlist."""


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    params: dict[str, str] = field(default_factory=dict)

    @property
    def base_model(self) -> str:
        """nfet_01v8 for special_nfet_01v8 (same card, a narrower-W wrapper)."""
        return self.model.replace("__special_", "__")


@dataclass
class CellNetlist:
    cell: str                 # full cell name, e.g. sky130_fd_sc_hd__nand3_1
    kind: str                 # extracted | plain
    path: Path                # the file to .include
    subckt: str               # the subckt to instantiate (kit port order)
    ports: list[str]          # kit port order
    devices: list[Device]


# --------------------------------------------------------------------- parsing
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix ('650000u' -> 0.65)."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    val = float(m.group(1))
    if m.group(2):
        val *= _SUFFIX[m.group(2).lower()]
    return val


_TAIL_COMMENT = re.compile(r"\s+\*\*.*$")


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        # Magic ends a substrate capacitor's line with "**FLOATING"; ngspice 45 reads
        # that as a parameter ("unknown parameter (*)"), so such a tail is dropped
        line = _TAIL_COMMENT.sub("", raw.rstrip()) if not raw.lstrip().startswith("*") \
            else raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[str]          # body lines (logical), without .subckt/.ends


def parse_subckts(text: str) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _logical_lines(text):
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            parts = s.split()
            ports = [p for p in parts[2:] if "=" not in p]
            cur = Subckt(name=parts[1], ports=ports, lines=[])
        elif low.startswith(".ends"):
            if cur is not None:
                subs[cur.name] = cur
            cur = None
        elif cur is not None and s and not s.startswith("*"):
            cur.lines.append(s)
    return subs


def devices_of(sub: Subckt, scale_um: float = 1e-6) -> list[Device]:
    """Transistors of a subckt (X or M lines with a known model)."""
    out = []
    for s in sub.lines:
        if s[0].lower() not in "xm":
            continue
        parts = s.split()
        pos = [p for p in parts[1:] if "=" not in p]
        params = dict(p.split("=", 1) for p in parts[1:] if "=" in p)
        if len(pos) < 5:
            raise ExtractError(f"{sub.name}: cannot read device line {s!r}")
        d, g, src, b, model = pos[:5]
        if model not in KNOWN_MODELS:
            raise ExtractError(f"{sub.name}: device {parts[0]} uses {model}, not one of "
                               f"{KNOWN_MODELS}")
        try:
            # sizes are in scaled units (.option scale=1.0u): a bare 0.65 is 0.65 um and
            # 650000u is 650000e-6 = 0.65 um as well
            w = spice_number(params["w"])
            l_ = spice_number(params["l"])
        except KeyError:
            raise ExtractError(f"{sub.name}: device {parts[0]} has no w/l") from None
        out.append(Device(parts[0], model, d, g, src, b, w, l_, params))
    return out


# --------------------------------------------------------------------- kit files
def kit_spice_path(kit: Kit, library: str) -> Path:
    """The kit's plain netlist of a library (hd: spice/<lib>.spice; hdll: cdl/<lib>.cdl)."""
    base = kit.std_lib_dir(library)
    for p in (base / "spice" / f"{library}.spice", base / "cdl" / f"{library}.cdl"):
        if p.exists():
            return p
    raise NoKit(f"no plain netlist for {library} under {base}")


_KIT_TEXT: dict[Path, dict[str, Subckt]] = {}


def kit_cell(kit: Kit, library: str, cell: str) -> tuple[Subckt, list]:
    """The kit's subckt of `cell` in plain form, and the devices renamed on the way
    (`wacor.char.cdl.Rename`; a CDL only, hd's spice netlist is taken as it stands)."""
    path = kit_spice_path(kit, library)
    with _LOCK:
        if path not in _KIT_TEXT:
            _KIT_TEXT[path] = parse_subckts(path.read_text())
    try:
        sub = _KIT_TEXT[path][cell]
    except KeyError:
        raise NoKit(f"{cell} is not in {path}") from None
    if path.suffix.lower() == ".cdl":
        from wacor.char.cdl import plain_from_cdl   # cdl imports this module
        return plain_from_cdl(sub)
    return sub, []


def kit_subckt(kit: Kit, library: str, cell: str) -> Subckt:
    return kit_cell(kit, library, cell)[0]


def layout_source(kit: Kit, library: str, cell: str) -> tuple[str, Path]:
    """('mag', path) when the kit ships Magic layouts for the library, else ('gds', path)."""
    base = kit.std_lib_dir(library)
    mag = base / "mag" / f"{cell}.mag"
    if mag.exists():
        return "mag", mag
    gds = base / "gds" / f"{library}.gds"
    if gds.exists():
        return "gds", gds
    raise NoKit(f"no layout for {cell} under {base}")


# --------------------------------------------------------------------- rendering
def render_tcl(template_name: str = "extract.tcl", **values) -> str:
    """Fill wacor/magic/<template_name> (string.Template); a missing value is an error."""
    text = (MAGIC_DIR / template_name).read_text()
    try:
        return Template(text).substitute(**{k: str(v) for k, v in values.items()})
    except KeyError as exc:
        raise ValueError(f"Tcl template {template_name}: no value for {exc}") from None


def _load_commands(kind: str, src: Path, cell: str, cdl: Path | None) -> str:
    if kind == "mag":
        return f"load {src}"
    # GDS (hdll): the library's GDS, then the CDL, then the cell. Measured on all seven
    # hdll cells: so, Magic's ports come out in the CDL's order; the CDL read before the
    # GDS leaves them arbitrary (mux2_1 loses A0); read after `load`, another cell
    # (xor3_4) is written
    lines = ["gds readonly true", "gds rescale false", f"gds read {src}"]
    if cdl is not None:
        lines.append(f"readspice {cdl}")
    lines.append(f"load {cell}")
    return "\n".join(lines)


# --------------------------------------------------------------------- the two kinds
def _source_stamp(*paths: Path) -> list[list]:
    return [[str(p), p.stat().st_size, int(p.stat().st_mtime)] for p in paths]


def plain_netlist(kit: Kit, library: str, cell: str, out_dir: Path) -> CellNetlist:
    """The kit's plain subckt of `cell`, written to out_dir/<cell>.plain.sp."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    sub, renames = kit_cell(kit, library, cell)
    path = out_dir / f"{cell}.plain.sp"
    source = kit_spice_path(kit, library)
    if source.suffix.lower() == ".cdl":
        from wacor.char.cdl import rename_notes
        head = (f"* {cell}: the kit's CDL ({source.name}) as a plain netlist (wacor.char.cdl: "
                f"one X line per m, w/l only, in um under .option scale=1.0u), written by "
                f"wacor.char.extract into the run folder\n"
                + "".join(n + "\n" for n in rename_notes(renames)))
    else:
        head = (f"* {cell}: the kit's plain netlist ({source.name}), "
                f"written by wacor.char.extract into the run folder\n")
    text = (head + f".subckt {sub.name} {' '.join(sub.ports)}\n" + "\n".join(sub.lines)
            + "\n.ends\n")
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    devs = devices_of(sub)
    if not devs:
        raise ExtractError(f"{cell}: the kit's plain netlist holds no transistor")
    return CellNetlist(cell=cell, kind="plain", path=path, subckt=sub.name,
                       ports=list(sub.ports), devices=devs)


def run_magic(kit: Kit, script: Path, timeout_s: float = 300.0) -> str:
    rc = kit.magicrc
    kit.require(rc)
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent))
    try:
        run = run_logged(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                         script.parent, "magic.log", env=env, timeout_s=timeout_s)
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH") from None
    if run.timed_out:
        raise ExtractError(f"magic hung on {script}: {run.hang_detail()}")
    out = run.text
    if run.returncode != 0 or "wacor-extract-done" not in out:
        raise ExtractError(f"magic failed on {script} (exit {run.returncode}): {run.tail()}")
    return out


def extract_cell(kit: Kit, library: str, cell: str, out_dir: Path) -> CellNetlist:
    """Extract `cell` with Magic into out_dir/<cell>.extracted.sp (cached), checked
    against the kit's plain netlist."""
    out_dir = Path(out_dir).resolve()  # magic runs in its own folder
    out_dir.mkdir(parents=True, exist_ok=True)
    ref = kit_subckt(kit, library, cell)
    src_kind, src = layout_source(kit, library, cell)
    cdl = kit_spice_path(kit, library) if src_kind == "gds" else None
    load = _load_commands(src_kind, src, cell, cdl)
    final = out_dir / f"{cell}.extracted.sp"
    meta_path = out_dir / f"{cell}.extracted.json"
    stamp = _source_stamp(src, kit.magicrc, MAGIC_DIR / "extract.tcl")
    if cdl is not None:   # GDS: the CDL sets the ports, and the order of the reads matters
        stamp += _source_stamp(cdl) + [["load_commands", load], ["capacitor_nodes", "sorted"]]
    stamp += [["netlist_form", NETLIST_FORM]]
    try:   # an unreadable stamp: extracted again
        meta = json.loads(meta_path.read_text()) if meta_path.exists() else None
    except (OSError, ValueError):
        meta = None
    if not (final.exists() and meta and meta.get("sources") == stamp):
        work = out_dir / f"magic_{cell}"
        work.mkdir(parents=True, exist_ok=True)
        raw = work / f"{cell}.spice"
        if raw.exists():
            raw.unlink()
        script = work / "extract.tcl"
        script.write_text(render_tcl(load_commands=load, out_dir=work, out_spice=raw))
        run_magic(kit, script)
        if not raw.exists():
            raise ExtractError(f"magic wrote no netlist for {cell} ({script})")
        subs = parse_subckts(raw.read_text())
        if cell not in subs:
            raise ExtractError(f"{raw}: no .subckt {cell} (found {sorted(subs)})")
        ext = subs[cell]
        if sorted(ext.ports) != sorted(ref.ports):
            raise ExtractError(f"{cell}: extracted ports {ext.ports} differ from the kit's "
                               f"{ref.ports}")
        head = (f"* {cell}: extracted from {src.name} by Magic (capacitance only, "
                f"cthresh 0), written by wacor.char.extract\n")
        final.write_text(head + in_kit_port_order(ext, ref.ports,
                                                     sort_nodes=src_kind == "gds"))
        meta_path.write_text(json.dumps({"sources": stamp, "ports_magic": ext.ports,
                                         "ports_kit": ref.ports}, indent=1) + "\n")
    net = read_netlist(final, cell, "extracted")
    check_devices(net, plain_netlist(kit, library, cell, out_dir))
    return net


def canonical_body(lines: list[str], sort_nodes: bool = False) -> list[str]:
    """Body lines of an extracted subckt with its capacitors in a canonical order.

    Magic writes the same coupling capacitors in another order on each extraction (its
    hash-table walk); from a .mag layout (hd) devices, their order and each capacitor's
    node order and value do not vary. The capacitor lines (C...) are sorted by (node 1,
    node 2, value, rest of the line) and renamed C0, C1, ... in that order, into the
    places capacitors held. Every other line stays as it is, where it is; a capacitor
    keeps its nodes, their order, its value and any parameters as Magic wrote them (only
    its name changes). From a GDS (hdll) Magic also swaps a capacitor's two nodes
    between extractions (measured: hdll nand3_1, 'C A VGND' once, 'C VGND A' the next):
    sort_nodes writes each capacitor's two nodes in sorted order first (the same
    capacitor; hd's files, read from .mag, keep Magic's order and their bytes)."""
    slots, caps = [], []
    for i, line in enumerate(lines):
        if line[:1] not in "Cc":
            continue
        rest = (line.split(None, 1) + [""])[1]       # all but the name, as written
        f = rest.split()
        try:
            value = spice_number(f[2])
        except (IndexError, ValueError):
            raise ExtractError(f"cannot read capacitor line {line!r}") from None
        if sort_nodes and f[1] < f[0]:
            f[0], f[1] = f[1], f[0]
            rest = " ".join(f)
        slots.append(i)
        caps.append(((f[0], f[1], value, rest), rest))
    out = list(lines)
    for k, (i, (_, rest)) in enumerate(zip(slots, sorted(caps))):
        out[i] = f"C{k} {rest}"
    return out


def in_kit_port_order(ext: Subckt, kit_ports: list[str], sort_nodes: bool = False) -> str:
    """The extracted subckt's text with the kit's port order (capacitors in canonical
    order, `canonical_body`): as it is when the orders agree, else renamed
    <cell>__magic inside a wrapper <cell> in the kit's order."""
    if sorted(ext.ports) != sorted(kit_ports):
        raise ExtractError(f"{ext.name}: extracted ports {ext.ports} differ from the kit's "
                           f"{kit_ports}")
    body = "\n".join(canonical_body(ext.lines, sort_nodes))
    if ext.ports == list(kit_ports):
        return f".subckt {ext.name} {' '.join(ext.ports)}\n{body}\n.ends\n"
    core = f"{ext.name}__magic"
    return (f".subckt {core} {' '.join(ext.ports)}\n{body}\n.ends\n"
            f"* wrapper in the kit's port order\n"
            f".subckt {ext.name} {' '.join(kit_ports)}\n"
            f"xcore {' '.join(ext.ports)} {core}\n.ends\n")


def read_netlist(path: Path, cell: str, kind: str) -> CellNetlist:
    """A netlist file holding `.subckt cell` (maybe a wrapper around a core subckt)."""
    subs = parse_subckts(Path(path).read_text())
    if cell not in subs:
        raise ExtractError(f"{path}: no .subckt {cell}")
    top = subs[cell]
    devs = _flat_devices(top, subs)
    return CellNetlist(cell=cell, kind=kind, path=Path(path), subckt=cell,
                       ports=list(top.ports), devices=devs)


def _flat_devices(sub: Subckt, subs: dict[str, Subckt], depth: int = 0) -> list[Device]:
    """Transistors of a subckt, through instances of other subckts of the same file
    (a port-order wrapper)."""
    if depth > 4:
        raise ExtractError(f"{sub.name}: subckts nested too deep")
    inner = [s for s in sub.lines if s[0].lower() == "x"
             and [p for p in s.split()[1:] if "=" not in p][-1] in subs]
    own = Subckt(sub.name, sub.ports, [s for s in sub.lines if s not in inner])
    devs = devices_of(own)
    for line in inner:
        name = [p for p in line.split()[1:] if "=" not in p][-1]
        devs += _flat_devices(subs[name], subs, depth + 1)
    return devs


def _signature(net: CellNetlist) -> Counter:
    ports = set(net.ports)
    return Counter((d.base_model, round(d.w_um, 4), round(d.l_um, 4),
                    d.g if d.g in ports else "*") for d in net.devices)


def check_devices(net: CellNetlist, ref: CellNetlist) -> None:
    """Same count, models, W/L multiset and port gates as the reference netlist."""
    if len(net.devices) != len(ref.devices):
        raise ExtractError(f"{net.cell} ({net.kind}, {net.path}): {len(net.devices)} devices, "
                           f"the kit's netlist has {len(ref.devices)}")
    a, b = _signature(net), _signature(ref)
    if a != b:
        raise ExtractError(f"{net.cell} ({net.kind}): devices differ from the kit's netlist: "
                           f"only here {dict(a - b)}, only in the kit {dict(b - a)}")


_LOCK = threading.RLock()     # callers may share a folder from several threads


def cell_netlist(kit: Kit, library: str, cell: str, kind: str, out_dir: Path) -> CellNetlist:
    """The netlist of one kind for a cell (full name), written into out_dir."""
    with _LOCK:
        if kind == "extracted":
            return extract_cell(kit, library, cell, out_dir)
        if kind == "plain":
            return plain_netlist(kit, library, cell, out_dir)
    raise ValueError(f"unknown netlist kind {kind!r}; known: {KINDS}")


def describe(net: CellNetlist) -> dict:
    d = asdict(net)
    d["path"] = str(net.path)
    return d
