# ==============================================================================
# conftest.py
# Shared pytest settings of the project tests
# ==============================================================================

import os

# One BLAS thread, set before numpy loads, because the machine is shared
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice, one short operating point")
