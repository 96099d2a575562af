"""Test set-up"""

import shutil
from pathlib import Path

import pytest

from newel import memory


@pytest.fixture(autouse=True)
def own_memory_units(tmp_path_factory, monkeypatch):
    # Keep every test's reservations off the machine's own lock files, which running benches may hold
    monkeypatch.setattr(memory, "FOLDER", tmp_path_factory.mktemp("memory"))


@pytest.fixture
def case_copy(tmp_path):
    """A copy of one folder of tests/cases that a test may change."""
    def copy(name):
        folder = tmp_path / name
        shutil.copytree(Path(__file__).parent / "cases" / name, folder)
        return folder
    return copy
