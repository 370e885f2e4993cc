#!/usr/bin/env python3
"""Types out headroom.sp: the nodes and device margins that the headroom bench saves and writes."""

from pathlib import Path

NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"
STAGES = ("g1", "g2", "g3")
PER_FILE = 8


def vectors():
    nodes = ["xtop.ins", "xtop.vcm", "xtop.a", "xtop.b", "out", "xtop.vc", "xtop.vcraw", "xtop.xdac.v_r", "xtop.nls"]
    nodes += [f"xtop.xbiquad.x{stage}.{node}" for stage in STAGES for node in ("vx", "vy", "vs", "y", "pc")]
    devices = [("xtop.xshin.xmns", NFET), ("xtop.xshcm.xmns", NFET), ("xtop.xoutbuf.xms1", NFET)]
    for stage in STAGES:
        devices += [(f"xtop.xbiquad.x{stage}.{name}", NFET) for name in ("xm10", "xm13", "xsink_s1", "xq2_s1", "xq3_s1")]
        devices += [(f"xtop.xbiquad.x{stage}.{name}", PFET) for name in ("xm6c_s1", "xm8c_s1", "xm6_s1", "xm8_s1")]
    return [f"v({node})" for node in nodes] + [f"@m.{device}.{model}[{part}]" for device, model in devices for part in ("vds", "vdsat")]


def deck():
    names = vectors()
    lines = ["* kolgmc headroom: IN swept by +-0.3 V about mid-rail at the best code",
             "* Typed out by benches/gen_headroom.py; edit the script, not this file.",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {name}" for name in names]
    lines += ["let mid = @vsup[dc]/2", "let low = mid - 0.3", "let high = mid + 0.3", "dc vsig $&low $&high 0.01"]
    lines += [f"wrdata headroom_{index // PER_FILE}.txt " + " ".join(names[index:index + PER_FILE])
              for index in range(0, len(names), PER_FILE)]
    return "\n".join(lines + [".endc"]) + "\n"


(Path(__file__).resolve().parent / "headroom.sp").write_text(deck())
