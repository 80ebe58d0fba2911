"""Model decks for the two devices the cells use, in the kit's legacy (pm3) family.

The deck is written into a run folder (never the repo) and holds:
  * the kit's statistical process parameters as plain numbers (one draw per die,
    so every device in a die shares them: ngspice 45 re-draws AGAUSS params at
    every reference, see kit-facts),
  * only the derived `.param`s the two cards need (loads in ~0.2 s instead of
    17-34 s for the whole legacy library),
  * the two generic pm3 cards, with a hook on each of the nine fitted BSIM
    parameters in every bin: `wacor_<dev>_<param>` (additive, or a relative factor
    for u0/a0/pclm), zero by default. `alterparam` + `reset` can then move dies or
    fit shifts inside one ngspice process.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from wacor.core.kit import DEVICE_CELL_NAMES, DEVICE_TYPES, Kit, NMOS, PMOS

NINE_PARAMS = ("vth0", "u0", "a0", "dvt0", "pclm", "lint", "k3", "b0", "wint")
# Relative shifts (value * (1 + s)) for parameters whose scale varies by bin;
# absolute shifts (value + s) for the rest.
RELATIVE_PARAMS = frozenset({"u0", "a0", "pclm"})

_ASSIGN = re.compile(r"^\+?\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$")
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_AGAUSS = re.compile(r"AGAUSS\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)",
                     re.IGNORECASE)
_FUNCS = {"sqrt", "agauss", "gauss", "exp", "log", "abs", "min", "max", "pow", "l", "w", "mult",
          "nf", "e"}


def hook_name(device_type: str, param: str) -> str:
    return f"wacor_{device_type}_{param}"


@dataclass(frozen=True)
class StatParam:
    """One of the kit's statistical process parameters: N(mean, sigma)."""
    name: str
    mean: float
    sigma: float


@dataclass
class ModelDeck:
    """What a deck needs to `.include` and which names it may `alterparam`."""
    path: Path                      # the file to .include
    stat_params: list[StatParam]    # statistical parameters, in draw order
    hooks: list[str] = field(default_factory=list)  # nine-parameter hook names


def _param_assignments(path: Path) -> dict[str, str]:
    """Every `name = value` in the .param blocks of a kit parameter file."""
    out: dict[str, str] = {}
    in_param = False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".param"):
            in_param = True
            line = line[len(".param"):].strip()
            if not line:
                continue
        elif line.startswith("+") and in_param:
            line = line[1:].strip()
        elif line.startswith("."):
            in_param = False
            continue
        else:
            continue
        # a line may hold several `a = x  b = y` pairs (typical.spice does)
        for name, value in _split_pairs(line):
            out[name.lower()] = value
    return out


def _split_pairs(line: str) -> list[tuple[str, str]]:
    if line.count("=") == 1:  # one assignment: the value is the whole rest
        name, value = line.split("=", 1)
        return [(name.strip(), value.strip())]
    pairs = []
    # names are followed by '=', values are quoted, braced or bare tokens
    pos = 0
    pat = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s]+)")
    while pos < len(line):
        m = pat.match(line, pos)
        if not m:
            break
        pairs.append((m.group(1), m.group(2)))
        pos = m.end()
    return pairs


def statistical_params(kit: Kit) -> dict[str, StatParam]:
    """The kit's process-statistical parameters (critical.spice), N(mean, sigma)."""
    out = {}
    for name, value in _param_assignments(kit.ngspice_params / "critical.spice").items():
        m = _AGAUSS.search(value)
        if m:
            mu, alpha, n = (float(g) for g in m.groups())
            out[name] = StatParam(name=name, mean=mu, sigma=alpha / n)
    return out


def _card_text(kit: Kit, device_type: str) -> str:
    path = kit.pm3_card(device_type)
    kit.require(path)
    return path.read_text()


def _hooked_card(text: str, device_type: str) -> str:
    """Add the nine-parameter hooks to every bin of one pm3 card."""
    wanted = set(NINE_PARAMS)
    seen: dict[str, int] = {p: 0 for p in NINE_PARAMS}
    out_lines = []
    for raw in text.splitlines():
        m = re.match(r"^(\+\s*)([A-Za-z0-9_]+)(\s*=\s*)(.+?)\s*$", raw)
        if m and m.group(2).lower() in wanted:
            name = m.group(2).lower()
            value = m.group(4)
            inner = value[1:-1] if value.startswith("{") and value.endswith("}") else value
            hook = hook_name(device_type, name)
            if name in RELATIVE_PARAMS:
                new = f"{{({inner})*(1+{hook})}}"
            else:
                new = f"{{({inner})+{hook}}}"
            out_lines.append(f"{m.group(1)}{name}{m.group(3)}{new}")
            seen[name] += 1
            continue
        out_lines.append(raw)
    missing = [p for p, n in seen.items() if n == 0]
    if missing:
        raise ValueError(f"{DEVICE_CELL_NAMES[device_type]} card has no {missing}")
    nbins = text.count(".model ")
    uneven = {p: n for p, n in seen.items() if n != nbins}
    if uneven:
        raise ValueError(f"{DEVICE_CELL_NAMES[device_type]}: hooks not in every bin: {uneven}")
    return "\n".join(out_lines) + "\n"


def _needed_params(card_texts: list[str], table: dict[str, str],
                   stat_names: set[str]) -> list[str]:
    """Names the cards reference, closed over the kit's parameter table, in
    dependency order (a name comes after everything it uses)."""
    refs: set[str] = set()
    for text in card_texts:
        for expr in re.findall(r"\{([^}]*)\}", text):
            refs.update(x.lower() for x in _IDENT.findall(expr))
    order: list[str] = []
    state: dict[str, int] = {}

    def visit(name: str) -> None:
        if name in stat_names or name in _FUNCS or name not in table:
            return
        if state.get(name) == 2:
            return
        if state.get(name) == 1:
            raise ValueError(f"parameter cycle at {name}")
        state[name] = 1
        for dep in _IDENT.findall(table[name]):
            visit(dep.lower())
        state[name] = 2
        order.append(name)

    for name in sorted(refs):
        visit(name)
    return order


def build_model_deck(kit: Kit, out_dir: Path, stat_values: dict[str, float] | None = None,
                     shifts: dict[str, dict[str, float]] | None = None,
                     name: str = "models.lib.sp") -> ModelDeck:
    """Write the two-device model deck into out_dir.

    stat_values: values for the statistical parameters (default: their means,
    i.e. the centre of the kit's distribution). shifts: {device_type: {param: s}}
    initial values of the nine-parameter hooks (default 0).
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    stats = statistical_params(kit)
    table = dict(_param_assignments(kit.ngspice_params / "invariant.spice"))
    table.update(_param_assignments(kit.ngspice_params / "montecarlo.spice"))
    # the mismatch slopes live in the per-device mismatch corner files
    for dev in DEVICE_TYPES:
        mm = kit.fd_pr_spice / f"{DEVICE_CELL_NAMES[dev]}__mismatch.corner.spice"
        kit.require(mm)
        for line in mm.read_text().splitlines():
            m = re.match(r"^\.param\s+([A-Za-z0-9_]+)\s*=\s*(\S+)", line.strip())
            if m:
                table[m.group(1).lower()] = m.group(2)
    table["mc_mm_switch"] = "0"
    table["mc_pr_switch"] = "0"

    cards = {dev: _hooked_card(_card_text(kit, dev), dev) for dev in DEVICE_TYPES}
    needed = _needed_params(list(cards.values()), table, set(stats))
    used_stats = sorted({x.lower() for n in needed for x in _IDENT.findall(table[n])}
                        & set(stats))
    stat_values = dict(stat_values or {})
    unknown = set(stat_values) - set(stats)
    if unknown:
        raise ValueError(f"unknown statistical parameters: {sorted(unknown)}")
    shifts = shifts or {}

    lines = [f"* wacor model deck: {', '.join(DEVICE_CELL_NAMES.values())} (legacy pm3 family)",
             f"* kit {kit.name}; written by wacor.models, not a kit file",
             ".option scale=1.0u",
             "* statistical process parameters (die-global values)"]
    for s in used_stats:
        lines.append(f".param {s} = {stat_values.get(s, stats[s].mean):.12g}")
    lines.append("* nine-parameter hooks")
    hooks = []
    for dev in DEVICE_TYPES:
        for p in NINE_PARAMS:
            h = hook_name(dev, p)
            hooks.append(h)
            lines.append(f".param {h} = {shifts.get(dev, {}).get(p, 0.0):.12g}")
    lines.append("* derived parameters the two cards use")
    for n in needed:
        v = table[n].strip()
        if v.startswith("'") and v.endswith("'"):
            v = "{" + v[1:-1] + "}"
        lines.append(f".param {n} = {v}")
    text = "\n".join(lines) + "\n"
    for dev in DEVICE_TYPES:
        text += f"\n* ---- {DEVICE_CELL_NAMES[dev]} (kit card, nine hooks added) ----\n"
        text += cards[dev]
    path = out_dir / name
    path.write_text(text)
    return ModelDeck(path=path,
                     stat_params=[stats[s] for s in used_stats],
                     hooks=hooks)
