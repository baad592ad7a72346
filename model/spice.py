"""ngspice runs of the model's block decks, and the values that they print."""

import math
import os
import subprocess

# every value a deck reports goes on a line of its own: "model_result NAME VALUE"
RESULT = "model_result"

# lines of an ngspice log that void a run
FAILURES = ("simulation(s) aborted", "simulation interrupted due to error", "timestep too small",
            "unable to find definition", "no such vector", "error:", "error on line", "fatal")


class SimulationError(Exception):
    """A block run that failed, or whose output is missing or garbled."""


def environment(name):
    """A variable that the sign-off sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: the model runs as a sign-off command bench")
    return value


def project_root():
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(deck, name, folder, timeout=900):
    """Writes DECK as FOLDER/NAME.sp, runs ngspice on it there, and returns its log."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        with open(log, "w") as handle:
            completed = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from None
    with open(log) as handle:
        text = handle.read()
    if completed.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {completed.returncode} (log {log})")
    check_log(text, log)
    return text


def check_log(text, source="log"):
    """Raises on any line of an ngspice log that voids the run."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        for failure in FAILURES:
            if failure in lowered:
                raise SimulationError(f"{source}: {line.strip()}")


def results(text, expected, source="log"):
    """The values of the 'model_result NAME VALUE' lines of a log: every expected name once, each finite."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != RESULT:
            continue
        if len(fields) != 3:
            raise SimulationError(f"{source}: garbled result line {line.strip()!r}")
        name, text_value = fields[1], fields[2]
        if name in found:
            raise SimulationError(f"{source}: {name} reported twice")
        try:
            value = float(text_value)
        except ValueError:
            raise SimulationError(f"{source}: {name} is not a number ({text_value!r})") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is not finite ({text_value})")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found
