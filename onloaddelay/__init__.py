"""Driver-plus-wire delay calculator for sky130."""

import os

# Keep numpy's linear algebra on one thread: the matrices are small, and runs share the cores already.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
