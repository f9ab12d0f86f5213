"""One ngspice run: write the deck into its own run folder with the kit's .spiceinit beside it,
run `ngspice -b` with one thread, and parse the "name = value" lines it prints.

Every failure raises NgspiceError with one line: ngspice missing, a non-zero exit, an error line
in its output, a time-out, or a figure that was asked for and not printed or not a number.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import NgspiceError

VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()@:-]*)\s*=\s*(\S+)")
# ngspice prints these on a failed analysis, a bad card or a failed measure; each voids the run.
ERROR = re.compile(r"(?im)^(?:\s*error\b.*|.*\berror on line\b.*|.*\bmeasure\b.*\bfailed\b.*|.*timestep too small.*"
                   r"|.*\bno such vector\b.*|.*\bunknown subckt\b.*|.*could not find a valid modelname.*|.*\bsingular matrix\b.*"
                   r"|.*\bgmin stepping failed\b.*|.*\bsource stepping failed\b.*|.*no convergence.*)$")
# Lines that only look like values: ngspice's own reports of the run.
NOT_FIGURES = {"temp", "tnom", "no. of data rows"}


def ngspice_path():
    path = shutil.which("ngspice")
    if not path:
        raise NgspiceError("ngspice: not found on PATH")
    return path


def parse_values(text):
    """Every "name = number" line of text, as {name: float}. Lines whose value is no number are left out."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1].lower() in NOT_FIGURES:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return values


def errors(text):
    return [line.strip() for line in ERROR.findall(text)]


def run(deck, folder, kit, figures=(), timeout_s=600, name="deck.sp"):
    """Run deck (text) in folder and return ({name: value}, output text).

    figures names the values that must be printed; a missing or unparsable one raises."""
    binary = ngspice_path()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not kit.spiceinit.is_file():
        raise NgspiceError(f"ngspice: the kit's .spiceinit is missing: {kit.spiceinit}")
    # One thread a run: ngspice evaluates devices on every core unless num_threads says otherwise.
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / name).write_text(deck)
    env = dict(os.environ, PDK=kit.root.name, PDK_ROOT=str(kit.root.parent), HOME=str(folder))
    try:
        done = subprocess.run([binary, "-b", name], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice: {folder / name} did not finish within {timeout_s} s") from None
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    if done.returncode != 0:
        first = (errors(text) or [line for line in text.splitlines() if line.strip()][-1:] or ["no output"])[0]
        raise NgspiceError(f"ngspice: exit {done.returncode} on {folder / name}: {first}")
    if found := errors(text):
        raise NgspiceError(f"ngspice: {found[0]} ({folder / name})")
    values = parse_values(done.stdout)
    for figure in figures:
        if figure.lower() not in values:
            shown = [line for line in done.stdout.splitlines() if re.match(rf"\s*{re.escape(figure)}\s*=", line, re.I)]
            what = f"printed as {shown[0].strip()!r}, not a number" if shown else "not printed"
            raise NgspiceError(f"ngspice: figure {figure} {what} ({folder / name})")
    return values, text
