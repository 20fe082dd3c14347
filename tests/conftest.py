"""Test settings"""

import os

# Keep numpy's linear algebra on one thread, as the package does, because a test module imports numpy before it.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
