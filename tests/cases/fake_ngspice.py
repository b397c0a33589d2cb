"""Stand-in for ngspice in batch mode, for the tests of benches/trim.py."""

import math
import os
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


# A trim deck's cutoff, from the last .temp and .param vdd after its includes, as in ngspice
def cutoff_mhz(code, temp, vdd, side_um):
    return (1.5 + 0.1 * code) * (1 - 0.001 * (temp - 27)) * (vdd / 1.8) * (15.7 / side_um) ** 0.1


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def expanded(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if include:
            name = Path(path).parent / include.group(1)
            if not name.is_file():
                raise FileNotFoundError(f"could not find include file {include.group(1)}")
            lines += expanded(name)
        else:
            lines.append(line)
    return lines


# Decks listed by stem, with commas, in FAKE_NGSPICE_FALLBACK, _NO_OP, _GARBLE, _NO_OUTPUT or
# _TEMP misbehave in that way.
def named(variable, stem):
    return stem in os.environ.get(variable, "").split(",")


# FAKE_NGSPICE_JOURNAL names a file that gets the stem of every deck run, in order
def journal(stem):
    if os.environ.get("FAKE_NGSPICE_JOURNAL"):
        with open(os.environ["FAKE_NGSPICE_JOURNAL"], "a") as record:
            record.write(stem + "\n")


# settle decks: every node starts at zero and rises towards its final value
SETTLED = {"vdda": 1.8, "vdda#branch": -2.4e-4, "vcm": 0.9, "outp": 0.93, "outn": 0.87,
           "xlines.xbias.pg": 1.21, "vref#branch": 1.5e-6}
SETTLE_TAU = 3e-6
SETTLE_ROWS = 21
NODESET_TOLERANCE = 0.02


def settling(node, time):
    return SETTLED[node] * (1 - math.exp(-time / SETTLE_TAU))


def settle_deck(lines):
    """The output file and stop time of a deck that runs a transient from zero and writes every
    vector, or None for any other deck"""
    text = "\n".join(lines)
    output = re.search(r"(?im)^wrdata\s+(\S+)\s+all\s*$", text)
    tran = re.search(r"(?im)^tran\s+\S+\s+(\S+)\s.*\buic\s*$", text)
    if output is None or tran is None:
        return None
    return output.group(1), number(tran.group(1))


# FAKE_NGSPICE_SETTLE_FAULT spoils every settle file in one way
def settle_file(stop):
    names = list(SETTLED)
    rows = []
    for index in range(SETTLE_ROWS):
        time = stop * index / (SETTLE_ROWS - 1)
        rows.append([f"{time: .8e}"] + [f"{settling(node, time): .8e}" for node in names])
    fault = os.environ.get("FAKE_NGSPICE_SETTLE_FAULT", "")
    if fault == "short_row":
        rows[-1].pop()
    elif fault == "long_row":
        rows[-1].append(rows[-1][-1])
    elif fault == "ragged_middle":
        rows[len(rows) // 2].pop()
    elif fault == "word":
        rows[-1][1] = rows[-1][1].replace("e", ",", 1)
    lines = [" ".join(["time"] + names)] + [" ".join(row) for row in rows]
    if fault == "empty":
        lines = []
    elif fault == "no_header":
        lines = lines[1:]
    elif fault == "header_only":
        lines = lines[:1]
    return "".join(line + "\n" for line in lines)


def settle(stem, lines, output, stop):
    temp = number(re.findall(r"(?im)^\.temp\s+(\S+)", "\n".join(lines))[-1])
    if named("FAKE_NGSPICE_TEMP", stem):
        temp += 10
    print(f"Circuit: {lines[0]}")
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    if not named("FAKE_NGSPICE_NO_OUTPUT", stem):
        Path(output).write_text(settle_file(stop))
    print("Note: Simulation executed from .control section")
    return 0


def nodesets(lines):
    """The deck's .nodeset values by node. A name outside SETTLED, or a branch, is an error."""
    found = {}
    for line in lines:
        if match := re.match(r"(?i)^\.nodeset\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line):
            node = match.group(1)
            if node not in SETTLED or "#" in node:
                raise ValueError(f"unknown node {node} in .nodeset")
            found[node] = number(match.group(2))
    return found


def near_settled(given):
    """Whether node sets lie close enough to the settled voltages for Newton to converge"""
    return all(node in given and abs(given[node] - final) <= NODESET_TOLERANCE * abs(final)
               for node, final in SETTLED.items() if "#" not in node)


# A deck in FAKE_NGSPICE_NEEDS_NODESET, and every rerun of it, fails its direct operating point
# unless its node sets carry the settled voltages.
def needs_nodeset(stem):
    wanted = [name for name in os.environ.get("FAKE_NGSPICE_NEEDS_NODESET", "").split(",") if name]
    return any(stem == name or stem.startswith(name + "_") for name in wanted)


def operating_point(stem, lines):
    """Print a named deck's failed direct operating point; False when the run gets none at all"""
    try:
        given = nodesets(lines)
    except ValueError as error:
        print(f"Error: {error}")
        return False
    unsettled = needs_nodeset(stem) and not near_settled(given)
    if unsettled or named("FAKE_NGSPICE_NO_OP", stem) or named("FAKE_NGSPICE_FALLBACK", stem):
        print("Note: Starting dynamic gmin stepping")
        print("Warning: Dynamic gmin stepping failed")
        print("Note: Starting source stepping")
        print("Warning: source stepping failed")
    if unsettled or named("FAKE_NGSPICE_NO_OP", stem):
        print("Error: The operating point could not be simulated successfully.")
        return False
    if named("FAKE_NGSPICE_FALLBACK", stem):
        print("Note: Transient op started")
        print("Note: Transient op finished successfully")
    return True


# FAKE_NGSPICE_CUTOFF_SCALE moves every cutoff, to steer the search to another code
def cutoff_scale():
    return float(os.environ.get("FAKE_NGSPICE_CUTOFF_SCALE", "1"))


def main(argv):
    if len(argv) != 3 or argv[1] != "-b":
        print("fake ngspice: expected -b DECK", file=sys.stderr)
        return 1
    deck = Path(argv[2])
    stem = deck.stem
    try:
        lines = expanded(deck)
    except FileNotFoundError as error:
        print(f"Error: {error}")
        return 1
    journal(stem)
    if settling_run := settle_deck(lines):
        return settle(stem, lines, *settling_run)

    temp, vdd, code, side, output, sweep = None, None, 0, None, None, None
    bits = set()
    for line in lines:
        if match := re.match(r"(?i)^\.temp\s+(\S+)", line):
            temp = number(match.group(1))
        elif match := re.match(r"(?i)^\.param\s+vdd\s*=\s*(\S+)", line):
            vdd = number(match.group(1))
        elif match := re.match(r"(?i)^r\w*\s+(hi|lo)_src\s+trim(\d)\b", line):
            bits.add(int(match.group(2)))
            code |= (match.group(1).lower() == "hi") << int(match.group(2))
        elif match := re.match(r"(?i)^xloadp\s.*\bW=(\S+)", line):
            side = number(match.group(1))
        elif match := re.match(r"(?i)^ac\s+dec\s+(\S+)\s+(\S+)\s+(\S+)", line):
            sweep = (int(match.group(1)), number(match.group(2)), number(match.group(3)))
        elif match := re.match(r"(?i)^wrdata\s+(\S+)", line):
            output = match.group(1)
    if None in (temp, vdd, side, output, sweep) or bits != {0, 1, 2}:
        print(f"fake ngspice: cannot read {deck}", file=sys.stderr)
        return 1

    if not operating_point(stem, lines):
        return 1
    if named("FAKE_NGSPICE_TEMP", stem):
        temp += 10
    print(f"Circuit: {lines[0]}")
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    if named("FAKE_NGSPICE_NO_OUTPUT", stem):
        return 0

    points, start, stop = sweep
    f0 = cutoff_mhz(code, temp, vdd, side) * cutoff_scale() * 1e6
    count = int(round(points * math.log10(stop / start))) + 1
    rows = []
    for index in range(count):
        frequency = start * 10 ** (index / points)
        s = 1j * frequency / f0
        response = 1 / (s * s + math.sqrt(2) * s + 1)
        rows.append(f" {frequency: .8e}  {response.real: .8e}  {response.imag: .8e} ")
    if named("FAKE_NGSPICE_GARBLE", stem):
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", ",", 1)
    Path(output).write_text("\n".join(rows) + "\n")
    print("Note: Simulation executed from .control section")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
