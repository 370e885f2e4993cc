"""ngspice runs of the project's bench decks, on the netlist and corner that the sign-off tool hands over."""

import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, double_injection, f3db, read_ac, worst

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


def defined_in(netlist, path):
    """True when the netlist already holds the subcircuit of a level file, as it does for a drawn cell."""
    cell = re.search(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text())
    if not cell:
        raise SimulationError(f"{path} defines no subcircuit")
    return re.search(rf"(?im)^\.subckt\s+{re.escape(cell[1])}\s", Path(netlist).read_text()) is not None


def from_rest(body):
    """True when the deck's transient starts with uic (from the sources' levels, not an operating point)."""
    return re.search(r"(?im)^\s*\.?tran\b[^\n]*\buic\b", body) is not None


def fixture_params():
    """The fixture's parameters that a row's at sets: offset (IN's DC offset from VDD/2 in volts) and track
    (the TRACK pin, 0 or 1). The header's .param comes before the fixture's defaults, so the run repeats
    them last."""
    params = {}
    value = os.environ.get("SIGNOFF_OFFSET")
    if value is not None:
        try:
            params["offset"] = spice_number(value)
        except SimulationError:
            raise SimulationError(f"SIGNOFF_OFFSET = {value!r} is not a number") from None
    value = os.environ.get("SIGNOFF_TRACK")
    if value is not None:
        try:
            level = float(value)
        except ValueError:
            level = math.nan
        if level not in (0.0, 1.0):
            raise SimulationError(f"SIGNOFF_TRACK = {value!r} is neither 0 nor 1")
        params["track"] = int(level)
    return params


def fixed_code():
    """The code that a record fixes with the parameter fixed_code, or None without it."""
    text = os.environ.get("SIGNOFF_FIXED_CODE")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not value.is_integer() or int(value) not in CODES:
        raise MeasureError(f"fixed_code {text} is no code")
    return int(value)


def run(deck, name, params=None, netlist=None, levels=LEVELS, body=None, fixture=FIXTURE, guess=True):
    """Run benches/DECK (or the control text BODY) with the header, the cells and the upper levels, in the run
    folder. A deck around the fixture starts its operating points from the nets' levels at the middle code
    (operating_guess), except a deck whose transient runs with uic: there ngspice starts from the nodeset
    levels, which are no state of a circuit whose supply ramps from 0. Returns the log."""
    where = folder()
    header = environment("SIGNOFF_HEADER")
    if netlist is None:
        netlist = environment("SIGNOFF_NETLIST")
    if body is None:
        body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    lines = [f"* {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in levels if not defined_in(netlist, path)]
    lines += [f'.include "{fixture}"'] if fixture else []
    lines += [f'.include "{operating_guess()}"'] if fixture and guess and not from_rest(body) else []
    lines.append(body)
    lines += [f".param {key}={value}" for key, value in (fixture_params() | (params or {})).items()]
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


# Newton's method finds the whole filter's operating point directly from the levels of the middle code,
# where from its own starting point it needs gmin or source stepping at every code, which took ten times as
# long as the AC run itself. The guess holds every net of kolgmc_top and its blocks, and the fixture's bias
# and output nets, but not the inner nets of the DAC's and the tracking loop's tap trees: they follow the
# code's switches, and with them Newton's method failed again at most codes.
GUESS_CODE = 15
GUESS_FIXTURE_NETS = ("ibias", "out")
SWITCHED = ("xtop.xdac.", "xtop.xtrack.xref.")


def guess_levels(log):
    """The nodeset levels from an operating point's 'print all': the fixture's bias and output nets and every
    net under xtop but the DAC's, without device-internal nodes."""
    levels = {}
    for name, value in re.findall(r"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", log):
        if "#" in name or name.startswith("m."):
            continue
        if name in GUESS_FIXTURE_NETS or (name.startswith("xtop.") and not name.startswith(SWITCHED)):
            try:
                levels[name] = float(value)
            except ValueError:
                raise SimulationError(f"the operating point run printed {name} = {value}") from None
            if not math.isfinite(levels[name]):
                raise SimulationError(f"the operating point run printed {name} = {value}")
    missing = [net for net in GUESS_FIXTURE_NETS + ("xtop.a", "xtop.b", "xtop.nls") if net not in levels]
    if missing:
        raise SimulationError(f"the operating point run printed no {', '.join(missing)}")
    return levels


@functools.cache
def operating_guess():
    """A .nodeset file of the nets' levels at GUESS_CODE, from one operating point of this bench's netlist and
    corner. A nodeset only starts the iteration, so every code still converges to its own operating point."""
    body = "\n".join([".control", "set num_threads=1", "op", "print all", ".endc"])
    levels = guess_levels(run(None, "guess", {"code": GUESS_CODE}, body=body, guess=False))
    path = folder() / "guess.spice"
    path.write_text(f"* net levels at code {GUESS_CODE}, written by kolgmc.spice.operating_guess\n"
                    + "".join(f".nodeset v({name})={value:.6g}\n" for name, value in levels.items()))
    return path


def loop_body(deck, variable, values):
    """The control text of benches/DECK with its one foreach line over VARIABLE set to VALUES."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    body, count = re.subn(rf"(?m)^foreach {variable} .*$", f"foreach {variable} " + " ".join(map(str, values)), body)
    if count != 1:
        raise SimulationError(f"benches/{deck} has no single foreach line over {variable}")
    return body


def code_responses(name="search", codes=CODES, params=None):
    """Run the AC deck over the given codes and read back (freq, h) per code."""
    run(None, name, params, body=loop_body("trim.sp", "code", codes))
    return {code: read_ac(folder() / f"ac_{code}.txt") for code in codes}


def nearest(measure):
    """The code whose fo lies nearest 10 MHz, with the fo of every code that measure(codes, round) ran. Codes 0
    and 31 come first; the code that a geometric map would put at 10 MHz and its two neighbours next; then the
    codes inside the bracket until two adjacent codes hold 10 MHz between them. fo rises with the code (the trim
    bench's step rows hold that), so the nearest code is one of those two."""
    fo = dict(measure((0, len(CODES) - 1), 0))
    low, high = fo[0], fo[len(CODES) - 1]
    if FO_TARGET < low < high or low < high < FO_TARGET or high <= low:
        pending = []
    else:
        guess = round((len(CODES) - 1) * math.log(FO_TARGET / low) / math.log(high / low))
        pending = [code for code in (guess - 1, guess, guess + 1) if 0 < code < len(CODES) - 1]
    for index in range(1, len(CODES)):
        if not pending:
            break
        fo |= measure(pending, index)
        below = max(code for code in fo if fo[code] <= FO_TARGET)
        above = min(code for code in fo if fo[code] >= FO_TARGET)
        pending = sorted({below + 1, above - 1} - set(fo)) if above - below > 1 else []
    code, _ = worst({code: abs(value - FO_TARGET) for code, value in fo.items()}, "min")
    return code, fo


def search_best(params=None, name="search"):
    """The best code of the whole filter, each round of codes one AC deck."""
    def measure(codes, index):
        tag = name if index == 0 else f"{name}_{index}"
        return {code: f3db(*response) for code, response in code_responses(tag, codes, params).items()}
    return nearest(measure)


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


def subcircuit(text, cell):
    """(start, end) of the body of a subcircuit in a netlist text."""
    head = re.search(rf"(?im)^\.subckt\s+{cell}\s.*$", text)
    end = re.compile(r"(?im)^\.ends\b.*$").search(text, head.end()) if head else None
    if not end:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    return head.end(), end.start()


def open_loop(text, cell, pattern, injections, current=False):
    """The netlist with every MOS line of cell that pattern matches given a new gate net, behind a source with
    its AC off. injections maps the old gate net to (new net, source name); each must be met. With current,
    each new net also gets a current source into it (named as the voltage source, with i for v), AC off."""
    start, end = subcircuit(text, cell)
    body = text[start:end]
    met = set()

    def split(match):
        words = match[0].split()
        gate = words[2].lower()
        if gate not in injections:
            return match[0]
        met.add(gate)
        words[2] = injections[gate][0]
        return " ".join(words)

    body = re.sub(pattern, split, body)
    if met != set(injections):
        raise SimulationError(f"{cell}: no feedback devices on {sorted(set(injections) - met)}")
    sources = "".join(f"{name} {new} {old} dc 0 ac 0\n" for old, (new, name) in injections.items())
    if current:
        sources += "".join(f"i{name[1:]} 0 {new} dc 0 ac 0\n" for new, name in injections.values())
    return text[:start] + body + sources + text[end:]


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


def spice_number(token):
    """A SPICE value such as 3.67e-14, 36.7f or 1.2meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", token.lower())
    if not found:
        raise SimulationError(f"{token!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def wiring_capacitance(nets, text=None, cell="kolgmc_biquad"):
    """Sum of the extracted capacitors (C lines) on each net of the drawn cell, to every other net, in F."""
    text = netlist_text() if text is None else text
    start, end = subcircuit(text, cell)
    body = text[start:end]
    totals = {net: 0.0 for net in nets}
    wanted = {net.lower(): net for net in nets}
    count = 0
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise SimulationError(f"{cell}: capacitor line without a value: {line!r}")
        count += 1
        value = spice_number(words[3])
        for net in {words[1].lower(), words[2].lower()}:
            if net in wanted:
                totals[wanted[net]] += value
    if count == 0:
        raise SimulationError(f"{cell} holds no extracted capacitor")
    return totals


@functools.cache
def drawn(cell="kolgmc_biquad"):
    """True when the sign-off netlist holds the drawn and extracted cell."""
    return re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist_text()) is not None


def loop_nodes(stage):
    """(V_S node, injected node, voltage source, current source) of one transconductor's V_S loop, in schematic
    or extracted naming."""
    if drawn():
        return (f"xtop.xbiquad.x{stage}_vs", f"xtop.xbiquad.x{stage}_fbx", f"xtop.xbiquad.vinj_{stage}",
                f"xtop.xbiquad.iinj_{stage}")
    return (f"xtop.xbiquad.x{stage}.vs", f"xtop.xbiquad.x{stage}.fbx", f"xtop.xbiquad.x{stage}.vinj",
            f"xtop.xbiquad.x{stage}.iinj")


def open_vs_loops(stages, name):
    """Write the netlist with every transconductor's V_S loop cut at its feedback pair's gates by a voltage
    source in series, with a current source into the gates' side. The loop stays closed at DC and the gates
    stay on V_S."""
    if not drawn():
        return open_netlist(["kolgmc_bota", "kolgmc_bota1"], name, current=True)

    # Magic renumbers the devices, so the feedback pair is found as the PMOS gated by V_S
    injections = {f"x{stage}_vs": (f"x{stage}_fbx", f"vinj_{stage}") for stage in stages}
    text = open_loop(netlist_text(), "kolgmc_biquad",
                     r"(?im)^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__pfet_g5v0d10v5\b.*$", injections,
                     current=True)
    path = folder() / f"{name}.spice"
    path.write_text(text)
    return path


def open_netlist(cells, name, current=False):
    """Write the netlist with each listed cell's loop opened at the gates of its xmfb devices, which share the
    cell's output net."""
    text = netlist_text()
    for cell in cells:
        start, end = subcircuit(text, cell)
        gates = {line.split()[2].lower() for line in text[start:end].splitlines() if line.lower().startswith("xmfb")}
        if len(gates) != 1:
            raise SimulationError(f"{cell}: expected xmfb devices on one gate net, found {sorted(gates)}")
        text = open_loop(text, cell, r"(?im)^xmfb\S*(?:\s+\S+){4}\s+\S+.*$", {gates.pop(): ("FBX", "vinj")},
                         current)
    path = folder() / f"{name}.spice"
    path.write_text(text)
    return path


def replaced_core(lines, name="kolgmc_top_without_core"):
    """The upper levels with the core's instance in kolgmc_top replaced by LINES (its loads, for a bench that
    simulates the blocks around it)."""
    text = LEVELS[1].read_text()
    text, count = re.subn(r"(?im)^xbiquad\s.*$", lambda _: "\n".join(lines), text)
    if count != 1:
        raise SimulationError(f"{LEVELS[1]} has no single xbiquad line")
    path = folder() / f"{name}.spice"
    path.write_text(text)
    return [path]


def printed(log, names):
    """Values of 'print v(NET)' lines in an ngspice log, by net."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^v\({re.escape(name)}\)\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise SimulationError(f"the log prints v({name}) {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"the log prints v({name}) = {found[0]}") from None
        if not math.isfinite(values[name]):
            raise SimulationError(f"the log prints v({name}) = {found[0]}")
    return values


def held_levels():
    """The upper levels with A and B held at AC ground by bench capacitors, so that a V_S loop is seen alone."""
    text = LEVELS[1].read_text()
    end = re.search(r"(?im)^\.ends kolgmc_top", text)
    if not end:
        raise SimulationError(f"{LEVELS[1]} has no .ends kolgmc_top")
    path = folder() / "kolgmc_top_held.spice"
    path.write_text(text[:end.start()] + "chold_a A VSS 1\nchold_b B VSS 1\n" + text[end.start():])
    return [LEVELS[0], path]


def _same_sweep(name, freq, path):
    check, values = read_ac(path)
    if len(check) != len(freq) or any(abs(a - b) > 1e-6 * a for a, b in zip(freq, check)):
        raise MeasureError(f"{name}: {path.name} has other frequencies than {name}_ret.txt")
    return values


def loop_gain(name):
    """T = -v(return)/v(injected) from the two files a loop-gain deck wrote."""
    freq, returned = read_ac(folder() / f"{name}_ret.txt")
    return freq, -returned / _same_sweep(name, freq, folder() / f"{name}_inj.txt")


def loop_gain_closed(name):
    """T of a loop cut by a series voltage source, from the voltage run (files _ret and _inj) and the current
    run (file _cur: the source's branch current with 1 A into the injected node)."""
    freq, t_voltage = loop_gain(name)
    branch = _same_sweep(name, freq, folder() / f"{name}_cur.txt")
    return freq, double_injection(t_voltage, branch / (1.0 - branch))
