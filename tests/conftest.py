# ----------------------------------------------------------------
# conftest.py: one thread for numpy, slow runs started early
# ----------------------------------------------------------------
import concurrent.futures
import os

import pytest

# The tests run beside ngspice and each other, where threaded BLAS stalls.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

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


@pytest.fixture(scope="session", autouse=True)
def started(request, tmp_path_factory):
    """The futures of the early runs, started before the first test."""
    needed = getattr(request.config, "early_needed", [])
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        yield {name: pool.submit(EARLY[name], tmp_path_factory.mktemp(f"early_{name}"))
               for name in needed}
