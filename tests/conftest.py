# ----------------------------------------------------------------
# conftest.py: one thread for numpy in the unit tests
# ----------------------------------------------------------------
import os

# The tests run beside ngspice and each other, where threaded BLAS stalls.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
