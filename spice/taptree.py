"""The code pins' inverters and the five-level transmission-gate tree that picks one of 32 taps, shared by the
DAC and the tracking loop's reference string."""

TAPS = 32
BITS = 5


def mos(name, drain, gate, source, bulk, kind, width, length):
    area = 0.6 * width
    perimeter = 2 * (width + 0.6)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_g5v0d10v5 "
            f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def selector(output):
    """Netlist lines of the bit inverters and the tree from tap0..tap31 to output; T4 is the MSB."""
    lines = ["", "* bit inverters, minimum size because the T pins are static"]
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
            target = output if level == BITS - 1 else f"mux_l{level}_{index // 2}"
            if index % 2:
                on_high, on_low = f"T{level}", f"t{level}_bar"
            else:
                on_high, on_low = f"t{level}_bar", f"T{level}"
            name = f"xtg_l{level}_{index}"
            lines.append(mos(f"{name}_n", target, on_high, source, "VSS", "nfet", 1, 0.5))
            lines.append(mos(f"{name}_p", target, on_low, source, "VDD", "pfet", 1, 0.5))
    return lines
