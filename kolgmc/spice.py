"""ngspice runs of the project's bench decks, on the netlist and corner that the sign-off tool hands over."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, f3db, read_ac, worst

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / "kolgmc_biquad.spice", ROOT / "spice" / "kolgmc_top.spice"]
FIXTURE = ROOT / "benches" / "fixture.sp"
CODES = range(32)
FO_TARGET = 10e6
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"undefined parameter|unable to open|cannot open|singular matrix|^\s*\S+\s*=\s*failed\s*$",
                    re.I | re.M)


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff (signoff sim signoff/kolgmc.toml BENCH)")
    return value


def folder():
    return Path(environment("SIGNOFF_DIR"))


def netlist_text():
    return Path(environment("SIGNOFF_NETLIST")).read_text()


def run(deck, name, params=None, netlist=None, levels=LEVELS):
    """Run benches/DECK with the header, the cells and the upper levels, in the run folder. Returns the log."""
    where = folder()
    header = environment("SIGNOFF_HEADER")
    if netlist is None:
        netlist = environment("SIGNOFF_NETLIST")
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    lines = [f"* {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in levels]
    lines += [f'.include "{FIXTURE}"', body]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    path = where / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    log = where / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=where, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=1500)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode or found:
        raise SimulationError(f"{path}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {log}")
    return text


def code_responses(name="search"):
    """Run the AC deck over every code and read back (freq, h) per code."""
    run("trim.sp", name)
    return {code: read_ac(folder() / f"ac_{code}.txt") for code in CODES}


def best_code(responses):
    """The code whose -3 dB frequency lies nearest 10 MHz, with every code's -3 dB frequency."""
    fo = {code: f3db(*response) for code, response in responses.items()}
    code, _ = worst({code: abs(value - FO_TARGET) for code, value in fo.items()}, "min")
    return code, fo


def main(measure):
    """Run one bench's measure(), printing its figures, and exit non-zero on any failure."""
    try:
        measure()
    except (SimulationError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def open_loop(text, cell, net):
    """The netlist with cell's loop opened at the gates of its xmfb devices, behind a source vinj (AC off)."""
    head = re.search(rf"(?im)^\.subckt\s+{cell}\s.*$", text)
    end = re.compile(rf"(?im)^\.ends\b.*$").search(text, head.end()) if head else None
    if not end:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    body = text[head.end():end.start()]
    gates = set()

    def split(match):
        words = match[0].split()
        gates.add(words[2].upper())
        words[2] = net
        return " ".join(words)

    body, count = re.subn(r"(?im)^xmfb\S*(?:\s+\S+){4}\s+\S+.*$", split, body)
    if count == 0 or len(gates) != 1:
        raise SimulationError(f"{cell}: expected xmfb devices on one gate net, found {count} on {sorted(gates)}")
    return text[:head.end()] + body + f"vinj {net} {gates.pop()} dc 0 ac 0\n" + text[end.start():]


def open_netlist(cells, name):
    """Write the cells' netlist with each listed cell's loop opened, for the loop-gain decks."""
    text = netlist_text()
    for cell in cells:
        text = open_loop(text, cell, "FBX")
    path = folder() / f"{name}.spice"
    path.write_text(text)
    return path


def held_biquad():
    """The biquad with A and B held at AC ground by bench capacitors, so that a V_S loop is seen alone."""
    text = LEVELS[0].read_text()
    end = re.search(r"(?im)^\.ends kolgmc_biquad", text)
    if not end:
        raise SimulationError(f"{LEVELS[0]} has no .ends kolgmc_biquad")
    path = folder() / "kolgmc_biquad_held.spice"
    path.write_text(text[:end.start()] + "chold_a A VSS 1\nchold_b B VSS 1\n" + text[end.start():])
    return [path, LEVELS[1]]


def loop_gain(name):
    """T = -v(return)/v(injected) from the two files a loop-gain deck wrote."""
    freq, returned = read_ac(folder() / f"{name}_ret.txt")
    check, injected = read_ac(folder() / f"{name}_inj.txt")
    if len(check) != len(freq) or any(abs(a - b) > 1e-6 * a for a, b in zip(freq, check)):
        raise MeasureError(f"{name}: the two loop-gain files have different frequencies")
    return freq, -returned / injected
