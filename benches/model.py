#!/usr/bin/env python3
"""Real-number model against the transistors: block runs give its parameters at the corner, the
model runs in Icarus, and its -3 dB frequency is compared with the filter's AC."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODES = (4, 0, 7)
VCM = 0.9
FIT_PEAK = 0.15
FIT_ORDER = 5
NODE_FREQUENCY = 2e6
WAKE_BAND = 0.02
WAKE_FINAL_SPAN = 1e-6
BIAS_BAND_V = 1e-3
LOOP_BAND_V = 2e-3
LOOP_STOP = 5e-6
LOOP_FINAL_SPAN = 1e-6
HD3_CYCLES = 4
MODEL_SOURCES = ["rtl/stillwake_seq.sv", "model/stillwake.sv", "model/stillwake_tb.sv"]

PREAMBLE = """stillwake model: {title}
.include {header}
.include {netlist}
.include {root}/netlist/stillwake_lines.spice
.include {root}/netlist/stillwake_biquad.spice

vdda vdda 0 {{vdd}}
vref vcm_src 0 0.9
rref vcm_src vcm 200
vhi hi_src 0 {{vdd}}
vlo lo_src 0 0
rt0 {bit0}_src trim0 1k
rt1 {bit1}_src trim1 1k
rt2 {bit2}_src trim2 1k
"""

# Bias lines with the tuning loop closed, so every block run sees the loop's G at the corner
CONTROL = """
xlines vdda 0 vcm en clamp_in fc_in trim0 trim1 trim2 chop_in smp_in ena enb clamp clampb fc fcb
+ bias_ok vbn vbp vcn vcp ct ct stillwake_lines
"""

# The loop's chopper in one phase for the DC and AC runs, and clocked as the sequencer clocks it
# for the start-up: 8 cycles of 20 MHz, the sample pulse in the second cycle of each half
STATIC_CHOPPER = """
rch lo_src chop_in 1k
rsm hi_src smp_in 1k
"""
CLOCKED_CHOPPER = """
vch ch_src 0 pulse(0 {{vdd}} 0.85u 1n 1n 199n 400n)
vsm sm_src 0 pulse(0 {{vdd}} 0.7u 1n 1n 49n 200n)
rch ch_src chop_in 1k
rsm sm_src smp_in 1k
"""

# The analog blocks as stillwake_analog places them, with X and Y at the top so that the
# deck can drive them
FILTER = CONTROL + """
rinp vcm_src inp 1k
rinn vcm_src inn 1k
xbq inp inn xp xn outp outn vcm cmcx cmcy vbn vbp vcp vcn clamp clampb vdda 0 stillwake_biquad
xcmx xp xn enb vcm cmcx vbn vdda 0 stillwake_cmfb
xcmy outp outn enb vcm cmcy vbn vdda 0 stillwake_cmfb
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
"""

# One transconductor with its outputs shorted together, so that its own CMFB cell sets their
# common mode and the sinks' share of the fold current as in the filter. The short carries
# the differential output current. The input sits at the common mode of X and Y in the
# filter, which G2, G3 and G4 see: at the top codes tail 1 is near triode, and 10 mV there
# moves G by 1.5%.
TRANSCONDUCTOR_DECK = PREAMBLE + """
ren hi_src en 1k
rcl {clamp}_src clamp_in 1k
rfc lo_src fc_in 1k
""" + STATIC_CHOPPER + CONTROL + """
vid vid 0 dc 0 ac 1
vshift input_cm vcm_src {shift}
esrcp inp input_cm vid 0 0.5
esrcn inn input_cm vid 0 -0.5
xg inp inn outp outn cmc vbn vbp vcp vcn vdda 0 stillwake_gm
xcm outp outn enb vcm cmc vbn vdda 0 stillwake_cmfb
vshort outp outn 0
* X's capacitance as the CM loop's load: without it the loop rings at ss_cold, and the settled
* node sets that rescue a failed operating point come from a ringing transient
cloadp outp 0 2.2p
cloadn outn 0 2.2p

.control
optran 1 1 1 0 1u 0
dc vid -0.2 0.2 10m
let iout = i(vshort)
wrdata transfer.txt iout
dc vshort -5m 5m 5m
let iout = i(vshort)
wrdata output.txt iout
ac lin 3 {frequency} {upper}
wrdata response.txt i(vshort)
.endc
.end
"""

# X and Y driven by AC currents in turn, input at common mode; with CLAMP high as well
NODES_DECK = PREAMBLE + """
ren hi_src en 1k
vclamp clamp_src 0 0
rcl clamp_src clamp_in 1k
rfc lo_src fc_in 1k
""" + STATIC_CHOPPER + FILTER + """
ix xn xp dc 0 ac 1
iy outn outp dc 0 ac 0

.control
optran 1 1 1 0 1u 0
op
let common_x = (v(xp) + v(xn)) / 2
let common_y = (v(outp) + v(outn)) / 2
print common_x common_y
ac lin 3 {frequency} {upper}
wrdata into_x.txt v(xp)-v(xn) v(outp)-v(outn)
alter @ix[acmag] = 0
alter @iy[acmag] = 1
ac lin 3 {frequency} {upper}
wrdata into_y.txt v(xp)-v(xn) v(outp)-v(outn)
alter vclamp dc = {supply}
ac lin 3 {frequency} {upper}
wrdata clamped_y.txt v(xp)-v(xn) v(outp)-v(outn)
alter @ix[acmag] = 1
alter @iy[acmag] = 0
ac lin 3 {frequency} {upper}
wrdata clamped_x.txt v(xp)-v(xn) v(outp)-v(outn)
.endc
.end
"""

# Bias start-up from power-down, the clamps on; FC held high, or low throughout. With the clamps
# on, the tuning loop is held at its start, and the chopper stands in one phase: its sample
# pulses would only add their feedthrough, about 0.3% on the lines, to the settling.
STARTUP_DECK = PREAMBLE + """
ven en_src 0 pwl(0 0 0.5u 0 0.501u {{vdd}})
ren en_src en 1k
rcl hi_src clamp_in 1k
rfc {fast}_src fc_in 1k
""" + STATIC_CHOPPER + FILTER + """
.control
optran 1 1 1 0 1u 0
tran 0.5n {stop} 0 {largest}
wrdata startup.txt v(vbn) v(bias_ok) v(en)
.endc
.end
"""


# The tuning loop from its start: FC and CLAMP fall as the sequencer drops them at HOLD = 4, and
# VBN shows G's way to its end value. A tail's own current carries the sample pulses' spikes.
LOOP_DECK = PREAMBLE + """
ven en_src 0 pwl(0 0 0.5u 0 0.501u {{vdd}})
vcl cl_src 0 pwl(0 {{vdd}} 0.9u {{vdd}} 0.901u 0)
vfc fc_src 0 pwl(0 {{vdd}} 0.85u {{vdd}} 0.851u 0)
ren en_src en 1k
rcl cl_src clamp_in 1k
rfc fc_src fc_in 1k
""" + CLOCKED_CHOPPER + FILTER + """
.control
optran 1 1 1 0 1u 0
save v(clamp) v(vbn)
tran 1n {stop} 0 2n
wrdata loop.txt v(vbn) v(clamp)
.endc
.end
"""


class ModelError(Exception):
    pass


def _deck(template, code, title, **fields):
    bit0, bit1, bit2 = trim.bits(code)
    return template.format(title=title, header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                           bit0=bit0, bit1=bit1, bit2=bit2, **fields)


def _temperature():
    return float(os.environ["SIGNOFF_TEMP"])


def _run_folder(folder, name):
    run_in = folder / name
    run_in.mkdir(exist_ok=True)
    (run_in / ".spiceinit").write_text("\n".join(trim.SPICEINIT) + "\n")
    return run_in


# blocks

def transconductor_fit(voltage, current):
    """G and A3 of I = G (v - A3 v^3) from a DC transfer, fitted to fifth order within the
    HD3 bench's peak input; the higher term is fitted so that it does not bend A3."""
    inside = np.abs(voltage) <= FIT_PEAK + 1e-12
    if np.count_nonzero(inside) < 2 * FIT_ORDER or voltage[0] > -FIT_PEAK or voltage[-1] < FIT_PEAK:
        raise MeasureError(f"the transfer must cover +-{FIT_PEAK:g} V")
    fit = np.polyfit(voltage[inside], current[inside], FIT_ORDER)
    gain, cubic = fit[-2], fit[-4]
    if gain <= 0:
        raise MeasureError(f"G is {gain:.4g} S, not positive")
    return float(gain), float(-cubic / gain)


def output_conductance(voltage, current):
    """Conductance from a sweep of one held output: a higher output takes current from the
    transconductor's output node, so it is minus the slope."""
    if len(voltage) < 2 or voltage[-1] <= voltage[0]:
        raise MeasureError("the output sweep must rise")
    conductance = -float(np.polyfit(voltage, current, 1)[0])
    if conductance <= 0:
        raise MeasureError(f"output conductance {conductance:.4g} S is not positive")
    return conductance


def excess_delay(frequency, current):
    """Time constant of a first-order lag with the phase of G at one frequency, from the
    short-circuit output current for a unit input."""
    if current.real <= 0:
        raise MeasureError(f"G at {frequency:.4g} Hz is {current:.4g} S, not in phase with the input")
    phase = math.atan2(current.imag, current.real)
    if phase > 0:
        raise MeasureError(f"G at {frequency:.4g} Hz leads by {math.degrees(phase):.3g} degrees")
    return math.tan(-phase) / (2 * math.pi * frequency)


def transconductor(folder, code, input_cm, fallbacks, held=False):
    """G, A3, output conductance and excess delay of one transconductor biased by the lines, with
    the tuning loop running or, held, at its start."""
    name = f"transconductor_code{code}{'_held' if held else ''}"
    text = _deck(TRANSCONDUCTOR_DECK, code, f"one transconductor at code {code}",
                 clamp="hi" if held else "lo", shift=f"{input_cm - VCM:.6g}",
                 frequency=NODE_FREQUENCY, upper=NODE_FREQUENCY * 1.001)
    run_in = _run_folder(folder, name)
    trim.run_deck(run_in, name, text, _temperature(), fallbacks,
                  ["transfer.txt", "output.txt", "response.txt"])
    transfer = measure.read_wrdata(run_in / "transfer.txt", count=1)
    gain, a3 = transconductor_fit(transfer.scale, transfer.vectors[0])
    output = measure.read_wrdata(run_in / "output.txt", count=1)
    response = measure.read_wrdata(run_in / "response.txt", complex_values=True, count=1)
    delay = excess_delay(response.scale[0].real, response.vectors[0][0])
    return gain, a3, output_conductance(output.scale, output.vectors[0]), delay


def node_admittances(into_x, into_y):
    """Admittance matrix of X and Y from their voltages with a unit current into each in turn:
    the inverse of the impedance matrix whose columns those runs are."""
    impedance = np.array([[into_x[0], into_y[0]], [into_x[1], into_y[1]]], dtype=complex)
    if abs(np.linalg.det(impedance)) == 0:
        raise MeasureError("the node impedance matrix is singular")
    return np.linalg.inv(impedance)


def _node_run(path):
    record = measure.read_wrdata(path, complex_values=True, count=2)
    if len(record.scale) != 3:
        raise MeasureError(f"{path}: expected three frequencies, found {len(record.scale)}")
    return record.scale[0].real, [vector[0] for vector in record.vectors]


def nodes(folder, code, fallbacks):
    name = f"nodes_code{code}"
    text = _deck(NODES_DECK, code, f"X and Y admittances at code {code}", frequency=NODE_FREQUENCY,
                 upper=NODE_FREQUENCY * 1.001, supply=float(os.environ["SIGNOFF_VDD"]))
    run_in = _run_folder(folder, name)
    files = ["into_x.txt", "into_y.txt", "clamped_x.txt", "clamped_y.txt"]
    log = trim.run_deck(run_in, name, text, _temperature(), fallbacks, files)
    common = {}
    for node in ("x", "y"):
        found = re.findall(rf"(?m)^common_{node} = (\S+)$", log)
        if len(found) != 1:
            raise MeasureError(f"{name}: no single common_{node} in the log")
        common[node] = float(found[0])
    runs = [_node_run(run_in / file) for file in files]
    omega = 2 * math.pi * runs[0][0]
    free = node_admittances(runs[0][1], runs[1][1])
    clamped = node_admittances(runs[2][1], runs[3][1])
    # G4 takes its input from X and drives X, so its lagging current adds to X's admittance
    # as a negative capacitance. It is taken out with G2's current, which is the same cell's
    # through Y: the model lags G4 itself.
    figures = {
        "CX": (free[0, 0] - free[0, 1]).imag / omega,
        "CY": free[1, 1].imag / omega,
        "GCLAMP_X": clamped[0, 0].real - free[0, 0].real,
        "GCLAMP_Y": clamped[1, 1].real - free[1, 1].real,
        "g2_ac": free[0, 1],
        "g3_ac": -free[1, 0],
        "common_x": common["x"],
        "common_y": common["y"],
    }
    for key in ("CX", "CY", "GCLAMP_X", "GCLAMP_Y"):
        if figures[key] <= 0:
            raise MeasureError(f"{name}: {key} = {figures[key]:.4g} is not positive")
    return figures


def startup(folder, code, fast, fallbacks):
    """EN to BIAS_OK, EN to VBN within 1 mV of its end value, and that value; FC high or low
    throughout. 1 mV on VBN moves the tails' current by about 1%."""
    name = f"startup_code{code}_{'fc' if fast else 'nofc'}"
    # Steps of 5 ns ring numerically on the fast-charge paths.
    stop, largest = (4e-6, 1e-9) if fast else (16e-6, 2e-9)
    text = _deck(STARTUP_DECK, code, f"bias start-up at code {code}", fast="hi" if fast else "lo",
                 stop=f"{stop * 1e6:g}u", largest=f"{largest * 1e9:g}n")
    run_in = _run_folder(folder, name)
    trim.run_deck(run_in, name, text, _temperature(), fallbacks, ["startup.txt"])
    record = measure.read_wrdata(run_in / "startup.txt", count=3)
    time = record.scale
    line, bias_ok, enable = record.vectors
    t_enable = measure.crossing_time(time, enable, float(np.max(enable)) / 2, True)
    t_ok = measure.crossing_time(time, bias_ok, float(np.max(enable)) / 2, True) - t_enable
    end = float(line[-1])
    if end <= 0:
        raise MeasureError(f"{name}: VBN ends at {end:.4g} V")
    settle, final = measure.settle_time(time, line, t_enable, BIAS_BAND_V / end)
    return t_ok, settle, final


def loop_settling(folder, code, fallbacks):
    """CLAMP's fall to VBN within LOOP_BAND_V of its end value, which is taken over the last
    LOOP_FINAL_SPAN of the run. 2 mV on VBN moves the tails' current by about 2%."""
    name = f"loop_code{code}"
    text = _deck(LOOP_DECK, code, f"tuning loop from its start at code {code}",
                 stop=f"{LOOP_STOP * 1e6:g}u")
    run_in = _run_folder(folder, name)
    trim.run_deck(run_in, name, text, _temperature(), fallbacks, ["loop.txt"])
    record = measure.read_wrdata(run_in / "loop.txt", count=2)
    time = record.scale
    line, clamp = record.vectors
    t_release = measure.crossing_time(time, clamp, float(np.max(clamp)) / 2, False)
    end = float(line[-1])
    if end <= 0:
        raise MeasureError(f"{name}: VBN ends at {end:.4g} V")
    settle, _ = measure.settle_time(time, line, t_release, LOOP_BAND_V / end,
                                    time[-1] - LOOP_FINAL_SPAN)
    return settle


# model

def compile_model(folder, parameters, name):
    overrides = [f"-Pstillwake_tb.{key}={value:.9g}" for key, value in parameters.items()]
    program = folder / f"{name}.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "stillwake_tb", "-o", str(program),
                          *overrides, *(str(ROOT / source) for source in MODEL_SOURCES)],
                         capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not program.exists():
        raise ModelError(f"iverilog failed, see {name}.compile.log")
    return program


def run_model(folder, program, run, name):
    output = folder / f"{name}_{run}.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+run={run}", f"+out={output}"],
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}_{run}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?i)error|fatal", log) or not output.exists():
        raise ModelError(f"the model's {run} run failed, see {name}_{run}.log")
    return output, log


def _columns(path, count):
    table = measure.read_table(path)
    if table.shape[0] < 2 or table.shape[1] != count:
        raise MeasureError(f"{path}: expected {count} columns and several rows, found {table.shape}")
    return table


def tone_response(path, cycles):
    """Frequencies and output-to-input amplitude ratios of the model's tones, each tone's
    last whole cycles by a single-bin DFT."""
    table = _columns(path, 5)
    frequencies, ratios = [], []
    for index in np.unique(table[:, 0]):
        rows = table[table[:, 0] == index]
        frequency = float(rows[0, 1])
        if np.any(rows[:, 1] != frequency):
            raise MeasureError(f"{path}: tone {index:g} has more than one frequency")
        time, vin, vout = rows[:, 2], rows[:, 3], rows[:, 4]
        a_in = measure.tone_amplitude(time, vin, frequency, cycles)
        a_out = measure.tone_amplitude(time, vout, frequency, cycles)
        if a_in <= 0:
            raise MeasureError(f"{path}: no input at {frequency:.6g} Hz")
        frequencies.append(frequency)
        ratios.append(a_out / a_in)
    order = np.argsort(frequencies)
    if np.any(np.diff(np.array(frequencies)[order]) <= 0):
        raise MeasureError(f"{path}: a frequency is given twice")
    return np.array(frequencies)[order], np.array(ratios)[order]


def wake_from_model(path):
    """Settling of the output to 2% after EN, READY's time against it, and X in the last
    sample before CLAMP falls. Columns: time, output, EN, READY, CLAMP, FC, X."""
    table = _columns(path, 7)
    time, vout, enable, ready, clamp, x = (table[:, column] for column in (0, 1, 2, 3, 4, 6))
    t_enable = measure.crossing_time(time, enable, 0.5, True)
    t_ready = measure.crossing_time(time, ready, 0.5, True)
    settle, _ = measure.settle_time(time, vout, t_enable, WAKE_BAND, time[-1] - WAKE_FINAL_SPAN)
    released = np.nonzero((time > t_enable) & (clamp < 0.5))[0]
    if len(released) == 0 or clamp[released[0] - 1] < 0.5:
        raise MeasureError(f"{path}: CLAMP does not fall after EN")
    return settle, t_ready - t_enable - settle, float(x[released[0] - 1])


def _figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("\n".join(trim.SPICEINIT) + "\n")
    fallbacks = []

    for code in CODES:
        node = nodes(folder, code, fallbacks)
        input_cm = (node["common_x"] + node["common_y"]) / 2
        gain, a3, go, delay = transconductor(folder, code, input_cm, fallbacks)
        gain_start, _, _, _ = transconductor(folder, code, input_cm, fallbacks, held=True)
        t_ok, t_bias, vbn_fast = startup(folder, code, True, fallbacks)
        _, t_bias_slow, vbn_slow = startup(folder, code, False, fallbacks)
        t_loop = loop_settling(folder, code, fallbacks)
        parameters = {"G": gain, "A3": a3, "GO": go, "TAU": delay, "CX": node["CX"], "CY": node["CY"],
                      "GCLAMP_X": node["GCLAMP_X"], "GCLAMP_Y": node["GCLAMP_Y"],
                      "T_BIAS_OK": t_ok, "T_BIAS": t_bias, "T_BIAS_SLOW": t_bias_slow,
                      "G_START": gain_start, "T_LOOP": t_loop}
        (folder / f"parameters_code{code}.txt").write_text(
            "".join(f"{key} = {value:.9g}\n" for key, value in parameters.items()))

        name = f"model_code{code}"
        program = compile_model(folder, parameters, name)
        tones, _ = run_model(folder, program, "ac", name)
        frequencies, ratios = tone_response(tones, 4)
        model_f3db, _ = measure.cutoff(frequencies, ratios, str(tones))
        transistor_f3db, _ = trim.simulate(folder, f"transistors_code{code}", code, "0p5", False,
                                           fallbacks)
        error = (model_f3db / 1e6 - transistor_f3db) / transistor_f3db * 100

        for key, value in parameters.items():
            _figure(f"{key.lower()}_code{code}", value)
        _figure(f"input_cm_code{code}_v", input_cm)
        _figure(f"g2_ac_code{code}_us", abs(node["g2_ac"]) * 1e6)
        _figure(f"g3_ac_code{code}_us", abs(node["g3_ac"]) * 1e6)
        _figure(f"g2_ac_phase_code{code}_deg", math.degrees(np.angle(node["g2_ac"])))
        _figure(f"vbn_fc_step_code{code}_mv", (vbn_slow - vbn_fast) * 1e3)
        _figure(f"f3db_code{code}_mhz", transistor_f3db)
        _figure(f"model_f3db_code{code}_mhz", model_f3db / 1e6)
        _figure(f"f3db_err_code{code}_pct", error)
        _figure("f3db_err_pct", abs(error))

        if code == CODES[0]:
            spectrum, _ = run_model(folder, program, "hd3", name)
            table = _columns(spectrum, 5)
            dbc, _ = measure.hd3(table[:, 2], table[:, 4], 100e3, HD3_CYCLES)
            _figure("model_hd3_dbc", dbc)
        waveform, _ = run_model(folder, program, "wake", name)
        settle, margin, x_clamped = wake_from_model(waveform)
        _figure(f"model_settle_code{code}_us", settle * 1e6)
        _figure(f"model_ready_margin_code{code}_us", margin * 1e6)
        _figure(f"model_x_clamped_code{code}_mv", abs(x_clamped) * 1e3)

    trim.fail_on_fallbacks(fallbacks)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, trim.SimulationError, MeasureError, KeyError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
