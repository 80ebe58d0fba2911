"""Model sets the char stage simulates: tt and the ep corners from the fit stage's
model decks, and the kit's combined-family tt reduced to the cells' devices."""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path
from wacor.core import records
from wacor.core.kit import Kit
from wacor.char.common import CharError
from wacor.char.modelbins import Substitution, cover_deck
from wacor.char.modelscope import scope_deck


# ====================================================================== model sets
@dataclass
class ModelSource:
    libcorner: str              # tt, epSS, ..., kit_tt
    include: str                # the deck line that loads the models
    path: Path | None           # the file (for the cache key)
    family: str                 # legacy | combined

    def digest(self) -> str:
        h = hashlib.sha1(self.include.encode())
        if self.path is not None and Path(self.path).exists():
            h.update(Path(self.path).read_bytes())
        return h.hexdigest()


def include_line(models: Path | str) -> str:
    """`.include "path"` for a file; a line that starts with '.' is used as it stands."""
    s = str(models)
    if s.lstrip().startswith("."):
        return s.strip()
    return f'.include "{Path(models).resolve()}"'


def _subckt_block(lines: list[str], name: str) -> str:
    start = next((i for i, l in enumerate(lines)
                  if re.match(r"\.subckt\s+" + re.escape(name) + r"\s", l, re.I)), None)
    if start is None:
        raise RuntimeError(f"no .subckt {name} in the combined models")
    end = next(i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    return "\n".join(lines[start:end + 1])


def build_kit_combined_deck(kit: Kit, out_dir: Path, corner: str = "tt",
                            name: str = "models.sp") -> Path:
    """The kit's combined (continuous) models at `corner`, holding only the devices the
    cells use: nfet_01v8, pfet_01v8_hvt (their subckts taken from models_fet.spice)
    and the special_ variants (the legacy cards the combined lib's corner file loads).
    Kit files are referenced by absolute path or excerpted into out_dir, never copied
    into the repository. Loads in ~0.05 s instead of ~4 s for sky130.lib.spice."""
    cont = kit.root / "libs.tech" / "combined" / "continuous"
    ref = kit.fd_pr_spice
    needed = [cont / f"parameters_fet_{corner}.spice", cont / "parameters_res_nom.spice",
              cont / "parameters_cap_nom.spice", cont / "models_global.spice",
              cont / "models_fet.spice"]
    specials = [ref / f"sky130_fd_pr__special_{d}__{corner}.pm3.spice" for d in
                ("nfet_01v8", "pfet_01v8_hvt")]
    specials += [ref / f"sky130_fd_pr__special_{d}__mismatch.corner.spice" for d in
                 ("nfet_01v8", "pfet_01v8_hvt")]
    kit.require(*needed, *specials)
    fet = (cont / "models_fet.spice").read_text().splitlines()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    text = [f"* kit {kit.name} combined-family models, corner {corner}: only the devices the",
            "* standard cells use. Written by wacor.char into the run folder; not a kit file.",
            ".option scale=1.0u",
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
            "mismatch_factor=1"]
    text += [f'.include "{p}"' for p in needed[:4]]
    for dev in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
        text.append(f"* ---- {dev} (from {cont / 'models_fet.spice'}) ----")
        text.append(_subckt_block(fet, dev))
    text += [f'.include "{p}"' for p in specials]
    path = out_dir / name
    new = "\n".join(text) + "\n"
    if not path.exists() or path.read_text() != new:
        path.write_text(new)
    return path


def libcorners(cfg, run_dir: Path) -> list[str]:
    """`tt`, then `ep<label>` for every corner of cfg.characterise, the labels read from
    run_dir/corners/corners.json (named as wacor.stats.fit names its model folders)."""
    from wacor.stats.fit import libcorner_name

    path = Path(run_dir) / "corners" / "corners.json"
    cs = records.load_stage(path, records.CornerSet, "corners", run_dir)
    by_name = {c.name: c for c in cs.corners}
    missing = [c for c in cfg.characterise if c not in by_name]
    if missing:
        raise CharError(f"corners {missing} asked for by the config are not in {path}")
    out = ["tt"]
    for c in cfg.characterise:
        lc = libcorner_name(by_name[c])
        if lc in out:
            raise CharError(f"corner {c} would be characterised as {lc} twice")
        out.append(lc)
    return out


def model_sources(cfg, run_dir: Path, kit: Kit) -> list[ModelSource]:
    """tt and the ep* corners the config asks for, each from the fit stage's
    run_dir/fit/models/<libcorner>/models.lib.sp (no stand-ins: a missing file is a
    CharError), then kit_tt (the kit's combined-family tt models) when
    cfg.kit_family."""
    run_dir = Path(run_dir)
    fit_dir = run_dir / "fit" / "models"
    srcs: list[ModelSource] = []
    wanted = libcorners(cfg, run_dir)
    missing = [lc for lc in wanted if not (fit_dir / lc / "models.lib.sp").is_file()]
    if missing:
        raise CharError(f"no fitted models for {missing}: "
                        + ", ".join(str(fit_dir / lc / "models.lib.sp") for lc in missing)
                        + " missing; run `wacor fit` first")
    for lc in wanted:
        p = fit_dir / lc / "models.lib.sp"
        srcs.append(ModelSource(lc, include_line(p), p, "legacy"))
    if cfg.kit_family:
        kt = build_kit_combined_deck(kit, run_dir / "char" / "models" / "kit_tt", "tt")
        srcs.append(ModelSource("kit_tt", include_line(kt), kt, "combined"))
    return srcs


# ====================================================================== bin cover
def _devices_of(devices) -> list:
    """Device records (or (model, w_um, l_um) tuples) from `devices`, which may also
    hold CellNetlist records (their .devices)."""
    out = []
    for d in devices:
        out.extend(d.devices if hasattr(d, "devices") else [d])
    return out


def cover_sources(sources: list[ModelSource], devices, out_dir: Path
                  ) -> tuple[list[ModelSource], list[Substitution]]:
    """The model sets with every device of `devices` covered by a bin: for a legacy
    source (a fit-stage deck) with a device size no bin covers, a derived deck
    out_dir/<libcorner>/models.lib.sp (wacor.char.modelbins.cover_deck: a named copy of
    the nearest bin at that L) and a ModelSource for it (same libcorner, family);
    combined-family sources and covered decks are returned as they stand. `devices`:
    the netlists' Device records (CellNetlist.devices, wacor.char.extract.cell_netlist)
    or the CellNetlist records themselves. Returns the sources and every substitution
    made (the caller logs and reports them; wacor.char.bincheck measures them)."""
    devs = _devices_of(devices)
    out_srcs: list[ModelSource] = []
    subs: list[Substitution] = []
    for src in sources:
        if src.family != "legacy" or src.path is None:
            out_srcs.append(src)
            continue
        path, made = cover_deck(Path(src.path), devs,
                                Path(out_dir) / src.libcorner / "models.lib.sp")
        if not made:
            out_srcs.append(src)
            continue
        out_srcs.append(ModelSource(src.libcorner, include_line(path), path, src.family))
        subs += made
    return out_srcs, subs


def scope_sources(sources: list[ModelSource], devices, out_dir: Path) -> list[ModelSource]:
    """Each legacy source cut to the bins that cover `devices` (the char run's every
    netlist's Device records, or the CellNetlist records): out_dir/<libcorner>/
    models.lib.sp (wacor.char.modelscope: the same bins and parameter values, 0.02 s
    of parse a run instead of 0.52 s); combined-family sources as they stand."""
    devs = _devices_of(devices)
    out: list[ModelSource] = []
    for src in sources:
        if src.family != "legacy" or src.path is None:
            out.append(src)
            continue
        path = scope_deck(Path(src.path), devs, Path(out_dir) / src.libcorner / "models.lib.sp")
        out.append(ModelSource(src.libcorner, include_line(path), path, src.family))
    return out
