"""The job description: one TOML file, stored in the run folder. `validate_job` checks
it whole (types and ranges of every key, the kit, every cell in the kit's Liberty)
before any stage runs; every error is a ConfigError or NoKit (exit 2, one line)."""
from __future__ import annotations

import difflib
import json
import os
import tomllib
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path
from types import UnionType
from typing import Union, get_args, get_origin, get_type_hints

from wacor.core.errors import BadInput
from wacor.core.kit import NoKit, open_kit
from wacor.core.records import shown

CONFIGS_DIR = Path(__file__).resolve().parent / "configs"
KNOWN_CORNERS = ("SS", "FF", "FS", "SF")


class ConfigError(BadInput, ValueError):
    """The job is wrong (exit 2)."""


@dataclass
class Config:
    name: str = "default"
    kit: str = "sky130A"
    library: str = "sky130_fd_sc_hd"
    cells: list[str] = field(default_factory=lambda: ["nand3_1", "inv_8"])
    n_dies: int = 100
    seed: int = 1
    variance_threshold: float = 0.90
    characterise: list[str] = field(default_factory=lambda: ["SS", "FF", "FS", "SF"])
    netlist_kinds: list[str] = field(default_factory=lambda: ["extracted", "plain"])
    grid: str | list[int] = "full"
    # a flop's setup/hold/min_pulse_width grid: "full" (the kit's 3x3) or index positions
    constraint_grid: str | list[int] = "full"
    workers: int = 0
    # characterise the kit's own combined-family tt models too (the report says which
    # family the kit's tables follow; no gate reads it)
    kit_family: bool = True
    # the adaptive table index (wacor.char.refine, issue 17): lines added to every
    # written table where its own interpolation bends. Off by default: it takes CI's job
    # past its 45 minutes on two cores (README, NOT_YET_MET.md)
    refine: bool = False
    # a second library of the same kit, characterised at the same corners from the same
    # fitted models (its own char/liberty/signoff under run_dir/<twin_library>), and
    # compared with `library` arc by arc (wacor.signoff.twins); "" = none
    twin_library: str = ""
    twin_cells: list[str] = field(default_factory=list)
    # the cells characterised on plain netlists (at tt and kit_tt, for the kit-table
    # figure of that kind; no Liberty is written from them): "all" = `cells`, or a list
    # (which may name cells outside `cells`: a flop whose plain figure is checked
    # without its corners); the twin library's the same
    plain_cells: str | list[str] = "all"
    twin_plain_cells: str | list[str] = "all"

    def validate(self) -> "Config":
        self._check_types()
        if not 50 <= self.n_dies <= 200:
            raise ConfigError(f"n_dies must be 50..200 (brief), got {self.n_dies}")
        if not 0.0 < self.variance_threshold <= 1.0:
            raise ConfigError(f"variance_threshold must be in (0, 1], got {self.variance_threshold}")
        bad = [c for c in self.characterise if c not in KNOWN_CORNERS]
        if bad:
            raise ConfigError(f"unknown corners {bad}; known: {KNOWN_CORNERS}")
        bad = [k for k in self.netlist_kinds if k not in ("extracted", "plain")]
        if bad:
            raise ConfigError(f"unknown netlist kinds {bad}")
        if "extracted" not in self.netlist_kinds:
            raise ConfigError("netlist_kinds must hold 'extracted': the Liberty files are "
                              "written from the extracted netlists")
        if self.grid != "full":
            if (not isinstance(self.grid, list) or not self.grid
                    or any(not isinstance(i, int) or not 0 <= i <= 6 for i in self.grid)):
                raise ConfigError(f"grid must be 'full' or index positions 0..6, got {self.grid}")
        if self.constraint_grid != "full":
            cg = self.constraint_grid
            if (not isinstance(cg, list) or not cg or len(set(cg)) != len(cg)
                    or any(not isinstance(i, int) or not 0 <= i <= 2 for i in cg)):
                raise ConfigError(f"constraint_grid must be 'full' or distinct index "
                                  f"positions 0..2, got {cg}")
        if not self.cells:
            raise ConfigError("no cells")
        for key in ("plain_cells", "twin_plain_cells"):
            v = getattr(self, key)
            if v != "all" and not isinstance(v, list):
                raise ConfigError(f"{key} must be \"all\" or a list of cells, got {v!r}")
            if isinstance(v, list) and v and "plain" not in self.netlist_kinds:
                raise ConfigError(f"{key} names cells but netlist_kinds has no 'plain'")
        if self.twin_plain_cells != "all" and not self.twin_library:
            raise ConfigError("twin_plain_cells without a twin_library")
        if bool(self.twin_library) != bool(self.twin_cells):
            raise ConfigError("twin_library and twin_cells go together: give both or neither")
        if self.twin_library and self.twin_library == self.library:
            raise ConfigError(f"twin_library is the library itself ({self.library})")
        for key in ("cells", "characterise", "netlist_kinds", "twin_cells", "plain_cells",
                    "twin_plain_cells"):
            if not isinstance(getattr(self, key), list):
                continue
            twice = sorted({v for v in getattr(self, key) if getattr(self, key).count(v) > 1})
            if twice:
                raise ConfigError(f"{key} names {twice} more than once")
        if self.seed < 0:
            raise ConfigError(f"seed must be >= 0, got {self.seed}")
        if self.workers < 0:
            raise ConfigError("workers must be >= 0")
        return self

    def _check_types(self) -> None:
        """Every key of the type its default has (an integer, not the string "100")."""
        for key, hint in get_type_hints(Config).items():
            value = getattr(self, key)
            if not _type_ok(value, hint):
                hint_txt = (f": write {key} = {value} without quotes"
                            if isinstance(value, str) and _type_ok(_number(value), hint) else "")
                raise ConfigError(f"{key} must be {_describe(hint)}, got {value!r} "
                                  f"({_describe(type(value))}){hint_txt}")

    @property
    def n_workers(self) -> int:
        if self.workers:
            return self.workers
        try:  # the cores this process may use (CI may have 2 of a larger machine)
            return max(1, len(os.sched_getaffinity(0)))
        except AttributeError:
            return max(1, os.cpu_count() or 1)

    def cell_name(self, cell: str) -> str:
        return f"{self.library}__{cell}"

    @property
    def plain_list(self) -> list[str]:
        """The cells (short names) characterised on plain netlists: none when the job
        has no plain kind."""
        if "plain" not in self.netlist_kinds:
            return []
        return list(self.cells) if self.plain_cells == "all" else list(self.plain_cells)

    @property
    def kinds(self) -> list[str]:
        """The netlist kinds characterised: the job's, plain only when some cell is."""
        return [k for k in self.netlist_kinds if k != "plain" or self.plain_list]

    @property
    def all_cells(self) -> list[str]:
        """Every cell the job characterises in this library (short names): `cells`, then
        the plain-only ones."""
        return list(self.cells) + [c for c in self.plain_list if c not in self.cells]

    def twin_view(self) -> "Config":
        """The job as the twin library's stages see it: its library and cells, no twin."""
        if not self.twin_library:
            raise ConfigError("the job has no twin_library")
        return replace(self, library=self.twin_library, cells=list(self.twin_cells),
                       plain_cells=self.twin_plain_cells, twin_library="", twin_cells=[],
                       twin_plain_cells="all")

    def views(self) -> list["Config"]:
        """The job once per library: itself, then its twin (if any)."""
        return [self] + ([self.twin_view()] if self.twin_library else [])


_NAMES = {str: "a string", int: "an integer", float: "a number", bool: "true/false",
          list: "a list", dict: "a table"}


def _type_ok(value, hint) -> bool:
    origin = get_origin(hint)
    if origin in (Union, UnionType):
        return any(_type_ok(value, h) for h in get_args(hint))
    if origin is list:
        (inner,) = get_args(hint)
        return isinstance(value, list) and all(_type_ok(v, inner) for v in value)
    if isinstance(value, bool):
        return hint is bool
    if hint is float:
        return isinstance(value, (int, float))
    return isinstance(value, hint)


def _describe(hint) -> str:
    origin = get_origin(hint)
    if origin in (Union, UnionType):
        return " or ".join(_describe(h) for h in get_args(hint))
    if origin is list:
        inner = _describe(get_args(hint)[0]).split(" ", 1)[-1]
        return f"a list of {inner}s"
    return _NAMES.get(hint, getattr(hint, "__name__", str(hint)))


def _number(text: str):
    """'100' -> 100, '0.9' -> 0.9, anything else unchanged."""
    for conv in (int, float):
        try:
            return conv(text)
        except ValueError:
            pass
    return text


def read_toml(path: Path, error: type[Exception], what: str) -> dict:
    """A TOML file's table; a missing or malformed file raises `error`."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"no {what} {path}") from None
    except tomllib.TOMLDecodeError as exc:
        raise error(f"{path}: {exc}") from None


def job_path(path: str | Path | None = None) -> Path:
    """The job file: a path, a name in CONFIGS_DIR, or the embedded default (None)."""
    path = Path(path) if path else CONFIGS_DIR / "default.toml"
    if not path.exists() and (CONFIGS_DIR / f"{path}.toml").exists():
        path = CONFIGS_DIR / f"{path}.toml"
    return path


def load_config(path: str | Path | None = None) -> Config:
    """A TOML file, or the embedded default when path is None; types and ranges checked
    (ConfigError naming the file and the key)."""
    path = job_path(path)
    data = read_toml(path, ConfigError, "config file")
    return _config_from(data, shown(path))


def _config_from(data, where: str) -> Config:
    if not isinstance(data, dict):
        raise ConfigError(f"{where}: not a table of keys")
    unknown = set(data) - set(Config.__dataclass_fields__)
    if unknown:
        raise ConfigError(f"{where}: unknown keys {sorted(unknown)}")
    try:
        return Config(**data).validate()
    except ConfigError as exc:
        raise ConfigError(f"{where}: {exc}") from None


def save_config(cfg: Config, run_dir: Path) -> None:
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "config.json").write_text(json.dumps(asdict(cfg), indent=1) + "\n")


def stored_job(run_dir: Path) -> dict | None:
    """The job a run folder was made with, as stored (None: none stored yet)."""
    p = Path(run_dir) / "config.json"
    if not p.exists():
        return None
    try:
        data = json.loads(p.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as exc:
        raise ConfigError(f"{shown(p)} cannot be read ({str(exc).splitlines()[0]}): run the "
                          f"job again with `--config <job> --force --run {shown(run_dir)}`"
                          ) from None
    if not isinstance(data, dict):
        raise ConfigError(f"{shown(p)} is not a job: run the job again with "
                          f"`--config <job> --force --run {shown(run_dir)}`")
    return data


def run_config(run_dir: Path) -> Config:
    data = stored_job(run_dir)
    if data is None:
        raise ConfigError(f"{run_dir} has no config.json: run `wacor mc` first")
    return _config_from(data, shown(Path(run_dir) / "config.json"))


# The first stage whose result depends on each key: a job changed in a key is redone
# from there (name and workers change no result).
FIRST_STAGE = {"kit": "mc", "n_dies": "mc", "seed": "mc", "variance_threshold": "corners",
               "characterise": "fit", "library": "char", "cells": "char",
               "netlist_kinds": "char", "grid": "char", "constraint_grid": "char",
               "kit_family": "char", "refine": "char", "twin_library": "char", "twin_cells": "char",
               "plain_cells": "char", "twin_plain_cells": "char"}


def changed_keys(cfg: Config, stored: dict | None) -> list[str]:
    """The keys in which `cfg` differs from a stored job (all of them if none)."""
    new = json.loads(json.dumps(asdict(cfg)))
    if stored is None:
        return sorted(new)
    return sorted(k for k in set(new) | set(stored) if new.get(k) != stored.get(k))


def validate_job(cfg: Config, where: str = "the job"):
    """The whole job, checked before any stage runs: types and ranges, the kit, the
    library, and every cell in the kit's Liberty. Returns the kit; NoKit or
    ConfigError (exit 2) naming `where` and the key to fix."""
    try:
        cfg.validate()
    except ConfigError as exc:
        raise ConfigError(f"{where}: {exc}") from None
    try:
        kit = open_kit(cfg.kit)
    except NoKit as exc:
        raise NoKit(f"{where}: {exc}: fix `kit` in the job or set PDK_ROOT") from None
    for view in cfg.views():
        _check_cells(kit, view, where, "twin_" if view is not cfg else "")
    return kit


def _check_cells(kit, cfg: Config, where: str, key: str) -> None:
    """The library is in the kit and holds every cell (key: '' or 'twin_', the job's
    key names to fix)."""
    from wacor.liberty.kitlib import cell_names, kit_liberty_path
    try:
        lib = kit_liberty_path(kit, cfg.library)
        kit.require(lib)
    except NoKit as exc:
        raise NoKit(f"{where}: {exc}: fix `{key}library` in the job") from None
    names = cell_names(lib)
    missing = [c for c in cfg.all_cells if cfg.cell_name(c) not in names]
    if missing:
        short = sorted(n.split("__", 1)[-1] for n in names)
        near = sorted({m for c in missing for m in difflib.get_close_matches(c, short, n=3)})
        hint = f" (close: {', '.join(near)})" if near else ""
        raise ConfigError(f"{where}: cells {missing} are not in the kit's {cfg.library} "
                          f"Liberty {lib}{hint}: fix `{key}cells`")


def twin_run_dir(run_dir: Path, cfg: Config) -> Path:
    """run_dir/<twin_library>: the twin library's own char/, liberty/ and signoff/, laid
    out as a run folder of its own (its job: cfg.twin_view(), in config.json). The
    statistics are the job's: corners/ and fit/ there are links to run_dir's, so every
    stage reads the same fitted models for both libraries."""
    d = Path(run_dir) / cfg.twin_library
    d.mkdir(parents=True, exist_ok=True)
    for name in ("corners", "fit"):
        link = d / name
        if link.is_symlink() and link.readlink() == Path("..") / name:
            continue
        if link.exists() or link.is_symlink():
            raise ConfigError(f"{shown(link)} is not the link to ../{name} the twin's run "
                              f"folder needs: remove it and run again")
        link.symlink_to(Path("..") / name)
    save_config(cfg.twin_view(), d)
    return d
