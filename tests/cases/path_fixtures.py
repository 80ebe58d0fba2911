"""Fixtures the path-check test files share (tests/test_pathcheck.py, tests/test_reg8.py):
import them by name into the test module that takes them."""
from __future__ import annotations

import pytest


@pytest.fixture(scope="module")
def spec():
    """The project's sign-off spec (spec/signoff.toml): SDC values and RC rules."""
    from wacor.signoff.sdc import load_spec
    return load_spec()
