"""Test set-up"""

import pytest

from newel import memory


@pytest.fixture(autouse=True)
def own_memory_units(tmp_path_factory, monkeypatch):
    # Keep every test's reservations off the machine's own lock files, which running benches may hold
    monkeypatch.setattr(memory, "FOLDER", tmp_path_factory.mktemp("memory"))
