"""Stand-in for ngspice in batch mode, for the tests of benches/opdeck.py with the noise, cmloop
and bias line decks."""

import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fake_ngspice import expanded, journal, named, number, operating_point, settle, settle_deck  # noqa: E402

TITLES = ("stillwake noise", "stillwake cmloop", "stillwake bias line")

# integrated output noise, spread flat over the deck's band
VN_UVRMS = 48.73

# each loop gain as A0 exp(-j 2 pi f delay) / (1 + j f / pole)
CMLOOPS = {"tx": (40.0, 20e3, 100e-9), "ty": (25.0, 60e3, 80e-9)}

# bias line figures at code 4, and their moves a code
BIAS_LINES = {"vbn_v": (0.6483, 0.0061), "tail_ua": (10.02, 0.41), "vbp_v": (1.0342, -0.0087),
              "fold_ua": (20.11, 0.83), "vcn_v": (0.9015, 0.0044), "ncas_source_v": (0.3127, 0.0052),
              "vcp_v": (0.7368, -0.0071), "pcas_drop_v": (0.2891, 0.0038), "idda_ua": (152.4, 4.7)}


def bias_line(name, code):
    base, step = BIAS_LINES[name]
    return base + step * (code - 4)


# FAKE_NGSPICE_CMLOOP_TX and _TY replace a loop's "A0,pole,delay"
def cmloop_parameters(vector):
    given = os.environ.get(f"FAKE_NGSPICE_CMLOOP_{vector.upper()}")
    return tuple(float(value) for value in given.split(",")) if given else CMLOOPS[vector]


def cmloop_gain(frequency, vector):
    gain, pole, delay = cmloop_parameters(vector)
    return gain * cmath.exp(-2j * math.pi * frequency * delay) / (1 + 1j * frequency / pole)


def figure_value(name, code):
    if name == "vn_uvrms":
        return VN_UVRMS
    if name in BIAS_LINES and code is not None:
        return bias_line(name, code)
    return None


# FAKE_NGSPICE_FIGURE_TAIL_UA gives the text printed for tail_ua in every deck, and
# FAKE_NGSPICE_FIGURE_TAIL_UA_CODE7 at code 7 alone. Entries of FAKE_NGSPICE_UNPRINTED and
# _REPRINTED name a figure, or a figure at one code as tail_ua_code7.
def print_figure(name, value, code):
    keys = [name] if code is None else [f"{name}_code{code}", name]
    if any(named("FAKE_NGSPICE_UNPRINTED", key) for key in keys):
        return
    texts = [os.environ.get(f"FAKE_NGSPICE_FIGURE_{key.upper()}") for key in keys]
    text = next((text for text in texts if text is not None), f"{value:.9e}")
    for _ in range(2 if any(named("FAKE_NGSPICE_REPRINTED", key) for key in keys) else 1):
        print(f"{name} = {text}")


def sweep(match):
    points, start, stop = int(match.group(1)), number(match.group(2)), number(match.group(3))
    count = int(round(points * math.log10(stop / start))) + 1
    return [start * 10 ** (index / points) for index in range(count)]


# Output files named in FAKE_NGSPICE_UNWRITTEN are left unwritten.
def write(name, rows):
    if not named("FAKE_NGSPICE_UNWRITTEN", name):
        Path(name).write_text("\n".join(rows) + "\n")


def run(stem, lines):
    text = "\n".join(lines)
    temps = re.findall(r"(?im)^\.temp\s+(\S+)", text)
    codes = re.findall(r"(?im)^\.param\s+code\s*=\s*(\d+)\s*$", text)
    start, end = text.lower().find(".control"), text.lower().find(".endc")
    if not temps or start < 0 or end < 0:
        print(f"fake ngspice: cannot read {stem}", file=sys.stderr)
        return 1
    temp = number(temps[-1]) + (10 if named("FAKE_NGSPICE_TEMP", stem) else 0)
    code = int(codes[-1]) if codes else None
    print(f"Circuit: {lines[0]}")

    vectors, solved = {}, False
    for line in text[start:end].splitlines()[1:]:
        line = line.strip()
        noise = re.match(r"(?i)^noise\s.*\bdec\s+(\d+)\s+(\S+)\s+(\S+)$", line)
        ac = re.match(r"(?i)^ac\s+dec\s+(\d+)\s+(\S+)\s+(\S+)$", line)
        printed = re.match(r"(?i)^print\s+(\w+)$", line) \
            or re.match(r'(?i)^echo\s+"(\w+) = \$&[^"]+"$', line)
        output = re.match(r"(?i)^wrdata\s+(\S+)\s+(\w+)$", line)
        if noise or ac or re.match(r"(?i)^op$", line):
            if not solved and not operating_point(stem, lines):
                return 1
            solved = True
            print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
        if noise:
            frequencies = sweep(noise)
            # a deck with a code parameter gets a density 1 + code/100 times as high
            density = VN_UVRMS * 1e-6 / math.sqrt(frequencies[-1] - frequencies[0]) \
                * (1 if code is None else 1 + code / 100)
            vectors["onoise_spectrum"] = [f" {f: .10e}  {density: .10e} " for f in frequencies]
        elif ac:
            for vector in CMLOOPS:
                loop = [(f, cmloop_gain(f, vector)) for f in sweep(ac)]
                vectors[vector] = [f" {f: .10e}  {t.real: .10e}  {t.imag: .10e} " for f, t in loop]
        elif printed:
            value = figure_value(printed.group(1), code)
            if not solved or value is None:
                print(f"Error: no such vector {printed.group(1)}")
                return 1
            print_figure(printed.group(1), value, code)
        elif output:
            name, vector = output.groups()
            if vector not in vectors:
                print(f"Error: no such vector {vector}")
                return 1
            write(name, vectors[vector])
    print("Note: Simulation executed from .control section")
    return 0


def main(argv):
    if len(argv) != 3 or argv[1] != "-b":
        print("fake ngspice: expected -b DECK", file=sys.stderr)
        return 1
    deck = Path(argv[2])
    try:
        lines = expanded(deck)
    except FileNotFoundError as error:
        print(f"Error: {error}")
        return 1
    journal(deck.stem)
    if settling_run := settle_deck(lines):
        return settle(deck.stem, lines, *settling_run)
    if lines[0].startswith(TITLES):
        return run(deck.stem, lines)
    print(f"fake ngspice: no answer for {lines[0]}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
