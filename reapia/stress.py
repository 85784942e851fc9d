# ---------------------------------------------------------------------------
# stress.py  device voltages of capnet's switch cells against the
#            specification's device-voltage rule
# ---------------------------------------------------------------------------
# The rule (architecture, "Device voltages"): no two of a device's drain, gate
# and source more than 1.98 V apart for longer than 1 ns, nor ever more than
# 2.2 V apart; gate and body count while the channel is off; no junction
# forward by 0.4 V for longer than 1 ns. "Longer than 1 ns" is read as one
# single excursion beyond the level; the total time beyond it is reported too.
#
# Resolution: a pair counts as beyond a level only where it exceeds it by more
# than the solver's own tolerance on a node near 2 V at the deck's reltol 1e-5
# (reltol x 2 V plus ngspice's vntol of 1 uV, 21 uV). At ff_hot the supply is
# 1.98 V itself, and a device across the rails reads 1.98 V give or take that
# tolerance; such readings are not excursions.
#
# Channel off: an nfet whose Vgs and Vgd are both below 0.3 V, a pfet whose Vsg
# and Vdg are both below 0.3 V (below threshold at every corner, weak inversion
# at most). The gate-to-body voltage counts only at those time points.
# Junctions: an nfet's body above its drain or source, a pfet's drain or source
# above its body (the well).
#
# The devices are read from the netlist: every MOSFET (the kit's nfet and pfet
# subcircuits, terminals d g s b) inside an instance of one of CELLS, reached
# through the hierarchy from the bench deck's top-level instances. Node names
# are ngspice's flattened ones (xdut.xcapnet.xch1.top); ground (0) reads 0 V.
#
#   python -m reapia.stress saves DECK NETLIST      write the save list into DECK
#   python -m reapia.stress report DECK NETLIST WAVE --out DIR
#   python -m reapia.stress worst CASE_DIR...       the worst over cases
import argparse
import fnmatch
import sys
from pathlib import Path

import numpy as np

from model import netlist as spice
from reapia import measure as m

# capnet's switch cells and their drivers (drv and any variant of it), as
# shell-style patterns of subcircuit names
CELLS = ("reapia_capnet_bsin", "reapia_capnet_bssel", "reapia_capnet_tgfb",
         "reapia_capnet_tgs", "reapia_capnet_tgd", "reapia_capnet_drv*")
PAIR_LIMIT = 1.98        # V, for no longer than PAIR_TIME
PAIR_ABSOLUTE = 2.2      # V, never
JUNCTION_LIMIT = 0.4     # V forward, for no longer than JUNCTION_TIME
PAIR_TIME = 1e-9
JUNCTION_TIME = 1e-9
OFF_THRESHOLD = 0.3      # V: channel off while both Vgs and Vgd (pfet: Vsg, Vdg) are below
RESOLUTION = 1e-5 * 2.0 + 1e-6   # V: reltol 1e-5 of 2 V plus vntol, read as no excursion
GROUND = ("0", "gnd")
WAVE = "stress.txt"
PAIRS = ("d-s", "g-s", "g-d", "g-b off")
JUNCTIONS = ("b-d", "b-s")


class StressError(Exception):
    pass


# ---- the netlist ---------------------------------------------------------------

def fet_type(model):
    """'n' or 'p' for the kit's MOSFETs, None for any other model."""
    for kind in "np":
        if model.startswith(f"sky130_fd_pr__{kind}fet_"):
            return kind
    return None


def is_kit_device(model):
    return model.startswith("sky130_fd_pr__")


def netlist_text(path, seen=None):
    """The text of a netlist with each .include replaced by the included file's
    text (each file once), "$ " comments dropped."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error
    out = []
    for number, line in enumerate(lines, start=1):
        line = line.split("$ ")[0]
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise StressError(f"{path}:{number}: .include needs one file")
            out.append(netlist_text(path.parent / words[1].strip("\"'"), seen))
        else:
            out.append(line)
    return "\n".join(out)


def deck_text(deck):
    """A bench deck without its title line, its .include lines (the netlist is
    read on its own) and its .control block."""
    try:
        lines = Path(deck).read_text().split("\n")[1:]
    except OSError as error:
        raise StressError(f"cannot read {deck}: {error}") from error
    kept, control = [], False
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        control = (control or head == ".control") and head != ".endc"
        if not control and head not in (".include", ".endc"):
            kept.append(line)
    return "\n".join(kept)


def devices(deck, netlist, cells=CELLS):
    """Each MOSFET inside an instance of one of cells, reached from the deck's
    top-level instances through the project's SPICE reader (model.netlist):
    dicts of path, cell (the innermost of cells it sits in), type and the
    flattened nodes d, g, s, b."""
    try:
        library = spice.parse(netlist_text(netlist))
        bench = spice.parse(deck_text(deck))
        library.update(bench)
        library[""].elements = [e for e in library[""].elements if e.name.startswith("x")]
        flat = spice.flatten(library, "")
    except spice.NetlistError as error:
        raise StressError(f"{deck}: {error}") from error
    found = []
    for device in flat:
        name = device.path.rsplit(".", 1)[-1]
        nodes = ["0" if node in GROUND else node for node in device.nodes]
        kind = fet_type(device.ref)
        if kind is not None:
            if len(nodes) != 4:
                raise StressError(f"{device.path} has {len(nodes)} terminals, not d g s b")
        elif name.startswith("m"):
            raise StressError(f"{device.path}: a MOSFET card this tool does not read "
                              "(the kit's devices are x instances)")
        elif name.startswith("x") and not is_kit_device(device.ref):
            raise StressError(f"no subcircuit {device.ref} for {device.path}")
        cell = next((level[1] for level in reversed(device.lineage)
                     if any(fnmatch.fnmatchcase(level[1], pattern) for pattern in cells)), None)
        if kind is not None and cell is not None:
            found.append(dict(path=device.path, cell=cell, type=kind, **dict(zip("dgsb", nodes))))
    if not found:
        raise StressError(f"no devices of {', '.join(cells)} reached from {deck}")
    return found


def saved_nodes(found):
    return sorted({device[t] for device in found for t in "dgsb"} - set(GROUND))


def write_saves(deck, netlist):
    """Put the save list and the wrdata line in place of the deck's marked lines."""
    nodes = saved_nodes(devices(deck, netlist))
    vectors = [f"v({node})" for node in nodes]
    save = "\n".join("save " + " ".join(vectors[i:i + 8]) for i in range(0, len(vectors), 8))
    write = f"wrdata {WAVE} " + " ".join(vectors)
    text = Path(deck).read_text()
    for marker, lines in (("* stress: save", save), ("* stress: write", write)):
        if text.count(marker + "\n") != 1:
            raise StressError(f"{deck}: no single line '{marker}'")
        text = text.replace(marker + "\n", lines + "\n")
    Path(deck).write_text(text)
    return len(nodes)


# ---- the waveforms ------------------------------------------------------------

def read_wave(path, nodes):
    """Node voltages from a wrdata table (columns time, v(node), ...)."""
    try:
        table = m.read_table(path)
    except m.MeasureError as error:
        raise StressError(str(error)) from error
    voltages = {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: value
                for name, value in table.items()}
    missing = [node for node in nodes if node not in voltages]
    if missing:
        raise StressError(f"{path}: no column for {', '.join(missing[:5])}"
                          + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return table["time"], voltages


def excursions(time, value, level):
    """Durations of each stretch of the waveform above level, each edge
    interpolated between the samples on either side of its crossing."""
    above = value > level
    if not above.any():
        return np.zeros(0)
    times, rising = m.crossings(time, value, level)
    starts, ends = list(times[rising]), list(times[~rising])
    if above[0]:
        starts.insert(0, time[0])
    if above[-1]:
        ends.append(time[-1])
    return np.array(ends) - np.array(starts)


def figure(time, value, level):
    """Peak, longest single excursion beyond level, total time beyond it."""
    spans = excursions(time, value, level + RESOLUTION)
    return dict(peak=float(value.max()), longest=float(spans.max(initial=0.0)),
                total=float(spans.sum()))


def held(time, value, level, span):
    """The highest level that the waveform stays above for longer than span at a
    stretch, by bisection between level and its peak (level itself where no
    excursion beyond level lasts that long)."""
    low, high = level, float(value.max())
    if excursions(time, value, low + RESOLUTION).max(initial=0.0) <= span:
        return level
    while high - low > 1e-4:
        middle = 0.5 * (low + high)
        if excursions(time, value, middle + RESOLUTION).max(initial=0.0) > span:
            low = middle
        else:
            high = middle
    return low


def device_signals(device, volts):
    """The device's pair voltages (magnitudes) and junction forward biases, and
    |g-b| at each instant the channel turns off or on, interpolated between
    samples (the gate drive crosses the threshold there, and the peak of g-b
    while off is often that instant's)."""
    d, g, s, b = (volts(device[t]) for t in "dgsb")
    sign = 1 if device["type"] == "n" else -1          # a pfet's voltages turned
    drive = np.maximum(sign * (g - s), sign * (g - d))
    off = drive < OFF_THRESHOLD
    k = np.nonzero(off[1:] != off[:-1])[0]
    fraction = (OFF_THRESHOLD - drive[k]) / (drive[k + 1] - drive[k])
    edges = np.abs((g - b)[k] + fraction * ((g - b)[k + 1] - (g - b)[k]))
    return {"d-s": np.abs(d - s), "g-s": np.abs(g - s), "g-d": np.abs(g - d),
            "g-b off": np.where(off, np.abs(g - b), 0.0),
            "b-d": sign * (b - d), "b-s": sign * (b - s)}, edges


def breaks(kind, f):
    """Whether one kind's figures break its limit."""
    if kind in PAIRS:
        return f["longest"] > PAIR_TIME or f["peak"] > PAIR_ABSOLUTE + RESOLUTION
    return f["longest"] > JUNCTION_TIME


def measure(found, time, voltages):
    """Each device's figures for every pair kind and junction, and whether it
    breaks a limit."""
    zero = np.zeros_like(time)
    results = []
    for device in found:
        signals, edges = device_signals(device, lambda node: zero if node in GROUND else voltages[node])
        kinds = {kind: figure(time, signals[kind], PAIR_LIMIT) for kind in PAIRS}
        kinds["g-b off"]["peak"] = max(kinds["g-b off"]["peak"], float(edges.max(initial=0.0)))
        kinds.update({kind: figure(time, signals[kind], JUNCTION_LIMIT) for kind in JUNCTIONS})
        for kind, f in kinds.items():
            level, span = (PAIR_LIMIT, PAIR_TIME) if kind in PAIRS else (JUNCTION_LIMIT, JUNCTION_TIME)
            f["held"] = held(time, signals[kind], level, span) if f["longest"] > span else level
        over_absolute = any(kinds[k]["peak"] > PAIR_ABSOLUTE + RESOLUTION for k in PAIRS)
        over_long = any(kinds[k]["longest"] > PAIR_TIME for k in PAIRS)
        junction_long = any(kinds[k]["longest"] > JUNCTION_TIME for k in JUNCTIONS)
        results.append(dict(device, kinds=kinds, over_absolute=over_absolute, over_long=over_long,
                            junction_long=junction_long, broken=any(breaks(k, f) for k, f in kinds.items())))
    return results


# ---- the report ------------------------------------------------------------------

HEADER = ("cell", "kind", "device", "peak_v", "limit_v", "longest_ns", "total_ns", "held_1ns_v", "over_2v2",
          "devices_beyond")


def worst_rows(results):
    """Each cell type's device with the highest peak for each pair kind and junction."""
    rows = []
    for cell in sorted({r["cell"] for r in results}):
        mine = [r for r in results if r["cell"] == cell]
        for kind in PAIRS + JUNCTIONS:
            top = max(mine, key=lambda r: r["kinds"][kind]["peak"])
            f = top["kinds"][kind]
            pair = kind in PAIRS
            rows.append((cell, kind.replace(" ", "_"), top["path"], f"{f['peak']:.3f}",
                         f"{PAIR_LIMIT if pair else JUNCTION_LIMIT:.2f}", f"{f['longest'] * 1e9:.3f}",
                         f"{f['total'] * 1e9:.3f}", f"{f['held']:.4f}", ("yes" if f["peak"] > PAIR_ABSOLUTE + RESOLUTION else "no") if pair else "-",
                         str(sum(breaks(kind, r["kinds"][kind]) for r in mine))))
    return rows


def figures(results):
    def most(kinds, key):
        return max(r["kinds"][k][key] for r in results for k in kinds)
    return {"devices_read": len(results),
            "stress_violations": sum(r["broken"] for r in results),
            "pair_peak_v": most(PAIRS, "peak"),
            "pair_longest_over_1v98_ns": most(PAIRS, "longest") * 1e9,
            "pair_total_over_1v98_ns": most(PAIRS, "total") * 1e9,
            "pair_held_1ns_v": most(PAIRS, "held"),
            "pair_over_2v2_devices": sum(r["over_absolute"] for r in results),
            "pair_over_1v98_1ns_devices": sum(r["over_long"] for r in results),
            "junction_over_0v4_1ns_devices": sum(r["junction_long"] for r in results),
            "junction_forward_peak_v": most(JUNCTIONS, "peak"),
            "junction_longest_over_0v4_ns": most(JUNCTIONS, "longest") * 1e9,
            "junction_total_over_0v4_ns": most(JUNCTIONS, "total") * 1e9,
            "junction_held_1ns_v": most(JUNCTIONS, "held")}


def format_table(rows, header=HEADER):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    return "\n".join("  ".join(str(v).ljust(w) for v, w in zip(row, widths)).rstrip()
                     for row in [header] + rows) + "\n"


def format_figures(values):
    return "".join(f"{name} = {value:.6g}\n" if isinstance(value, float) else f"{name} = {value}\n"
                   for name, value in values.items())


def report(deck, netlist, wave):
    found = devices(deck, netlist)
    time, voltages = read_wave(wave, saved_nodes(found))
    results = measure(found, time, voltages)
    return worst_rows(results), figures(results), results


RULE = (f"pairs: |V| of d-s, g-s, g-d, and g-b while the channel is off (nfet Vgs and Vgd, pfet Vsg and Vdg, "
        f"both below {OFF_THRESHOLD} V); limit {PAIR_LIMIT} V for one excursion of {PAIR_TIME * 1e9:g} ns, "
        f"never {PAIR_ABSOLUTE} V\n"
        f"junctions: forward bias (nfet body above d or s, pfet d or s above the well); "
        f"limit {JUNCTION_LIMIT} V for one excursion of {JUNCTION_TIME * 1e9:g} ns\n"
        f"a reading within {RESOLUTION * 1e6:.0f} uV of a level (the solver's tolerance) is not beyond it\n"
        "each row: the cell type's device with the highest peak of that kind; longest = its longest excursion, "
        "total = all its excursions beyond the limit; held_1ns_v = the highest level it stays beyond for over 1 ns "
        "(the limit where it stays beyond none that long); devices_beyond = the cell type's devices that break "
        "this kind's limit\n")


# ---- the worst over cases ------------------------------------------------------

def read_rows(path):
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0]) != HEADER or any(len(row) != len(HEADER) for row in lines[1:]) or len(lines) < 2:
        raise StressError(f"{path}: not a stress table")
    return [tuple(row) for row in lines[1:]]


def worst_over(cases):
    """Per cell and kind, the case with the highest peak; per figure, the highest
    value and its case."""
    rows, values = {}, {}
    for case in cases:
        name = Path(case).name
        for row in read_rows(Path(case) / "table.txt"):
            key = row[:2]
            if key not in rows or float(row[3]) > float(rows[key][4]):
                rows[key] = (name,) + row
        try:
            found = m.read_values(Path(case) / "figures.txt")
        except m.MeasureError as error:
            raise StressError(str(error)) from error
        for figure_name, value in found.items():
            if figure_name not in values or value > values[figure_name][0]:
                values[figure_name] = (value, name)
    order = [kind.replace(" ", "_") for kind in PAIRS + JUNCTIONS]
    return [rows[key] for key in sorted(rows, key=lambda key: (key[0], order.index(key[1])))], values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reapia.stress")
    sub = parser.add_subparsers(dest="command", required=True)
    saves = sub.add_parser("saves", help="write the save list into the deck's marked lines")
    saves.add_argument("deck")
    saves.add_argument("netlist")
    rep = sub.add_parser("report", help="the table and figures of one run")
    rep.add_argument("deck")
    rep.add_argument("netlist")
    rep.add_argument("wave")
    rep.add_argument("--out", help="folder for table.txt and figures.txt")
    worst = sub.add_parser("worst", help="the worst over run folders")
    worst.add_argument("cases", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "saves":
            print(f"{write_saves(args.deck, args.netlist)} nodes saved in {args.deck}")
        elif args.command == "report":
            rows, values, _ = report(args.deck, args.netlist, args.wave)
            table, lines = format_table(rows), format_figures(values)
            if args.out:
                Path(args.out, "table.txt").write_text(table)
                Path(args.out, "figures.txt").write_text(lines)
            sys.stdout.write(RULE + table + lines)
        else:
            rows, values = worst_over(args.cases)
            sys.stdout.write(format_table(rows, ("case",) + HEADER))
            for name, (value, case) in values.items():
                print(f"{name} = {value:.6g}  ({case})")
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
