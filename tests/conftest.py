"""Shared pytest setup."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

PENDING = os.path.join(ROOT, "signoff", "pending")
PENDING_PREFIX = "pytest:"


def listed_misses(path=PENDING):
    """Test ids that signoff/pending lists as known misses, with their reasons."""
    misses = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.startswith(PENDING_PREFIX):
                continue
            key, _, reason = line.strip().partition(" ")
            test = key[len(PENDING_PREFIX):]
            if "::" not in test or not reason.strip():
                raise ValueError("%s:%d: a listed miss needs a test id and a reason" % (path, number))
            misses[test] = reason.strip()
    return misses


def pytest_configure(config):
    config.addinivalue_line("markers", "built: reads the layout under build/gds, so make must build it first")


# A listed miss still runs. It is reported as xfail, and once it passes the strict mark
# fails the run, so the row in signoff/pending has to go with it.
def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        reason = misses.get(item.nodeid)
        if reason is not None:
            item.add_marker(pytest.mark.xfail(reason="signoff/pending: " + reason, strict=True))


@pytest.fixture
def run_module():
    """Run python -m MODULE ARGS from the checkout and return the finished process."""

    def run(module, *args):
        env = dict(os.environ, PYTHONPATH=ROOT)
        return subprocess.run(
            [sys.executable, "-m", module, *map(str, args)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=300,
        )

    return run
