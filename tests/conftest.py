"""Test settings"""

import os
import tempfile

# Keep numpy's linear algebra on one thread, as the package does, because a test module imports numpy before it.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

# Keep the parsed Liberty copies of a test run out of your own cache folder.
os.environ.setdefault("ONLOADDELAY_CACHE", tempfile.mkdtemp(prefix="onloaddelay-cache-"))
