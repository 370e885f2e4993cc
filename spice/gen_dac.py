#!/usr/bin/env python3
import glob
import math
import os
import sys

import highpo
from taptree import TAPS, mos, selector

# TAP PLACEMENT
# fo in MHz against the tap ratio (a fraction of VDD - V_R) at each corner, from the trim bench on a probe
# string with ratios PROBE_LOW (PROBE_HIGH / PROBE_LOW)^(k/31) (make probe). Each curve stops at the last
# probe tap where fo still rises in a regular step, since above it the quad sinks leave saturation. A step is
# regular when fo rises and the step is at most JUMP times the one before: the steps grow about threefold from
# the lowest taps to the top, so a step is judged against its neighbour, not against the curve's median.
PROBE_LOW = 0.012
PROBE_HIGH = 0.26
JUMP = 1.25
PROBE_MHZ = {}
PROBE_MHZ["ff_cold"] = [5.623, 5.8651, 6.1399, 6.4496, 6.7979, 7.1886, 7.6261, 8.1165, 8.6669, 9.2855, 9.9822, 10.7524, 11.6129, 12.5848, 13.6499, 14.8465, 16.1641, 17.6274, 19.2312, 21.0018, 22.9213, 25.0347, 27.3099, 29.8169, 32.5442, 35.6831, 39.0632, 39.7139]
PROBE_MHZ["fs_hot"] = [1.5096, 1.5595, 1.6166, 1.6826, 1.7554, 1.8389, 1.9344, 2.0436, 2.1683, 2.3111, 2.4751, 2.6648, 2.877, 3.1229, 3.4034, 3.7236, 4.0858, 4.4997, 4.9638, 5.4845, 6.0711, 6.7291, 7.459, 8.2675, 9.1654, 10.1605, 11.2683, 12.5388, 14.2896, 15.7821]
PROBE_MHZ["ss_cold"] = [2.5961, 2.7106, 2.8411, 2.9895, 3.1562, 3.3466, 3.563, 3.808, 4.0874, 4.4074, 4.7715, 5.182, 5.65, 6.172, 6.7663, 7.432, 8.1753, 9.0125, 9.9439, 10.9727, 12.1196, 13.393, 14.7836, 16.3225, 18.0451, 19.9695, 21.8011, 22.7228]
PROBE_MHZ["ss_hot"] = [1.5542, 1.6062, 1.6648, 1.7305, 1.8061, 1.8925, 1.9899, 2.1007, 2.2277, 2.3735, 2.5384, 2.7276, 2.9444, 3.1925, 3.4735, 3.7958, 4.1589, 4.57, 5.0369, 5.5551, 6.1367, 6.7885, 7.5158, 8.3129, 9.1941, 10.1625, 11.2006, 12.0957, 12.8693, 13.6992, 13.7275]
PROBE_MHZ["tt"] = [2.8162, 2.9222, 3.0444, 3.1834, 3.3395, 3.515, 3.7143, 3.9407, 4.1979, 4.4888, 4.8152, 5.1866, 5.6082, 6.0776, 6.6099, 7.2058, 7.8754, 8.6204, 9.4611, 10.3809, 11.4107, 12.5517, 13.7949, 15.1678, 16.662, 18.2784, 20.0277, 21.6015, 22.3673]
# Spare reach beyond the window, for 4.5 sigma of 30 mismatch seeds at the corner that sets each end. At
# ff_cold code 0 spreads by 2.8 % and its seed mean sits up to 0.8 % below the nominal curve, so 9 % below
# the window puts code 0 at 8.9 MHz and the mean plus 4.5 sigma at about 9.95 MHz. Code 31 spreads by only
# 0.8 % at ss_hot and fs_hot, since offsets weigh least where VC - VT is largest, and the 0.5 % above the
# window is for the nominal span row.
SPARE_LOW = 1.09
SPARE_HIGH = 1.005
WINDOW_MHZ = (9.7, 10.3)

STRING_OHMS = 720e3  # V_R to VDD at 325 Ohm/sq, 4.7 uA at ff_cold

RES_WIDTH = 1.41
MAX_LENGTH = 200.0
REPLICA_UNITS = 10  # M11 units; the string current then sits near the VT current density

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "kolgmc_dac.spice")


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
    return highpo.length(RES_WIDTH, ohms)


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

    lines += selector("VCRAW")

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
        last = next((k for k in range(1, TAPS) if not 0 < steps[k - 1] < JUMP * steps[max(k - 2, 0)]), TAPS)
        curves[corner] = [round(value, 4) for value in fo[:last]]
    if sorted(curves) != sorted(PROBE_MHZ):
        raise SystemExit(f"gen_dac: probe runs in {folder} give corners {sorted(curves)}, not {sorted(PROBE_MHZ)}")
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
