# ---------------------------------------------------------------------------
# conftest.py   ngspice and post runners for the test suite
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run_ngspice(deck, folder):
    """Run one deck from tests/cases in batch mode with folder as run folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{log}"
    assert "error" not in log.lower(), f"ngspice reported an error on {deck}:\n{log}"
    return log


def run_deck_once(factory, deck):
    """Run folder of one deck, made once for the tests that read it."""
    folder = factory.mktemp(pathlib.Path(deck).stem)
    run_ngspice(deck, folder)
    return folder


def nonuniform_time(stop, count, seed=1):
    """Time axis with steps spread between 0.2 and 1.8 of the mean."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


class PostResult:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.names = []
        self.figures = {}
        for line in completed.stdout.splitlines():
            match = FIGURE_LINE.match(line)
            assert match, f"unparsed post output line: {line!r}"
            name, text = match.groups()
            self.names.append(name)
            self.figures[name] = float(text)


def run_post(bench, folder, temperature="27", vdd="1.2", corner="tt"):
    """Run python -m elvon.post BENCH the way the signoff flow calls it."""
    environment = dict(os.environ)
    environment.update(
        SIGNOFF_DIR=str(folder),
        SIGNOFF_TEMP=str(temperature),
        SIGNOFF_CORNER=corner,
        SIGNOFF_VDD=str(vdd),
    )
    completed = subprocess.run(
        [sys.executable, "-m", "elvon.post", bench],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    return PostResult(completed)


@pytest.fixture(scope="session")
def network_run(tmp_path_factory):
    """Run folder of the RL network deck, shared read-only by the tests."""
    return run_deck_once(tmp_path_factory, "rl_network.cir")


@pytest.fixture
def network_copy(network_run, tmp_path):
    """Private copy of the RL network run folder for tests that damage it."""
    folder = tmp_path / "run"
    shutil.copytree(network_run, folder)
    return folder
