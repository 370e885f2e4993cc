#!/usr/bin/env python3
import glob
import math
import os
import sys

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
PROBE_MHZ["ff_cold"] = [5.8189, 6.0672, 6.3477, 6.6591, 7.0072, 7.3991, 7.8389, 8.3331, 8.8885, 9.5075, 10.1963, 10.9698, 11.8383, 12.7969, 13.8656, 15.0603, 16.3655, 17.8273, 19.4064, 21.165, 23.0467, 25.1239, 27.3331, 29.7342, 32.2499, 34.7263, 36.0837, 36.7812]
PROBE_MHZ["fs_hot"] = [1.5785, 1.6292, 1.6885, 1.754, 1.8289, 1.9147, 2.0126, 2.1239, 2.2507, 2.3953, 2.5616, 2.7504, 2.9683, 3.2154, 3.4984, 3.8207, 4.1875, 4.5998, 5.0688, 5.5938, 6.1791, 6.8354, 7.5686, 8.38, 9.273, 10.2649, 11.389, 12.8604]
PROBE_MHZ["ss_cold"] = [2.7528, 2.8703, 3.0045, 3.1552, 3.3252, 3.519, 3.7397, 3.9911, 4.2737, 4.5957, 4.9635, 5.3797, 5.8461, 6.3761, 6.9685, 7.6348, 8.3826, 9.2085, 10.134, 11.1558, 12.2752, 13.5113, 14.855, 16.3015, 17.8657, 19.4569, 20.6767, 21.43, 22.3034, 22.8418]
PROBE_MHZ["ss_hot"] = [1.6895, 1.7425, 1.8038, 1.8731, 1.9504, 2.0392, 2.1404, 2.2555, 2.3863, 2.535, 2.7043, 2.8982, 3.1193, 3.3721, 3.6565, 3.9844, 4.3487, 4.7657, 5.2302, 5.7512, 6.3376, 6.9825, 7.6984, 8.4914, 9.3521, 10.2721, 11.1393, 11.6579, 12.2668, 12.99, 13.6888]
PROBE_MHZ["tt"] = [2.9208, 3.0307, 3.1554, 3.293, 3.4502, 3.6284, 3.83, 4.0579, 4.3156, 4.6073, 4.9381, 5.315, 5.731, 6.2039, 6.7382, 7.3313, 8.0024, 8.744, 9.576, 10.4993, 11.514, 12.6449, 13.8677, 15.2079, 16.6511, 18.1508, 19.3554, 20.0865, 20.9682, 22.0262, 22.4429]
# Spare reach beyond the window. At the fast end it must hold mismatch, which moved ff_cold's code 0 by up
# to 10 % over CI's five seeds (offsets weigh most where VC - VT is least): 5 % puts code 0 at 9.24 MHz. At
# the slow end only the nominal span row needs it, since a seed whose code 31 falls into the window still
# has a best code in it. Two codes of 5 % below and one above would ask for 5.8 % steps on the extracted core.
SPARE_LOW = 1.05
SPARE_HIGH = 1.01
WINDOW_MHZ = (9.7, 10.3)

STRING_OHMS = 720e3  # V_R to VDD at 325 Ohm/sq, 4.7 uA at ff_cold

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
