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

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, results with the
source and run of each figure, cutoff trim, wake-up timing, the real-number model and its
agreement with the transistors, and the limits, and explains each block with its design
equations. The table below is a summary of its results table.

Run F2 is `signoff run signoff/stillwake.toml` on commit 89f6c10, at the corners tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, passives high), ff_hot (ff, 1.98 V, 125 C, passives low),
ss_hot (ss, 1.62 V, 125 C, passives high) and ff_cold (ff, 1.98 V, -40 C, passives low), with
fixed-seed mismatch where a row asks for it. Its last line was SIGNOFF OPEN, with every failing
row on the pending list. In every bench of F2 the four transconductors are the C-only
extraction of the drawn stillwake_gm and the other analog blocks are their schematics. The
sequencer is its Verilator model through d_cosim, except in the power-down bench, which runs
its gate-level netlist from the flow. Run G2 is `signoff run signoff/stillwake_gm.toml` on the
same commit, on the transconductor's extraction, and ended SIGNOFF PASS. At ss_hot 5.26 uA of
the sequencer's power-down current is leakage of the flow's hold cells in the kit's ss model
(design notes, Sequencer). "Worst" is the value closest to, or furthest past, the limit over
the corners and samples that the row names.

| Row | Limit | Worst | Where | Source, run | Status |
|---|---|---|---|---|---|
| Cutoff, trimmed, 0.4 and 0.5 pF per side | 1.76 to 2.24 MHz | 1.501 MHz (2.442 MHz at ff_cold) | ss_hot | extracted G, F2 | missed, out of reach (pending) |
| Cutoff at 0.4 pF per side (project row) | 1.76 to 2.24 MHz | 1.519 MHz (2.442 MHz at ff_cold) | ss_hot | extracted G, F2 | missed (pending) |
| Cutoff, nominal code 4 (reported) | none | 1.456 to 2.953 MHz | | extracted G, F2 | reported |
| HD3, 300 mVpp in, 100 kHz, 5 mismatch samples | at most -40 dBc | -54.9 dBc | ss_cold | extracted G, F2 | met |
| HD3 stretch | at most -46 dBc | -54.9 dBc | ss_cold | extracted G, F2 | met |
| One transconductor, HD3 at 150 mV peak | at most -40 dBc | -43.9 dBc | ss_cold | extracted, G2 | met |
| Wake-up settling to 2%, codes 0 and 7 | at most 2.5 us | 1.372 us | ss_hot | extracted G, F2 | met |
| READY after settling | at least 0 | 0.231 us | ss_hot | extracted G, F2 | met |
| X held by the clamps before they open (project row) | at most 10 mV | 8.8 mV | ss_cold | extracted G, F2 | met |
| Power-down current, VDDA | at most 3 uA | 0.019 uA | ff_hot | extracted G, F2 | met |
| Power-down current, sequencer supply, clock running (reported) | none | 11.86 uA (7.98 uA at tt) | ss_hot | extracted G and gate-level logic, F2 | reported |
| Active power | at most 1.5 mW | 1.044 mW | tt | extracted G, F2 | met |
| CM loop phase margin | at least 50 deg | 57.1 deg | ff_cold | extracted G, F2 | met |
| CM output error, 10 mismatch samples | at most 30 mV | 21.2 mV | ff_hot | extracted G, F2 | met |
| Output noise, 10 kHz to 2 MHz (stretch, from .noise) | at most 150 uV | 637 uV | ff_hot | extracted G, F2 | missed (pending) |
| Whole circuit, 1 MHz gain after READY | -0.6 to 0 dB | -0.25 dB | tt | extracted G and logic, F2 | met |
| Whole circuit, 18 MHz attenuation, codes 4, 0 and 7 | at least 30 dB | 28.2 dB | ff_cold, code 7 | extracted G and logic, F2 | missed at a code ff never uses (pending) |
| Bias start-up | at most 1 us | 0.403 us | ss_cold | schematic, F2 | met |
| Bias start-up at codes 0 and 1 (project row) | at most 1 us | 0.402 us | ff_cold | schematic, F2 | met |
| Model against transistors, cutoff, codes 4, 0 and 7 | at most 5% | 0.38% | ff_hot, code 7 | model and extracted G, F2 | met |
| Sequencer bench and reset test | 0 failures | 0 | | RTL in Icarus and the model, F2 | met |
| Sequencer flow: setup, hold slack; violations | at least 0 ns; 0 | 37.1 ns, 0.098 ns; 0 | | OpenROAD, F2 | met |
| stillwake_gm DRC, LVS | clean, match | clean, match | | Magic and netgen, G2 | met |

The trim code is chosen at 27 C and 1.8 V for the corner's process: code 3 at tt, 7 at ss and 0
at ff. The cutoff drifts more over temperature than the window allows, and the trimmed cutoff
at the crossings of the specification's ranges is below (`make crossings` on commit b0620e6,
the sign-off corners from F2); the design notes give the budget and the attempts. What is not
met or not built yet is listed in `signoff/pending`, which CI prints.

| Process, temperature, supply, passives | Code | Cutoff at 0.5 / 0.4 pF | Row |
|---|---|---|---|
| tt, 27 C, 1.8 V | 3 | 2.028 / 2.051 MHz | met |
| tt, -40 C, 1.8 V | 3 | 2.227 / 2.253 MHz | missed |
| tt, 125 C, 1.8 V | 3 | 1.710 / 1.730 MHz | missed |
| tt, 125 C, 1.62 V | 3 | 1.691 / 1.711 MHz | missed |
| ss, -40 C, 1.62 V, high (ss_cold) | 7 | 2.299 / 2.325 MHz | missed |
| ss, 125 C, 1.62 V, high (ss_hot) | 7 | 1.501 / 1.519 MHz | missed |
| ss, 125 C, 1.62 V, low | 0 | 1.842 / 1.863 MHz | met |
| ff, -40 C, 1.98 V, low (ff_cold) | 0 | 2.414 / 2.442 MHz | missed |
| ff, -40 C, 1.98 V, high | 7 | 2.313 / 2.340 MHz | missed |
| ff, 125 C, 1.62 V, low | 0 | 1.849 / 1.870 MHz | met |
| ff, 125 C, 1.98 V, low (ff_hot) | 0 | 1.884 / 1.906 MHz | met |

## Ports that the user must respect

| Port | Requirement |
|---|---|
| VDDA | 1.62 to 1.98 V |
| VCCD | within 0.1 V of VDDA (sequencer and its buffers) |
| INP, INN | input, 0.9 V common mode |
| VCM | 0.9 V reference |
| EN | enable, asynchronous |
| OUTP, OUTN | 0.4 to 0.5 pF per side, wiring included. A lighter load raises the cutoff: by 1.2% from 0.5 to 0.4 pF at tt (run F2), and by 6.0% with no load (the trim bench's deck at tt and code 4 with the loads removed, an earlier schematic run outside CI whose commit was not recorded). So the range is specified, not only a maximum, and the trim bench runs the chosen code at both ends. |
| TRIM[2:0] | static, VDDA-referred |
| HOLD[4:0] | wake-up count in clock cycles, static, VCCD-referred; captured once after each reset |
| CLK | 20 MHz |

## Sign-off

`signoff` is a tool that the project needs; it is installed on the machine and is not part
of the project. It runs every bench at each corner and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off: SIGNOFF OPEN means that all
that failed stands in `signoff/pending`.

Planted faults, each a patch in `tests/faults/` that sign-off applies to a copy: the damping
transconductor G4 with its outputs uncrossed (caught by the whole-circuit gain row), the
sequencer's HOLD floor of four cycles removed (caught by the sequencer bench), its outputs
ungated during reset (caught by the reset test), the clamps' lvt nfets with their bodies on
VSSA instead of VCM (caught by the clamp row at ss_cold; the model bench carries the weaker
clamp into its GCLAMP_X and GCLAMP_Y), and in the transconductor's layout script the via from
each guard ring to its bulk track left out (caught by LVS in `signoff/stillwake_gm.toml`).

Every simulation uses ngspice's KLU solver, except cmloop and noise, which keep the default
sparse solver (the design notes say why). Every bench fails when its operating point comes
only from ngspice's transient fallback.

CI (`.ci/run`) took 11 min 11 s of wall time on commit 651fcde in a fresh clone on this
machine, with HOME pointing at no folder so that CI made its own (the aim is 30 minutes). The
gate-level sequencer adds one flow run to `make build`, and the model bench and the model's
tests add about 3 minutes and 40 s.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at each corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with d_cosim | every bench, with the sky130A models from `$PDK_ROOT` |
| xschem | netlists of the leaf cells |
| Verilator | the sequencer's library for d_cosim |
| Icarus Verilog | the sequencer's self-checking testbench, and the real-number model in the model bench |
| OpenROAD-flow-scripts | the sequencer's stock flow on sky130_fd_sc_hd, and its gate-level netlist |
| Python 3 with numpy and pytest | bench measurements and their tests |
| matplotlib (python3-matplotlib) | the datasheet's plots, `make plots RUN=folder`, outside CI |

## Use

`make` builds the netlists, the sequencer library and the sequencer's gate-level SPICE, and runs
the whole-circuit function bench at the typical corner. Making the gate-level SPICE runs the
OpenROAD flow once, which takes most of the 77 s that `make build` took from an empty build/ on
commit 215bf3c. `make wake-gates` runs the wake bench at tt on that netlist, outside CI. `make
test` runs the measurement tests and then `signoff run` on each configuration in `signoff/`.
`.ci/run` installs the Debian packages it needs and calls `make test`.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| netlist/ | hand-written SPICE above the leaves: biquad, analog level, whole macro, sequencer |
| rtl/ | the wake-up sequencer |
| model/ | the real-number model of the macro and its testbench for the model bench |
| benches/ | ngspice decks, the trim search, the model bench and the measurement scripts |
| flow/ | OpenROAD configuration and run script of the sequencer, and the script that turns its final netlist into SPICE |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | tests of the measurements and of the gate-level SPICE, their cases, and planted faults |
| doc/ | datasheet and its plots, design review and design notes |

Each deck that holds the whole macro includes netlist/stillwake_core.spice and one view of the
sequencer, a subcircuit stillwake_seq with the same ports in both:

| View | File | Decks |
|---|---|---|
| Verilator model through d_cosim | netlist/stillwake_seq.spice | function, wake, cmout, power |
| gate-level netlist from the flow | build/seq/stillwake_seq_gates.spice | pd, and the wake-gates copy of wake |

Both drive FC, CLAMP and READY through sky130_fd_sc_hd__buf_2 on VCCD.
