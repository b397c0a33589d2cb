# stillwake

stillwake is a fully differential second-order gm-C low-pass filter with a 2 MHz Butterworth
response, built as a SKY130 hard macro for the 1.8 V anti-alias path of a sensor interface. It
powers down between bursts. When EN rises the bias starts at once, and a wake-up sequencer on the
20 MHz clock holds the integrators at common mode and fast-charges the bias lines for a count set
on five pins, then releases them and raises READY a fixed 20 cycles (SETTLE) after the clamps
open. READY comes from that count, not from a detector on the output, so the count is set from
the slowest corner's settling.

```
            VCM                                       VCM
             |                                         |
 INP/INN -> [G1]-->(X)--+--[G3]-->(Y)--+--> OUTP/OUTN  |
                   C_X  |   ^          |  C_Y          |
            [G4]<--+    |   |          |               |
             X->X       +---+---[G2]<--+               |
          [CMFB_X] senses X         [CMFB_Y] senses Y  |
          [CLAMP_X] X->VCM          [CLAMP_Y] Y->VCM --+
 EN, TRIM[2:0] -> [ctl] -> [bias] -> VBN VBP VCP VCN to every G and CMFB
 EN, CLK, HOLD[4:0], BIAS_OK -> [seq] -> FC, CLAMP, READY
```

Each transconductor is a cross-coupled double differential pair on nfet_01v8_lvt driving a folded
cascode. The two pairs are sized so that their cubic terms cancel, which keeps the filter's HD3
well below the specification's -40 dBc for 300 mVpp differential at the input. A
differential-difference pair senses each integrator node on gates alone and sets the CMC part
of the transconductors' sinks on that node. The bias is a cascoded constant-gm cell on
res_high_po, so G follows 1/R, with a 3-bit static trim of the cutoff, start-up, power-down
and fast charge.

## Results

Every figure below comes from the schematic netlists (xschem leaf cells, hand-written SPICE
above them, the sequencer as its Verilator model through d_cosim); nothing is drawn or extracted
yet, and the real-number model is not built. Run S1 is `signoff run signoff/stillwake.toml` on
the circuits of commit 23dfdd5 (2026-12-25; later commits change documents, the pending list,
planted faults, one project row and the start-up bench's own checks, and the run repeated on
commit 61113bd gives the same figures), at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, passives high) and ff_hot (ff, 1.98 V, 125 C, passives low), with fixed-seed mismatch
where a row asks for it. "Worst" is the value closest to, or furthest past, the limit over the
corners and samples that the row names.

| Row | Limit | Worst | Where | Source, run | Status |
|---|---|---|---|---|---|
| Cutoff, trimmed, 0.4 and 0.5 pF per side | 1.76 to 2.24 MHz | 1.787 MHz (2.210 MHz at ss_cold) | ff_hot | schematic, S1 | met |
| Cutoff at 0.4 pF per side (project row) | 1.76 to 2.24 MHz | 2.210 MHz (1.808 MHz at ff_hot) | ss_cold | schematic, S1 | met |
| Cutoff, nominal code (reported) | none | 1.806 to 2.021 MHz | | schematic, S1 | reported |
| HD3, 300 mVpp, 100 kHz, 5 mismatch samples | at most -40 dBc | -61.0 dBc | ss_cold | schematic transconductors, S1 | met on schematics; the row requires the extracted transconductor (pending) |
| HD3 stretch | at most -46 dBc | -61.0 dBc | ss_cold | schematic, S1 | met |
| Wake-up settling to 2% | at most 2.5 us | 1.070 us | ff_hot | schematic, S1 | met |
| READY after settling | at least 0 | 0.332 us | ff_hot | schematic, S1 | met |
| Power-down current, VDDA | at most 3 uA | 0.017 uA | ff_hot | schematic, S1 | met |
| Active power | at most 1.5 mW | 1.13 mW | tt | schematic, S1 | met |
| CM loop phase margin | at least 50 deg | 54.9 deg | ff_hot | schematic, S1 | met |
| CM output error, 10 mismatch samples | at most 30 mV | 21.2 mV | ff_hot | schematic, S1 | met |
| Output noise, 10 kHz to 2 MHz (stretch, from .noise) | at most 150 uV | 831 uV | ff_hot | schematic, S1 | missed (pending) |
| Whole circuit, 1 MHz gain after READY | -0.6 to 0 dB | -0.30 dB | tt | schematic and logic, S1 | met |
| Whole circuit, 18 MHz attenuation | at least 30 dB | 37.8 dB | tt | schematic and logic, S1 | met |
| Bias start-up | at most 1 us | 0.357 us | ss_cold | schematic, S1 | met |
| Model against transistors, cutoff | at most 5% | none | | | model not built (pending) |
| Sequencer bench and reset test | 0 failures | 0 | | RTL in Icarus, S1 | met |
| Sequencer flow: setup, hold slack; violations | at least 0 ns; 0 | 37.1 ns, 0.107 ns; 0 | | OpenROAD, S1 | met |

The trim code is chosen at 27 C and 1.8 V for the corner's process: code 4 at tt, 7 at ss and 1
at ff. The cutoff drifts more over temperature than planned (+9.7% at -40 C and -19% at 125 C at
tt, code 4, on the schematic, by hand from the trim bench's deck), so both extreme corners meet
the cutoff row with little margin; see the design notes. What is not met or not built yet is
listed in `signoff/pending`, which CI prints.

## Ports that the user must respect

| Port | Requirement |
|---|---|
| VDDA | 1.62 to 1.98 V |
| VCCD | within 0.1 V of VDDA (sequencer and its buffers) |
| INP, INN | input, 0.9 V common mode |
| VCM | 0.9 V reference |
| EN | enable, asynchronous |
| OUTP, OUTN | 0.4 to 0.5 pF per side, wiring included. A lighter load raises the cutoff: by 1.2% from 0.5 to 0.4 pF at tt (run S1), and by 6.0% with no load (schematic; the trim bench's deck at tt and code 4 with the loads removed, run by hand). So the range is specified, not only a maximum, and the trim bench runs the chosen code at both ends. |
| TRIM[2:0] | static, VDDA-referred |
| HOLD[4:0] | wake-up count in clock cycles, static, VCCD-referred; captured once after each reset |
| CLK | 20 MHz |

## Sign-off

`signoff` is a tool that the project needs; it is installed on the machine and is not part
of the project. It runs every bench at each corner and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off: SIGNOFF OPEN means that all
that failed stands in `signoff/pending`.

Planted faults, each a patch in `tests/faults/` that sign-off applies to a copy: the damping
transconductor G4 with its outputs uncrossed (caught by the whole-circuit gain row, -10.3 dB
at tt in run S1), the sequencer's HOLD floor of four cycles removed (caught by the sequencer
bench) and its outputs ungated during reset (caught by the reset test).

CI (`.ci/run`) took 150 s of wall time on commit 61113bd, in a fresh clone with an empty
HOME on this machine (the aim is 30 minutes).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at each corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with d_cosim | every bench, with the sky130A models from `$PDK_ROOT` |
| xschem | netlists of the leaf cells |
| Verilator | the sequencer's library for d_cosim |
| Icarus Verilog | the sequencer's self-checking testbench |
| OpenROAD-flow-scripts | the sequencer's stock flow on sky130_fd_sc_hd |
| Python 3 with numpy and pytest | bench measurements and their tests |

## Use

`make` builds the netlists and the sequencer library and runs the whole-circuit function bench at
the typical corner. `make test` runs the measurement tests and then `signoff run` on each
configuration in `signoff/`. `.ci/run` installs the Debian packages it needs and calls
`make test`.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| netlist/ | hand-written SPICE above the leaves: biquad, analog level, whole macro, sequencer |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice decks, the trim search and the measurement scripts |
| flow/ | OpenROAD configuration and run script of the sequencer |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | measurement tests, cases and planted faults |
| doc/ | design review and design notes |
