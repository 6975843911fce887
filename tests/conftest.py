"""Shared fixtures: every reference cell is verified once per session, in parallel, into build/."""
from __future__ import annotations

import pytest

from obranch.chain import cell_dir
from obranch.verify import verify


@pytest.fixture(scope="session")
def verified():
    """name -> list of Checks for every reference cell (the whole chain, nproc cells at a time)."""
    return verify([], log=lambda line: print(line, flush=True))


@pytest.fixture(scope="session")
def built_gds(verified):
    def get(name: str):
        return cell_dir(name) / f"{name}.gds"
    return get
