#!/usr/bin/env python3
"""Figures from the vectors that the stillwake benches write with ngspice's wrdata."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# Tones are measured on a linear interpolation of the simulator's points, so its largest
# step must be no more than this share of the shortest period that is measured (1/20).
POINTS_PER_PERIOD = 20
RESAMPLED_PER_PERIOD = 64
HALF_POWER_DB = 10 * math.log10(2)
Q_FIT_SPAN = 2.0
Q_FIT_TOLERANCE = 0.1


class MeasureError(Exception):
    pass


class Record:
    """A wrdata file: its scale, its vectors and, when it had a header, their names."""

    def __init__(self, path, scale, vectors, names):
        self.path = path
        self.scale = scale
        self.vectors = vectors
        self.names = names


# wrdata files

def _parse_rows(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = None
    first_fields = lines[0].split()
    first_number = 1
    if first_fields and not any(_is_number(field) for field in first_fields):
        names = first_fields
        lines = lines[1:]
        first_number = 2
    if not lines:
        raise MeasureError(f"{path}: header line but no data")

    rows = []
    width = len(names) if names else None
    for number, line in enumerate(lines, first_number):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the data")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{line.strip()[:60]}'") from None
        if width is None:
            width = len(values)
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    return path, names, np.array(rows, dtype=float)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _layout_from_names(path, names):
    # A complex vector is written as two columns under the same name.
    scale_name = names[0]
    scale_columns = [0]
    vectors = []
    index = 1
    while index < len(names):
        name = names[index]
        if name == scale_name:
            scale_columns.append(index)
            index += 1
        elif index + 1 < len(names) and names[index + 1] == name:
            vectors.append((name, [index, index + 1]))
            index += 2
        else:
            vectors.append((name, [index]))
            index += 1
    if not vectors:
        raise MeasureError(f"{path}: header names no vector")

    if len(scale_columns) > 1:
        starts = [columns[0] - 1 for _, columns in vectors]
        if starts != scale_columns:
            raise MeasureError(f"{path}: header mixes paired and single-scale columns")
    return scale_columns, vectors


def _layout_from_count(path, table, per_vector, count):
    width = table.shape[1]
    paired_width = per_vector + 1

    def paired(number):
        scale_columns = [vector * paired_width for vector in range(number)]
        vectors = [(None, list(range(start + 1, start + paired_width))) for start in scale_columns]
        return scale_columns, vectors

    def single(number):
        vectors = [(None, list(range(1 + vector * per_vector, 1 + (vector + 1) * per_vector)))
                   for vector in range(number)]
        return [0], vectors

    # Paired columns are recognised by their equal scale columns.
    looks_paired = None
    if width % paired_width == 0:
        number = width // paired_width
        if all(np.array_equal(table[:, 0], table[:, vector * paired_width])
               for vector in range(number)):
            looks_paired = number

    if count is not None:
        if width == count * paired_width:
            return paired(count)
        if width == 1 + count * per_vector and looks_paired in (None, 1):
            return single(count)
        raise MeasureError(f"{path}: {width} columns do not hold {count} vector(s)")

    if looks_paired:
        return paired(looks_paired)
    if width > 1 and (width - 1) % per_vector == 0:
        return single((width - 1) // per_vector)
    raise MeasureError(f"{path}: cannot tell the layout of {width} columns")


def read_table(path):
    """Rows of numbers, all of one width and finite, as a 2-D array."""
    return _parse_rows(path)[2]


def read_wrdata(path, complex_values=False, count=None):
    """Read an ngspice wrdata file, with or without its header and in either layout.

    Paired files repeat the scale before every vector; wr_singlescale writes it once.
    Every vector must be complex (AC) when complex_values is set, and real otherwise.
    count, when given, is the number of vectors the file must hold.
    """
    path, names, table = _parse_rows(path)
    per_vector = 2 if complex_values else 1

    if names is not None:
        scale_columns, layout = _layout_from_names(path, names)
        if count is not None and len(layout) != count:
            raise MeasureError(f"{path}: header names {len(layout)} vector(s), expected {count}")
    else:
        scale_columns, layout = _layout_from_count(path, table, per_vector, count)

    for column in scale_columns[1:]:
        if not np.array_equal(table[:, 0], table[:, column]):
            raise MeasureError(f"{path}: the scale columns differ")

    vectors = []
    for name, columns in layout:
        label = name or f"vector {len(vectors) + 1}"
        if len(columns) != per_vector:
            kind = "complex" if len(columns) == 2 else "real"
            raise MeasureError(f"{path}: {label} is {kind}, expected "
                               f"{'complex' if complex_values else 'real'} values")
        if complex_values:
            vectors.append(table[:, columns[0]] + 1j * table[:, columns[1]])
        else:
            vectors.append(table[:, columns[0]])

    scale = table[:, 0]
    if len(scale) < 2:
        raise MeasureError(f"{path}: {len(scale)} point(s), too few")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.nonzero(steps <= 0)[0][0]) + 2 + (names is not None)
        raise MeasureError(f"{path}:{row}: the scale does not increase")
    return Record(path, scale, vectors, [name for name, _ in layout] if names else None)


def differential(record):
    """One vector as it is, or the first minus the second."""
    if len(record.vectors) == 1:
        return record.vectors[0]
    if len(record.vectors) == 2:
        return record.vectors[0] - record.vectors[1]
    raise MeasureError(f"{record.path}: {len(record.vectors)} vectors, expected one or P and N")


# transients

def resample_periods(time, values, frequency, cycles, highest=None):
    """Resample the last whole periods of a transient onto a uniform grid.

    Returns the samples and the number of samples per period. highest is the top frequency
    that will be measured, which bounds the simulator's largest step.
    """
    period = 1.0 / frequency
    span = cycles * period
    end = time[-1]
    start = end - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(f"record of {(end - time[0]) * 1e6:.4g} us is shorter than "
                           f"{cycles} periods of {frequency:.6g} Hz")
    start = max(start, time[0])

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    largest_step = float(np.max(np.diff(time[first:])))
    limit = 1.0 / ((highest or frequency) * POINTS_PER_PERIOD)
    if largest_step > limit * (1 + 1e-9):
        raise MeasureError(f"largest time step {largest_step * 1e9:.4g} ns is more than "
                           f"{limit * 1e9:.4g} ns, too coarse for {highest or frequency:.6g} Hz")

    per_period = max(RESAMPLED_PER_PERIOD, 2 * math.ceil((len(time) - first) / cycles))
    grid = end - span + span * np.arange(cycles * per_period) / (cycles * per_period)
    return np.interp(grid, time, values), per_period


def harmonics(time, values, frequency, cycles, highest_harmonic):
    """Peak amplitudes of the DFT bins of a transient over whole periods, bin k at k/span."""
    samples, _ = resample_periods(time, values, frequency, cycles,
                                  highest=highest_harmonic * frequency)
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / len(samples)
    spectrum[0] /= 2.0
    return spectrum


def hd3(time, values, f0, cycles):
    """Third harmonic relative to the fundamental in dB, and the fundamental's peak amplitude."""
    spectrum = harmonics(time, values, f0, cycles, 3)
    fundamental = spectrum[cycles]
    third = spectrum[3 * cycles]
    others = np.delete(spectrum[1:], cycles - 1)
    if fundamental <= 1e-9 * float(np.max(np.abs(values))) or fundamental <= np.max(others):
        raise MeasureError(f"no fundamental at {f0:.6g} Hz")
    if third == 0:
        raise MeasureError("third harmonic is exactly zero")
    return 20 * math.log10(third / fundamental), fundamental


def tone_amplitude(time, values, frequency, cycles):
    """Peak amplitude of one tone by a single-bin DFT over the last whole periods."""
    samples, _ = resample_periods(time, values, frequency, cycles)
    phase = np.exp(-2j * np.pi * cycles * np.arange(len(samples)) / len(samples))
    return float(np.abs(np.dot(samples, phase))) * 2.0 / len(samples)


def _mean_from(time, values, start):
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0]))


def settle_time(time, values, t0, band, final_from=None):
    """Time after t0 at which values enter and stay within band (relative) of the settled value.

    The settled value is the time-weighted mean from final_from (default the last 10% of
    the record) to the end, where the values must stay within half the band. It counts as
    zero, and fails, below a millionth of the largest excursion from it. Returns the
    settling time and the settled value.
    """
    end = time[-1]
    if not time[0] <= t0 < end:
        raise MeasureError(f"t0 = {t0 * 1e6:.6g} us is outside the record")
    if final_from is None:
        final_from = end - 0.1 * (end - time[0])
    if not t0 <= final_from < end:
        raise MeasureError(f"final window from {final_from * 1e6:.6g} us is not between t0 and the end")

    final = _mean_from(time, values, final_from)
    if abs(final) <= 1e-6 * float(np.max(np.abs(values - final))):
        raise MeasureError("settled value is zero, so a relative band is undefined")
    limit = band * abs(final)

    after = time > t0
    t = np.concatenate(([t0], time[after]))
    v = np.concatenate(([np.interp(t0, time, values)], values[after]))
    outside = np.abs(v - final) > limit
    if outside[-1]:
        raise MeasureError(f"still outside +-{band:g} of {final:.6g} at the end of the record")

    # A slow tail can sit inside a band drawn around its own mean, so the final window
    # must stay within half the band before its mean is taken as the settled value.
    tail = time >= final_from
    if np.any(np.abs(values[tail] - final) > limit / 2):
        raise MeasureError(f"moves by more than half the band after {final_from * 1e6:.6g} us: "
                           "run longer")
    if not np.any(outside):
        return 0.0, final

    last = int(np.nonzero(outside)[0][-1])
    edge = final + math.copysign(limit, v[last] - final)
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    settled_at = t[last] + fraction * (t[last + 1] - t[last])
    if settled_at > final_from:
        raise MeasureError(f"settles at {settled_at * 1e6:.6g} us, inside the final window "
                           f"from {final_from * 1e6:.6g} us: run longer")
    return settled_at - t0, final


def crossing_time(time, values, level, rising):
    """First time the values cross level in the given direction, interpolated linearly."""
    if rising:
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if len(hits) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = int(hits[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


# frequency responses

def _log_crossing(frequency, curve, target, index):
    # curve is linear in log frequency between index-1 and index
    fraction = (target - curve[index - 1]) / (curve[index] - curve[index - 1])
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    return 10 ** (low + fraction * (high - low)), fraction


def _gain_db(frequency, response, path):
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: the sweep starts at {frequency[0]:g} Hz, not above zero")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError(f"{path}: zero magnitude in the response")
    return 20 * np.log10(magnitude)


def cutoff(frequency, response, path="response"):
    """-3.0103 dB frequency below the first point's gain, and that gain in dB."""
    gain = _gain_db(frequency, response, path)
    target = gain[0] - HALF_POWER_DB
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"{path}: the gain never falls 3 dB below {gain[0]:.4g} dB")
    f3db, _ = _log_crossing(frequency, gain, target, int(below[0]))
    return f3db, float(gain[0])


def second_order_q(frequency, response, f3db, path="response"):
    """Q of the second-order low-pass whose magnitude fits the response up to 2 x f3db.

    For H = K w0^2 / (s^2 + s w0/Q + w0^2), 1/|H|^2 is a + b w^2 + c w^4 with
    w0^2 = sqrt(a/c) and 1/Q^2 = 2 + b w0^2 / a, so a least-squares fit of that
    quadratic in w^2 (relative residuals) gives Q whether or not the response peaks.
    """
    use = frequency <= Q_FIT_SPAN * f3db
    if np.count_nonzero(use) < 4:
        raise MeasureError(f"{path}: fewer than 4 points up to {Q_FIT_SPAN:g} x f3dB to fit Q")
    x = (frequency[use] / f3db) ** 2
    magnitude = np.abs(response[use])
    y = (magnitude[0] / magnitude) ** 2
    c, b, a = np.polyfit(x, y, 2, w=1 / y)
    if a <= 0 or c <= 0:
        raise MeasureError(f"{path}: the response does not fit a second-order low-pass")
    w0_squared = math.sqrt(a / c)
    inverse_q_squared = 2 + b * w0_squared / a
    if inverse_q_squared <= 0:
        raise MeasureError(f"{path}: the response does not fit a second-order low-pass")
    residual = np.max(np.abs((a + b * x + c * x * x) / y - 1))
    if residual > Q_FIT_TOLERANCE:
        raise MeasureError(f"{path}: second-order fit misses the response by {residual:.1%}")
    return 1 / math.sqrt(inverse_q_squared)


def phase_margin(frequency, loop, path="loop"):
    """Phase margin and unity-gain frequency of a loop gain.

    The vector is the return ratio T with the loop closed as T / (1 + T), so a stable
    single-pole loop reads T = A0 / (1 + s/p1) with A0 > 1 and a margin of 90 degrees.
    The margin is 180 degrees plus the phase of T where |T| first falls to 1, with that
    phase taken between -360 and 0 degrees. A loop that is opened at a node that nothing
    else holds can have a pole in the right half-plane, so T starts near -180 degrees and
    rises towards -90; it is read the same way. A file that holds -T puts the crossing
    between -360 and -180 degrees and gives a negative margin, which fails any row. The
    sweep must be dense enough for the phase to unwrap.
    """
    gain = _gain_db(frequency, loop, path)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"{path}: |T| starts at {magnitude[0]:.4g}, not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop)))

    below = np.nonzero(gain <= 0)[0]
    if len(below) == 0:
        raise MeasureError(f"{path}: |T| never falls to 1")
    index = int(below[0])
    ugf, fraction = _log_crossing(frequency, gain, 0.0, index)
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    crossing_phase = (crossing_phase % 360.0) - 360.0
    return 180 + crossing_phase, ugf


def hold_lag_deg(frequency, delay):
    """Phase lag in degrees of a pure delay, such as half the period of a zero-order hold."""
    if not (np.isfinite(frequency) and np.isfinite(delay)) or frequency < 0 or delay < 0:
        raise MeasureError(f"no lag for a frequency of {frequency} Hz and a delay of {delay} s")
    return 360.0 * frequency * delay


def double_injection(driver_voltage, load_voltage, driver_current, injected_current=1.0):
    """Loop gain of a loop opened at one node, from two AC runs at the same operating point
    (Middlebrook's double injection), whatever the impedances on either side of the break.

    The first run drives a voltage source in series at the break and gives the voltages on its
    driver's side and its load's side, so Tv = -v_driver / v_load. The second holds that
    source at zero and pushes injected_current into the load's side; driver_current is the
    part of it that flows on into the driver's side, and the rest, i_load, flows into the load,
    so Ti = i_driver / i_load. Then T = (Tv Ti - 1) / (Tv + Ti + 2), computed with i_load
    multiplied through so that a load that draws no current gives T = Tv exactly.
    """
    vectors = [np.atleast_1d(np.asarray(vector, dtype=complex))
               for vector in (driver_voltage, load_voltage, driver_current)]
    if len({len(vector) for vector in vectors}) != 1 or len(vectors[0]) == 0:
        raise MeasureError("double injection needs the two runs' vectors at the same points")
    if not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise MeasureError("double injection of a vector that is not finite")
    if not (np.isfinite(injected_current) and injected_current != 0):
        raise MeasureError(f"an injected current of {injected_current} A")
    driver, load, into_driver = vectors
    if np.any(load == 0):
        raise MeasureError("the load side of the break has no voltage in the voltage run")
    voltage_ratio = -driver / load
    into_load = injected_current - into_driver
    denominator = (voltage_ratio + 2) * into_load + into_driver
    if np.any(denominator == 0):
        raise MeasureError("the two return ratios give no loop gain")
    return (voltage_ratio * into_driver - into_load) / denominator


def range_left_pct(value, low, high):
    """The share of the range from low to high that is left on the nearer side of value, in
    percent. A value outside the range gives a negative share."""
    if not all(np.isfinite([value, low, high])):
        raise MeasureError(f"range {low} to {high} with {value} in it is not finite")
    if high <= low:
        raise MeasureError(f"the range from {low:.4g} to {high:.4g} is empty")
    return 100.0 * min(value - low, high - value) / (high - low)


def mean_over_last(time, values, span):
    """Time average of values over the last span of the record, such as whole periods of a
    chopper, where the ripple averages out."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a mean needs at least two points, with one value each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a mean over a record that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("a mean over a record whose time does not rise")
    if not (np.isfinite(span) and 0 < span < time[-1] - time[0]):
        raise MeasureError(f"a span of {span} s does not fit in a record of {time[-1] - time[0]:.4g} s")
    return _mean_from(time, values, time[-1] - span)


def chop_residual(low, high, chopped):
    """The two static chopper phases and the chopped loop, each as the feed lines' scale 1 + x.
    Returns the offset that chopping cancels, half the phases' difference over their mean, with
    the sign of high less low, and the residual, the chopped value less that mean over the mean,
    both in percent."""
    if not all(np.isfinite([low, high, chopped])) or min(low, high, chopped) <= 0:
        raise MeasureError(f"scales {low}, {high} and {chopped} are not all positive and finite")
    mean = (low + high) / 2
    return 100 * (high - low) / 2 / mean, 100 * (chopped - mean) / mean


# command line

def _figure(name, value):
    print(f"{name} = {value:.6g}")


def _run_hd3(arguments):
    record = read_wrdata(arguments.file, count=arguments.vectors)
    dbc, fundamental = hd3(record.scale, differential(record), arguments.f0, arguments.cycles)
    _figure("hd3_dbc", dbc)
    _figure("fund_mv", fundamental * 1e3)


def _run_pm(arguments):
    loops = []
    for path in arguments.files:
        record = read_wrdata(path, complex_values=True, count=arguments.vectors)
        if len(record.vectors) != 1:
            raise MeasureError(f"{record.path}: {len(record.vectors)} vectors, expected one loop gain")
        loops.append(phase_margin(record.scale, record.vectors[0], record.path))
    margin, ugf = min(loops, key=lambda loop: loop[0])
    _figure("pm_deg", margin)
    _figure("ugf_mhz", ugf / 1e6)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    return value


def _positive(text):
    value = _finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"not above zero: {text}")
    return value


def _count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"not a positive count: {text}")
    return value


def _parser():
    parser = _Parser(prog="measure.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)
    common = _Parser(add_help=False)
    common.add_argument("--vectors", type=_count,
                        help="vectors in each file, to read a headerless file without guessing")

    command = commands.add_parser("hd3", parents=[common], help="HD3 of a sine, in dBc")
    command.add_argument("file")
    command.add_argument("--f0", type=_positive, required=True)
    command.add_argument("--cycles", type=_count, required=True)
    command.set_defaults(run=_run_hd3)

    command = commands.add_parser("pm", parents=[common], help="worst phase margin of loops")
    command.add_argument("files", nargs="+")
    command.set_defaults(run=_run_pm)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
