"""Stand-in for ngspice in batch mode, for the tests of benches/tuneloop.py, benches/function.py and
benches/cmout.py."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fake_ngspice  # noqa: E402
from fake_ngspice import expanded, journal, named, number, operating_point, settle, settle_deck  # noqa: E402

# loop gain A0 / ((1 + j f/f1) (1 + j f/f2)) at code 4, by fast charge
LOOPS = {False: (300.0, 1.4e3, 1.5e6), True: (450.0, 1.2e3, 1.1e6)}
LOOP_GAIN_PER_CODE = 1.1

# steering input of the range deck against the feed scale
STEER_MID = 0.9
RANGE_SLOPE = 1.04 / 0.7

# Against the loop scale with the chopper held low, holding it high adds PHASE_OFFSET and
# running it moves the mean by CHOPPED_OFFSET. The running loop starts CHOPPED_STEP above its
# mean and falls to it in a straight line by CHOPPED_SETTLED_NS, with a square ripple of one
# chopper period on top.
PHASE_OFFSET = 0.018
CHOPPED_OFFSET = 0.0095
CHOPPED_STEP = 0.03
CHOPPED_SETTLED_NS = 6000
RIPPLE = 0.004
EDGE_NS = 1

# function deck's output over its input at each tone
PASS_DB = -0.3
ALIAS_DB = -33.0
TONES = (1e6, 18e6)
PHASE_DEG = (-25.0, -160.0)
LATEST_WINDOW = 4e-6

# common modes of X and Y against 0.9 V at code 4, in mV, and their moves a code
X_CM_MV = -4.2
Y_CM_MV = 2.6
CM_PER_CODE_MV = 0.35
CM_WINDOW = 3.5e-6
CM_SPLIT = 0.002


# FAKE_NGSPICE_LOOP_NOFC and _FC replace a loop's "A0,f1,f2" at code 4, which the other codes
# scale. FAKE_NGSPICE_LOOP_CODE5_FC and the like give one deck's own, unscaled.
def loop_parameters(code, fast):
    state = "FC" if fast else "NOFC"
    exact = os.environ.get(f"FAKE_NGSPICE_LOOP_CODE{code}_{state}")
    if exact:
        return tuple(float(value) for value in exact.split(","))
    given = os.environ.get(f"FAKE_NGSPICE_LOOP_{state}")
    gain, pole1, pole2 = [float(value) for value in given.split(",")] if given else LOOPS[fast]
    return gain * LOOP_GAIN_PER_CODE ** (code - 4), pole1, pole2


def loop_gain(frequency, code, fast):
    gain, pole1, pole2 = loop_parameters(code, fast)
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


# The loop is opened where C_T on CT drives the hold's capacitor through its switch on XG, so
# neither side's impedance is far below the other's. FAKE_NGSPICE_HOLD_PF replaces the hold's
# capacitance, and decks named in FAKE_NGSPICE_UNLOADED see a load that draws no current.
# Decks named in FAKE_NGSPICE_NO_CURRENT_RUN write no loop_i.txt, and those in
# _SHORT_CURRENT_RUN leave its last frequency out.
DRIVER_PF = 2.9
HOLD_PF = 0.8
HOLD_SWITCH_OHM = 10e3


def break_impedances(frequency, stem):
    """Impedances looking back into CT and into XG; None for a load that draws no current"""
    s = 2j * math.pi * frequency
    driver = 1 / (s * DRIVER_PF * 1e-12)
    if named("FAKE_NGSPICE_UNLOADED", stem):
        return driver, None
    hold = float(os.environ.get("FAKE_NGSPICE_HOLD_PF", HOLD_PF)) * 1e-12
    return driver, HOLD_SWITCH_OHM + 1 / (s * hold)


def opened_loop(frequency, code, fast, stem, series, injected):
    """v(ct), v(xg) and i(vinj) with series volts in vinj (xg to ct) and injected amperes into
    XG. The driver is a voltage -A v(xg) behind the CT side's impedance, with A set so that the
    closed loop's gain is loop_gain."""
    driver, load = break_impedances(frequency, stem)
    ratio = 0.0 if load is None else driver / load
    amplification = loop_gain(frequency, code, fast) * (1 + ratio)
    v_xg = (series + driver * injected) / (1 + amplification + ratio)
    through_series = injected if load is None else injected - v_xg / load
    return {"v(ct)": v_xg - series, "v(xg)": v_xg, "i(vinj)": through_series}


def ac_sources(text):
    """AC magnitudes of vinj (xg to ct) and iinj (into xg), or None where the deck has no such
    source"""
    series = re.search(r"(?im)^vinj\s+xg\s+ct\s+dc\s+0\s+ac\s+(\S+)\s*$", text)
    current = re.search(r"(?im)^iinj\s+(\S+)\s+(\S+)\s+dc\s+0\s+ac\s+(\S+)\s*$", text)
    if not series or not current or {current.group(1).lower(), current.group(2).lower()} != {"0", "xg"}:
        return None
    sign = 1 if current.group(2).lower() == "xg" else -1
    return number(series.group(1)), sign, number(current.group(3))


def loop_scale(code, fast):
    return 0.87 + 0.05 * (code - 4) + (0.04 if fast else 0.0)


def range_scale(code, steer):
    return 1.05 + 0.03 * (code - 5) + RANGE_SLOPE * (steer - STEER_MID)


# FAKE_NGSPICE_PHASE_OFFSET and _CHOPPED_OFFSET replace the shifts from the loop scale with
# the chopper held high and running
def offset(name, default):
    return float(os.environ.get(f"FAKE_NGSPICE_{name}", default))


def chopper(text):
    """How the deck drives the chopper: ("hi", None) or ("lo", None) when it is held in one phase
    with the sample-and-hold tracking, ("running", period in ns) when pulses drive both CHOP and
    SMP, or None"""
    chop = re.search(r"(?im)^rch\s+(\w+)_src\s+chop_in\b", text)
    sample = re.search(r"(?im)^rsm\s+(\w+)_src\s+smp_in\b", text)
    if not chop or not sample:
        return None
    chop, sample = chop.group(1).lower(), sample.group(1).lower()
    if chop in ("hi", "lo") and sample == "hi":
        return chop, None
    pulses = {source.lower(): fields.split() for source, fields in
              re.findall(r"(?im)^v\w+\s+(\w+)_src\s+0\s+pulse\(([^)]*)\)\s*$", text)}
    if chop in pulses and sample in pulses and len(pulses[chop]) == 7:
        return "running", round(number(pulses[chop][6]) / 1e-9)
    return None


def ripple(time_ns, period_ns):
    """Square wave with 1 ns edges, whose mean over any whole period is zero"""
    phase, half = time_ns % period_ns, period_ns // 2
    if phase <= EDGE_NS:
        return RIPPLE * (2 * phase / EDGE_NS - 1)
    if phase <= half:
        return RIPPLE
    if phase <= half + EDGE_NS:
        return RIPPLE * (1 - 2 * (phase - half) / EDGE_NS)
    return -RIPPLE


def chopped_record(mean, period_ns, stop, largest):
    """Time and scale of the running loop. Every corner of the waveform is a time point, so the
    trapezoids of a time average follow it exactly."""
    stop_ns, step_ns = round(stop / 1e-9), round(largest / 1e-9)
    corners = {start + edge for start in range(0, stop_ns, period_ns // 2) for edge in (0, EDGE_NS)}
    times = sorted(set(range(0, stop_ns, step_ns)) | corners | {stop_ns})
    return [(t * 1e-9, mean + CHOPPED_STEP * max(0.0, 1 - t / CHOPPED_SETTLED_NS) + ripple(t, period_ns))
            for t in times]


# FAKE_NGSPICE_CHOPPED_ROWS keeps that many rows of the chopped record
def kept(rows):
    count = os.environ.get("FAKE_NGSPICE_CHOPPED_ROWS")
    return rows[:int(count)] if count else rows


# FAKE_NGSPICE_READY_US moves READY from this time
def ready_us(code):
    return float(os.environ.get("FAKE_NGSPICE_READY_US", 1.5 + 0.05 * code))


def garbled(rows, stem):
    if named("FAKE_NGSPICE_GARBLE", stem):
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", ",", 1)
    return "\n".join(rows) + "\n"


# Decks named in FAKE_NGSPICE_SILENT print none of their figures, and those in _TWICE print
# each one twice.
def print_figure(stem, name, value):
    if named("FAKE_NGSPICE_SILENT", stem):
        return
    for _ in range(2 if named("FAKE_NGSPICE_TWICE", stem) else 1):
        print(f"{name} = {value:.9e}")


def tuneloop(stem, lines):
    text = "\n".join(lines)
    temp = number(re.findall(r"(?im)^\.temp\s+(\S+)", text)[-1])
    code = sum(1 << int(bit) for level, bit in re.findall(r"(?im)^rt\d\s+(hi|lo)_src\s+trim(\d)\b", text)
               if level.lower() == "hi")
    fast = re.search(r"(?im)^rfc\s+(hi|lo)_src\s+fc_in\b", text).group(1).lower() == "hi"
    steering = re.search(r"(?im)^vsteer\s+xg\s+0\s+(\S+)\s*$", text)
    steered = steering is not None
    if steered == (re.search(r"(?im)^vinj\s+xg\s+ct\s", text) is not None):
        print(f"fake ngspice: neither a loop nor a range deck: {lines[0]}", file=sys.stderr)
        return 1
    drive = chopper(text)
    if drive is None:
        print(f"fake ngspice: cannot read the chopper's drive: {lines[0]}", file=sys.stderr)
        return 1
    phase, period_ns = drive
    if named("FAKE_NGSPICE_TEMP", stem):
        temp += 10
    print(f"Circuit: {lines[0]}")

    control = text[text.lower().index(".control"):text.lower().index(".endc")].splitlines()
    steer = number(steering.group(1)) if steered else STEER_MID
    scale, frequencies, response, record, solved = None, [], [], [], False
    sources = ac_sources(text) if re.search(r"(?im)^ac\s", "\n".join(control)) else None
    for line in control:
        if re.match(r"(?i)^op\s*$", line):
            if not solved and not operating_point(stem, lines):
                return 1
            solved = True
            print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
            scale = range_scale(code, steer) if steered else loop_scale(code, fast)
            if phase == "hi":
                scale += offset("PHASE_OFFSET", PHASE_OFFSET)
        elif match := re.match(r"(?i)^tran\s+\S+\s+(\S+)\s+\S+\s+(\S+)(?:\s+uic)?\s*$", line):
            if phase != "running":
                print(f"fake ngspice: a transient without the chopper running: {lines[0]}",
                      file=sys.stderr)
                return 1
            if not solved and not operating_point(stem, lines):
                return 1
            solved = True
            print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
            mean = loop_scale(code, fast) + offset("CHOPPED_OFFSET", CHOPPED_OFFSET)
            record = chopped_record(mean, period_ns, number(match.group(1)), number(match.group(2)))
        elif match := re.match(r"(?i)^wrdata\s+(\S+)\s+scale\s*$", line):
            if named("FAKE_NGSPICE_NO_OUTPUT", stem):
                continue
            rows = kept([f" {t: .10e}  {value: .10e} " for t, value in record])
            Path(match.group(1)).write_text(garbled(rows, stem) if rows else "")
        elif re.match(r"(?i)^print\s+scale\s*$", line):
            print_figure(stem, "scale", scale)
        elif match := re.match(r"(?i)^alter\s+@(vinj|iinj)\[acmag\]\s*=\s*(\S+)\s*$", line):
            if sources is None:
                print(f"fake ngspice: an alter without vinj and iinj: {lines[0]}", file=sys.stderr)
                return 1
            series, sign, current = sources
            value = number(match.group(2))
            sources = (value, sign, current) if match.group(1).lower() == "vinj" else (series, sign, value)
        elif match := re.match(r"(?i)^ac\s+dec\s+(\d+)\s+(\S+)\s+(\S+)\s*$", line):
            if sources is None:
                print(f"fake ngspice: no vinj and iinj to drive the loop: {lines[0]}", file=sys.stderr)
                return 1
            points, start, stop = int(match.group(1)), number(match.group(2)), number(match.group(3))
            count = int(round(points * math.log10(stop / start))) + 1
            frequencies = [start * 10 ** (index / points) for index in range(count)]
            series, sign, current = sources
            response = [opened_loop(frequency, code, fast, stem, series, sign * current)
                        for frequency in frequencies]
            print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
        elif match := re.match(r"(?i)^wrdata\s+(\S+)\s+((?:[vi]\(\w+\)\s*)+)$", line):
            if named("FAKE_NGSPICE_NO_OUTPUT", stem):
                continue
            output, vectors = match.group(1), match.group(2).lower().split()
            if not response or any(vector not in response[0] for vector in vectors):
                print(f"Error: no such vector among {vectors}")
                return 1
            if output == "loop_i.txt" and named("FAKE_NGSPICE_NO_CURRENT_RUN", stem):
                continue
            rows = ["".join(f" {f: .10e}  {point[vector].real: .10e}  {point[vector].imag: .10e} "
                            for vector in vectors) for f, point in zip(frequencies, response)]
            if output == "loop_i.txt" and named("FAKE_NGSPICE_SHORT_CURRENT_RUN", stem):
                rows = rows[:-1]
            Path(output).write_text(garbled(rows, stem))
    print("Note: Simulation executed from .control section")
    return 0


def time_points(stop, largest):
    """Uneven steps no longer than largest, as a variable-step transient writes them"""
    time, steps, index = [0.0], (0.6, 1.0, 0.8), 0
    while time[-1] < stop:
        time.append(min(time[-1] + steps[index % len(steps)] * largest, stop))
        index += 1
    return time


def tones(time, gains_db, phases_deg):
    return [sum(0.1 * 10 ** (gain / 20) * math.sin(2 * math.pi * frequency * t + math.radians(phase))
                for frequency, gain, phase in zip(TONES, gains_db, phases_deg))
            for t in time]


def function(stem, lines):
    text = "\n".join(lines)
    temp = number(re.findall(r"(?im)^\.temp\s+(\S+)", text)[-1])
    code = int(re.findall(r"(?im)^\.param\s+code\s*=\s*(\d+)\s*$", text)[-1])
    sources = [(number(amplitude), number(frequency)) for amplitude, frequency in
               re.findall(r"(?im)^vtone\d\s+\S+\s+0\s+sin\(0\s+(\S+)\s+(\S+)\)", text)]
    tran = re.search(r"(?im)^tran\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)", text)
    outputs = dict((vector, name) for name, vector in re.findall(r"(?im)^wrdata\s+(\S+)\s+(\S+)", text))
    if sorted(sources) != [(0.05, 1e6), (0.05, 18e6)] or not tran or sorted(outputs) != ["vin", "vout"]:
        print(f"fake ngspice: cannot read {stem}", file=sys.stderr)
        return 1
    if named("FAKE_NGSPICE_TEMP", stem):
        temp += 10
    print(f"Circuit: {lines[0]}")
    if not operating_point(stem, lines):
        return 1
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")

    ready = ready_us(code) * 1e-6
    print(f"ready_s             =  {ready:.6e} at=  {ready:.6e}")
    if ready + 1e-6 > LATEST_WINDOW:
        print(f"function: READY at {ready:g} s leaves less than 4 us of tone")
        return 1
    print_figure(stem, "ready_us", ready * 1e6)
    if named("FAKE_NGSPICE_NO_OUTPUT", stem):
        return 0

    # the output is held at zero until READY
    time = time_points(number(tran.group(2)), number(tran.group(3)))
    vin = tones(time, (0.0, 0.0), (0.0, 0.0))
    vout = [value if t >= ready else 0.0 for t, value in
            zip(time, tones(time, (PASS_DB, ALIAS_DB), PHASE_DEG))]
    for vector, values in (("vin", vin), ("vout", vout)):
        rows = [f" {t: .10e}  {value: .10e} " for t, value in zip(time, values)]
        Path(outputs[vector]).write_text(garbled(rows, stem) if vector == "vout" else "\n".join(rows) + "\n")
    print("Note: Simulation executed from .control section")
    return 0


def common_modes(code):
    x = X_CM_MV + CM_PER_CODE_MV * (code - 4)
    y = Y_CM_MV - CM_PER_CODE_MV * (code - 4)
    return {"x_cm_mv": x, "y_cm_mv": y, "vcm_err_mv": max(abs(x), abs(y))}


# FAKE_NGSPICE_X_CM_MV, _Y_CM_MV and _VCM_ERR_MV give the text that print writes for that
# figure. Figures named in FAKE_NGSPICE_UNPRINTED are left out, and those in _REPRINTED are
# written twice.
def print_common_mode(name, value):
    if named("FAKE_NGSPICE_UNPRINTED", name):
        return
    text = os.environ.get(f"FAKE_NGSPICE_{name.upper()}", f"{value:.9e}")
    for _ in range(2 if named("FAKE_NGSPICE_REPRINTED", name) else 1):
        print(f"{name} = {text}")


def cmout(stem, lines):
    text = "\n".join(lines)
    temp = number(re.findall(r"(?im)^\.temp\s+(\S+)", text)[-1])
    codes = re.findall(r"(?im)^\.param\s+code\s*=\s*(\d+)\s*$", text)
    tran = re.search(r"(?im)^tran\s+\S+\s+(\S+)", text)
    printed = re.search(r"(?im)^print\s+(.+?)\s*$", text)
    if not codes or not tran or not printed:
        print(f"fake ngspice: cannot read {stem}", file=sys.stderr)
        return 1
    code = int(codes[-1])
    if named("FAKE_NGSPICE_TEMP", stem):
        temp += 10
    print(f"Circuit: {lines[0]}")
    if not operating_point(stem, lines):
        return 1
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")

    ready = ready_us(code) * 1e-6
    figures = common_modes(code)
    print(f"ready_s             =  {ready:.6e} at=  {ready:.6e}")
    for node, figure, sign in (("xp", "x_cm_mv", 1), ("xn", "x_cm_mv", -1),
                               ("yp", "y_cm_mv", 1), ("yn", "y_cm_mv", -1)):
        average = 0.9 + figures[figure] / 1e3 + sign * CM_SPLIT
        print(f"{node:<20}=  {average:.6e} from=  {CM_WINDOW:.6e} to=  {number(tran.group(1)):.6e}")
    if ready > CM_WINDOW:
        print(f"cmout: READY at {ready:g} s, after the averaging window starts")
        return 1

    for name in printed.group(1).split():
        if name not in figures:
            print(f"Error: no such vector {name}")
            return 1
        print_common_mode(name, figures[name])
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
    # the search decks answer as in the trim tests
    if lines[0].startswith("stillwake trim:"):
        return fake_ngspice.main(argv)
    journal(deck.stem)
    if settling_run := settle_deck(lines):
        return settle(deck.stem, lines, *settling_run)
    if lines[0].startswith("stillwake tuneloop:"):
        return tuneloop(deck.stem, lines)
    if lines[0].startswith("stillwake function:"):
        return function(deck.stem, lines)
    if lines[0].startswith("stillwake cmout"):
        return cmout(deck.stem, lines)
    print(f"fake ngspice: no answer for {lines[0]}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
