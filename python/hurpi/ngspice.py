"""One ngspice run of a command testbench, in a folder of its own."""

import re
import subprocess

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"unknown model|could not find|unable to find", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def run(place, name, text):
    """Write name.sp in place, run ngspice on it in batch mode and keep its log as name.log. Returns the log."""
    place.mkdir(exist_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / f"{name}.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {deck} ({reason})")
    return log
