"""Small helpers the hdll tests share: the kit's hdll Liberty (a missing kit is `nokit`)
and the spans of the timing groups of a written Liberty (for planted faults)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from wacor.core.kit import NoKit
from wacor.liberty.kitlib import kit_liberty_path

HDLL = "sky130_fd_sc_hdll"


def hdll_kit_path(kit, corner: str = "tt_025C_1v80") -> Path:
    """The kit's hdll Liberty at `corner` (its .lib.gz); a kit without it skips as nokit."""
    try:
        return kit_liberty_path(kit, HDLL, corner)
    except NoKit as exc:
        pytest.skip(f"nokit: {exc}")


@pytest.fixture(scope="module")
def hdll_kit(kit) -> Path:
    """The kit's hdll tt Liberty, for tests that take it as a fixture."""
    p = hdll_kit_path(kit)
    if not p.is_file():
        pytest.skip(f"nokit: no {p}")
    return p


def timing_spans(text: str) -> list[tuple[int, int]]:
    """Spans of the `timing () { ... }` groups of a written Liberty, in order."""
    out = []
    for m in re.finditer(r"timing \(\) \{", text):
        depth = 0
        for k in range(m.end() - 1, len(text)):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                out.append((m.start(), k + 1))
                break
    return out
