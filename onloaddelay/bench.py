"""Characterisation and reduction speed"""

import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from . import calculate, characterise, cells, jobs, kit, ladder, moments, nets, playback, spec, spef, spice, sta, stages, wire
from .benches import driver_pin
from .errors import ProjectError

RUNS = jobs.ROOT / "build" / "bench"

# net timing
NET_DRIVER = "onloaddelay__buf_hvt_16"
NET_SLEW = 40e-12
REPEATS = 5
ORDER = 7
SECTIONS = 3
STAGE_RECEIVERS = ("onloaddelay__inv_lvt_4", "onloaddelay__buf_hvt_16", "onloaddelay__nand2_hvt_4")
MEDIAN_TARGET = 20
WORST_TARGET = 10


class BenchError(ProjectError):
    pass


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

    print()
    status = net_table(corner, header)
    if status:
        return status
    print()
    return process_table(corner)


def net_table(corner, header, repeats=REPEATS):
    """The calculator on one net, both edges, against one ngspice run of the transistor driver on the full tree."""
    cell = cells.cell(NET_DRIVER)
    ramp = NET_SLEW * characterise.ramp_per_slew(header)
    print(f"verification nets: reduction (order {ORDER}, pi, {SECTIONS}-section ladder, Elmore) and onloaddelay calc "
          f"(both edges, best of {repeats} calls in this process after one untimed call) against one ngspice run of "
          f"{NET_DRIVER} on the full tree with every receiver as its own cell (both edges in one transient, model load "
          f"included), at {corner.name}, {NET_SLEW * 1e12:g} ps input transition ({ramp * 1e12:.1f} ps ramp)", flush=True)

    # characterise the stages of the driver and of every receiver cell for the calculator
    tables = RUNS / "tables" / corner.name
    names = sorted({NET_DRIVER, *STAGE_RECEIVERS})
    failures, _ = stages.build_stage_tables(names, [corner.name], 1, tables.parent, RUNS / "stages",
                                            open("/dev/null", "w"))
    if failures:
        print(f"stage tables of {', '.join(names)} failed: {failures}", file=sys.stderr)
        return 1

    print(f"{'net':10} {'nodes':>5} {'sinks':>5} {'reduce ms':>9} {'s2p ms':>7} {'calc ms':>8} {'ngspice s':>9} "
          f"{'speed-up':>8}")
    speed_ups = []
    for path in sorted(nets.FOLDER.glob("*.spef")):
        tree = driver_pin.with_driver(spef.read_spef(path.read_text()), cell)
        pins = nets.pin_capacitances(nets.SAMPLE_LIBRARY, tree)
        reduction = reduction_seconds(tree, nets.loaded_capacitances(tree, pins), repeats)
        s2p = s2p_seconds(tree, nets.loaded_capacitances(tree, pins), ramp, repeats)

        # time the calculator on the driver pin, both edges, after one call that reads the files
        try:
            calculate.calculate(nets.SAMPLE_LIBRARY, tree, NET_DRIVER, NET_SLEW, tables)
            calculation = min(calculation_seconds(tree, tables) for _ in range(repeats))
        except ProjectError as error:
            print(f"{tree.name}: {error}", file=sys.stderr)
            return 1

        # time one transient of the transistor driver and its gates
        load = playback.tree_load(tree, pins, gates=True)
        deck = playback.net_deck(cell, corner, header, tree.name, [load], [NET_SLEW],
                                 playback.time_constant(tree, pins, cell.name))
        started = time.perf_counter()
        try:
            text = spice.run(deck, RUNS / "nets" / tree.name, tree.name)
            playback.parse_net(text, 1, playback.labels([load]))
        except (spice.SpiceError, ProjectError) as error:
            print(f"{tree.name}: {error}", file=sys.stderr)
            return 1
        seconds = time.perf_counter() - started
        speed_ups.append(seconds / calculation)
        print(f"{tree.name:10} {len(tree.nodes):5d} {len(tree.receivers):5d} {reduction * 1e3:9.2f} {s2p * 1e3:7.2f} "
              f"{calculation * 1e3:8.1f} {seconds:9.2f} {speed_ups[-1]:8.1f}", flush=True)
    print("s2p ms: S2P by branches at every sink of the net under the ideal ramp, a capacitor at each sink", flush=True)
    print(f"speed-up of onloaddelay calc over ngspice: median {statistics.median(speed_ups):.1f}, "
          f"worst {min(speed_ups):.1f} (target {MEDIAN_TARGET:g} and {WORST_TARGET:g})", flush=True)
    return 0


def calculation_seconds(tree, tables):
    """Seconds of one calculation of both edges."""
    started = time.perf_counter()
    calculate.calculate(nets.SAMPLE_LIBRARY, tree, NET_DRIVER, NET_SLEW, tables)
    return time.perf_counter() - started


def s2p_seconds(tree, loaded, ramp, count=REPEATS):
    """Mean seconds of S2P by branches at every sink over count runs."""
    started = time.perf_counter()
    for _ in range(count):
        wire.s2p_branches(tree, loaded, ramp)
    return (time.perf_counter() - started) / count


def reduce(tree, loaded):
    y = moments.admittance(tree.parents, tree.resistances, loaded, order=ORDER)
    return (moments.pi_model(y), ladder.ladder(y, sections=SECTIONS),
            moments.elmore(tree.parents, tree.resistances, loaded))


def reduction_seconds(tree, loaded, count=REPEATS):
    """Mean seconds of one reduction over count runs."""
    started = time.perf_counter()
    for _ in range(count):
        reduce(tree, loaded)
    return (time.perf_counter() - started) / count


# whole processes against OpenSTA
PROCESS_NET = "long_04"
PROCESS_COUNT = 5
DCALC_SCRIPT = """read_liberty {liberty}
read_verilog {verilog}
link_design {top}
read_spef {spef}
set_input_transition {slew:g} [get_ports {port}]
report_dcalc -from {driver}/{input} -to {driver}/{output}
"""


def process_table(corner, net=PROCESS_NET, count=PROCESS_COUNT, library=None, tables=None, stream=None):
    """Median wall time of whole onloaddelay calc processes and of whole OpenSTA report_dcalc processes on one net.

    Both read the same Liberty and SPEF, and every process runs on the first core this one may use. The library is
    the committed sample unless given, and the stage tables of the net's cells are built under RUNS unless tables
    names their folder. calc runs on a Liberty cache of its own, made by one untimed run of each tool. A process
    that fails, or prints no delay, fails the bench with the tool's own message.
    """
    stream = stream or sys.stdout
    try:
        driver, core, calc, dcalc = process_seconds(corner, net, count, library, tables)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"{net} with {driver} at {corner.name}, {NET_SLEW * 1e12:g} ps input, median of {count} whole processes "
          f"on core {core}: onloaddelay calc {calc * 1e3:.0f} ms (Liberty cache warm), OpenSTA report_dcalc "
          f"{dcalc * 1e3:.0f} ms, ratio {calc / dcalc:.1f}", file=stream, flush=True)
    return 0


def process_seconds(corner, net=PROCESS_NET, count=PROCESS_COUNT, library=None, tables=None):
    """(driver, core, calc, dcalc) of process_table, the last two the median seconds of a whole process."""
    library = Path(library or nets.SAMPLE_LIBRARY).resolve()
    spef_path = (nets.FOLDER / f"{net}.spef").resolve()
    tree = spef.read_spef(spef_path.read_text())
    driver = cells.cell(tree.driver.cell)
    core = min(os.sched_getaffinity(0))
    folder = RUNS / "processes"
    folder.mkdir(parents=True, exist_ok=True)

    # build the stage tables of the driver and the receivers
    if tables is None:
        names = sorted({tree.driver.cell, *(receiver.cell for receiver in tree.receivers if not receiver.port)})
        failures, _ = stages.build_stage_tables(names, [corner.name], 1, RUNS / "tables", RUNS / "stages",
                                                open("/dev/null", "w"))
        if failures:
            raise BenchError(f"stage tables of {', '.join(names)} failed: {failures}")
        tables = RUNS / "tables" / corner.name

    # write the netlist and script of OpenSTA
    verilog = folder / f"{net}.v"
    verilog.write_text(sta.netlist(tree))
    seconds_per_unit = calculate.read_library(library).header.seconds_per_time_unit
    script = folder / "report_dcalc.tcl"
    script.write_text(DCALC_SCRIPT.format(liberty=library, verilog=verilog, top=tree.name, spef=spef_path,
                                          slew=NET_SLEW / seconds_per_unit, port=sta.INPUT_PORT,
                                          driver=tree.driver.instance, input=driver.inputs[0], output=driver.output))

    # run each tool once untimed, then count times
    program = Path(sys.executable).with_name("onloaddelay")
    if not program.is_file():
        raise BenchError(f"{program} is missing; install the package into this environment")
    calc = [str(program), "calc", "--lib", str(library), "--spef", str(spef_path), "--driver", driver.name,
            "--slew", f"{NET_SLEW * 1e12:g}ps", "--tables", str(Path(tables).resolve())]
    dcalc = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    environment = dict(os.environ, ONLOADDELAY_CACHE=str(folder / "cache"))

    def timed(command, check):
        started = time.perf_counter()
        try:
            done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, preexec_fn=lambda: os.sched_setaffinity(0, {core}))
        except OSError as error:
            raise BenchError(f"cannot run {command[0]}: {error.strerror or error}") from None
        seconds = time.perf_counter() - started
        check(done)
        return seconds

    def calc_ran(done):
        if done.returncode != 0:
            raise BenchError(f"onloaddelay calc on {net} exited with {done.returncode}: "
                             f"{done.stderr.strip() or done.stdout.strip()[-300:]}")

    def dcalc_ran(done):
        text = done.stdout + done.stderr
        problems = [line.strip() for line in text.splitlines() if sta.PROBLEM.search(line)]
        delays = re.findall(r"^Delay = \S+", text, re.M)
        if done.returncode != 0 or problems or len(delays) != 2:
            raise BenchError(f"OpenSTA report_dcalc on {net} exited with {done.returncode}: "
                             + ("; ".join(problems[:3]) or f"{len(delays)} delays in its report"))

    timed(calc, calc_ran)
    if not list((folder / "cache").glob("liberty-*")):
        raise BenchError(f"onloaddelay calc wrote no Liberty cache into {folder / 'cache'}")
    timed(dcalc, dcalc_ran)
    calc_seconds = statistics.median([timed(calc, calc_ran) for _ in range(count)])
    dcalc_seconds = statistics.median([timed(dcalc, dcalc_ran) for _ in range(count)])
    return driver.name, core, calc_seconds, dcalc_seconds


if __name__ == "__main__":
    sys.exit(main())
