#!/usr/bin/env python3
import math
import os

R0 = 0.0326  # tap 0 as a fraction of VDD - V_R
R31 = 0.185  # tap 31 as a fraction of VDD - V_R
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


def build():
    ratio = [R0 * (R31 / R0) ** (k / (TAPS - 1)) for k in range(TAPS)]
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
        f"* string, r0 = {R0:g} and r31 = {R31:g} of VDD - V_R, {STRING_OHMS / 1e3:g} kOhm in all",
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


if __name__ == "__main__":
    with open(OUTPUT, "w") as handle:
        handle.write(build())
