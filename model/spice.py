# ---------------------------------------------------------------------------
# spice.py  filling the model's deck templates and running ngspice
# ---------------------------------------------------------------------------
"""The model's decks are templates in benches/model_*.sp whose @NAME@ fields the
bench fills: the header and netlist that signoff supplies, and lines generated
from that netlist. Each deck runs in the run folder with the same ngspice
start-up lines as signoff's own runs (benches/spiceinit)."""
import os
import re
import resource
import shutil
import subprocess

from reapia import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")


class SpiceError(Exception):
    pass


def fill(template, fields):
    """The template's text with every @NAME@ replaced; a field left unfilled or
    one given but absent from the template is an error."""
    path = os.path.join(BENCHES, template)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    for name, value in fields.items():
        token = f"@{name}@"
        if token not in text:
            raise SpiceError(f"{template}: no field {token}")
        text = text.replace(token, str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise SpiceError(f"{template}: unfilled {', '.join(left)}")
    return text


def spice_time(seconds):
    """A time for a deck, in ns with enough digits."""
    return f"{seconds * 1e9:.4f}n"


def top_subckt(path=os.path.join(ROOT, "netlist", "reapia.spice")):
    """The top level's own subcircuit from netlist/reapia.spice, without the
    includes of its blocks (signoff supplies those)."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt reapia .*?^\.ends", text, re.M | re.S)
    if not match:
        raise SpiceError(f"{path}: no .subckt reapia")
    return match.group(0) + "\n"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


CPU = {}                 # CPU seconds of each deck's ngspice run, by name


def run(deck_text, name, folder, timeout=900):
    """Write NAME.sp into folder and run ngspice on it; returns the log's text.
    Fails on a non-zero exit or an error line in the log."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(BENCHES, "spiceinit"), os.path.join(folder, ".spiceinit"))
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    log = os.path.join(folder, f"{name}.log")
    before = children_cpu()
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SpiceError(f"{name}: ngspice did not run: {error}") from error
    CPU[name] = children_cpu() - before
    with open(log) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)
           and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        tail = "\n".join((bad or text.splitlines())[-8:])
        raise SpiceError(f"{name}: ngspice failed (exit {result.returncode}):\n{tail}")
    return text


def echoed(log_text, names):
    """Values that a deck echoed as 'name = number'."""
    values = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SpiceError(f"not echoed: {', '.join(missing)}")
    return values


def raw_table(folder, name):
    """A wrdata table whose first column may repeat (a nested dc sweep)."""
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise SpiceError(f"{path}: no data rows")
    names = rows[0]
    try:
        data = [[float(x) for x in row] for row in rows[1:]]
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from error
    if any(len(row) != len(names) for row in data):
        raise SpiceError(f"{path}: rows and header differ in length")
    import numpy as np
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: value not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def table(folder, name, scale="time"):
    try:
        return m.read_table(os.path.join(folder, name), scale=scale)
    except m.MeasureError as error:
        raise SpiceError(str(error)) from error


# ---- the clock of the model's transient decks ------------------------------------

PERIOD = 1e-6            # the chop clock, 1 MHz, high from 0.1 us + n us
CLOCK_START = 0.1e-6
BURST_PERIOD = 40e-9     # the reset's burst: 25 MHz, ten pulses in each high phase
BURST_PULSES = 10
BURST_END = 3.09e-6      # after this, the 1 MHz clock counts the reset if it still runs


def burst(vdd, end=BURST_END, first=0):
    """PWL points of the burst: ten 19 ns pulses every 40 ns from the start of
    each 1 MHz high phase, so that the reset's end, which follows a rising edge,
    falls in a high phase of the 1 MHz clock."""
    points = [(0.0, 0.0)]
    n = first
    if not CLOCK_START + n * PERIOD < end:
        raise SpiceError(f"burst from high phase {first} ends before it starts")
    while CLOCK_START + n * PERIOD < end:
        for k in range(BURST_PULSES):
            t = CLOCK_START + n * PERIOD + k * BURST_PERIOD
            points += [(t, 0.0), (t + 2e-9, vdd), (t + 19e-9, vdd), (t + 21e-9, 0.0)]
        n += 1
    return " ".join(f"{spice_time(t)} {v:g}" for t, v in points)
