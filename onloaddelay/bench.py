"""Characterisation speed"""

import shutil
import sys

from . import characterise, cells, jobs, kit, spec

RUNS = jobs.ROOT / "build" / "bench"


def main(argv=None):
    corner, header, grids = spec.corner(spec.NOMINAL_CORNER), kit.read_header(), characterise.grids()
    shutil.rmtree(RUNS, ignore_errors=True)

    # time each cell's decks alone, one after another, so no run shares a core
    print(f"{'cell':34} {'points':>6} {'nldm s':>8} {'s/point':>8} {'leakage s':>10}")
    for name in cells.SAMPLE:
        cell, grid = cells.cell(name), grids[name]
        found = {job.name: job for job in characterise.make_jobs(cell, corner, grid, header)}
        nldm, leakage = found[f"nldm_{cell.inputs[0]}"], found["leakage"]
        outcomes = jobs.run_all([nldm, leakage], workers=1, runs=RUNS, stream=open("/dev/null", "w"))
        if any(outcome.error for outcome in outcomes):
            print(f"{name}: a run failed", file=sys.stderr)
            return 1
        points = len(grid.slews) * len(grid.loads)
        print(f"{name:34} {points:6d} {outcomes[0].seconds:8.1f} {outcomes[0].seconds / points:8.3f} {outcomes[1].seconds:10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
