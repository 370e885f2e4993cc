#!/usr/bin/env python3
"""Types out kolgmc_bota.spice (G, 7 slices), kolgmc_bota1.spice (G1, 11 slices) and kolgmc_botam.spice (the
tracking loop's master, 2 slices) from one slice."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def mos(name, drain, gate, source, bulk, model, width, length, note):
    junction = f"ad={0.6 * width:.4g} as={0.6 * width:.4g} pd={2 * (width + 0.6):.4g} ps={2 * (width + 0.6):.4g}"
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} {junction} $ {note}"


def shared(match, tail=2, follower=1):
    """Devices outside the slices. match is 2 for G1, whose followers, copies, tails, pairs and loop mirror run at
    twice the width and current of G's, because G1's error counts twice in Q. tail is each pair's tail current
    in units of match I11, and follower scales the input followers and their sinks at the same density."""
    copy = 84 * match * follower
    units = f"{match} unit(s) of M11 at {match} I11" if follower == 1 else f"{follower:g} unit of M11 at {follower:g} I11"
    miller, zero, farads, ohms = {1: (8.5, 4, 150, 4.6), 2: (16, 0.6, 520, 1.5)}[match]
    speed = ("the pairs' gm sets the V_S loop's speed" if tail == 2 else
             "half of G's, because the master's V_S loop only has to follow the tracking loop")
    return [
        "* INPUT FOLLOWERS",
        mos("xm9", "VDD", "INP", "VX", "VX", NFET, 15 * match * follower, 4, f"{units}, bulk to source, Vov = 2(VC - VT)"),
        mos("xm12", "VDD", "INN", "VY", "VY", NFET, 15 * match * follower, 4, "as xm9"),
        mos("xm10", "VX", "NLS", "VSS", "VSS", NFET, copy, 2, "copy of the NLS diode, Vdsat 0.3 Vov for VX headroom"),
        mos("xm13", "VY", "NLS", "VSS", "VSS", NFET, copy, 2, "copy of the NLS diode"),
        "",
        "* V_S GENERATOR",
        mos("xm22", "PT", "NLS", "VSS", "VSS", NFET, 84, 2, "I11 into the tail diode, so the loop tracks the code"),
        mos("xm20", "PT", "PT", "VDD", "VDD", PFET, 16, 2, "tail reference diode, Vdsat under 0.65 V at code 31"),
        mos("xm23", "T1", "PT", "VDD", "VDD", PFET, 16 * tail * match, 2, f"tail of the VX pair, {tail * match} I11: " + speed),
        mos("xm24", "T2", "PT", "VDD", "VDD", PFET, 16 * tail * match, 2, f"tail of the VY pair, {tail * match} I11"),
        mos("xm15", "Y", "VX", "T1", "T1", PFET, 20 * match, 2, "own n-well at the tail, 40 um2 in G and twice that in G1, whose offset weighs twice in Q"),
        mos("xmfb17", "DM", "VS", "T1", "T1", PFET, 20 * match, 2, "feedback side, matched to xm15"),
        mos("xmfb16", "DM", "VS", "T2", "T2", PFET, 20 * match, 2, "feedback side, matched to xm18"),
        mos("xm18", "Y", "VY", "T2", "T2", PFET, 20 * match, 2, "own n-well at the tail"),
        mos("xm19", "DM", "DM", "VSS", "VSS", NFET, 24 * match, 2, "mirror diode, W/L 12 per tail current, which holds DM low enough for the feedback pair at fs_hot"),
        mos("xm21", "Y", "DM", "VSS", "VSS", NFET, 24 * match, 2, "mirror output, drives the sink gates"),
        f"xcc YC VS sky130_fd_pr__cap_mim_m3_1 w={miller} l={miller} $ about {farads} fF Miller capacitor, bottom plate on the low-impedance VS",
        f"xrz Y YC VSS sky130_fd_pr__res_high_po_0p35 l={zero} $ about {ohms} kOhm in series: a left-half-plane zero for margin against the V_S pole; G1's is short because its margin at code 31 falls with it",
        "",
        "* MIRROR CASCODE BIAS",
        mos("xm25", "PC", "NLS", "VSS", "VSS", NFET, 19.2, 2, "I11 x 8/35, one quad unit's current, so PC tracks the code"),
        mos("xm26", "PC", "PC", "PX", "VDD", PFET, 15, 1, "replica of a cascode unit at the unit's own density"),
        mos("xm27", "PX", "PC", "VDD", "VDD", PFET, 0.8, 1, "in triode, sets the mirror VSD: wider gives B more room at ss_hot, narrower the mirror more at ff_cold"),
    ]


def slice_lines(index):
    tag = f"_s{index}"
    return [
        f"* SLICE {index}",
        mos("xq1" + tag, "D1", "INP", "VS", "VS", NFET, 3, 3.5, "quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot"),
        mos("xq2" + tag, "OUTP", "INN", "VS", "VS", NFET, 3, 3.5, "quad unit"),
        mos("xq3" + tag, "OUTN", "INP", "VS", "VS", NFET, 3, 3.5, "quad unit"),
        mos("xq4" + tag, "D4", "INN", "VS", "VS", NFET, 3, 3.5, "quad unit"),
        mos("xm5" + tag, "S5", "D1", "VDD", "VDD", PFET, 5, 1, "mirror unit"),
        mos("xm5c" + tag, "D1", "PC", "S5", "VDD", PFET, 15, 1, "input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot"),
        mos("xm6" + tag, "S6", "D1", "VDD", "VDD", PFET, 5, 1, "mirror unit"),
        mos("xm6c" + tag, "OUTP", "PC", "S6", "VDD", PFET, 15, 1, "output cascode"),
        mos("xm7" + tag, "S7", "D4", "VDD", "VDD", PFET, 5, 1, "mirror unit"),
        mos("xm7c" + tag, "D4", "PC", "S7", "VDD", PFET, 15, 1, "input cascode"),
        mos("xm8" + tag, "S8", "D4", "VDD", "VDD", PFET, 5, 1, "mirror unit"),
        mos("xm8c" + tag, "OUTN", "PC", "S8", "VDD", PFET, 15, 1, "output cascode"),
        mos("xsink" + tag, "VS", "Y", "VSS", "VSS", NFET, 40, 1, "sinks the quad current, Vdsat near 0.35 of the quad Vov"),
    ]


def write(name, slices, match, role, tail=2, follower=1):
    """The drawn devices, which the layout matches. The extracted core adds their wiring and well junctions."""
    body = [f".subckt {name} VDD VSS INP INN OUTP OUTN NLS", *shared(match, tail, follower), ""]
    for index in range(1, slices + 1):
        body += slice_lines(index) + [""]
    note = f"* Typed out by spice/gen_bota.py; edit the script, not this file. {role}, {slices} unit slices."
    (HERE / f"{name}.spice").write_text("\n".join([note, *body, f".ends {name}"]) + "\n")


write("kolgmc_bota", 7, 1, "G")
write("kolgmc_bota1", 11, 2, "G1 = 11/7 G")
write("kolgmc_botam", 2, 1, "tracking master = 2/7 G", tail=1, follower=0.5)
