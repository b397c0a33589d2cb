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


# Decks listed by stem, with commas, in FAKE_NGSPICE_FALLBACK, _GARBLE, _NO_OUTPUT or _TEMP
# misbehave in that way.
def named(variable, stem):
    return stem in os.environ.get(variable, "").split(",")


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

    if named("FAKE_NGSPICE_FALLBACK", stem):
        print("Note: Starting dynamic gmin stepping")
        print("Warning: Dynamic gmin stepping failed")
        print("Note: Starting source stepping")
        print("Warning: source stepping failed")
        print("Note: Transient op started")
        print("Note: Transient op finished successfully")
    if named("FAKE_NGSPICE_TEMP", stem):
        temp += 10
    print(f"Circuit: {lines[0]}")
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    if named("FAKE_NGSPICE_NO_OUTPUT", stem):
        return 0

    points, start, stop = sweep
    f0 = cutoff_mhz(code, temp, vdd, side) * 1e6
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
