"""Deck runs on a thread pool"""

import hashlib
import json
import os
import sys
import time
from contextlib import closing, suppress
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from . import spice
from .errors import ProjectError

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build") / "runs"
KEY = "key.txt"
VALUES = "values.json"

# {(path, size, mtime_ns): (sha256, included names)} of every model file read in this process
_files = {}


class JobError(ProjectError):
    pass


@dataclass(frozen=True)
class Job:
    """One deck in its own run folder, and the parser that turns its log into values."""

    study: str
    cell: str
    corner: str
    name: str
    deck: str
    parser: object = field(compare=False, hash=False)

    def folder(self, runs=None):
        return Path(runs or ROOT / RUNS) / self.study / self.cell / self.corner / self.name


@dataclass
class Outcome:
    job: Job
    values: dict | None
    error: str | None
    seconds: float
    reused: bool


def write_atomic(path, text):
    """Write under a temporary name and rename, so an interrupted run leaves no half-written file."""
    path, temporary = Path(path), _temporary(path, text)
    try:
        os.replace(temporary, path)
    except OSError as error:
        _remove(temporary)
        raise JobError(f"cannot write {path}: {error.strerror or error}") from None


def check_writable(path):
    """Fail where path cannot be written, by writing and removing the temporary file of write_atomic."""
    _remove(_temporary(path, ""))


def _temporary(path, text):
    path = Path(path)
    if path.is_dir():
        raise JobError(f"cannot write {path}: it is a folder")
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
    except OSError as error:
        _remove(temporary)
        raise JobError(f"cannot write {path}: {error.strerror or error}") from None
    return temporary


def _remove(path):
    with suppress(OSError):
        path.unlink(missing_ok=True)


def parser_identity(parser):
    """What of a parser goes into the reuse key: its module's PARSER_VERSION, its name and its bound arguments."""
    function, arguments, keywords = parser, (), {}
    while isinstance(function, partial):
        arguments, keywords = function.args + arguments, function.keywords | keywords
        function = function.func
    module_name = getattr(function, "__module__", None)
    module = sys.modules.get(module_name)
    if module is None or not hasattr(function, "__qualname__"):
        raise JobError(f"parser {parser!r} is not a function of a loaded module")
    if not hasattr(module, "PARSER_VERSION"):
        raise JobError(f"parser module {module_name} has no PARSER_VERSION")
    return {"module": module_name, "version": repr(module.PARSER_VERSION), "function": function.__qualname__,
            "arguments": [repr(value) for value in arguments],
            "keywords": {name: repr(value) for name, value in sorted(keywords.items())}}


def included_files(deck_text, folder):
    """{path: sha256} of every file the deck includes, and every file those include in turn. A missing one raises."""
    found = {}
    waiting = [(name, Path(folder), "the deck") for name in reversed(spice.includes(deck_text))]
    while waiting:
        name, base, parent = waiting.pop()
        path = os.path.realpath(base / name)
        if path in found:
            continue
        try:
            digest, names = _file_record(path)
        except OSError as error:
            raise JobError(f"{name} included by {parent}: {error.strerror or error}") from None
        found[path] = digest
        waiting += [(inner, Path(path).parent, path) for inner in reversed(names)]
    return found


def _file_record(path):
    status = os.stat(path)
    key = (path, status.st_size, status.st_mtime_ns)
    if key not in _files:
        data = Path(path).read_bytes()
        _files[key] = (hashlib.sha256(data).hexdigest(), spice.includes(data.decode(errors="replace")))
    return _files[key]


def reuse_key(job, runs=None):
    """The text a finished run's key.txt must equal for its values to be reused."""
    return json.dumps({
        "deck": hashlib.sha256(job.deck.encode()).hexdigest(),
        "ngspice": spice.version(),
        "parser": parser_identity(job.parser),
        "includes": included_files(job.deck, job.folder(runs)),
    }, indent=1) + "\n"


def finished(job, key, runs=None):
    """The values of an earlier run under the same key, or None."""
    folder = job.folder(runs)
    stored, values = folder / KEY, folder / VALUES
    if stored.is_file() and values.is_file() and stored.read_text() == key:
        return json.loads(values.read_text())
    return None


def run_one(job, runs=None):
    started = time.monotonic()

    # raise on a parser without a version
    parser_identity(job.parser)

    folder = job.folder(runs)
    try:
        key = reuse_key(job, runs)
        earlier = finished(job, key, runs)
        if earlier is not None:
            return Outcome(job, earlier, None, 0.0, True)

        # remove the old key and values before the run
        for name in (VALUES, KEY):
            (folder / name).unlink(missing_ok=True)

        text = spice.run(job.deck, folder, job.name)
        values = job.parser(text)
    except Exception as error:  # any failure of a job fails its cell, and is printed with its log
        return Outcome(job, None, str(error), time.monotonic() - started, False)

    # write the key first, so values.json marks a complete pair
    write_atomic(folder / KEY, key)
    write_atomic(folder / VALUES, json.dumps(values, indent=1))
    return Outcome(job, values, None, time.monotonic() - started, False)


def excerpt(job, runs=None, lines=12):
    """The last lines of a run's output, then of ngspice's messages where it gave any."""
    log, notes = job.folder(runs) / f"{job.name}.log", job.folder(runs) / f"{job.name}.err"
    if not log.is_file():
        return "(no log)"
    found = log.read_text(errors="replace").splitlines()[-lines:]
    if notes.is_file() and notes.read_text(errors="replace").strip():
        found += ["ngspice messages:", *notes.read_text(errors="replace").splitlines()[-lines:]]
    return "\n".join(found)


def cores():
    """Cores this process may use, which can be fewer than the machine has."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def check_workers(workers):
    """The number of ngspice runs at a time, a whole number of one or more."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise JobError(f"--workers {workers} is not a whole number of 1 or more")
    return workers


def run_all(jobs, workers=None, runs=None, stream=None):
    """Run every job, printing progress as each finishes, and return the outcomes in the order given.

    On an interrupt, no queued job starts, the running ngspice processes are killed, no unfinished job
    leaves values, and the KeyboardInterrupt is raised again once every worker has returned.
    """
    jobs, stream = list(jobs), stream or sys.stdout
    workers = cores() if workers is None else check_workers(workers)

    # check every parser before anything runs
    for job in jobs:
        parser_identity(job.parser)

    outcomes, done, failed = {}, 0, 0
    with closing(_outcomes(jobs, workers, runs)) as found:
        for outcome in found:
            job = outcome.job
            outcomes[job] = outcome
            done += 1
            failed += outcome.error is not None
            state = "reused" if outcome.reused else "failed" if outcome.error else f"{outcome.seconds:.1f} s"
            print(f"[{done}/{len(jobs)} done, {failed} failed] {job.study} {job.cell} {job.corner} {job.name}: {state}",
                  file=stream, flush=True)
            if outcome.error:
                print(f"  {outcome.error}\n  " + excerpt(job, runs).replace("\n", "\n  "), file=stream, flush=True)
    return [outcomes[job] for job in jobs]


def _outcomes(jobs, workers, runs):
    # run one worker in the calling thread, which keeps a debugger in reach
    if workers == 1:
        for job in jobs:
            yield run_one(job, runs)
        return

    # import the pool here, because calc, which runs no deck, would pay for it at every start
    from concurrent.futures import ThreadPoolExecutor, as_completed
    with ThreadPoolExecutor(max_workers=min(workers, max(1, len(jobs)))) as pool:
        futures = [pool.submit(run_one, job, runs) for job in jobs]
        try:
            for future in as_completed(futures):
                yield future.result()
        except BaseException:
            # Kill the running ngspice processes before waiting for their threads, which would
            # otherwise wait for whole simulations; a killed run raises, so it writes no values.
            spice.halt()
            pool.shutdown(cancel_futures=True)
            spice.resume()
            raise
