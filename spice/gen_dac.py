#!/usr/bin/env python3
import glob
import math
import os
import sys

# TAP PLACEMENT
# fo in MHz against the tap ratio (a fraction of VDD - V_R) at each corner, from the trim bench on a probe
# string with ratios PROBE_LOW (PROBE_HIGH / PROBE_LOW)^(k/31) (make probe). Each curve stops at the last
# probe tap where fo still rises in a regular step, since above it the quad sinks leave saturation.
PROBE_LOW = 0.012
PROBE_HIGH = 0.26
PROBE_MHZ = {}
PROBE_MHZ["ff_cold"] = [5.4371, 5.6766, 5.9442, 6.2413, 6.5765, 6.9536, 7.377, 7.8529, 8.3884, 8.9854, 9.6506, 10.3987, 11.2431, 12.1692, 13.2143, 14.3718, 15.659, 17.0832, 18.6571, 20.3808, 22.28, 24.3303, 26.5794, 28.967, 31.5494, 34.2153, 36.8573, 39.2525, 43.0513]
PROBE_MHZ["fs_hot"] = [1.5074, 1.5571, 1.6143, 1.6803, 1.7529, 1.8366, 1.9323, 2.0417, 2.1667, 2.3099, 2.4745, 2.6644, 2.878, 3.1253, 3.4071, 3.7292, 4.0928, 4.508, 4.974, 5.4962, 6.0835, 6.7417, 7.4725, 8.2795, 9.175, 10.1691, 11.3107]
PROBE_MHZ["ss_cold"] = [2.5648, 2.6793, 2.808, 2.9534, 3.1194, 3.3089, 3.525, 3.7715, 4.0491, 4.3666, 4.7315, 5.1381, 5.605, 6.1258, 6.7196, 7.3782, 8.1186, 8.9508, 9.8665, 10.8847, 12.0155, 13.2547, 14.6019, 16.0746, 17.6559, 19.3198, 21.0087, 22.4661, 23.58, 24.3202, 24.4726]
PROBE_MHZ["ss_hot"] = [1.6075, 1.6599, 1.7188, 1.787, 1.8626, 1.9488, 2.0473, 2.1597, 2.2878, 2.4341, 2.6013, 2.7931, 3.0117, 3.2592, 3.5451, 3.8647, 4.2322, 4.6412, 5.1047, 5.6272, 6.203, 6.8475, 7.5649, 8.3514, 9.2091, 10.1428, 11.1206, 12.0357, 12.8273, 13.7745, 14.2666]
PROBE_MHZ["tt"] = [2.7589, 2.8651, 2.9862, 3.1195, 3.2718, 3.4448, 3.6407, 3.8626, 4.1141, 4.3996, 4.7245, 5.087, 5.4972, 5.9656, 6.4823, 7.0722, 7.7229, 8.4608, 9.2736, 10.1833, 11.1962, 12.3025, 13.5284, 14.8657, 16.304, 17.8566, 19.4199, 20.8346, 22.2425, 24.5394]
SPARE_LOW = 1.05**2  # two codes of about 5 % below the window at the fastest corner
SPARE_HIGH = 1.05  # one code above it at the slowest, whose curve ends near 11 MHz
WINDOW_MHZ = (9.7, 10.3)

STRING_OHMS = 720e3  # V_R to VDD at 325 Ohm/sq, 4.7 uA at ff_cold

TAPS = 32
BITS = 5
RES_WIDTH = 1.41
MAX_LENGTH = 200.0
REPLICA_UNITS = 10  # M11 units; the string current then sits near the VT current density

# Lengths are solved against the kit model, which adds one head resistance
# per device and 0.247 um to the drawn body length.
SHEET = 325.0
HEAD_SHEET = 345.8312
BODY_WIDTH = RES_WIDTH - 0.001
HEAD_OHMS = HEAD_SHEET / (BODY_WIDTH + 0.1558)
LENGTH_GAIN = 0.247

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "kolgmc_dac.spice")


def mos(name, drain, gate, source, bulk, kind, width, length):
    area = 0.6 * width
    perimeter = 2 * (width + 0.6)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_g5v0d10v5 "
            f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def probe_ratio(k):
    return PROBE_LOW * (PROBE_HIGH / PROBE_LOW) ** (k / (TAPS - 1))


def fo_at(corner, ratio):
    """fo of one corner at a tap ratio, interpolated in log-log on its probe curve."""
    curve = PROBE_MHZ[corner]
    x = math.log(ratio)
    xs = [math.log(probe_ratio(k)) for k in range(len(curve))]
    if not xs[0] <= x <= xs[-1]:
        raise SystemExit(f"gen_dac: ratio {ratio:.4f} lies outside the {corner} probe curve")
    i = min(max(j for j in range(len(xs)) if xs[j] <= x), len(xs) - 2)
    share = (x - xs[i]) / (xs[i + 1] - xs[i])
    return math.exp(math.log(curve[i]) + share * (math.log(curve[i + 1]) - math.log(curve[i])))


def worst_step(low, high):
    return max(fo_at(corner, high) / fo_at(corner, low) for corner in PROBE_MHZ)


def log_bisect(low, high, below):
    """The ratio between low and high where below(ratio) turns false, to 60 halvings in log."""
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if below(middle) else (low, middle)
    return low


def ratio_where(corner, mhz):
    top = probe_ratio(len(PROBE_MHZ[corner]) - 1)
    return log_bisect(probe_ratio(0), top, lambda ratio: fo_at(corner, ratio) < mhz)


def greedy(step, start, top):
    """Taps from start upwards, each as far as the largest step over all corners allows."""
    taps = [start]
    for _ in range(TAPS - 1):
        last = taps[-1]
        if worst_step(last, top) <= step:
            return None
        taps.append(log_bisect(last, top, lambda ratio: worst_step(last, ratio) < step))
    return taps


def tap_ratios():
    """The smallest largest step whose map still puts spare codes beyond the window at every corner."""
    for curve in PROBE_MHZ.values():
        if any(b <= a for a, b in zip(curve, curve[1:])):
            raise SystemExit("gen_dac: a probe curve does not rise with the ratio")
    fastest = max(PROBE_MHZ, key=lambda corner: PROBE_MHZ[corner][0])
    start = ratio_where(fastest, WINDOW_MHZ[0] / SPARE_LOW)
    top = min(probe_ratio(len(curve) - 1) for curve in PROBE_MHZ.values())
    for step in [1 + permille / 1000 for permille in range(40, 90)]:
        taps = greedy(step, start, top)
        if taps and all(fo_at(corner, taps[-1]) >= WINDOW_MHZ[1] * SPARE_HIGH for corner in PROBE_MHZ):
            return taps
    raise SystemExit("gen_dac: no map under 9 % steps covers every corner")


def body_length(ohms):
    return (ohms - HEAD_OHMS) * BODY_WIDTH / SHEET - LENGTH_GAIN


def segment(name, low, high, ohms):
    count = max(1, math.ceil(body_length(ohms) / MAX_LENGTH))
    length = body_length(ohms / count)
    if count == 1:
        return [f"x{name} {low} {high} VSS sky130_fd_pr__res_high_po "
                f"w={RES_WIDTH:g} l={length:.2f}"]
    nodes = [low] + [f"{name}_{i}" for i in range(1, count)] + [high]
    return [f"x{name}_{i} {nodes[i]} {nodes[i + 1]} VSS sky130_fd_pr__res_high_po "
            f"w={RES_WIDTH:g} l={length:.2f}" for i in range(count)]


def build(ratio):
    """The DAC netlist with its taps at the given fractions of VDD - V_R."""
    lines = [
        "* Typed out by spice/gen_dac.py. Do not edit by hand, re-run the script instead.",
        "",
        ".subckt kolgmc_dac VDD VSS T0 T1 T2 T3 T4 VCRAW",
        "",
        f"* replica of M11, {REPLICA_UNITS} units of w=15 l=4",
        "* The units keep the M11 unit size because the kit bins VT by W and L.",
        "* A 30x replica at 5 uA sits 60 to 130 mV below VT in weak inversion, so it is kept narrow.",
    ]

    for unit in range(REPLICA_UNITS):
        lines.append(mos(f"xreplica{unit}", "v_r", "v_r", "VSS", "VSS", "nfet", 15, 4))

    lines += [
        "",
        f"* string, r0 = {ratio[0]:.5f} and r31 = {ratio[-1]:.5f} of VDD - V_R, {STRING_OHMS / 1e3:g} kOhm in all",
        "* taps placed on the measured fo curves of every corner, for the smallest largest step",
        "* Every segment has the same width so head and body track over corners.",
    ]
    previous = 0.0
    low = "v_r"
    for k in range(TAPS):
        lines += segment(f"rtap{k}", low, f"tap{k}", (ratio[k] - previous) * STRING_OHMS)
        previous = ratio[k]
        low = f"tap{k}"
    lines += segment("rtop", low, "VDD", (1 - previous) * STRING_OHMS)

    lines += ["", "* bit inverters, minimum size because the T pins are static"]
    for bit in range(BITS):
        lines.append(mos(f"xinv{bit}_n", f"t{bit}_bar", f"T{bit}", "VSS", "VSS", "nfet", 1, 0.5))
        lines.append(mos(f"xinv{bit}_p", f"t{bit}_bar", f"T{bit}", "VDD", "VDD", "pfet", 2, 0.5))

    lines += [
        "",
        "* tap tree, level n picks by Tn",
        "* The tree carries no DC current, so small gates are enough even where both",
        "* halves are only weakly on (top tap at 3.0 V and ss_cold).",
    ]
    for level in range(BITS):
        inputs = TAPS >> level
        for index in range(inputs):
            source = f"tap{index}" if level == 0 else f"mux_l{level - 1}_{index}"
            output = "VCRAW" if level == BITS - 1 else f"mux_l{level}_{index // 2}"
            if index % 2:
                on_high, on_low = f"T{level}", f"t{level}_bar"
            else:
                on_high, on_low = f"t{level}_bar", f"T{level}"
            name = f"xtg_l{level}_{index}"
            lines.append(mos(f"{name}_n", output, on_high, source, "VSS", "nfet", 1, 0.5))
            lines.append(mos(f"{name}_p", output, on_low, source, "VDD", "pfet", 1, 0.5))

    lines += ["", ".ends kolgmc_dac", ""]
    return "\n".join(lines)


def read_probe(folder):
    """PROBE_MHZ as measured by the trim runs below folder, one curve per corner."""
    sys.path.insert(0, os.path.join(os.path.dirname(OUTPUT), ".."))
    from kolgmc.measure import f3db, read_ac
    curves = {}
    for runs in sorted(glob.glob(os.path.join(folder, "spec", "trim", "*"))):
        corner = os.path.basename(runs)
        fo = [f3db(*read_ac(os.path.join(runs, f"ac_{k}.txt"))) / 1e6 for k in range(TAPS)]
        steps = [math.log(fo[k] / fo[k - 1]) for k in range(1, TAPS)]
        usual = sorted(steps)[len(steps) // 2]
        last = next((k for k in range(1, TAPS) if not 0 < steps[k - 1] < 1.5 * usual), TAPS)
        curves[corner] = [round(value, 4) for value in fo[:last]]
    return curves


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--probe":
        text = build([probe_ratio(k) for k in range(TAPS)])
        with open(sys.argv[2], "w") as handle:
            handle.write(text)
    elif len(sys.argv) == 3 and sys.argv[1] == "--read":
        for corner, curve in read_probe(sys.argv[2]).items():
            print(f'PROBE_MHZ["{corner}"] = {curve}')
    else:
        text = build(tap_ratios())
        with open(OUTPUT, "w") as handle:
            handle.write(text)
