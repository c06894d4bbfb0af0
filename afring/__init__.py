"""afring: Katto 2006 compact MOSFET model on IHP SG13G2."""

import os

# One thread per worker: the worker count alone sets how many cores a run takes
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
