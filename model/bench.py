# ---------------------------------------------------------------------------
# bench.py  the model's command bench: block simulations, model, transistors
# ---------------------------------------------------------------------------
"""python3 -m model.bench: one corner of the signoff configuration.

It reads the corner from SIGNOFF_* (header, netlist, run folder, temperature,
supply), runs the model's block decks through the header and netlist that
signoff supplies (benches/model_blocks.sp, model_bias.sp, model_capnet.sp,
model_core.sp), builds the model's parameters from them and from the
netlist's capacitor sizes, runs the short whole-amplifier deck for the
transistors' gain at code 5 (benches/model_amp.sp), and prints every figure as
'name = number'. It writes no cache and reads nothing from other benches; a
failed simulation or measurement exits non-zero."""
import argparse
import math
import os
import resource
import sys
import time

from . import amp as amp_deck
from . import amplifier as model
from . import blocks, edges, loop, plots, slots, spice
from . import netlist as nl

FULL_SCALE = 0.6
FCHOP = 1e6
SOURCE_RESISTANCE = 1e3          # the benches' sense source, a side
LOAD = 2e-12                     # the ADC's tracking sampler, an output
# the gain deck's burst runs in the high phases from 3.1 us (after the bias has
# settled) to this time, two chances for the reset's count
AMP_BURST_END = spice.BURST_END + 2 * spice.PERIOD


class BenchError(Exception):
    pass


def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR",
             "temp": "SIGNOFF_TEMP", "vdd": "SIGNOFF_VDD"}
    values = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set (run this bench through signoff)")
        values[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(values[key]):
            raise BenchError(f"{names[key]}: no file {values[key]}")
    try:
        values["temp"] = float(values["temp"])
        values["vdd"] = float(values["vdd"])
    except ValueError as error:
        raise BenchError(f"corner temperature or supply not a number: {error}") from error
    return values


def switch_areas(library):
    """One side's CH1 pin switch (phase a) and CH2's devices (phase a), as
    drawn: their gate area, kit type and role, for the injection shares."""
    found = {}
    cells = {"ch1_pin_a": ("reapia_capnet_bsin", "xm", "n", "ch1"),
             "ch2_nfet_a": ("reapia_capnet_tgfb", "xn", "n", "ch2"),
             "ch2_pfet_a": ("reapia_capnet_tgfb", "xp", "p", "ch2")}
    for name, (cell, device, kind, role) in cells.items():
        element = next((e for e in library[cell].elements if e.name == device), None)
        if element is None:
            raise BenchError(f"{cell} has no {device}")
        area = nl.number(element.params["w"]) * nl.number(element.params["l"])
        found[name] = (area, kind, role)
    return found


def measure(env):
    """Run the block decks; return the model's parameters and what they rest on."""
    header, netlist_path, folder = env["header"], env["netlist"], env["folder"]
    library = nl.read(netlist_path)
    vdd = env["vdd"]

    text, info = blocks.build(header, netlist_path, library, vdd)
    block = blocks.read(folder, spice.run(text, "blocks", folder), info)
    network = info["network"]

    def total(keys):
        missing = [k for k in keys if k not in block.c_units]
        if missing:
            raise BenchError(f"no measured cap of size {missing[0]}")
        return sum(block.c_units[k] for k in keys)

    c_in = {code: total(network.input_units(code)) for code in range(8)}
    c_fb = total(network.feedback)
    c_p = block.cp_core + block.cp_capnet
    c_tot = c_in[5] + c_fb + c_p
    c_out = total(network.bank) + LOAD + block.c_out_core + c_fb * (c_in[5] + c_p) / c_tot

    bias_text = spice.fill("model_bias.sp", {"HEADER": header, "NETLIST": netlist_path,
                                             "VIBO": f"{block.vibo:.6g}", "VIBC": f"{block.vibc:.6g}"})
    spice.run(bias_text, "bias", folder)
    bias = edges.read_bias(folder)

    capnet_text = spice.fill("model_capnet.sp", {
        "HEADER": header, "NETLIST": netlist_path, "VOC": f"{block.voc:.6g}",
        "VIN": f"{FULL_SCALE * c_fb / c_in[5]:.9g}", "CPHI": f"{block.c_phi:.6g}",
        "CP": f"{block.cp_core:.6g}", "BURST": spice.burst(vdd),
        "TBURST": spice.spice_time(spice.BURST_END), "HALFVDD": f"{vdd / 2:g}"})
    capnet = edges.read_capnet(folder, spice.run(capnet_text, "capnet", folder))

    fields = edges.core_fields(capnet)
    fields.update({"HEADER": header, "NETLIST": netlist_path, "VCM": f"{block.vcm:.6g}",
                   "VOC": f"{block.voc:.6g}", "IBO": f"{block.ibo:.6g}", "IBC": f"{block.ibc:.6g}"})
    spice.run(spice.fill("model_core.sp", fields), "core", folder)
    core = edges.read_core(folder, capnet)

    groups = {k: total(units) for k, units in network.selects.items()}
    params = model.Parameters(
        fchop=FCHOP, temperature=env["temp"] + 273.15, c_fb=c_fb, c_in=c_in, c_groups=groups,
        c_p=c_p, c_out=c_out, gm1=block.gm1, a0=block.a0, i_full=core.i_full,
        c_recharge=capnet.q_recharge / FULL_SCALE, v_full=FULL_SCALE,
        r_source=SOURCE_RESISTANCE, r_ch1=block.r_ch1, r_select=block.r_select,
        ota_noise=block.noise, t_bgood=bias.t_bgood, reset_edges=capnet.count,
        logic_delay=capnet.logic_delay, duty_error=core.duty_error,
        x_delay=capnet.t_input - capnet.t_feedback, areas=block.areas, devices=block.devices,
        switch_areas=switch_areas(library), i_zero=core.i_zero, vos_unchopped=block.vos_unchopped)
    extra = {"block": block, "bias": bias, "capnet": capnet, "core": core, "network": network,
             "c_out": c_out}
    return params, extra


def transistors(env, params, extra):
    """The short whole-amplifier run: the transistors' gain error at code 5."""
    header, netlist_path, folder = env["header"], env["netlist"], env["folder"]
    top = os.path.join(folder, "reapia_top.spice")
    with open(top, "w") as handle:
        handle.write(spice.top_subckt())
    # at the reset's end 90% of the charge that full scale needs, so the loop's
    # own settling from the rest gives its ratio clearly; at the reversal 98%,
    # so that the ratio's error moves the extrapolated output least
    charge = extra["c_out"] * FULL_SCALE / 2
    text = spice.fill("model_amp.sp", {
        "HEADER": header, "NETLIST": netlist_path, "TOP": top,
        "BURST": spice.burst(env["vdd"], end=AMP_BURST_END, first=3),
        "TBURST": spice.spice_time(AMP_BURST_END),
        "IKICK": f"{0.9 * charge / 100e-9:.6g}", "IKICK2": f"{-2 * 0.98 * charge / 100e-9:.6g}",
        "HALFVDD": f"{env['vdd'] / 2:g}"})
    return amp_deck.read(folder, spice.run(text, "amp", folder))


def figures(params, extra, transistor=None):
    """Every printed figure, in the units that its name says."""
    p = params
    out = {}
    if transistor is not None:
        out["gain32_transistor_db"] = transistor.error_db
        out["gain32_transistor_plus_db"] = transistor.errors_db[0]
        out["gain32_transistor_minus_db"] = transistor.errors_db[1]
        out["gain32_settling_ratio"] = transistor.ratio
    out["gain32_model_db"] = model.gain_error_db(p, 5)
    if transistor is not None:
        out["gain32_delta_db"] = out["gain32_model_db"] - transistor.error_db
    stairs = model.staircase(p)
    for code, value in stairs.items():
        out[f"gain_code{code}_db"] = value
    out["staircase_worst_db"] = max(stairs.values(), key=abs)
    out["gain32_plan_db"] = model.plan_gain_error_db(p, 5)
    terms = model.epsilon_terms(p, 5)
    out["eps_core_pct"] = model.core_epsilon(p, 5) * 100
    out["eps_static_pct"] = terms["static"] * 100
    out["eps_recharge_pct"] = terms["recharge"] * 100
    out["eps_step_pct"] = terms["step"] * 100
    out["edge_time_ns"] = model.edge_time(p) * 1e9
    out["gm1_us"] = p.gm1 * 1e6
    out["a0_db"] = 20 * math.log10(p.a0)
    out["cu_ff"] = p.c_fb * 1e15
    out["cin32_ff"] = p.c_in[5] * 1e15
    out["cp_ff"] = p.c_p * 1e15
    out["c_recharge_ff"] = p.c_recharge * 1e15
    out["c_out_pf"] = p.c_out * 1e12
    out["tau_us"] = model.time_constant(p) * 1e6
    wake, release = model.wake_time(p)
    out["t_wake_us"] = wake * 1e6
    out["t_release_us"] = release * 1e6
    out["t_bgood_us"] = p.t_bgood * 1e6
    off = model.offset(p)
    out["offset_mean_uv"] = off["mean"] * 1e6
    out["offset_sigma_uv"] = off["sigma"] * 1e6
    out["offset_3sigma_uv"] = off["mean3sigma"] * 1e6
    for share in model.offset_shares(p):
        out[f"offset_share_{share.name}_uv"] = share.share * 1e6
    out["ch3_duty_error_pct"] = p.duty_error * 100
    out["plate_lead_ns"] = p.x_delay * 1e9
    rip = model.ripple(p)
    out["ripple_mv"] = rip["mean3sigma"] * 1e3
    out["ripple_edge_mv"] = rip["nominal"] * 1e3
    out["noise_nv_rthz"] = float(model.noise_density(p, p.fchop)) ** 0.5 * 1e9
    out["noise_chopped_nv_rthz"] = float(model.chopped_density(p)) ** 0.5 * 1e9
    slot = slots.slot_noise(p)
    out["slot_noise_uv_rms"] = slot["rms"] * 1e6
    out["slot_noise_analytic_uv_rms"] = slot["analytic"] * 1e6
    return out, slot


def plot_data(folder, corner, params, stairs_out, slot, transistor):
    """What model.plots draws, in this run's own folder."""
    import numpy as np
    frequency = np.logspace(3, 7, 81)
    extra = {} if transistor is None else {"transistor_db": transistor.error_db}
    plots.save(os.path.join(folder, plots.PLOT_DATA), corner=corner,
               codes=np.arange(8), staircase_db=[stairs_out[f"gain_code{c}_db"] for c in range(8)],
               frequency=frequency, density=model.noise_density(params, frequency),
               ota_density=model.ota_density(params, frequency)
               * (params.c_tot(5) / params.c_in[5]) ** 2,
               chopped=model.chopped_density(params), slot_averages=slot["averages"], **extra)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + spice.children_cpu()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench")
    parser.add_argument("--no-transistors", action="store_true",
                        help="skip the whole-amplifier run (the model's figures only)")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        env = environment()
        os.makedirs(env["folder"], exist_ok=True)
        params, extra = measure(env)
        transistor = None if args.no_transistors else transistors(env, params, extra)
        out, slot = figures(params, extra, transistor)
        plot_data(env["folder"], os.environ.get("SIGNOFF_CORNER", ""), params, out, slot, transistor)
    except (BenchError, spice.SpiceError, blocks.BlockError, edges.EdgeError, amp_deck.AmpError,
            loop.ModelError, nl.NetlistError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    for deck, seconds in spice.CPU.items():
        out[f"cpu_{deck}_s"] = seconds
    out["cpu_s"] = cpu_seconds()
    out["wall_s"] = time.time() - start
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
