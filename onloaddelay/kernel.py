"""Compiled kernels"""

import ctypes
from functools import cache
from pathlib import Path

import numpy as np

from .errors import ProjectError

LIBRARY = Path(__file__).with_name("_kernel.so")
SOURCE = Path(__file__).with_name("kernel.c")
DONE, NEWTON_FAILED, STEP_LIMIT, SINGULAR, NO_MEMORY = range(5)
DOUBLE = ctypes.POINTER(ctypes.c_double)
INTEGER = ctypes.POINTER(ctypes.c_int)


class KernelError(ProjectError):
    pass


class Arrays:
    """Contiguous arrays handed to a kernel, kept alive as long as this object."""

    def __init__(self):
        self.kept = []

    def double(self, values, out=False):
        return self._pointer(values, np.float64, DOUBLE, "doubles", out)

    def integer(self, values, out=False):
        return self._pointer(values, np.int32, INTEGER, "integers", out)

    def _pointer(self, values, dtype, pointer, name, out):
        """A pointer to the values as a contiguous array; an output array must be one already, to be written in place."""
        array = values if out else np.ascontiguousarray(values, dtype=dtype)
        if out and not (isinstance(array, np.ndarray) and array.dtype == dtype and array.flags.c_contiguous):
            raise KernelError(f"an output array of a kernel is not contiguous {name}")
        self.kept.append(array)
        return array.ctypes.data_as(pointer)


@cache
def library():
    """The compiled kernels, which make install builds from kernel.c."""
    if not LIBRARY.is_file():
        raise KernelError(f"the compiled kernels {LIBRARY} are missing; build them with make install")
    if SOURCE.is_file() and SOURCE.stat().st_mtime_ns > LIBRARY.stat().st_mtime_ns:
        raise KernelError(f"the compiled kernels {LIBRARY} are older than {SOURCE.name}; rebuild them with make install")
    found = ctypes.CDLL(str(LIBRARY))
    found.integrate.argtypes = [ctypes.c_void_p]
    found.integrate.restype = ctypes.c_int
    found.crossing.argtypes = [DOUBLE, DOUBLE, ctypes.c_int, ctypes.c_double]
    found.crossing.restype = ctypes.c_double
    found.charge.argtypes = [DOUBLE, DOUBLE, ctypes.c_int, ctypes.c_double, DOUBLE]
    found.charge.restype = ctypes.c_double
    found.tree_solve.argtypes = [ctypes.c_int, INTEGER, DOUBLE, DOUBLE, DOUBLE, ctypes.c_int]
    found.tree_solve.restype = ctypes.c_int
    found.tree_moments.argtypes = [ctypes.c_int, INTEGER, DOUBLE, ctypes.c_int, DOUBLE]
    found.tree_moments.restype = ctypes.c_int
    found.exponential_filter.argtypes = [ctypes.c_int, DOUBLE, DOUBLE, ctypes.c_int, DOUBLE, DOUBLE]
    found.exponential_filter.restype = None
    return found
