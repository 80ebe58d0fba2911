"""Where the process kit's files lie. Nothing here is copied into the repo.

A kit that is not installed raises NoKit; tests report it as `nokit`.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from wacor.core.errors import BadInput


class NoKit(BadInput, RuntimeError):
    """The named kit (or one of its files) is not on this machine."""


NMOS = "nmos"
PMOS = "pmos"
DEVICE_TYPES = (NMOS, PMOS)

# The devices the hd/hdll cells use (kit-facts; checked by tests/test_kit.py).
DEVICE_CELL_NAMES = {
    NMOS: "sky130_fd_pr__nfet_01v8",
    PMOS: "sky130_fd_pr__pfet_01v8_hvt",
}


# the subfolders a standard-cell library folder holds (any one makes it one)
LIBRARY_SUBDIRS = ("cdl", "gds", "lef", "nldm", "lib", "spice", "mag")


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/<name>

    @property
    def fd_pr_spice(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_pr" / "spice"

    @property
    def ngspice_params(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "parameters"

    @property
    def combined_lib(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    def std_lib_dir(self, library: str) -> Path:
        """The folder of a standard-cell library: <kit>/libs.ref/<library> (hd), else a
        folder of its own beside the kit, $PDK_ROOT/<library>: its libs.ref/<library>,
        or the folder itself when it holds the library's subfolders directly (hdll on
        these machines: cdl/, gds/, lef/, nldm/). Anything else is NoKit naming it."""
        p = self.root / "libs.ref" / library
        if p.is_dir():
            return p
        beside = self.root.parent / library
        alt = beside / "libs.ref" / library
        if alt.is_dir():
            return alt
        if beside.is_dir() and any((beside / d).is_dir() for d in LIBRARY_SUBDIRS):
            return beside
        raise NoKit(f"library {library} not found under {self.root} nor in {beside}")

    def pm3_card(self, device_type: str) -> Path:
        return self.fd_pr_spice / f"{DEVICE_CELL_NAMES[device_type]}.pm3.spice"

    def require(self, *paths: Path) -> None:
        for p in paths:
            if not p.exists():
                raise NoKit(f"kit {self.name}: missing {p}")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def open_kit(name: str = "sky130A") -> Kit:
    """The kit `name` under $PDK_ROOT, or NoKit if it is not installed."""
    root = pdk_root() / name
    if not root.is_dir():
        raise NoKit(f"kit {name!r} is not installed under {pdk_root()}")
    kit = Kit(name=name, root=root)
    kit.require(kit.fd_pr_spice, kit.ngspice_params)
    return kit
