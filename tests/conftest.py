"""Shared pytest setup."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def pytest_configure(config):
    config.addinivalue_line("markers", "built: reads the layout under build/gds, so make must build it first")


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
