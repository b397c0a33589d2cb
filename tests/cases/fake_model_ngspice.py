"""Stand-in for ngspice in batch mode, for the tests of benches/model.py. Every deck answers from
one linear biquad with known parameters, so the model must match its cutoff. FAKE_MODEL_SCALE
scales G in the filter's AC alone, as a transistor filter that the blocks do not describe."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fake_ngspice import expanded, number  # noqa: E402

VDD = 1.8
VCM = 0.9
G = {0: 34e-6, 4: 42e-6, 7: 49e-6}
A3 = 0.05
GO = 5e-8
TAU = 0.4e-9
CX = 2.2e-12
CY = 4.5e-12
GCLAMP = 5.7e-3
COMMON = 0.905
T_BIAS_OK = 60e-9
T_BIAS = {True: 0.3e-6, False: 0.9e-6}
VBN = 0.6
START = 0.8
T_LOOP = 0.7e-6
RELEASE = 0.9e-6


def admittance(frequency, gain, gclamp):
    s = 2j * math.pi * frequency
    lagged = gain / (1 + s * TAU)
    return np.array([[s * CX + lagged + 3 * GO + gclamp, lagged],
                     [-lagged, s * CY + GO + gclamp]])


def biquad(frequency, gain):
    """Y over the input, with every transconductor lagged"""
    impedance = np.linalg.inv(admittance(frequency, gain, 0.0))
    return gain / (1 + 2j * math.pi * frequency * TAU) * impedance[1, 0]


def complex_rows(frequencies, *vectors):
    return "".join(" ".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for v in values) + "\n"
                   for f, values in zip(frequencies, zip(*vectors)))


def real_rows(scale, values):
    return "".join(f"{x:.10e} {y:.10e}\n" for x, y in zip(scale, values))


def main(argv):
    if len(argv) != 3 or argv[1] != "-b":
        print("fake ngspice: expected -b DECK", file=sys.stderr)
        return 1
    deck = Path(argv[2])
    lines = expanded(deck)
    text = "\n".join(lines)
    temp = [number(m) for m in re.findall(r"(?im)^\.temp\s+(\S+)", text)][-1]
    code = sum(1 << int(bit) for level, bit in re.findall(r"(?im)^r\w*\s+(hi|lo)_src\s+trim(\d)\b", text)
               if level.lower() == "hi")
    gain = G[code]
    print(f"Circuit: {lines[0]}")
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    title = lines[0]

    if "one transconductor" in title:
        shift = number(re.search(r"(?im)^vshift\s+\S+\s+\S+\s+(\S+)", text).group(1))
        if abs(shift - (COMMON - VCM)) > 1e-6:
            print(f"fake ngspice: input common mode shifted by {shift}, expected {COMMON - VCM}")
            return 1
        # with the clamps on, the tuning loop is held at its start
        if re.search(r"(?im)^rcl\s+hi_src\s+clamp_in", text):
            gain *= START
        voltage = np.linspace(-0.2, 0.2, 41)
        Path("transfer.txt").write_text(real_rows(voltage, gain * (voltage - A3 * voltage ** 3)))
        output = np.array([-5e-3, 0.0, 5e-3])
        Path("output.txt").write_text(real_rows(output, -GO * output))
        low, high = (number(v) for v in re.search(r"(?im)^ac lin 3 (\S+) (\S+)", text).groups())
        frequencies = np.linspace(low, high, 3)
        Path("response.txt").write_text(
            complex_rows(frequencies, [gain / (1 + 2j * math.pi * f * TAU) for f in frequencies]))
    elif "admittances" in title:
        print(f"common_x = {COMMON:.10e}")
        print(f"common_y = {COMMON:.10e}")
        low, high = (number(v) for v in re.search(r"(?im)^ac lin 3 (\S+) (\S+)", text).groups())
        frequencies = np.linspace(low, high, 3)
        for name, column, gclamp in (("into_x", 0, 0.0), ("into_y", 1, 0.0),
                                     ("clamped_y", 1, GCLAMP), ("clamped_x", 0, GCLAMP)):
            impedances = [np.linalg.inv(admittance(f, gain, gclamp))[:, column] for f in frequencies]
            Path(f"{name}.txt").write_text(
                complex_rows(frequencies, [z[0] for z in impedances], [z[1] for z in impedances]))
    elif "start-up" in title:
        fast = re.search(r"(?im)^rfc\s+hi_src\s+fc_in", text) is not None
        stop = number(re.search(r"(?im)^tran\s+\S+\s+(\S+)", text).group(1))
        time = np.linspace(0, stop, int(stop / 2e-9) + 1)
        enable = np.where(time >= 0.5e-6, VDD, 0.0)
        bias_ok = np.where(time >= 0.5e-6 + T_BIAS_OK, VDD, 0.0)
        after = np.clip(time - 0.5e-6, 0, None)
        vbn = np.where(time >= 0.5e-6, VBN * (1 - np.exp(-after * math.log(VBN / 1e-3) / T_BIAS[fast])), 0.0)
        Path("startup.txt").write_text("".join(f"{t:.10e} {a:.10e} {t:.10e} {b:.10e} {t:.10e} {e:.10e}\n"
                                               for t, a, b, e in zip(time, vbn, bias_ok, enable)))
    elif "tuning loop" in title:
        # VBN from START of its end value, within 2 mV of it T_LOOP after CLAMP falls
        stop = number(re.search(r"(?im)^tran\s+\S+\s+(\S+)", text).group(1))
        time = np.linspace(0, stop, int(stop / 2e-9) + 1)
        clamp = np.where(time < RELEASE, VDD, 0.0)
        after = np.clip(time - RELEASE, 0, None)
        step = (1 - START) * VBN
        line = VBN - step * np.exp(-after * math.log(step / 2e-3) / T_LOOP)
        Path("loop.txt").write_text("".join(f"{t:.10e} {a:.10e} {t:.10e} {c:.10e}\n"
                                            for t, a, c in zip(time, line, clamp)))
    elif "trim: AC" in title:
        output = re.search(r"(?im)^wrdata\s+(\S+)", text).group(1)
        scale = float(os.environ.get("FAKE_MODEL_SCALE", "1"))
        frequencies = 10 ** (4 + np.arange(334) / 100)
        Path(output).write_text(complex_rows(frequencies, [biquad(f, gain * scale) for f in frequencies]))
    else:
        print(f"Error: fake ngspice does not know deck '{title}'")
        return 1
    print("Note: Simulation executed from .control section")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
