"""Shared pytest fixtures.  Tests run in parallel (pytest-xdist), so every test
writes into its own folder under build/."""
from __future__ import annotations

import re

import pytest

from iris_entropy.build import build_dir


@pytest.fixture
def test_build_dir(request):
    """A fresh folder build/tests/<test node id> for this test's outputs."""
    safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", request.node.nodeid)[-150:]
    return build_dir("tests", safe)
