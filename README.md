# stillwake

stillwake is a fully differential second-order gm-C low-pass filter with a 2 MHz Butterworth
response, built as a SKY130 hard macro for the 1.8 V anti-alias path of a sensor interface. It
powers down between bursts. When EN rises the bias starts at once, and a wake-up sequencer on the
20 MHz clock holds the integrators at common mode and fast-charges the bias lines for a count set
on five pins, then releases them and raises READY a fixed 20 cycles (SETTLE) after the clamps
open. READY comes from that count, not from a detector on the output, so the count is set from
the slowest corner's settling. A chopped tuning loop, run from the same clock, holds the
transconductors' G to a resistor, so the clock is needed for the cutoff's accuracy as well.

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
                             ^  feed 2 IU (1 + x)
                          [tune] master G against R_D, chopped on CHOP, sampled on SMP
 EN, CLK, HOLD[4:0], BIAS_OK -> [seq] -> FC, CLAMP, READY, CHOP, SMP
```

Each transconductor is a cross-coupled double differential pair on nfet_01v8_lvt driving a folded
cascode. The two pairs are sized so that their cubic terms cancel, which keeps the filter's HD3
well below the specification's -40 dBc for 300 mVpp differential at the input. A
differential-difference pair senses each integrator node on gates alone and sets the CMC part
of the transconductors' sinks on that node. The bias is a cascoded constant-gm cell on
res_high_po with start-up, power-down and fast charge. The tuning loop compares a master
input stage, built from the transconductor's own pairs and tails, against a res_high_po
string R_D and scales the current that feeds every bias line by 1 + x, so that G = 1/R_D.
A 3-bit static trim picks taps on R_D and on the core's string.

## Results

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, results with the
source and run of each figure, cutoff trim, wake-up timing, the real-number model and its
agreement with the transistors, and the limits, and explains each block with its design
equations. The table below is a summary of its results table.

Run F7 is `signoff run signoff/stillwake.toml` on commit 2256270 in a fresh clone, outside CI,
at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high), ff_hot (ff,
1.98 V, 125 C, passives low), ss_hot (ss, 1.62 V, 125 C, passives high) and ff_cold (ff,
1.98 V, -40 C, passives low), with fixed-seed mismatch where a row asks for it. Its last line
was SIGNOFF OPEN, with every failing row on the pending list. In every bench of F7 the four
transconductors are the C-only extraction of the drawn stillwake_gm and the other analog
blocks, the tuning loop's master among them, are their schematics. The sequencer is its
Verilator model through d_cosim, except in the power-down bench, which runs its gate-level
netlist from the flow. Run G4 is `signoff run signoff/stillwake_gm.toml` on the same commit, on
the transconductor's extraction, biased through the bias and tuning-loop cells, and ended
SIGNOFF OPEN with its one failing row on the pending list. "Worst" is the value closest to, or
furthest past, the limit over the corners and samples that the row names.

| Row | Limit | Worst | Where | Source, run | Status |
|---|---|---|---|---|---|
| Cutoff, trimmed, 0.4 and 0.5 pF per side | 1.76 to 2.24 MHz | 1.363 MHz (2.044 MHz at ff_cold) | ss_hot | extracted G, F7 | missed (pending) |
| Cutoff at 0.4 pF per side (project row) | 1.76 to 2.24 MHz | 1.380 MHz (2.044 MHz at ff_cold) | ss_hot | extracted G, F7 | missed (pending) |
| Cutoff, nominal code 4 (reported) | none | 1.490 to 2.719 MHz |  | extracted G, F7 | reported |
| Tuning loop phase margin, FC high and low | at least 45 deg | 51.2 deg | ff_cold, code 4 | schematic loop, extracted G, F7 | met |
| Tuning loop range left (project row) | at least 10% | 3.5% | ss_hot | schematic loop, extracted G, F7 | missed (pending) |
| Tuning loop's tail current at READY, HOLD = 4 (project row) | at most 2% | 4.35% | ss_cold, code 7 | extracted G, F7 | missed (pending) |
| HD3, 300 mVpp in, 100 kHz, 5 mismatch samples at tt | at most -40 dBc | -65.0 dBc | tt | extracted G, F7 | met |
| HD3 stretch, same samples | at most -46 dBc | -65.0 dBc | tt | extracted G, F7 | met |
| HD3, 5 mismatch samples at every corner (project row) | at most -40 dBc | -41.1 dBc | ss_cold | extracted G, F7 | met |
| One transconductor, HD3 at 150 mV peak, biased by the loop | at most -40 dBc | -36.1 dBc | ss_cold, code 4 | extracted stillwake_gm, G4 | missed (pending) |
| Wake-up settling to 2%, codes 0 and 7 | at most 2.5 us | 1.317 us | ss_hot | extracted G, F7 | met |
| READY after settling | at least 0 | 0.085 us | ss_hot, code 7 | extracted G, F7 | met |
| X held by the clamps before they open (project row) | at most 10 mV | 7.5 mV | ss_cold | extracted G, F7 | met |
| Power-down current, VDDA | at most 3 uA | 0.227 uA | ff_hot | extracted G, gate-level sequencer, F7 | met |
| Power-down current, VCCD, clock running (reported) | none | 16.70 uA (12.44 uA at tt) | ss_hot | gate-level sequencer, F7 | reported |
| Active power | at most 1.5 mW | 1.161 mW | tt | extracted G, F7 | met |
| CM loop phase margin | at least 50 deg | 57.9 deg | ff_cold | extracted G, F7 | met |
| CM output error, 10 mismatch samples at tt | at most 30 mV | 26.9 mV | tt | extracted G, F7 | met |
| CM output error, 10 mismatch samples at every corner (project row) | at most 30 mV | 56.8 mV (at most 26.9 mV at the other corners) | ss_hot | extracted G, F7 | missed at ss_hot (pending) |
| Output noise, 10 kHz to 2 MHz (stretch, from .noise) | at most 150 uV | 920 uV | ff_hot | extracted G, F7 | missed (pending) |
| Whole circuit, 1 MHz gain after READY | -0.6 to 0 dB | -0.29 dB | tt | extracted G and d_cosim logic, F7 | met |
| Whole circuit, 18 MHz attenuation, trimmed code | at least 30 dB | 37.8 dB | tt | extracted G and d_cosim logic, F7 | met |
| Bias start-up | at most 1 us | 0.403 us | ff_cold | schematic, F7 | met |
| Bias start-up at codes 0 and 1 (project row) | at most 1 us | 0.409 us | ff_cold, code 1 | schematic, F7 | met |
| Model against transistors, cutoff, codes 4, 0 and 7 | at most 5% | 2.47%; no value at ss_cold, code 7 | ff_hot, code 7 | model and extracted G, F7 | not measured at ss_cold (pending) |
| Sequencer bench and reset test | 0 failures | 0 |  | RTL in Icarus, with the model, F7 | met |
| Sequencer flow: setup, hold slack; violations | at least 0 ns; 0 | 37.1 ns, 0.100 ns; 0 |  | routed netlist, F7 | met |
| stillwake_gm DRC, LVS | clean, match | clean, match |  | layout, G4 | met |

The trim code is chosen at 27 C and 1.8 V for the corner's process: code 4 at tt, 6 at ss and 0
at ff with low passives. The tuning loop then holds G to the chosen taps of R_D over supply and
temperature. Run C2 is `signoff sim benches/crossings/crossings.toml trim -j 3 --out
build/crossings_trim` on commit de8630e, the trim bench at every crossing of the design notes'
table; tt and ff_hot are from F7. Every crossing in C2 but ss_hot is within the window, tt at
125 C and 1.62 V with the least margin. C2 has no crossing at ss, 125 C and 1.98 V; with high
passives and code 6 the cutoff misses there too, for ss_hot's cause (datasheet, Limits), and no
project run gives its figure. So the cutoff misses at ss and 125 C at either supply. What is
not met or not built yet is listed in `signoff/pending`, which CI prints.

| Process, temperature, supply, passives | Code | Cutoff at 0.5 / 0.4 pF | Row |
|---|---|---|---|
| tt, 27 C, 1.8 V | 4 | 2.018 / 2.041 MHz | met |
| tt, -40 C, 1.8 V | 4 | 2.064 / 2.087 MHz | met |
| tt, 125 C, 1.8 V | 4 | 1.847 / 1.869 MHz | met |
| tt, 125 C, 1.62 V | 4 | 1.774 / 1.794 MHz | met |
| ss, -40 C, 1.62 V, high (ss_cold) | 6 | 1.963 / 1.986 MHz | met |
| ss, 125 C, 1.62 V, high (ss_hot) | 6 | 1.360 / 1.377 MHz | missed (pending) |
| ss, 125 C, 1.98 V, high | 6 | below 1.76 MHz; not in C2 | missed (pending) |
| ss, 125 C, 1.62 V, low | 0 | 1.884 / 1.906 MHz | met |
| ff, -40 C, 1.98 V, low (ff_cold) | 0 | 2.021 / 2.044 MHz | met |
| ff, -40 C, 1.98 V, high | 7 | 2.138 / 2.162 MHz | met |
| ff, 125 C, 1.62 V, low | 0 | 1.874 / 1.895 MHz | met |
| ff, 125 C, 1.98 V, low (ff_hot) | 0 | 1.880 / 1.902 MHz | met |

## Ports that the user must respect

| Port | Requirement |
|---|---|
| VDDA | 1.62 to 1.98 V |
| VCCD | within 0.1 V of VDDA (sequencer and its buffers) |
| INP, INN | input, 0.9 V common mode |
| VCM | 0.9 V reference |
| EN | enable, asynchronous; must rise once VDDA and VCCD are within their operating range, since with EN tied high through a slow supply ramp READY can rise before the output has settled |
| OUTP, OUTN | 0.4 to 0.5 pF per side, wiring included. A lighter load raises the cutoff: by 1.1% from 0.5 to 0.4 pF at tt (run F7), and by 6.0% with no load (the trim bench's deck at tt and code 4 with the loads removed, an earlier schematic run outside CI whose commit was not recorded). So the range is specified, not only a maximum, and the trim bench runs the chosen code at both ends. |
| TRIM[2:0] | static, VDDA-referred |
| HOLD[4:0] | wake-up count in clock cycles, static, VCCD-referred; captured once after each reset. The wake-up rows are met for HOLD up to 25 (datasheet, HOLD range, run D6); a larger HOLD can put the output's settling past 2.5 us |
| CLK | 20 MHz, running whenever the cutoff's accuracy matters: it counts the wake-up and drives the tuning loop's chopper. Stopped, the chopper stays in one phase and G carries the master's offset. |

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
clamp into its GCLAMP_X and GCLAMP_Y), the tuning loop's integrating capacitor drawn a tenth
of its area (caught by the tuning loop's phase margin row), and in the transconductor's layout
script the via from each guard ring to its bulk track left out (caught by LVS in
`signoff/stillwake_gm.toml`).

Every simulation uses ngspice's KLU solver, except cmloop and noise, which keep the default
sparse solver (the design notes say why). With the tuning loop closed, the whole circuit's
direct operating point fails at ss_cold along some solver paths, so every bench that takes
one runs its deck again with the sparse solver, with a smaller gmin, and then from node sets
taken at the end of a transient in which the same circuit powers up (`benches/trim.py`,
`benches/opdeck.py`). Once a deck has needed those node sets, the later decks in the same run
folder start from theirs, and take the other paths only where the node sets fail. Every bench
fails when its operating point comes only from ngspice's transient fallback.

CI (`.ci/run`) must end within two hours. In a fresh clone of commit e05e6c9 on this machine,
with HOME pointing at no folder, it ran past that: the filter's spec check took 72 min, its
five planted faults 27 min, the transconductor's configuration 25 min and the tests 4.5 min.
Three changes to the benches cut it, with no row, corner or sample left out: the HD3 bench
reads two periods of the tone, from 10 to 30 us, where it read four from 20 to 60 us (over
the 25 records of that run the shorter reading differs by at most 0.03 dB); the later decks
of a bench start from node sets once one has needed them (the tuning loop's bench at ss_cold
spent 13 of its 17 minutes in retries that failed); and gmdc runs its three codes at once.
So run on commit 3a8967b, CI took 99 min: the spec check 58 min, the faults 18 min, the
transconductor's configuration 17 min and the tests 4.5 min. gmdc now starts each code from
the settled node sets, from which its DC sweeps need no gmin stepping. So run on commit
79bbf1d, CI took 69.5 min: the spec check 48.5 min, the faults 13 min, the transconductor's
configuration 70 s and the tests 4.7 min, with the same HD3 of the extracted transconductor
over the five corners as the run on 3a8967b (-62.373 to -36.147 dBc).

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
