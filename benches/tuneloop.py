#!/usr/bin/env python3
"""Tuning loop: loop gain with fast charge low and high at the trim code that the corner's process
gets at 27 C and 1.8 V and at the nominal code, and at the first the correction with its range,
the master's offset seen in the two static chopper phases, and what is left of it with the
chopper running."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# The sample-and-hold passes the integrator's voltage on once every four clock cycles of 50 ns,
# a zero-order hold that lags by half its period. The AC runs hold the chopper in one phase, so
# the lag is taken off their phase margin.
HOLD_DELAY = 2 * 50e-9

# steering input far enough from VCM to put all of the pair's tail on one side
RANGE_STEP = 0.35

PREAMBLE = """stillwake tuneloop: {title}
.include {header}
.include {netlist}
.include {root}/netlist/stillwake_lines.spice
.include {root}/netlist/stillwake_biquad.spice

vdda vdda 0 {{vdd}}
vref vcm_src 0 0.9
rref vcm_src vcm 200
vhi hi_src 0 {{vdd}}
vlo lo_src 0 0
ren hi_src en 1k
rcl lo_src clamp_in 1k
rfc {fast}_src fc_in 1k
rch lo_src chop_in 1k
rsm hi_src smp_in 1k
rt0 {bit0}_src trim0 1k
rt1 {bit1}_src trim1 1k
rt2 {bit2}_src trim2 1k
rinp vcm_src inp 1k
rinn vcm_src inn 1k

xlines vdda 0 vcm en clamp_in fc_in trim0 trim1 trim2 chop_in smp_in ena enb clamp clampb fc fcb
+ bias_ok vbn vbp vcn vcp ct xg stillwake_lines
xbq inp inn xp xn outp outn vcm cmcx cmcy vbn vbp vcp vcn clamp clampb vdda 0 stillwake_biquad
xcmx xp xn enb vcm cmcx vbn vdda 0 stillwake_cmfb
xcmy outp outn enb vcm cmcy vbn vdda 0 stillwake_cmfb
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
"""

# The feed lines' scale 1 + x, from the drops across RPX, which carries 2 IU (1 + x) in two RP
# in parallel, and across RP, which carries IU
SCALE = ("(v(xlines.xbias.pgx) - v(xlines.pcasx)) / "
         "(v(xlines.xbias.pg) - v(xlines.xbias.pcas))")

# Opened between the integrator and the sample-and-hold at the closed loop's operating point.
# C_T drives the hold's 0.8 pF there, impedances of the same order, so a series source alone
# reads T too high; a second AC run injects a current into XG for double injection.
LOOP_DECK = PREAMBLE + """
vinj xg ct dc 0 ac 1
iinj 0 xg dc 0 ac 0

.control
optran 1 1 1 0 1u 0
op
let scale = {scale}
print scale
ac dec 40 100 1g
wrdata loop_v.txt v(ct) v(xg)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100 1g
wrdata loop_i.txt i(vinj)
.endc
.end
"""

# The steering pair driven from outside the loop, well to one side of VCM
RANGE_DECK = PREAMBLE + """
vsteer xg 0 {steer}

.control
optran 1 1 1 0 1u 0
op
let scale = {scale}
print scale
.endc
.end
"""


# The loop closed and at rest with the chopper held in its other phase
PHASE_DECK = PREAMBLE + """
vinj xg ct dc 0

.control
optran 1 1 1 0 1u 0
op
let scale = {scale}
print scale
.endc
.end
"""

# The loop closed with the chopper running as the sequencer drives it once released: CHOP at
# a period of 8 clock cycles and SMP high for the second cycle of each half-period. The run
# powers up from zero (uic): at ss_cold the transient's own operating point fails along every
# solver path and from node sets, while the circuit starts and settles from zero.
CHOP_PERIOD = 400e-9
CHOP_STOP = 12e-6
CHOP_SPAN = 5 * CHOP_PERIOD
CHOPPED_DECK = PREAMBLE.replace("rch lo_src chop_in 1k\nrsm hi_src smp_in 1k\n",
                                "vch ch_src 0 pulse(0 {{vdd}} 0.3u 1n 1n 199n 400n)\n"
                                "vsm sm_src 0 pulse({{vdd}} 0 0.2u 1n 1n 149n 200n)\n"
                                "rch ch_src chop_in 1k\nrsm sm_src smp_in 1k\n") + """
vinj xg ct dc 0

.control
optran 1 1 1 0 1u 0
tran 5n {stop} 0 5n uic
let scale = {scale}
wrdata chopped.txt scale
.endc
.end
"""


def _deck(template, code, title, fast, **fields):
    bit0, bit1, bit2 = trim.bits(code)
    return template.format(title=title, header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, fast=fast,
                           bit0=bit0, bit1=bit1, bit2=bit2, scale=SCALE, **fields)


def _scales(log, name, count):
    found = [float(value) for value in re.findall(r"(?m)^scale = (\S+)$", log)]
    if len(found) != count:
        raise MeasureError(f"{name}: expected {count} values of the feed scale, found {len(found)}")
    return found


def loop(folder, code, fast, fallbacks):
    """The loop's operating point and gain: the correction x there, the gain at 100 Hz in dB,
    and the loop gain against frequency."""
    name = f"loop_code{code}_{'fc' if fast else 'nofc'}"
    text = _deck(LOOP_DECK, code, f"loop gain at code {code}", "hi" if fast else "lo")
    log = trim.run_deck(folder, name, text, float(os.environ["SIGNOFF_TEMP"]), fallbacks,
                        ["loop_v.txt", "loop_i.txt"])
    (scale,) = _scales(log, name, 1)
    for run in ("v", "i"):
        (folder / f"{name}_{run}.txt").write_text((folder / f"loop_{run}.txt").read_text())
    voltages = measure.read_wrdata(folder / f"{name}_v.txt", complex_values=True, count=2)
    currents = measure.read_wrdata(folder / f"{name}_i.txt", complex_values=True, count=1)
    if not np.array_equal(voltages.scale, currents.scale):
        raise MeasureError(f"{name}: the voltage and current runs are not at the same frequencies")
    gain = measure.double_injection(*voltages.vectors, currents.vectors[0])
    # a loop gain of exactly zero, the steering stage at a rail, is a range end like any gain under 1
    magnitude = abs(gain[0])
    low_gain = 20 * math.log10(magnitude) if magnitude > 0 else -math.inf
    return scale - 1, low_gain, voltages.scale, gain


def margin(frequency, gain, name):
    """Phase margin less the hold's lag, and the crossover."""
    phase_margin, crossover = measure.phase_margin(frequency, gain, name)
    return phase_margin - measure.hold_lag_deg(crossover, HOLD_DELAY), crossover


def correction_range(folder, code, fallbacks):
    ends = []
    for side, steer in (("low", 0.9 - RANGE_STEP), ("high", 0.9 + RANGE_STEP)):
        name = f"range_code{code}_{side}"
        text = _deck(RANGE_DECK, code, f"correction range at code {code}, {side} end", "lo",
                     steer=f"{steer:.6g}")
        log = trim.run_deck(folder, name, text, float(os.environ["SIGNOFF_TEMP"]), fallbacks, [])
        (scale,) = _scales(log, name, 1)
        ends.append(scale - 1)
    return tuple(ends)


def chopped_residual(folder, code, x_static, fallbacks):
    """The master's offset that chopping cancels, from the two static phases, and what is left
    of it with the chopper running, both in the feed lines' scale."""
    name = f"phase_code{code}_high"
    text = _deck(PHASE_DECK.replace("rch lo_src chop_in", "rch hi_src chop_in"), code,
                 f"chopper held high at code {code}", "lo")
    log = trim.run_deck(folder, name, text, float(os.environ["SIGNOFF_TEMP"]), fallbacks, [])
    (high,) = _scales(log, name, 1)
    name = f"chopped_code{code}"
    text = _deck(CHOPPED_DECK, code, f"chopper running at code {code}", "lo", stop=f"{CHOP_STOP:.6g}")
    trim.run_deck(folder, name, text, float(os.environ["SIGNOFF_TEMP"]), fallbacks, ["chopped.txt"],
                  from_zero=True)
    record = measure.read_wrdata(folder / "chopped.txt", count=1)
    chopped = measure.mean_over_last(record.scale, record.vectors[0], CHOP_SPAN)
    return measure.chop_residual(1 + x_static, high, chopped)


def _figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("\n".join(trim.SPICEINIT) + "\n")
    fallbacks = []

    trimmed = trim.trimmed_code(folder, fallbacks)
    _figure("code", trimmed)

    # A loop held at an end of its range has no gain at low frequency, and so no crossover and
    # no margin; it is printed as such, and the range row below fails on it.
    margins, running = [], {}
    for code in dict.fromkeys((trimmed, trim.NOMINAL_CODE)):
        for fast in (False, True):
            label = f"code{code}_{'fc' if fast else 'nofc'}"
            x, low_gain, frequency, gain = loop(folder, code, fast, fallbacks)
            running[label] = x
            _figure(f"x_{label}", x)
            if math.isfinite(low_gain):
                _figure(f"gain_100hz_{label}_db", low_gain)
            if low_gain <= 0:
                _figure(f"at_range_end_{label}", 1)
                continue
            phase_margin, crossover = margin(frequency, gain, f"loop_{label}")
            _figure(f"pm_{label}_deg", phase_margin)
            _figure(f"crossover_{label}_khz", crossover / 1e3)
            margins.append(phase_margin)
    if not margins:
        raise MeasureError("the loop is at an end of its range at every code and fast-charge state run")
    _figure("pm_deg", min(margins))

    x = running[f"code{trimmed}_nofc"]
    x_low, x_high = correction_range(folder, trimmed, fallbacks)
    _figure("x", x)
    _figure("x_min", x_low)
    _figure("x_max", x_high)
    _figure("range_left_pct", measure.range_left_pct(x, x_low, x_high))

    # The loop decks hold the chopper low; the other phase and the chopped loop at the same code
    offset, residual = chopped_residual(folder, trimmed, x, fallbacks)
    _figure("offset_feed_pct", offset)
    _figure("chop_residual_feed_pct", residual)

    trim.fail_on_fallbacks(fallbacks)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"tuneloop: {error}", file=sys.stderr)
        sys.exit(1)
