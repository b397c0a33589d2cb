# stillwake

stillwake is a fully differential second-order gm-C low-pass filter with a 2 MHz Butterworth
response, built as a SKY130 hard macro for the 1.8 V anti-alias path of a sensor interface. It
powers down between bursts. When EN rises the bias starts at once, and a wake-up sequencer on the
20 MHz clock holds the integrators at common mode and fast-charges the bias lines for a count set
on five pins, then releases them and raises READY once the output has settled.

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
well below the specification's -40 dBc at a 300 mVpp output. A differential-difference pair senses
each integrator node on gates alone and sets the sinks of the transconductors on that node. The
bias is a cascoded constant-gm cell on res_high_po, so G follows 1/R, with a 3-bit static trim
of the cutoff, start-up, power-down and fast charge.

RESULTS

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
