"""A cell of the kit's CDL (hdll: cdl/sky130_fd_sc_hdll.cdl) as a plain netlist.

The CDL names its transistors bare (``M... d g s b nfet_01v8 m=8 w=0.65 l=0.15 mult=1
sa=.. sb=.. sd=.. topography=normal area=.. perim=..``); Wacor's model decks define
``sky130_fd_pr__<device>`` subckts, and hd's plain netlist (the kit's spice file) holds
X lines with w and l only. `plain_from_cdl` writes a cell in that form, by these rules
(each tested in tests/test_hdll_netlists.py):

* **Names.** A bare device name of `CDL_DEVICES` becomes ``sky130_fd_pr__<name>``. Any
  other device (or element: the CDL's resistors and diodes) is an ExtractError naming
  the cell and the device; no cell Wacor characterises holds one.
* **Narrow devices** (`SPECIAL_BELOW_W_UM`): a transistor narrower than 0.42 um is named
  ``sky130_fd_pr__special_<name>``. This is the kit's own rule: its pm3 cards define the
  special subckts for "standard cell nFET (w < 0.42um)" (and the HVT pFET likewise), its
  hd spice netlist names every device below 0.42 um special and none at or above, and
  Magic extracts hdll's narrow transistors (sdfxtp_1's four NMOS at W = 0.36 um) as
  ``special_nfet_01v8``. So both netlist kinds name each device alike and run on the same
  model decks (the special subckt wraps the same card). Each renamed device is returned
  as a `Rename` and listed in the written file; nothing is substituted silently.
* **m=N** becomes N instances ``X<name>_<i>`` (Magic extracts one device per finger, so
  the device check against the extracted netlist counts alike; inv_8: 2 lines of m=8,
  16 devices). ``mult`` other than 1 is an error (the kit's CDL has mult=1 throughout;
  the pm3 subckts ignore it, so its meaning here would be a guess).
* **Sizes and parameters.** w and l are kept as the CDL writes them, in um: the model
  decks' ``.option scale=1.0u`` reads ``w=0.65`` as 0.65 um, as it reads hd's
  ``w=650000u`` (checked by ngspice in the tests). sa, sb, sd, topography, area and
  perim are dropped: hd's plain netlist carries w and l only.
"""
from __future__ import annotations

from dataclasses import dataclass

from wacor.char.extract import ExtractError, Subckt, spice_number

PR_PREFIX = "sky130_fd_pr__"
# the bare names the CDL uses -> the device subckt the model decks define
CDL_DEVICES = {
    "nfet_01v8": f"{PR_PREFIX}nfet_01v8",
    "pfet_01v8_hvt": f"{PR_PREFIX}pfet_01v8_hvt",
}
# below this width (um) the kit names a standard-cell transistor special_ (pm3 cards'
# comment "special standard cell nFET (w < 0.42um)"; hd's spice netlist; Magic)
SPECIAL_BELOW_W_UM = 0.42
SPECIAL_RULE = f"the kit's rule: W < {SPECIAL_BELOW_W_UM} um is special_"
KEPT_PARAMS = ("w", "l")


@dataclass(frozen=True)
class Rename:
    """One CDL transistor named as its special_ variant, and why."""
    cell: str
    device: str          # the CDL's instance name (e.g. MI652)
    w_um: float
    l_um: float
    from_model: str      # sky130_fd_pr__nfet_01v8
    to_model: str        # sky130_fd_pr__special_nfet_01v8
    rule: str = SPECIAL_RULE


def device_model(bare: str, w_um: float, cell: str = "", device: str = "") -> str:
    """The model-deck device name of a CDL transistor (bare name, width in um)."""
    try:
        model = CDL_DEVICES[bare.lower()]
    except KeyError:
        raise ExtractError(f"{cell}: device {device} uses {bare}, which the model decks do "
                           f"not define (known CDL devices: {sorted(CDL_DEVICES)})") from None
    if w_um < SPECIAL_BELOW_W_UM:
        return model.replace(PR_PREFIX, f"{PR_PREFIX}special_", 1)
    return model


def _m_line(cell: str, line: str) -> tuple[str, list[str], str, dict[str, str]]:
    """(name, [d, g, s, b], bare device, params) of a CDL transistor line."""
    parts = line.split()
    pos = [p for p in parts[1:] if "=" not in p]
    params = {k.lower(): v for k, v in (p.split("=", 1) for p in parts[1:] if "=" in p)}
    if parts[0][0] not in "Mm":
        raise ExtractError(f"{cell}: element {parts[0]} ({line!r}) is not a transistor; "
                           f"the CDL conversion handles transistors only")
    if len(pos) != 5:
        raise ExtractError(f"{cell}: cannot read transistor line {line!r}")
    missing = [k for k in KEPT_PARAMS if k not in params]
    if missing:
        raise ExtractError(f"{cell}: device {parts[0]} has no {missing}")
    return parts[0], pos[:4], pos[4], params


def _count(cell: str, name: str, params: dict[str, str]) -> int:
    """Instances of one CDL line: m; mult must be 1."""
    try:
        m = float(params.get("m", "1"))
        mult = float(params.get("mult", "1"))
    except ValueError:
        raise ExtractError(f"{cell}: device {name}: unreadable m/mult {params}") from None
    if mult != 1:
        raise ExtractError(f"{cell}: device {name} has mult={params['mult']}; only mult=1 "
                           f"(the kit's CDL throughout) is converted")
    if m != int(m) or m < 1:
        raise ExtractError(f"{cell}: device {name} has m={params['m']}, not a count")
    return int(m)


def plain_from_cdl(sub: Subckt) -> tuple[Subckt, list[Rename]]:
    """The CDL cell `sub` as a plain subckt (X lines, deck device names, one instance
    per m, w and l only) and the devices renamed special_ on the way."""
    lines: list[str] = []
    renames: list[Rename] = []
    for line in sub.lines:
        name, nodes, bare, params = _m_line(sub.name, line)
        w_um, l_um = spice_number(params["w"]), spice_number(params["l"])
        model = device_model(bare, w_um, sub.name, name)
        if model != CDL_DEVICES[bare.lower()]:
            renames.append(Rename(sub.name, name, w_um, l_um, CDL_DEVICES[bare.lower()],
                                  model))
        n = _count(sub.name, name, params)
        base = "X" + name[1:]
        for i in range(n):
            inst = f"{base}_{i}" if n > 1 else base
            lines.append(f"{inst} {' '.join(nodes)} {model} w={params['w']} l={params['l']}")
    if not lines:
        raise ExtractError(f"{sub.name}: the kit's CDL holds no transistor for it")
    return Subckt(sub.name, list(sub.ports), lines), renames


def rename_notes(renames: list[Rename]) -> list[str]:
    """Comment lines naming each renamed device (for the written netlist)."""
    return [f"* {r.device}: {r.from_model} W={r.w_um:g} L={r.l_um:g} um named "
            f"{r.to_model} ({r.rule})" for r in renames]
