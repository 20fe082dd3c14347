"""Compiled kernels"""

import os

import numpy as np
import pytest

from onloaddelay import kernel, network, nets


def random_tree(count, seed):
    generator = np.random.default_rng(seed)
    parents = [-1, *(int(generator.integers(0, node)) for node in range(1, count))]
    return parents, generator.uniform(10.0, 500.0, count), generator.uniform(1e-15, 5e-15, count)


@pytest.mark.parametrize("seed", [1, 2])
def test_tree_solve_against_a_dense_solve(seed):
    parents, resistances, capacitances = random_tree(30, seed)
    nodes = tuple(f"n{node}" for node in range(30))
    tree = nets.Tree("random", nets.Pin("n0", "d", None, "Y"), nodes, tuple(parents), (0.0, *resistances[1:]),
                     tuple(capacitances), ())
    conductance, _ = network.matrices(tree, capacitances)
    ports = [0, 7, 19]
    inner = [node for node in range(30) if node not in ports]
    right = -conductance[np.ix_(inner, ports)]
    expected = np.linalg.solve(conductance[np.ix_(inner, inner)], right)

    # hold the ports and solve along the tree
    position = {node: at for at, node in enumerate(inner)}
    parent = [position.get(parents[node], -1) for node in inner]
    link = [1.0 / resistances[node] for node in inner]
    found = np.array(right, order="C")
    arrays = kernel.Arrays()
    status = kernel.library().tree_solve(len(inner), arrays.integer(parent), arrays.double(conductance[inner, inner]),
                                         arrays.double(link), arrays.double(found, out=True), found.shape[1])
    print(f"seed {seed}: largest difference {np.max(np.abs(found - expected)):.3g} against values up to "
          f"{np.max(np.abs(expected)):.3g}")
    assert status == kernel.DONE
    assert np.allclose(found, expected, rtol=1e-10, atol=1e-12)


def test_tree_solve_fails_on_a_zero_pivot():
    arrays = kernel.Arrays()
    right = np.ones((2, 1))
    status = kernel.library().tree_solve(2, arrays.integer([-1, 0]), arrays.double([1.0, 0.0]), arrays.double([0.0, 0.0]),
                                         arrays.double(right, out=True), 1)
    assert status == kernel.SINGULAR


def test_output_arrays_must_be_contiguous_doubles():
    arrays = kernel.Arrays()
    with pytest.raises(kernel.KernelError, match="not contiguous doubles"):
        arrays.double(np.ones((3, 3))[:, 0], out=True)
    with pytest.raises(kernel.KernelError, match="not contiguous integers"):
        arrays.integer(np.ones(3), out=True)


def test_missing_and_stale_kernels_fail_by_name(tmp_path, monkeypatch):
    source = tmp_path / "kernel.c"
    source.write_text("/* kernels */\n")
    monkeypatch.setattr(kernel, "SOURCE", source)
    monkeypatch.setattr(kernel, "LIBRARY", tmp_path / "_kernel.so")
    kernel.library.cache_clear()
    try:
        with pytest.raises(kernel.KernelError, match="missing; build them with make install"):
            kernel.library()
        (tmp_path / "_kernel.so").write_bytes(b"")
        source.touch()
        older = source.stat().st_mtime_ns - 10**9
        os.utime(tmp_path / "_kernel.so", ns=(older, older))
        with pytest.raises(kernel.KernelError, match="older than kernel.c; rebuild them"):
            kernel.library()
    finally:
        kernel.library.cache_clear()
