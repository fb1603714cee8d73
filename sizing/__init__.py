"""Device sizing of the klovis-sense column by fitted equation coefficients."""

import os

# One thread for numpy and scipy: the flow shares the machine and runs ngspice beside it.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
