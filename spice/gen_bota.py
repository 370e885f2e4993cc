#!/usr/bin/env python3
"""Types out kolgmc_bota.spice (G, 5 slices) and kolgmc_bota1.spice (G1, 7 slices) from one slice."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
WELL_DIODE = "pwell_junction"
DEEP_DIODE = "dnwell_junction"

# Junction terms of the kit's pw2dn and ps2dn parasitic diode cards, corner parameters included. The cards'
# rs = 900e-12 becomes about 1e-11 Ohm at um2 areas, and that conductance breaks the node current balance in
# double precision (a follower's well node lost 8 uA), so rs, ik and bv are left out.
JUNCTION_TEMPERATURE = "tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17"
MODELS = [
    f".model {WELL_DIODE} d level=3 area=1e12 cj={{sw_pw_dnw_cj*1e-12}} mj=0.33982 pb=0.58758"
    f" cjsw={{3.743e-010*1e-6*sw_func_pw_dnw_cj}} mjsw=0.23357 php=0.5348 js=1.4693e-017 jsw=7.41e-018 xti=3.0"
    f" {JUNCTION_TEMPERATURE}",
    f".model {DEEP_DIODE} d level=3 area=1e12 cj={{sw_dnw_sub_cj*1e-12}} mj=0.49 pb=0.5348"
    f" cjsw={{8.1664e-010*1e-6*sw_func_dnw_sub_cj}} mjsw=0.20024 php=0.5348 js=6.1049e-017 jsw=8.1115e-016 xti=1.0"
    f" {JUNCTION_TEMPERATURE}",
]

# planned well areas in um2
QUAD_WELL_PER_SLICE = 80
QUAD_WELL_EXTRA = 200
FOLLOWER_WELL = 160
PAIR_WELL = 240
DEEP_WELL_PER_SLICE = 100
DEEP_WELL_EXTRA = 700


def mos(name, drain, gate, source, bulk, model, width, length, note):
    junction = f"ad={0.6 * width:.4g} as={0.6 * width:.4g} pd={2 * (width + 0.6):.4g} ps={2 * (width + 0.6):.4g}"
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} {junction} $ {note}"



def diode(name, anode, cathode, model, area, note):
    return f"{name} {anode} {cathode} {model} area={area:g} pj={4 * math.sqrt(area):.4g} $ {note}"


def shared():
    return [
        "* INPUT FOLLOWERS",
        mos("xm9", "VDD", "INP", "VX", "VX", NFET, 15, 4, "one unit of M11, bulk to source, Vov = 2(VC - VT)"),
        mos("xm12", "VDD", "INN", "VY", "VY", NFET, 15, 4, "one unit of M11, bulk to source"),
        mos("xm10", "VX", "NLS", "VSS", "VSS", NFET, 84, 2, "copy of the NLS diode, Vdsat 0.3 Vov for VX headroom"),
        mos("xm13", "VY", "NLS", "VSS", "VSS", NFET, 84, 2, "copy of the NLS diode"),
        "",
        "* V_S GENERATOR",
        mos("xm22", "PT", "NLS", "VSS", "VSS", NFET, 84, 2, "I11 into the tail diode, so the loop tracks the code"),
        mos("xm20", "PT", "PT", "VDD", "VDD", PFET, 16, 2, "tail reference diode, Vdsat under 0.65 V at code 31"),
        mos("xm23", "T1", "PT", "VDD", "VDD", PFET, 16, 2, "tail of the VX pair, I11"),
        mos("xm24", "T2", "PT", "VDD", "VDD", PFET, 16, 2, "tail of the VY pair, I11"),
        mos("xm15", "Y", "VX", "T1", "T1", PFET, 20, 2, "own n-well at the tail, 40 um2 for a V_S offset near 2 mV"),
        mos("xmfb17", "DM", "VS", "T1", "T1", PFET, 20, 2, "feedback side, matched to xm15"),
        mos("xmfb16", "DM", "VS", "T2", "T2", PFET, 20, 2, "feedback side, matched to xm18"),
        mos("xm18", "Y", "VY", "T2", "T2", PFET, 20, 2, "own n-well at the tail"),
        mos("xm19", "DM", "DM", "VSS", "VSS", NFET, 12, 2, "mirror diode, 24 um2 for matching"),
        mos("xm21", "Y", "DM", "VSS", "VSS", NFET, 12, 2, "mirror output, drives the sink gates"),
        "xcc Y VS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF Miller capacitor; bottom plate on the low-impedance VS",
        "",
        "* MIRROR CASCODE BIAS",
        mos("xm25", "PC", "NLS", "VSS", "VSS", NFET, 19.2, 2, "I11 x 8/35, one quad unit's current, so PC tracks the code"),
        mos("xm26", "PC", "PC", "PX", "VDD", PFET, 5, 1, "replica of a cascode unit at the unit's own density"),
        mos("xm27", "PX", "PC", "VDD", "VDD", PFET, 0.84, 1, "a sixth of a mirror unit in triode, holds the mirror VSD near 1.65 Vdsat for a linear mirror"),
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
        mos("xm5c" + tag, "D1", "PC", "S5", "VDD", PFET, 5, 1, "input cascode, equal VSD on both sides"),
        mos("xm6" + tag, "S6", "D1", "VDD", "VDD", PFET, 5, 1, "mirror unit"),
        mos("xm6c" + tag, "OUTP", "PC", "S6", "VDD", PFET, 5, 1, "output cascode"),
        mos("xm7" + tag, "S7", "D4", "VDD", "VDD", PFET, 5, 1, "mirror unit"),
        mos("xm7c" + tag, "D4", "PC", "S7", "VDD", PFET, 5, 1, "input cascode"),
        mos("xm8" + tag, "S8", "D4", "VDD", "VDD", PFET, 5, 1, "mirror unit"),
        mos("xm8c" + tag, "OUTN", "PC", "S8", "VDD", PFET, 5, 1, "output cascode"),
        mos("xsink" + tag, "VS", "Y", "VSS", "VSS", NFET, 40, 1, "sinks the quad current, Vdsat near 0.35 of the quad Vov"),
    ]


def wells(slices):
    quad = slices * QUAD_WELL_PER_SLICE + QUAD_WELL_EXTRA
    deep = slices * DEEP_WELL_PER_SLICE + DEEP_WELL_EXTRA
    return [
        "* WELL JUNCTIONS",
        "* Estimates at the planned well areas; the extracted core replaces them.",
        *MODELS,
        diode("dwq", "VS", "VDD", WELL_DIODE, quad, "quad p-well over deep n-well"),
        diode("dwx", "VX", "VDD", WELL_DIODE, FOLLOWER_WELL, "follower p-well"),
        diode("dwy", "VY", "VDD", WELL_DIODE, FOLLOWER_WELL, "follower p-well"),
        diode("dn1", "VSS", "T1", DEEP_DIODE, PAIR_WELL, "n-well of the VX pair, nearest kit junction model"),
        diode("dn2", "VSS", "T2", DEEP_DIODE, PAIR_WELL, "n-well of the VY pair"),
        diode("ddn", "VSS", "VDD", DEEP_DIODE, deep, "deep n-well to substrate"),
    ]


def write(name, slices, role):
    """The drawn devices, which the layout matches, and a copy with the well junction estimates, which the
    whole filter simulates because Magic's extraction gives the wells almost none of that capacitance."""
    body = [f".subckt {name} VDD VSS INP INN OUTP OUTN NLS", *shared(), ""]
    for index in range(1, slices + 1):
        body += slice_lines(index) + [""]
    note = f"* Typed out by spice/gen_bota.py; edit the script, not this file. {role}, {slices} unit slices."
    (HERE / f"{name}.spice").write_text("\n".join([note, *body, f".ends {name}"]) + "\n")
    (HERE / "estimates" / f"{name}.spice").write_text(
        "\n".join([note + " With the well junctions.", *body, *wells(slices), "", f".ends {name}"]) + "\n")


write("kolgmc_bota", 5, "G")
write("kolgmc_bota1", 7, "G1 = 7/5 G")
