"""What every part of the char stage shares: its error and its progress line."""
from __future__ import annotations

import json
import sys
from pathlib import Path
from wacor.core.errors import BadInput


class CharError(BadInput, RuntimeError):
    """A cell cannot be characterised as the kit describes it (sense, sensitisation)."""


def log(msg: str) -> None:
    print(f"[char] {msg}", file=sys.stderr, flush=True)


def read_json(path: Path) -> dict:
    """A kept result file's JSON object, or {} when it cannot be read (then it is redone:
    a file cut short by a crash reads as nothing)."""
    try:
        got = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return {}
    return got if isinstance(got, dict) else {}
