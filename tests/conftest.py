# ----------------------------------------------------------------
# conftest.py: early slow runs and fixed design points
# ----------------------------------------------------------------
import concurrent.futures
import contextlib
import multiprocessing
import os
import pathlib

import pytest

# The tests run beside ngspice and each other, where threaded BLAS stalls.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from megquad import kits  # noqa: E402

# Slow runs by fixture name. The session starts those that the chosen
# tests need on two workers, so that the ngspice runs overlap the quick
# tests on a two-core machine, and each fixture waits for its own.
EARLY = {}
WORKERS = 2


def early(fixture):
    """Register a run (a function of one new folder) to start with the
    session, and make it the module fixture of that name, which waits
    for the run's result."""
    def register(run):
        EARLY[fixture] = run

        def result(started):
            return started[fixture].result()
        result.__doc__ = run.__doc__
        return pytest.fixture(scope="module", name=fixture)(result)
    return register


def pytest_collection_modifyitems(session, config, items):
    # in the order that the tests first need them
    config.early_needed = list(dict.fromkeys(name for item in items for name in item.fixturenames
                                             if name in EARLY))


def run_early(name, folder):
    return EARLY[name](folder)


# The workers are processes forked as the session starts, not threads,
# because a test that moves the kit tables to another point or patches
# them would otherwise change them under a run as well.
@pytest.fixture(scope="session", autouse=True)
def started(request, tmp_path_factory):
    """The futures of the early runs, started before the first test."""
    needed = getattr(request.config, "early_needed", [])
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS, mp_context=context) as pool:
        yield {name: pool.submit(run_early, name, tmp_path_factory.mktemp(f"early_{name}"))
               for name in needed}


# ----------------------------------------------------------------
# Design points
# ----------------------------------------------------------------

POINTS     = pathlib.Path(__file__).resolve().parent / "cases" / "points"
HAND_SIZED = POINTS / "hand_sized_sky130.toml"


@contextlib.contextmanager
def at_point(path):
    """The sky130 tables at the sizes of a point file, in this process
    alone."""
    with kits.design_point("sky130", kits.read_point(path)):
        yield


def point_fixture(name, path):
    """A fixture that holds the sky130 tables at a point file's sizes
    for one test."""
    def hold():
        with at_point(path):
            yield
    hold.__doc__ = f"The sky130 tables at {path.name} for one test."
    return pytest.fixture(name=name)(hold)


hand_sized = point_fixture("hand_sized", HAND_SIZED)
