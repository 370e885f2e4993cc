import math
import os
import re

import numpy as np

from kolgmc import spice
from kolgmc.measure import (MeasureError, f3db, fit_lowpass2, integrated_noise, print_figures, read_ac,
                            read_ac_nodes, read_noise, read_raw, read_tran, read_wrdata, thd, tone)
from kolgmc.model import (NOISE_BAND, PHASE_HZ, REFERENCE_HZ, STAGES, Model, centred, coefficients,
                          harmonic_amplitudes, interpolate, noise_fit, save)

SIGNAL_HZ = 2e6
SIGNAL_VPP = 0.4
LEVELS = ("xtop.ins", "xtop.vcm", "xtop.nls", "xtop.a", "xtop.b", "out")
PORTS = ("vins", "va", "vb", "vvcm", "vnls")
CORE_PORTS = {"VDD", "VSS", "INS", "VCM", "NLS", "A", "B"}
STAGE_NET = re.compile(r"^(?:xg|dum)([123])(?:_|$)", re.I)
RAMP, RAMP_LEAD, RAMP_REACH = 20e-6, 1e-6, 0.6
CORE_RAMP_START = 2e-6
CORE_SINE = 0.2
SWEEP_GRID = np.round(np.arange(-RAMP_REACH, RAMP_REACH + 1e-9, 0.01), 6)


def same_grid(first, second):
    return first.size == second.size and np.allclose(first, second, rtol=1e-9, atol=0)


# TRANSISTORS

def chosen_code():
    """The best code, or the code that a record fixes with the parameter fixed_code."""
    code = spice.fixed_code()
    if code is None:
        return spice.search_best()[0]
    spice.code_responses("fixed", [code])
    return code


def filter_run(code):
    """The whole filter at the code: its levels, the response at OUT, the noise and THD at OUT."""
    log = spice.run("model_filter.sp", "model_filter", {"code": code, "tone1": SIGNAL_VPP / 2, "freq1": SIGNAL_HZ})
    freq, h = read_ac(spice.folder() / f"ac_{code}.txt")
    fo = f3db(freq, h)
    _, q, _, _ = fit_lowpass2(freq, h, fo / 10, fo * 2)
    gain = abs(np.interp(math.log(REFERENCE_HZ), np.log(freq), np.abs(h)))
    noise = integrated_noise(*read_noise(spice.folder() / "filter_noise.txt"), *NOISE_BAND)
    distortion = thd(*read_tran(spice.folder() / "filter_thd.txt"), SIGNAL_HZ, periods=2)
    figures = {"fo_hz": fo, "q": q, "gain_db": 20 * math.log10(gain), "noise_v": noise} | distortion
    return spice.printed(log, LEVELS), figures


# THE CORE ALONE

def admittances():
    """Current into A, into B and into the driven port, per volt at each port, on one frequency grid."""
    grid, table = None, {}
    for port in PORTS:
        freq, (into_a, into_b, into_port) = read_ac_nodes(spice.folder() / f"y_{port}.txt", 3)
        if grid is not None and not same_grid(freq, grid):
            raise MeasureError(f"model: y_{port}.txt has another frequency grid")
        grid = freq
        table[port] = {"a": into_a, "b": into_b, "port": into_port}
    return grid, table


def buffer_sweeps(level_b, delay):
    """INS against IN's offset and OUT against B's, on a 10 mV grid, from the chains' ramps: B's first,
    then the input sine's falling half from RAMP_REACH to -RAMP_REACH."""
    data = read_wrdata(spice.folder() / "buffer_ramps.txt", 5)
    time = data[:, 0]
    grid = SWEEP_GRID
    windows = {"out": ((time >= RAMP_LEAD) & (time <= RAMP_LEAD + RAMP), data[:, 3] - level_b, data[:, 4]),
               "in": ((time >= delay + RAMP) & (time <= delay + 3 * RAMP), data[:, 1], data[:, 2])}
    sweeps = {}
    for name, (inside, drive, response) in windows.items():
        order = np.argsort(drive[inside])
        drive, response = drive[inside][order], response[inside][order]
        if np.count_nonzero(inside) < 2 * grid.size or drive[0] > grid[0] + 1e-3 or drive[-1] < grid[-1] - 1e-3:
            raise MeasureError(f"model: the {name} buffer's ramp does not span {RAMP_REACH} V either side")
        sweeps[name] = [values.tolist() for values in centred(grid, np.interp(grid, drive, response))]
    return sweeps


def ramp_sweeps():
    """Currents into A and B against each ramped input (INS, then A, then B), read off the slow ramps of
    the core deck on a 10 mV grid, by (input, node)."""
    data = read_wrdata(spice.folder() / "ramps.txt", 3)
    grid = SWEEP_GRID
    sweeps = {}
    for index, port in enumerate(("ins", "a", "b")):
        start = CORE_RAMP_START + index * (2 * RAMP_LEAD + RAMP) + RAMP_LEAD
        inside = (data[:, 0] >= start) & (data[:, 0] <= start + RAMP)
        if np.count_nonzero(inside) < 2 * grid.size:
            raise MeasureError(f"model: only {np.count_nonzero(inside)} points on the ramp of {port}")
        volts = -RAMP_REACH + 2 * RAMP_REACH * (data[inside, 0] - start) / RAMP
        for node, column in (("a", 1), ("b", 2)):
            sweeps[port, node] = centred(grid, np.interp(grid, volts, data[inside, column]))[1]
    return grid, sweeps


def transfers(grid, sweeps):
    """Each transconductor's output current against its differential input, and each node's own current
    against its voltage: B's is G2's output characteristic, A's is what the A ramp leaves once G1's damping
    (its characteristic seen from INN) is taken out."""
    stages = {"g1": sweeps["ins", "a"], "g2": sweeps["a", "b"], "g3": -sweeps["b", "a"]}
    nodes = {"a": sweeps["a", "a"] - np.interp(-grid, grid, stages["g1"]), "b": sweeps["b", "b"]}
    return stages, nodes


def lags(grid, stages):
    """Each transconductor's dynamic second-harmonic coefficients (A/V^2, complex): the second harmonic of
    its output current under a sine, less what its DC transfer gives. A sine on one input moves the common
    mode by half the drive; for G1 a second run drives INS and A in antiphase, which holds the common mode,
    and splits the V_S lag (drive times common mode) from the mirror's delay (drive squared). G2 and G3 see
    VCM on their other input in the filter too, so their one run gives both at once."""
    swing, signal = CORE_SINE, SIGNAL_HZ
    drive = swing * np.exp(-0.5j * math.pi)

    def dynamic(name, column, sign, stage, amplitude):
        data = read_wrdata(spice.folder() / f"{name}.txt", 3)
        level, phase = tone(data[:, 0], sign * data[:, column], 2 * signal, 2)
        static = harmonic_amplitudes(grid, stages[stage], amplitude)[0] * np.exp(2j * np.angle(drive))
        return level * np.exp(1j * math.radians(phase)) - static

    found = {stage: {"lag": 2 * dynamic(f"sine_{port}", column, sign, stage, swing) / drive ** 2, "mirror": 0}
             for stage, port, column, sign in (("g2", "va", 2, 1), ("g3", "vb", 1, -1))}
    mirror = dynamic("sine_differential", 1, 1, "g1", 2 * swing) / (2 * drive) ** 2
    single = dynamic("sine_vins", 1, 1, "g1", swing) / drive ** 2
    found["g1"] = {"lag": 2 * (single - mirror), "mirror": mirror}
    return found, signal


def stages_of_instances():
    """The transconductor ("g1", "g2", "g3") of each instance in the core, from the nets it sits on: nets
    named xgN_... or dumN, and every net joined to them through the core's own devices."""
    start, end = spice.subcircuit(spice.netlist_text(), "kolgmc_biquad")
    instances = {}
    for line in spice.netlist_text()[start:end].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX":
            instances[words[0].lower()] = [net.lower() for net in words[1:-1] if net.upper() not in CORE_PORTS]

    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for nets in instances.values():
        for net in nets[1:]:
            parent[root(net)] = root(nets[0])
    owner = {}
    for net in list(parent):
        if found := STAGE_NET.match(net):
            stage = f"g{found[1]}"
            if owner.setdefault(root(net), stage) != stage:
                raise MeasureError(f"model: the core's devices join {owner[root(net)]} and {stage}")
    return {name: owner.get(root(nets[0])) if nets else None for name, nets in instances.items()}


def stage_noise(raw, owners):
    """(freq, {stage: (thermal, flicker)}) noise current densities in A^2/Hz from a per-device noise file."""
    names, values = read_raw(spice.folder() / raw)
    if names[0] != "frequency":
        raise MeasureError(f"model: {raw} does not start with frequency")
    freq = values[:, 0]
    stems = [re.sub(r"^onoise[._]", "", name) for name in names]
    parents = {stem[:end] for stem in stems for end, char in enumerate(stem) if char in "._"}
    sums = {}
    for stem, column in zip(stems, values.T):
        if stem in parents or stem in ("frequency", "inoise_spectrum", "spectrum"):
            continue
        instance = re.match(r"^\w\.xcore\.(\w+)", stem)
        if not instance:
            raise MeasureError(f"model: {raw} has the source {stem}, outside the core")
        stage = owners.get(instance[1])
        kind = "flicker" if re.search(r"[._]1overf$", stem) else "thermal"
        if stage is None and np.any(column > 0):
            raise MeasureError(f"model: {stem} makes noise and belongs to no transconductor")
        if stage is not None:
            sums[stage, kind] = sums.get((stage, kind), 0) + column ** 2
    return freq, sums


def core_run(levels):
    params = {f"v_{net.split('.')[-1]}": levels[net] for net in LEVELS[:-1]}
    params |= {"start": CORE_RAMP_START, "lead": RAMP_LEAD, "ramp": RAMP, "reach": RAMP_REACH, "sine": CORE_SINE,
               "signal": SIGNAL_HZ}
    spice.run("model_core.sp", "model_core", params, levels=[], fixture=None)
    grid, y = admittances()
    owners = stages_of_instances()

    # Each transconductor from the port that drives it and the node that takes its current. G3 drives A
    # from its OUTN, so its current into A falls as B rises.
    measured = {"g1": y["vins"]["a"], "g2": y["va"]["b"], "g3": -y["vb"]["a"]}
    low = np.argmin(np.abs(grid - REFERENCE_HZ))
    stages = {}
    for stage, curve in measured.items():
        value = interpolate(PHASE_HZ, grid, curve)
        stages[stage] = {"g": float(curve[low].real), "delay": float(-np.angle(value) / (2 * math.pi * PHASE_HZ))}
    if weak := [stage for stage, values in stages.items() if not values["g"] > 0]:
        raise MeasureError(f"model: no transconductance measured for {', '.join(weak)}")

    # Node A's own admittance leaves out G1's signal path, which the model writes apart
    nodes = _node(grid, -(y["va"]["a"] + y["vins"]["a"]), "a") | _node(grid, -y["vb"]["b"], "b")
    loads = {port: _capacitance(grid, -y[port]["port"]) for port in ("vins", "vvcm", "vnls")}
    if empty := [name for name, value in (nodes | loads).items() if name[0] not in "gm" and not value > 0]:
        raise MeasureError(f"model: no capacitance measured for {', '.join(empty)}")

    # Noise currents into the held nodes, referred to each transconductor's input
    freq_a, at_a = stage_noise("noise_a.raw", owners)
    freq_b, at_b = stage_noise("noise_b.raw", owners)
    if not same_grid(freq_a, freq_b):
        raise MeasureError("model: the two noise runs have different frequency grids")
    for stage, found in (("g1", at_a), ("g3", at_a), ("g2", at_b)):
        gain = np.abs(interpolate(freq_a, grid, measured[stage])) ** 2
        if (stage, "thermal") not in found or (stage, "flicker") not in found:
            raise MeasureError(f"model: no noise of {stage} reached its output node")
        stages[stage] |= noise_fit(freq_a, found[stage, "thermal"] / gain, found[stage, "flicker"] / gain)

    volts, sweeps = ramp_sweeps()
    currents, node_currents = transfers(volts, sweeps)
    dynamic, signal = lags(volts, currents)
    for stage in STAGES:
        stages[stage] |= {"sweep": [volts.tolist(), currents[stage].tolist()], "dynamic_hz": signal,
                          **{name: [value.real, value.imag] for name, value in dynamic[stage].items()}}
    node_sweeps = {node: [volts.tolist(), current.tolist()] for node, current in node_currents.items()}
    return grid, stages, nodes, node_sweeps, loads, {"nls_a": y["vnls"]["a"], "nls_b": y["vnls"]["b"]}


def _node(grid, admittance, node):
    """g at 100 kHz, C at 1 MHz and the s^2 term from the fall of the conductance at 10 MHz."""
    low = np.argmin(np.abs(grid - REFERENCE_HZ))
    omega = 2 * math.pi * PHASE_HZ
    conductance = float(admittance[low].real)
    return {f"g_{node}": conductance, f"c_{node}": _capacitance(grid, admittance),
            f"m_{node}": float((conductance - interpolate(PHASE_HZ, grid, admittance).real) / omega ** 2)}


def _capacitance(grid, admittance, at_hz=1e6):
    return float(interpolate(at_hz, grid, admittance).imag / (2 * math.pi * at_hz))


# THE BLOCKS AROUND THE CORE

def chains_run(code, levels, loads):
    lines = ["* the core's place: B driven at its level, the core's input capacitance on INS, VCM and NLS",
             f"vlevel_b BL VSS dc {levels['xtop.b']:.6g}",
             f"vdrive_b B BL dc 0 ac 0 pwl(0 0 {RAMP_LEAD:g} {-RAMP_REACH:g} {RAMP_LEAD + RAMP:g} {RAMP_REACH:g} "
             f"{2 * RAMP_LEAD + RAMP:g} 0)",
             f"cload_ins INS VSS {loads['vins']:.6g}",
             f"cload_vcm VCM VSS {loads['vvcm']:.6g}",
             f"cload_nls NLS VSS {loads['vnls']:.6g}"]
    slow = {"tone2": RAMP_REACH, "freq2": 1 / (4 * RAMP), "delay": 2 * RAMP_LEAD + RAMP}
    spice.run("model_chains.sp", "model_chains", {"code": code} | slow, levels=spice.replaced_core(lines), guess=False)
    folder = spice.folder()
    grid, h_in = read_ac(folder / "chain_in.txt")
    check, (h_out, into_b) = read_ac_nodes(folder / "chain_out.txt", 2)
    if not same_grid(check, grid):
        raise MeasureError("model: the two chain transfers have different frequency grids")
    noise_grid, noise = None, {}
    for name in ("input_chain", "vcm_chain", "tuning_chain", "output_buffer"):
        freq, density = read_noise(folder / f"chain_noise_{name}.txt")
        if noise_grid is not None and not same_grid(freq, noise_grid):
            raise MeasureError(f"model: chain_noise_{name}.txt has another frequency grid")
        noise_grid, noise[name] = freq, density ** 2
    buffers = buffer_sweeps(levels["xtop.b"], slow["delay"])

    # The buffer's gate on B adds to node B
    outbuf = _node(grid, -into_b, "b")
    return grid, {"in": h_in, "out": h_out}, noise_grid, noise, buffers, outbuf


# MODEL AGAINST TRANSISTORS

def measure():
    code = chosen_code()
    levels, transistors = filter_run(code)
    grid, stages, nodes, node_sweeps, loads, core_transfers = core_run(levels)
    chain_grid, chain_transfers, noise_grid, chain_noise, buffers, outbuf = chains_run(code, levels, loads)
    if not same_grid(chain_grid, grid):
        raise MeasureError("model: the core and the chains were run on different frequency grids")

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "code": code, "levels": levels, "stages": stages,
        **{name: nodes[name] + outbuf.get(name, 0) for name in nodes}, "c_b_core": nodes["c_b"], "loads": loads,
        "node_sweeps": node_sweeps, "grid": grid.tolist(), "noise_grid": noise_grid.tolist(), "buffer_sweeps": buffers,
        "transfers": {name: [value.real.tolist(), value.imag.tolist()]
                      for name, value in (core_transfers | chain_transfers).items()},
        "chain_noise": {name: value.tolist() for name, value in chain_noise.items()},
    }
    save(parameters, spice.folder() / "model.json")
    model = Model(parameters)

    freq = np.logspace(5, math.log10(grid[-1]), 400)
    figures = model.figures(freq)
    noise, shares = model.noise()
    distortion = model.thd(SIGNAL_VPP, SIGNAL_HZ)
    f0, q_ideal, gain_ideal = model.ideal()
    drives = model.drives(SIGNAL_VPP, SIGNAL_HZ)
    printed = {
        "fo_error_pct": 100 * abs(figures["fo_hz"] / transistors["fo_hz"] - 1),
        "q": figures["q"], "q_transistors": transistors["q"],
        "q_error_pct": 100 * (figures["q"] / transistors["q"] - 1),
        "fo_mhz": figures["fo_hz"] / 1e6, "fo_transistors_mhz": transistors["fo_hz"] / 1e6,
        "gain_db": figures["gain_db"], "gain_transistors_db": transistors["gain_db"],
        "gain_error_db": figures["gain_db"] - transistors["gain_db"],
        "noise_uvrms": noise * 1e6, "noise_transistors_uvrms": transistors["noise_v"] * 1e6,
        "noise_error_pct": 100 * (noise / transistors["noise_v"] - 1),
        "thd_db": distortion["thd_db"], "thd_transistors_db": transistors["thd_db"],
        "thd_error_db": distortion["thd_db"] - transistors["thd_db"],
        "hd2_db": distortion["hd2_db"], "hd2_transistors_db": transistors["hd2_db"],
        "hd3_db": distortion["hd3_db"], "hd3_transistors_db": transistors["hd3_db"],
        "code": code, "f0_ideal_mhz": f0 / 1e6, "q_ideal": q_ideal, "gain_ideal": gain_ideal,
        "c_a_ff": nodes["c_a"] * 1e15, "c_b_ff": parameters["c_b"] * 1e15,
        "g_a_us": nodes["g_a"] * 1e6, "g_b_us": parameters["g_b"] * 1e6,
    }
    for stage, values in stages.items():
        drive, common = drives[stage]
        _, hd2, hd3 = coefficients(*(np.array(column) for column in values["sweep"]), max(2 * abs(drive), 0.1))
        scale = SIGNAL_HZ / values["dynamic_hz"]
        dynamic = abs(scale * (complex(*values["lag"]) * common + complex(*values["mirror"]) * drive)) / values["g"]
        printed |= {f"{stage}_us": values["g"] * 1e6, f"{stage}_phase_deg": -360 * PHASE_HZ * values["delay"],
                    f"{stage}_thermal_nv": math.sqrt(values["thermal"]) * 1e9,
                    f"{stage}_flicker_corner_khz": (values["flicker"] / values["thermal"]) ** (1 / values["flicker_slope"]) / 1e3,
                    f"{stage}_hd2_per_v": hd2, f"{stage}_hd3_per_v2": hd3, f"{stage}_swing_mv": 1e3 * abs(drive),
                    f"{stage}_dynamic_hd2_db": 20 * math.log10(dynamic)}
    printed |= {f"noise_{name}_uvrms": value * 1e6 for name, value in shares.items()}
    print_figures(printed)


spice.main(measure)
