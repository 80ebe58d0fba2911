"""The job description: one TOML file, validated once, stored in the run folder."""
from __future__ import annotations

import json
import os
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

CONFIGS_DIR = Path(__file__).resolve().parent / "configs"
KNOWN_CORNERS = ("SS", "FF", "FS", "SF")


class ConfigError(ValueError):
    pass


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
    workers: int = 0

    def validate(self) -> "Config":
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
        if not self.cells:
            raise ConfigError("no cells")
        if self.workers < 0:
            raise ConfigError("workers must be >= 0")
        return self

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


def read_toml(path: Path, error: type[Exception], what: str) -> dict:
    """A TOML file's table; a missing or malformed file raises `error`."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"no {what} {path}") from None
    except tomllib.TOMLDecodeError as exc:
        raise error(f"{path}: {exc}") from None


def load_config(path: str | Path | None = None) -> Config:
    """A TOML file, or the embedded default when path is None."""
    path = Path(path) if path else CONFIGS_DIR / "default.toml"
    if not path.exists() and (CONFIGS_DIR / f"{path}.toml").exists():
        path = CONFIGS_DIR / f"{path}.toml"
    data = read_toml(path, ConfigError, "config file")
    known = set(Config.__dataclass_fields__)
    unknown = set(data) - known
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    return Config(**data).validate()


def save_config(cfg: Config, run_dir: Path) -> None:
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "config.json").write_text(json.dumps(asdict(cfg), indent=1) + "\n")


def run_config(run_dir: Path) -> Config:
    p = Path(run_dir) / "config.json"
    if not p.exists():
        raise ConfigError(f"{run_dir} has no config.json: run `wacor mc` first")
    return Config(**json.loads(p.read_text())).validate()
