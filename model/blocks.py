# ---------------------------------------------------------------------------
# blocks.py  the small-signal block deck: what it simulates and what it reads
# ---------------------------------------------------------------------------
"""benches/model_blocks.sp at the corner: the core's operating point, its
transconductance and open-loop gain in both CH3 phases (dc sweep), its input,
output and group delay (ac), the pair's large-signal transfer, its input noise;
one MIM cap of each drawn size; the capnet's parasitic on vg; CH1's and the
selects' on resistance. The lines for caps, parasitics and switches are made
from the netlist, so they follow it."""
import math
from dataclasses import dataclass, field

import numpy as np

from . import netlist as nl
from . import spice

AC_PROBE = 100e3          # the single-frequency ac that reads caps and switches
BOOT = 0.8                # a held bootstrapped switch's gate above its input, x vdd
FULL_SCALE = 0.6


class BlockError(Exception):
    pass


# ---- generated deck lines ------------------------------------------------------

def mim_lines(keys):
    lines = []
    for k, (ref, w, l, mult) in enumerate(keys, start=1):
        lines.append(f"vmim{k} mim{k} 0 dc 0 ac 1")
        lines.append(f"xmim{k} mim{k} 0 {ref} w={w:g} l={l:g}" + (f" m={mult:g}" if mult != 1 else ""))
    return "\n".join(lines)


def mim_measures(keys):
    lines = []
    for k in range(1, len(keys) + 1):
        lines.append(f"let c_mim{k} = -imag(i(vmim{k})) / (2 * pi * {AC_PROBE:g})")
        lines.append(f'echo "c_mim{k} = $&c_mim{k}"')
    return lines


def mos_params(device):
    return " ".join(f"{key}={value}" for key, value in device.params.items())


def body_net(node):
    if node in ("vss", "0"):
        return "0"
    if node == "vdd":
        return "vdd"
    raise BlockError(f"body on {node}: not a rail")


def parasitic_lines(devices, vg="vgp"):
    """The capnet's non-MIM devices that touch vg, each as drawn, held off."""
    lines = []
    count = 0
    for device in devices:
        if nl.MIM in device.ref or vg not in device.nodes:
            continue
        if len(device.nodes) != 4 or "fet" not in device.ref:
            raise BlockError(f"{device.path} on {vg} is not a MOS device")
        drain, gate, source, body = device.nodes
        if gate == vg:
            raise BlockError(f"{device.path} has its gate on {vg}")
        off = "0" if "nfet" in device.ref else "vdd"
        mapped = ["pvg" if n == vg else "pplate" for n in (drain, source)]
        count += 1
        lines.append(f"xpv{count} {mapped[0]} {off} {mapped[1]} {body_net(body)} {device.ref} "
                     f"{mos_params(device)}   ; {device.path}")
    if not count:
        raise BlockError(f"no device other than the caps touches {vg}")
    return "\n".join(lines), count


def main_switch(library, subckt):
    """The device of a switch cell that joins its ports a and b."""
    if subckt not in library:
        raise BlockError(f"no subcircuit {subckt}")
    cell = library[subckt]
    for element in cell.elements:
        if element.ref and "fet" in element.ref and {element.nodes[0], element.nodes[2]} == {"a", "b"}:
            return element
    raise BlockError(f"{subckt}: no device from a to b")


def switch_lines(library, cells):
    lines = []
    for k, cell in enumerate(cells, start=1):
        element = main_switch(library, cell)
        params = " ".join(f"{key}={value}" for key, value in element.params.items())
        lines += [f"* {cell}: its {element.name}",
                  f"vrs{k} rs{k}a 0 dc 0.9 ac 1",
                  f"xrs{k} rs{k}a rs{k}g rs{k}b 0 {element.ref} {params}",
                  f"ers{k} rs{k}g rs{k}a vdd 0 {BOOT}",
                  f"vrsb{k} rs{k}b 0 0.9"]
    return "\n".join(lines)


def switch_measures(cells):
    lines = []
    for k in range(1, len(cells) + 1):
        lines.append(f"let r_sw{k} = 1 / real(i(vrsb{k}))")
        lines.append(f'echo "r_sw{k} = $&r_sw{k}"')
    return lines


@dataclass
class Group:
    name: str
    kind: str
    gate: str
    terminal: str


OTA_GROUPS = [
    Group("pair", "nfet_01v8", "vgp", "da"),
    Group("psource", "pfet_01v8", "cmfb", "fa"),
    Group("nsink", "nfet_01v8", "ns", "sa"),
    Group("pcascode", "pfet_01v8", "vcp", "ca"),
    Group("ncascode", "nfet_01v8", "vcn", "ga"),
    Group("icascode", "nfet_01v8", "vbc", "da"),
]


def device_vector(path, ref):
    return f"@m.xcore.{path}.m{ref}"


def ota_groups(core_devices):
    """Each group's devices in the core (drawn or schematic), with their areas."""
    nets = nl.core_nets(core_devices)
    groups = {}
    for group in OTA_GROUPS:
        gate = nets.get(group.gate, group.gate)
        found = nl.device_group(core_devices, group.kind, gate, nets[group.terminal])
        refs = {d.path: d.ref for d in core_devices}
        groups[group.name] = (found, [refs[p] for p in found.paths])
    return groups


def device_queries(groups):
    lines = []
    for name, (found, refs) in groups.items():
        for quantity in ("gm", "gds"):
            lines.append(f"let {name}_{quantity} = 0")
            for path, ref in zip(found.paths, refs):
                lines.append(f"let {name}_{quantity} = {name}_{quantity} + {device_vector(path, ref)}[{quantity}]")
            lines.append(f'echo "{name}_{quantity} = $&{name}_{quantity}"')
    return "\n".join(lines)


# ---- results ---------------------------------------------------------------------

@dataclass
class Blocks:
    """What the block deck measured at the corner."""
    c_units: dict             # MIM size key -> capacitance, F
    gm1: float                # low-frequency differential transconductance, S
    a0: float                 # chopped open-loop gain at full scale (both phases)
    a0_phases: tuple
    vos_unchopped: float      # (vd_a - vd_b) / 2 at zero output: unchopped input offset, V
    cp_core: float            # the core's input capacitance a side, F
    cp_capnet: float          # the capnet's devices on vg a side, F
    c_out_core: float         # the core's output capacitance a side, F
    group_delay: float        # the OTA's transconductance group delay, s
    noise: tuple              # (frequency, input-referred density V^2/Hz) of the OTA
    r_ch1: float              # CH1 pin switch on resistance, Ohm
    r_select: float           # unit select on resistance, Ohm
    ibo: float
    ibc: float
    vcm: float
    voc: float
    vibo: float               # the core's bias input voltages
    vibc: float
    c_phi: float              # the core's phi1 input capacitance, F
    devices: dict = field(default_factory=dict)   # group -> {gm, gds}
    areas: dict = field(default_factory=dict)     # group -> W L of one side, um^2


def build(header, netlist_path, library, vdd):
    """The filled deck text and what the reader needs to know of it."""
    network = nl.capacitor_network(library)
    keys = network.sizes()
    capnet = nl.flatten(library, "reapia_capnet")
    parasitics, count = parasitic_lines(capnet)
    cells = ["reapia_capnet_bsin", "reapia_capnet_bssel"]
    core = nl.flatten(library, "reapia_core")
    groups = ota_groups(core)
    measures = mim_measures(keys) + [
        f"let c_vg = -imag(i(vpvg)) / (2 * pi * {AC_PROBE:g})",
        'echo "c_vg = $&c_vg"',
        f"let c_phi = -imag(i(vph1)) / (2 * pi * {AC_PROBE:g})",
        'echo "c_phi = $&c_phi"'] + switch_measures(cells)
    text = spice.fill("model_blocks.sp", {
        "HEADER": header, "NETLIST": netlist_path, "VDD": f"{vdd:g}",
        "MIMS": mim_lines(keys), "PARASITICS": parasitics,
        "SWITCHES": switch_lines(library, cells),
        "DEVICES": device_queries(groups), "MEASURES": "\n".join(measures)})
    return text, {"keys": keys, "groups": groups, "network": network, "parasitics": count}


def ac_at(table, name, frequency):
    grid = table["frequency"]
    if not grid[0] <= frequency <= grid[-1]:
        raise BlockError(f"{frequency:g} Hz outside the ac sweep")
    return (np.interp(np.log(frequency), np.log(grid), table[name + "_re"])
            + 1j * np.interp(np.log(frequency), np.log(grid), table[name + "_im"]))


def transconductance(table, low=1e3):
    """Low-frequency gm1 (its real part at the sweep's start) and the group delay
    of gm1(f), from the phase slope between 1 and 10 MHz."""
    gm_low = ac_at(table, "gm", low)
    f1, f2 = 1e6, 10e6
    phase = np.unwrap(np.angle([ac_at(table, "gm", f) for f in (f1, f2)]))
    delay = -(phase[1] - phase[0]) / (2 * math.pi * (f2 - f1))
    return abs(gm_low.real), delay


def open_loop_gain(current_a, current_b, gm1, vo=(-FULL_SCALE, 0.0, FULL_SCALE)):
    """Chopped open-loop gain at full scale, from the differential output current
    at zero input with the outputs held at -full scale, 0 and +full scale. In
    phase a the OTA needs vd_a = -i_a(Vo) / gm1 to hold Vo; in phase b, with CH3
    crossed, vd_b = +i_b(Vo) / gm1. The loop's demodulated error is their half
    difference, so 1 / A0 = d(vd_a - vd_b) / (2 dVo), from -Vo to +Vo. Returns
    A0, each phase's own gain, and the unchopped input offset (vd_a - vd_b) / 2
    at zero output."""
    current_a, current_b = np.asarray(current_a, float), np.asarray(current_b, float)
    if len(current_a) != len(vo) or len(current_b) != len(vo):
        raise BlockError(f"dc sweep of {len(current_a)} and {len(current_b)} points, {len(vo)} expected")
    if not gm1 > 0:
        raise BlockError("no transconductance")
    vd_a = -current_a / gm1
    vd_b = current_b / gm1
    span = vo[-1] - vo[0]
    inverse = ((vd_a[-1] - vd_b[-1]) - (vd_a[0] - vd_b[0])) / (2 * span)
    if not inverse > 0:
        raise BlockError(f"open-loop gain not positive (1/A0 = {inverse:.3g})")
    phases = (span / (vd_a[-1] - vd_a[0]), -span / (vd_b[-1] - vd_b[0]))
    return 1 / inverse, phases, (vd_a[1] - vd_b[1]) / 2


def read(folder, log_text, info):
    keys, groups = info["keys"], info["groups"]
    names = ["ibo", "ibc", "vcm", "voc", "vibo", "vibc", "c_vg", "c_phi", "r_sw1", "r_sw2"]
    names += [f"c_mim{k}" for k in range(1, len(keys) + 1)]
    names += [f"{g}_{q}" for g in groups for q in ("gm", "gds")]
    values = spice.echoed(log_text, names)
    c_units = {key: values[f"c_mim{k}"] for k, key in enumerate(keys, start=1)}
    ac_a = spice.table(folder, "ac_a.txt", scale="frequency")
    ac_b = spice.table(folder, "ac_b.txt", scale="frequency")
    gm_a, delay_a = transconductance(ac_a)
    gm_b, delay_b = transconductance(ac_b)
    cp_core = float(np.mean([ac_at(t, "cpin", AC_PROBE).imag for t in (ac_a, ac_b)])) / (2 * math.pi * AC_PROBE)
    out_a = spice.table(folder, "out_a.txt", scale="frequency")
    # the floating source sees the two sides in series: a side is twice its admittance
    c_out = 2 * ac_at(out_a, "yout", AC_PROBE).imag / (2 * math.pi * AC_PROBE)
    gm1 = (gm_a + gm_b) / 2
    currents = [spice.table(folder, f"dc_{phase}.txt", scale="v-sweep")["id"] for phase in ("a", "b")]
    a0, a0_phases, vos = open_loop_gain(currents[0], currents[1], gm1)
    noise = spice.table(folder, "noise.txt", scale="frequency")
    devices = {g: {"gm": values[f"{g}_gm"], "gds": values[f"{g}_gds"]} for g in groups}
    areas = {g: found.area for g, (found, _) in groups.items()}
    return Blocks(
        c_units=c_units, gm1=gm1, a0=a0, a0_phases=a0_phases, vos_unchopped=vos,
        cp_core=cp_core, cp_capnet=values["c_vg"], c_out_core=c_out,
        group_delay=(delay_a + delay_b) / 2,
        noise=(noise["frequency"], noise["vn"] ** 2), r_ch1=values["r_sw1"],
        r_select=values["r_sw2"], ibo=values["ibo"], ibc=values["ibc"], vcm=values["vcm"],
        voc=values["voc"], vibo=values["vibo"], vibc=values["vibc"], c_phi=values["c_phi"], devices=devices, areas=areas)
