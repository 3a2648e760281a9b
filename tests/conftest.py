"""Test set-up"""

import pytest


# Keep every test's ngspice runs apart
@pytest.fixture(autouse=True)
def own_run_cache(monkeypatch, tmp_path_factory):
    monkeypatch.setenv("SUKVANE_RUN_CACHE", str(tmp_path_factory.mktemp("run-cache")))
