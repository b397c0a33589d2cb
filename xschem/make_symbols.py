#!/usr/bin/env python3
"""Types out a box symbol for each leaf cell named on the command line, with its pins in the
order of the pin instances in its schematic (inputs and supplies left, the rest right)."""

import re
import sys
from pathlib import Path

LEFT = ("ipin", "iopin")
STEP = 20


def pins(schematic):
    found = re.findall(r"^C \{devices/(ipin|opin|iopin)\.sym\}.*?lab=(\w+)", schematic.read_text(), re.M)
    if not found:
        sys.exit(f"{schematic}: no pins")
    return found


def symbol(cell, found):
    left = [(kind, name) for kind, name in found if kind in LEFT and not name.startswith(("OUT", "V", "C"))]
    right = [pin for pin in found if pin not in left]
    height = STEP * max(len(left), len(right), 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"T {{Typed out by make_symbols.py from {cell}.sch}} -80 {-height // 2 - 40} 0 0 0.2 0.2 {{}}",
             f"P 4 5 -60 {-height // 2 - 10} 60 {-height // 2 - 10} 60 {height // 2 + 10} "
             f"-60 {height // 2 + 10} -60 {-height // 2 - 10} {{}}",
             f"T {{@symname}} -50 {height // 2 + 15} 0 0 0.25 0.25 {{}}",
             f"T {{@name}} -50 {-height // 2 - 25} 0 0 0.25 0.25 {{}}"]
    order = {name: index for index, (_, name) in enumerate(found)}
    for side, group in ((-1, left), (1, right)):
        for row, (kind, name) in enumerate(group):
            y = -height // 2 + STEP // 2 + row * STEP
            x = side * 80
            direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
            lines.append(f"L 7 {x} {y} {side * 60} {y} {{}}")
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                         f"{{name={name} dir={direction} pinnumber={order[name] + 1}}}")
            anchor = -55 if side < 0 else 55
            flip = 0 if side < 0 else 1
            lines.append(f"T {{{name}}} {anchor} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    for cell in sys.argv[1:]:
        found = pins(folder / f"{cell}.sch")
        (folder / f"{cell}.sym").write_text(symbol(cell, found))


if __name__ == "__main__":
    main()
