"""Elmore bound on trees of unequal branches"""

import time

import pytest

from onloaddelay import nets, wire

DRIVER = "onloaddelay__buf_hvt_16"

# generator seeds of each class and shape
MEDIUM_TREES = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20)
LONG_TREES = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15)
LONG_COMBS = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15)
DRAWS = (*(("medium", "tree", seed) for seed in MEDIUM_TREES), *(("long", "tree", seed) for seed in LONG_TREES),
         *(("long", "comb", seed) for seed in LONG_COMBS))

# A rerun at half the largest step and a tenth of reltol may move no node's 50% time by more
# than this share of its margin, so the step error cannot decide the bound.
STEP_SHARE = 0.01


def draw(kind, shape, seed):
    return nets.generate(kind, seed, DRIVER, shape=shape, name=f"{kind}_{shape}_{seed}")


@pytest.mark.spice
def test_elmore_is_never_below_the_ngspice_median(tmp_path):
    started = time.monotonic()
    trees = [draw(*arguments) for arguments in DRAWS]
    loads = {tree.name: nets.pin_capacitances(nets.SAMPLE_LIBRARY, tree) for tree in trees}
    print(f"{len(trees)} trees, {sum(len(tree.nodes) - 1 for tree in trees)} nodes, a {wire.RISE * 1e15:g} fs step "
          f"at each driver pin, receivers from {nets.SAMPLE_LIBRARY.name}")
    found = wire.measure(trees, loads, runs=tmp_path / "runs")

    # compare every node
    rows, below = [], []
    for tree in trees:
        least, least_fraction = wire.tightest(found[tree.name])
        print(f"{tree.name}: {len(tree.nodes) - 1} nodes, {len(tree.receivers)} sinks, least margin "
              f"{least.seconds * 1e12:.4f} ps at {least.node}, {least_fraction.fraction:.2%} at {least_fraction.node}")
        rows += found[tree.name]
        below += [row for row in found[tree.name] if row.t50 > row.elmore]
    least, least_fraction = wire.tightest(rows)
    for label, row in (("in seconds", least), ("as a fraction", least_fraction)):
        print(f"tightest {label}: {row.tree} {row.node}, Elmore {row.elmore * 1e12:.4f} ps, ngspice {row.t50 * 1e12:.4f} ps, "
              f"margin {row.seconds * 1e12:.4f} ps or {row.fraction:.2%}")
    assert not below, "Elmore below the ngspice 50% time:\n" + "\n".join(
        f"{row.tree} {row.node}: ngspice {row.t50 * 1e12:.4f} ps, Elmore {row.elmore * 1e12:.4f} ps" for row in below)

    # rerun the two tightest trees on a finer step
    chosen = [tree for tree in trees if tree.name in {least.tree, least_fraction.tree}]
    finer = wire.measure(chosen, loads, runs=tmp_path / "finer", steps=2 * wire.STEPS_PER_ELMORE, reltol=wire.RELTOL / 10)
    moves = [(abs(coarse.t50 - fine.t50) / coarse.seconds, coarse, fine)
             for tree in chosen for coarse, fine in zip(found[tree.name], finer[tree.name])]
    share, coarse, fine = max(moves)
    print(f"finer step: largest move {abs(coarse.t50 - fine.t50) * 1e15:.4f} fs at {coarse.tree} {coarse.node}, "
          f"{share:.2e} of its margin")
    assert share < STEP_SHARE
    print(f"{time.monotonic() - started:.1f} s")
