"""ngspice runs"""

import os
import re
import signal
import subprocess
import threading
from functools import cache
from pathlib import Path

from .errors import ProjectError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|could not find a valid modelname|too (few|many) parameters",
                   re.I | re.M)

# A one-word .lib line opens a section, so only .lib lines naming a file and a section include one.
INCLUDE = re.compile(r"""^[ \t]*(?:\.inc(?:lude)?[ \t]+("[^"\n]*"|'[^'\n]*'|\S+)|"""
                     r"""\.lib[ \t]+("[^"\n]*"|'[^'\n]*'|\S+)[ \t]+\S)""", re.I | re.M)

_lock = threading.Lock()
_live = set()
_halted = False


class SpiceError(ProjectError):
    pass


def run(deck_text, folder, name="deck"):
    """Run one deck in batch mode in its own folder and return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log, notes = folder / f"{name}.log", folder / f"{name}.err"

    # Keep ngspice's messages apart from its output: written to one file, a note such as the start of gmin
    # stepping lands in the middle of a buffered echo line and garbles it.
    with open(log, "w") as stream, open(notes, "w") as errors:
        code = _wait(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=errors, env=_environment(folder))
    text = log.read_text(errors="replace")
    messages = notes.read_text(errors="replace")
    problems = [line.strip() for line in (text + "\n" + messages).splitlines() if ERROR.search(line)]
    if code != 0 or problems:
        raise SpiceError(f"ngspice failed on {deck}: " + ("; ".join(problems[:3]) or f"exit code {code}"))
    return text


def _wait(command, **options):
    """Run a command where halt() can reach it, and return its exit code."""
    # Start each ngspice in its own session so that a terminal's Ctrl-C reaches only Python,
    # which then ends the runs itself and knows which of them were cut short.
    with _lock:
        if _halted:
            raise SpiceError("ngspice runs are halted")
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, start_new_session=True, **options)
        _live.add(process)
    try:
        return process.wait()
    except BaseException:
        _kill(process)
        process.wait()
        raise
    finally:
        with _lock:
            _live.discard(process)


def _kill(process):
    if process.returncode is None:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def halt():
    """Kill every running ngspice with its process group, and start no other until resume()."""
    global _halted
    with _lock:
        _halted = True
        for process in _live:
            _kill(process)


def resume():
    global _halted
    with _lock:
        _halted = False


@cache
def version():
    """What ngspice --version prints, read once a process."""
    try:
        done = subprocess.run(["ngspice", "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"ngspice --version: {error}") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise SpiceError(f"ngspice --version failed with exit code {done.returncode}")
    return done.stdout.strip()


def includes(text):
    """The file names of the .include and .lib lines of a deck or model file, as written."""
    return [(match[1] or match[2]).strip("\"'") for match in INCLUDE.finditer(text)]


def _environment(folder):
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def values(text, prefix):
    """{name: float} from lines 'prefix name = value' that the deck echoes."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == prefix and words[2] == "=":
            found[words[1]] = float(words[3])
    return found
