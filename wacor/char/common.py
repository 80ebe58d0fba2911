"""What every part of the char stage shares: its error and its progress line."""
from __future__ import annotations

import sys
from wacor.core.errors import BadInput


class CharError(BadInput, RuntimeError):
    """A cell cannot be characterised as the kit describes it (sense, sensitisation)."""


def log(msg: str) -> None:
    print(f"[char] {msg}", file=sys.stderr, flush=True)
