# ngspice batch runs

import os
import re
import resource
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# lines that mark a failed run
# A transient that stops on its step is told apart, because the wake-up bench tries the next
# step setting after it.
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
NO_START = re.compile(r"transient op failed|initial timepoint", re.IGNORECASE)
FAULTS = re.compile(r"error|abort|can't find|cannot|not found|no convergence", re.IGNORECASE)
STOP_TIME = re.compile(r"time\s*=\s*([-+0-9.eE]+)")


class SpiceError(Exception):
    pass


class Stopped(SpiceError):
    """A transient that stopped on its time step, with the time it reached when the log gives it."""

    def __init__(self, name, at, log_path):
        self.name = name
        self.at = at
        self.log_path = log_path
        when = f" at {at * 1e9:.2f} ns" if at is not None else ""
        super().__init__(f"{name}: the transient stopped on its time step{when} (see {os.path.basename(log_path)})")


class Run:
    """One finished run: its log text, the log's path and the CPU seconds it took."""

    def __init__(self, log, path, seconds):
        self.log = log
        self.path = path
        self.seconds = seconds


def stop_time(lines):
    """Simulated time of the first stop line that gives one, in seconds, or None."""
    for line in lines:
        match = STOP_TIME.search(line)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                return None
    return None


def run(folder, name, text, seconds, allowed=None, spiceinit=None):
    """Write NAME.sp in folder, run ngspice -b on it and keep NAME.log.

    A time-out, a missing ngspice, a non-zero exit or a line that reports an error fails the run,
    unless the line matches allowed. A transient that stopped on its step raises Stopped.
    ROOT is set to the project's root, so that a deck's nested includes find the fixtures.
    """
    if not os.path.isdir(folder):
        raise SpiceError(f"{name}: run folder {folder} does not exist")
    deck = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    if spiceinit is not None:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=seconds, env=dict(os.environ, ROOT=ROOT))
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired as expired:
        partial = (expired.stdout or b"")
        with open(log_path, "w") as handle:
            handle.write(partial.decode(errors="replace") if isinstance(partial, bytes) else partial)
        raise SpiceError(f"{name}: ngspice ran past its limit of {seconds:g} s") from None
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # tell a stopped step from a failed start and any other failure
    lines = log.splitlines()
    if any(NO_START.search(line) for line in lines):
        raise SpiceError(f"{name}: the transient's operating point failed, see {os.path.basename(log_path)}")
    stops = [line for line in lines if STOPPED.search(line)]
    if stops:
        raise Stopped(name, stop_time(stops), log_path)
    faults = [line.strip() for line in lines
              if FAULTS.search(line) and not (allowed is not None and allowed.search(line))]
    if result.returncode != 0 or faults:
        shown = "; ".join(faults[:4]) or f"exit status {result.returncode}"
        raise SpiceError(f"{name}: ngspice failed ({shown}), see {os.path.basename(log_path)}")
    if not log.strip():
        raise SpiceError(f"{name}: ngspice printed nothing")
    return Run(log, log_path, used)
